# Op-amp layout

# The CMFB sits east of the core with its VCMFB and VOP ports level with the
# core's, so both run straight across the channel between the cells. The
# other shared nets change height in the channel, VON and VSS on met3
# columns and the rest on met2 columns, and no column carries a clock.
#
# Coordinates are in um, those of the core: x = 0 on its axis, and its south
# edge at y = 2.7.

set opamp_layout [file dirname [info script]]
source [file join $opamp_layout draw.tcl]
source [file join $opamp_layout lef.tcl]
set opamp_core_standalone 0
source [file join $opamp_layout opamp_core.tcl]
source [file join $opamp_layout opamp_cmfb.tcl]

# Core outline, and the CMFB's origin (its axis and south edge)
set opamp_east 69.0
set opamp_south 2.7
set opamp_north 124.0
set opamp_cmfb_x 90.3
set opamp_cmfb_y 82.5

# Channel columns, centres
set opamp_column {VCMFB 69.4 RST_N 70.0 VSS 70.5 VBP 70.8 VDD 71.8 VON 72.8}

# Label a port of the top cell on metal painted there, in schematic order
proc opamp_port {name index layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    port_label $name $layer $x0 $y0 $x1 $y1 $index
}

# Place both cells under the top cell
proc opamp_place {} {
    global opamp_cmfb_x opamp_cmfb_y
    foreach cell {opamp_core opamp_cmfb} name {XCORE XCMFB} x [list 0.0 $opamp_cmfb_x] y [list 0.0 $opamp_cmfb_y] {
        box 0 0 0 0
        getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
        identify $name
        select clear
    }
}

# Join the shared nets across the channel. Core ports end at x = 69.0 and
# the CMFB's begin at x = 73.6, each 0.4 or 0.6 deep.
proc opamp_straps {} {
    global opamp_east opamp_south opamp_north opamp_column opamp_cmfb_x opamp_cmfb_y
    set core [expr {$opamp_east - 0.4}]
    set west [expr {$opamp_cmfb_x - 16.7}]
    set cmfb [expr {$west + 0.6}]
    foreach net {VCMFB RST_N VSS VBP VDD VON} { set column($net) [dict get $opamp_column $net] }

    # Run VCMFB straight into the CMFB on met3
    rect metal2 $core 116.52 $column(VCMFB) 116.84
    square_via 2 $column(VCMFB) 116.68
    rect metal3 [expr {$column(VCMFB) - 0.2}] 116.45 $cmfb 117.1

    # Run VOP straight across on met4
    rect metal4 $core 97.7 $cmfb 98.3

    # Drop RST_N to the middle of the CMFB's port
    rect metal2 $core 115.115 [expr {$column(RST_N) + 0.15}] 115.435
    rect metal2 [expr {$column(RST_N) - 0.15}] 91.8 [expr {$column(RST_N) + 0.15}] 115.435
    square_via 2 $column(RST_N) 92.0
    rect metal3 [expr {$column(RST_N) - 0.2}] 91.8 $cmfb 92.2

    # Drop VBP from the north edge to the CMFB
    rect metal2 $core 121.16 [expr {$column(VBP) + 0.15}] 121.48
    rect metal2 [expr {$column(VBP) - 0.15}] 87.8 [expr {$column(VBP) + 0.15}] $opamp_north
    square_via 2 $column(VBP) 88.0
    rect metal3 [expr {$column(VBP) - 0.2}] 87.8 $cmfb 88.2

    # Drop VDD from the north edge, through the core's met4 port, to the CMFB
    rect metal4 $core 121.4 [expr {$column(VDD) + 0.4}] 122.4
    square_via 2 $column(VDD) 121.9
    square_via 3 $column(VDD) 121.9
    centred metal3 $column(VDD) 121.9 0.5 0.5
    rect metal2 [expr {$column(VDD) - 0.4}] 95.6 [expr {$column(VDD) + 0.4}] $opamp_north
    square_via 2 $column(VDD) 95.8
    rect metal3 [expr {$column(VDD) - 0.2}] 95.6 $cmfb 96.0

    # Step VON down on met3 and into the CMFB on met4
    rect metal3 $core 99.8 [expr {$column(VON) + 0.2}] 100.2
    rect metal3 [expr {$column(VON) - 0.2}] 96.5 [expr {$column(VON) + 0.2}] 100.2
    square_via 3 $column(VON) 96.8
    rect metal4 [expr {$column(VON) - 0.2}] 96.5 $cmfb 97.1

    # Run VSS from the south edge past the core's port to the CMFB
    rect metal2 $core 54.3 [expr {$column(VSS) + 0.2}] 54.7
    square_via 2 $column(VSS) 54.5
    rect metal3 [expr {$column(VSS) - 0.5}] $opamp_south [expr {$column(VSS) + 0.5}] 83.2
    rect metal3 [expr {$column(VSS) - 0.5}] 82.8 $cmfb 83.2

    # Run the CMFB's clocks and VCM down to the south edge, VCM stepped
    # west first, because it runs beside P1 for the whole length otherwise
    set bottom [expr {$opamp_cmfb_y + 0.4}]
    foreach {net x} {P1 14.55 P2 15.2 P2B 15.85 P1B 16.5} {
        set x [expr {$opamp_cmfb_x + $x}]
        rect metal3 [expr {$x - 0.15}] $opamp_south [expr {$x + 0.15}] $bottom
    }
    set x [expr {$opamp_cmfb_x + 13.9}]
    set jog [expr {$opamp_cmfb_y - 1.5}]
    set vcm [expr {$opamp_cmfb_x + 11.9}]
    rect metal3 [expr {$x - 0.15}] $jog [expr {$x + 0.15}] $bottom
    rect metal3 [expr {$vcm - 0.15}] $jog [expr {$x + 0.15}] [expr {$jog + 0.4}]
    rect metal3 [expr {$vcm - 0.15}] $opamp_south [expr {$vcm + 0.15}] [expr {$jog + 0.4}]
}

# Label the ports in the order of the schematic's .subckt opamp line
proc opamp_ports {} {
    global opamp_south opamp_north opamp_column opamp_cmfb_x
    set top [expr {$opamp_north - 0.4}]
    set foot [expr {$opamp_south + 0.4}]
    foreach net {RST_N VSS VBP VDD VON} { set column($net) [dict get $opamp_column $net] }
    set index 0
    foreach {name layer x0 y0 x1 y1} [list \
            VDD metal2 [expr {$column(VDD) - 0.4}] $top [expr {$column(VDD) + 0.4}] $opamp_north \
            VSS metal3 [expr {$column(VSS) - 0.5}] $opamp_south [expr {$column(VSS) + 0.5}] $foot \
            VIP metal2 -53.6 100.74 -53.2 101.06 \
            VIN metal2 -53.6 100.14 -53.2 100.46 \
            VOP metal4 69.0 97.7 69.6 98.3 \
            VON metal3 [expr {$column(VON) - 0.2}] 97.6 [expr {$column(VON) + 0.2}] 98.4 \
            P1 metal3 [expr {$opamp_cmfb_x + 14.4}] $opamp_south [expr {$opamp_cmfb_x + 14.7}] $foot \
            P1B metal3 [expr {$opamp_cmfb_x + 16.35}] $opamp_south [expr {$opamp_cmfb_x + 16.65}] $foot \
            P2 metal3 [expr {$opamp_cmfb_x + 15.05}] $opamp_south [expr {$opamp_cmfb_x + 15.35}] $foot \
            P2B metal3 [expr {$opamp_cmfb_x + 15.7}] $opamp_south [expr {$opamp_cmfb_x + 16.0}] $foot \
            RST_N metal2 [expr {$column(RST_N) - 0.15}] 104.0 [expr {$column(RST_N) + 0.15}] 104.8 \
            VCM metal3 [expr {$opamp_cmfb_x + 11.75}] $opamp_south [expr {$opamp_cmfb_x + 12.05}] $foot \
            VBP metal2 [expr {$column(VBP) - 0.15}] $top [expr {$column(VBP) + 0.15}] $opamp_north \
            VCN metal3 14.0 $top 14.4 $opamp_north \
            VCP metal3 14.8 $top 15.2 $opamp_north \
            CH1 metal3 10.8 $top 11.2 $opamp_north \
            CH1B metal3 12.4 $top 12.8 $opamp_north \
            CH2 metal3 11.6 $top 12.0 $opamp_north \
            CH2B metal3 13.2 $top 13.6 $opamp_north] {
        opamp_port $name [incr index] $layer $x0 $y0 $x1 $y1
    }
}

# Build the cell opamp in the running session
proc draw_opamp {} {
    draw_opamp_core
    draw_opamp_cmfb
    load opamp -silent
    opamp_place
    opamp_straps
    opamp_ports
}

# Draw the cell and write its GDS and LEF; any error leaves neither file and
# a failed exit
drc off
set opamp_files {build/gds/opamp.gds build/lef/opamp.lef}
file delete {*}$opamp_files
if {[catch {
    draw_opamp
    select top cell
    lassign [box values] x0 y0 x1 y1
    puts [format "layout: opamp %.2f x %.2f um" [expr {($x1 - $x0) / 200.0}] [expr {($y1 - $y0) / 200.0}]]
    file mkdir build/gds
    gds write build/gds/opamp.gds
    write_lef build/lef/opamp.lef
} message]} {
    puts stderr "layout: $message"
    file delete {*}$opamp_files
    exit 1
}
quit -noprompt
