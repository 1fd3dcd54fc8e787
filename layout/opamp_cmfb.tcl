# CMFB cell layout

source [file join [file dirname [info script]] draw.tcl]

# The four capacitors sit in a square on top, sense units on one diagonal
# (XCSP top left, XCSN bottom right) and refresh units on the other. Below it
# runs one row of transmission gates, pmos over nmos, mirrored about x = 0:
# the positive side's switches on the west, the negative side's on the east,
# XS9 on the axis with the dummies on either side of it. The reset inverter
# closes the row on the west and the clock lines come up on the east.
#
# Coordinates are in um with the axis at x = 0 and the south edge at y = 0.

# Switch columns west to east: name, column, nmos w l, pmos w l, west and
# east terminal nets, nmos and pmos gate nets
set cmfb_columns {
    XS1 -5 1   0.15 2 0.35 VCM   RAP   P1  P1B
    XS5 -4 1   0.15 2 0.35 RAP   VOP   P2  P2B
    XS2 -3 1   0.15 2 0.35 VBP   RBP   P1  P1B
    XS6 -2 1   0.15 2 0.35 RBP   VCMFB P2  P2B
    XD6 -1 0.5 0.15 1 0.35 VCMFB VCMFB P2B P2
    XS9  0 1   0.15 2 0.35 VCMFB VBP   RST RST_N
    XD8  1 0.5 0.15 1 0.35 VCMFB VCMFB P2B P2
    XS8  2 1   0.15 2 0.35 VCMFB RBN   P2  P2B
    XS4  3 1   0.15 2 0.35 RBN   VBP   P1  P1B
    XS7  4 1   0.15 2 0.35 VON   RAN   P2  P2B
    XS3  5 1   0.15 2 0.35 RAN   VCM   P1  P1B
}
set cmfb_pitch 2.6

# Row heights: channel bottoms of the nmos and pmos devices, n-well bottom
set cmfb_nmos_y 4.0
set cmfb_pmos_y 7.8
set cmfb_well_y 7.5

# Gate lines on met2 below the nmos row and above the pmos row
set cmfb_lines_low {P1 3.1 P2 2.5 P2B 1.9 RST 1.3}
set cmfb_lines_high {P2B 10.7 P1B 11.3 P2 11.9 RST_N 12.5}

# Clock lines on met3 from the south edge, centres
set cmfb_clocks {P1 14.55 P2 15.2 P2B 15.85 P1B 16.5}

# Met2 tracks between the rows; the other nets of the row are joined by met1
# jumpers between neighbouring columns
set cmfb_tracks {VBP 5.5 VCM 6.1 VCMFB 6.7 VOP 7.3 VON 7.3}
set cmfb_jumper_y 6.7

# Supply rails and the west edge
set cmfb_vss_y 0.5
set cmfb_vdd_y 13.3
set cmfb_west -16.7

# Capacitor plates, lower left corners: the met3 plate is 11 um square and
# the capm unit 10 um, so that a via2 fits in the plate's margin
set cmfb_plate 11.0
set cmfb_caps {XCRP -11.6 16.7 XCSN 0.6 16.7 XCSP -11.6 28.9 XCRN 0.6 28.9}

# Stack vias from level first to level last at (x, y)
proc cmfb_stack {first last x y} {
    for {set level $first} {$level <= $last} {incr level} { via $level $x $y }
}

# Paint a tap strip of type p or n along y with its met1 rail
proc cmfb_rail {type y x0 x1 rail_x0 rail_x1} {
    rect ${type}subdiff $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
    rect locali [expr {$x0 + 0.05}] [expr {$y - 0.17}] [expr {$x1 - 0.05}] [expr {$y + 0.17}]
    rect ${type}subdiffcont [expr {$x0 + 0.15}] [expr {$y - 0.085}] [expr {$x1 - 0.15}] [expr {$y + 0.085}]
    rect viali [expr {$x0 + 0.15}] [expr {$y - 0.085}] [expr {$x1 - 0.15}] [expr {$y + 0.085}]
    rect metal1 $rail_x0 [expr {$y - 0.2}] $rail_x1 [expr {$y + 0.2}]
}

# Give the x of a column's west (-1) or east (+1) terminal between the rows
proc cmfb_terminal_x {xc side} {
    return [expr {$xc + $side * 0.27}]
}

# Draw one MIM unit from the lower left corner of its met3 plate. It is
# painted rather than generated, so that its top plate has no met4 ring.
proc cmfb_mim {x0 y0} {
    global cmfb_plate
    set x1 [expr {$x0 + $cmfb_plate}]
    set y1 [expr {$y0 + $cmfb_plate}]
    rect metal3 $x0 $y0 $x1 $y1
    foreach {layer inset} {mimcap 0.5 mimcc 0.7 metal4 0.695} {
        rect $layer [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    }
}

# Draw the transmission gates and dummies with their terminals and gates
proc cmfb_switches {} {
    global cmfb_columns cmfb_pitch cmfb_nmos_y cmfb_pmos_y cmfb_tracks cmfb_jumper_y
    global cmfb_lines_low cmfb_lines_high cmfb_gate_x

    foreach {name column nw nl pw pl west east ngate pgate} $cmfb_columns {
        set xc [expr {$column * $cmfb_pitch}]

        # Place the nmos gate down and the pmos gate up
        set ny [place_device nfet_01v8_lvt $nw $nl bottom $xc $cmfb_nmos_y]
        set py [place_device pfet_01v8_lvt $pw $pl top $xc $cmfb_pmos_y]

        # Join the two devices' terminals between the rows
        foreach side {-1 1} net [list $west $east] {
            set x [cmfb_terminal_x $xc $side]
            rect metal1 [expr {$xc + $side * 0.105}] [expr {$cmfb_nmos_y + $nw - 0.1}] \
                [expr {$xc + $side * 0.435}] [expr {$cmfb_pmos_y + 0.1}]
            if {[dict exists $cmfb_tracks $net]} {
                via 1 $x [dict get $cmfb_tracks $net]
            }
        }

        # Run each gate to its line
        foreach y [list $ny $py] net [list $ngate $pgate] lines [list $cmfb_lines_low $cmfb_lines_high] {
            set line_y [dict get $lines $net]
            rect metal1 [expr {$xc - 0.13}] $y [expr {$xc + 0.13}] $line_y
            via 1 $xc $line_y
            lappend cmfb_gate_x($net,$line_y) $xc
        }
    }

    # Join terminals shared by neighbouring columns on met1 and bring each
    # such net up on met3 from the jumper's centre
    set risers {}
    foreach {name column nw nl pw pl west east ngate pgate} [lrange $cmfb_columns 0 end-10] \
            {next next_column nw2 nl2 pw2 pl2 next_west next_east ngate2 pgate2} [lrange $cmfb_columns 10 end] {
        if {$east ne $next_west || $east eq "VCMFB"} { continue }
        set x0 [expr {$column * $cmfb_pitch + 0.105}]
        set x1 [expr {$next_column * $cmfb_pitch - 0.105}]
        rect metal1 $x0 [expr {$cmfb_jumper_y - 0.16}] $x1 [expr {$cmfb_jumper_y + 0.16}]
        dict set risers $east [expr {($x0 + $x1) / 2.0}]
    }
    return $risers
}

# Draw the reset inverter at column centre xc
proc cmfb_inverter {xc} {
    global cmfb_nmos_y cmfb_pmos_y cmfb_vss_y cmfb_vdd_y cmfb_west cmfb_lines_low cmfb_lines_high

    # Place both devices with their gates facing each other and join the gates
    set ny [place_device nfet_01v8 0.42 0.15 top $xc $cmfb_nmos_y]
    set py [place_device pfet_01v8 0.84 0.15 bottom $xc $cmfb_pmos_y]
    rect metal1 [expr {$xc - 0.13}] $ny [expr {$xc + 0.13}] $py

    # Tie the sources to the rails
    rect metal1 [expr {$xc - 0.335}] $cmfb_vss_y [expr {$xc - 0.105}] [expr {$cmfb_nmos_y + 0.3}]
    rect metal1 [expr {$xc - 0.335}] [expr {$cmfb_pmos_y + 0.5}] [expr {$xc - 0.105}] $cmfb_vdd_y

    # Run RST from both drains down to its gate line on met3
    set x [expr {$xc + 0.22}]
    set rst_y [dict get $cmfb_lines_low RST]
    set drains [list [expr {$cmfb_nmos_y + 0.21}] [expr {$cmfb_pmos_y + 0.42}]]
    foreach y $drains { cmfb_stack 1 2 $x $y }
    rect metal3 [expr {$x - 0.15}] [expr {$rst_y - 0.165}] [expr {$x + 0.15}] [expr {[lindex $drains 1] + 0.165}]
    via 2 $x $rst_y

    # Bring RST_N from the joined gates to the west edge and up to its line
    set y 6.5
    set rst_n_y [dict get $cmfb_lines_high RST_N]
    set riser_x [expr {$cmfb_west + 0.3}]
    via 1 $xc $y
    rect metal2 $riser_x [expr {$y - 0.15}] $xc [expr {$y + 0.15}]
    via 2 $riser_x $y
    via 2 $riser_x $rst_n_y
    rect metal3 $cmfb_west [expr {$y - 0.2}] [expr {$riser_x + 0.3}] [expr {$rst_n_y + 0.2}]
    port_label RST_N metal3 $cmfb_west [expr {$y - 0.2}] [expr {$riser_x + 0.3}] [expr {$rst_n_y + 0.2}]
    return [list RST $x RST_N $riser_x]
}

# Draw the gate lines and the clock lines
proc cmfb_lines {ends} {
    global cmfb_lines_low cmfb_lines_high cmfb_clocks cmfb_gate_x

    # Run each gate line from its first gate to its clock line or driver
    foreach lines [list $cmfb_lines_low $cmfb_lines_high] {
        foreach {net y} $lines {
            set xs $cmfb_gate_x($net,$y)
            if {[dict exists $cmfb_clocks $net]} { lappend xs [dict get $cmfb_clocks $net] }
            if {[dict exists $ends $net]} { lappend xs [dict get $ends $net] }
            set xs [lsort -real $xs]
            rect metal2 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.15}]
        }
    }

    # Bring each clock up from the south edge to its highest line
    foreach {net x} $cmfb_clocks {
        set top 0.0
        foreach lines [list $cmfb_lines_low $cmfb_lines_high] {
            if {![dict exists $lines $net]} { continue }
            set y [dict get $lines $net]
            via 2 $x $y
            set top [expr {max($top, $y)}]
        }
        rect metal3 [expr {$x - 0.15}] 0.0 [expr {$x + 0.15}] [expr {$top + 0.165}]
        port_label $net metal3 [expr {$x - 0.15}] 0.0 [expr {$x + 0.15}] 0.4
    }
}

# Draw the rails and the n-well
proc cmfb_supplies {} {
    global cmfb_west cmfb_vss_y cmfb_vdd_y cmfb_well_y

    # Tap the substrate and the n-well and bring both rails to the west edge
    cmfb_rail p $cmfb_vss_y -16.5 14.4 $cmfb_west 14.4
    rect nwell -16.45 $cmfb_well_y 14.1 13.9
    cmfb_rail n $cmfb_vdd_y -16.2 13.9 $cmfb_west 13.9
    set x [expr {$cmfb_west + 0.3}]
    foreach {net y} [list VSS $cmfb_vss_y VDD $cmfb_vdd_y] {
        cmfb_stack 1 2 $x $y
        rect metal3 $cmfb_west [expr {$y - 0.2}] [expr {$x + 0.3}] [expr {$y + 0.2}]
        port_label $net metal3 $cmfb_west [expr {$y - 0.2}] [expr {$x + 0.3}] [expr {$y + 0.2}]
    }
}

# Draw the met2 tracks between the rows and their ports
proc cmfb_row_tracks {} {
    global cmfb_tracks cmfb_columns cmfb_pitch cmfb_west

    # Find each track's extent from its terminals
    foreach {name column nw nl pw pl west east ngate pgate} $cmfb_columns {
        set xc [expr {$column * $cmfb_pitch}]
        foreach side {-1 1} net [list $west $east] {
            if {[dict exists $cmfb_tracks $net]} { lappend reach($net) [cmfb_terminal_x $xc $side] }
        }
    }

    # Extend VBP to the west edge, VOP to its riser and VCM to its port
    set port_x [expr {$cmfb_west + 0.3}]
    lappend reach(VBP) $port_x
    lappend reach(VOP) -14.3
    lappend reach(VCM) 13.9
    foreach net {VBP VCM VCMFB VOP} {
        set y [dict get $cmfb_tracks $net]
        set xs [lsort -real $reach($net)]
        rect metal2 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.15}]
    }

    # Give VBP its port on the west edge
    set y [dict get $cmfb_tracks VBP]
    via 2 $port_x $y
    rect metal3 $cmfb_west [expr {$y - 0.2}] [expr {$port_x + 0.3}] [expr {$y + 0.2}]
    port_label VBP metal3 $cmfb_west [expr {$y - 0.2}] [expr {$port_x + 0.3}] [expr {$y + 0.2}]

    # Take VCM down to the south edge
    set y [dict get $cmfb_tracks VCM]
    via 2 13.9 $y
    rect metal3 13.75 0.0 14.05 [expr {$y + 0.165}]
    port_label VCM metal3 13.75 0.0 14.05 0.4
}

# Draw the capacitors and wire their plates to the switch row
proc cmfb_capacitors {risers} {
    global cmfb_caps cmfb_tracks cmfb_jumper_y cmfb_west
    foreach {name x y} $cmfb_caps { cmfb_mim $x $y }

    # Join the sense units' bottom plates on met2 through the square's centre
    via 2 -0.8 29.1
    via 2 0.8 27.5
    rect metal2 -0.95 28.95 0.15 29.25
    rect metal2 -0.15 27.35 0.15 29.25
    rect metal2 -0.15 27.35 0.95 27.65

    # Bring VCMFB from its track into XCSN's plate and out to the west edge
    via 2 1.1 [dict get $cmfb_tracks VCMFB]
    rect metal3 0.8 [expr {[dict get $cmfb_tracks VCMFB] - 0.165}] 1.4 17.0
    rect metal3 $cmfb_west 34.0 -11.5 34.6
    port_label VCMFB metal3 $cmfb_west 34.0 [expr {$cmfb_west + 0.6}] 34.6

    # Take RBP straight up into XCRP's plate
    set x [dict get $risers RBP]
    cmfb_stack 1 2 $x $cmfb_jumper_y
    rect metal3 [expr {$x - 0.15}] [expr {$cmfb_jumper_y - 0.165}] [expr {$x + 0.15}] 17.0

    # Take RAP up west of XCRP and across into its top plate on met4. The
    # met3 riser stays 1.34 um from the capm, which Magic requires of
    # unrelated met3.
    set x [dict get $risers RAP]
    cmfb_stack 1 2 $x $cmfb_jumper_y
    rect metal3 [expr {$x - 0.15}] [expr {$cmfb_jumper_y - 0.165}] [expr {$x + 0.15}] 15.66
    via 3 $x 15.5
    rect metal4 [expr {$x - 0.2}] 15.3 [expr {$x + 0.2}] 20.6
    rect metal4 [expr {$x - 0.2}] 20.0 -10.8 20.6

    # Take RBN up, along under XCSN and up its east side into XCRN's plate
    set x [dict get $risers RBN]
    cmfb_stack 1 2 $x $cmfb_jumper_y
    rect metal3 [expr {$x - 0.15}] [expr {$cmfb_jumper_y - 0.165}] [expr {$x + 0.15}] 15.8
    rect metal3 [expr {$x - 0.15}] 15.2 12.9 15.8
    rect metal3 12.5 15.2 12.9 29.6
    rect metal3 11.5 29.0 12.9 29.6

    # Take RAN from XCRN's top plate down its east side on met4
    set x 12.0
    cmfb_stack 1 3 $x $cmfb_jumper_y
    centred metal3 $x $cmfb_jumper_y 0.4 0.6
    rect metal4 [expr {$x - 0.2}] [expr {$cmfb_jumper_y - 0.2}] [expr {$x + 0.2}] 31.6
    rect metal4 10.8 31.0 [expr {$x + 0.2}] 31.6

    # Bring VON up to a met4 line under the square, out to the west edge and
    # up into XCSN's top plate
    set x 10.13
    set y [dict get $cmfb_tracks VON]
    cmfb_stack 2 2 $x $y
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.165}] [expr {$x + 0.15}] 14.46
    via 3 $x 14.3
    rect metal4 $cmfb_west 14.0 [expr {$x + 0.2}] 14.6
    rect metal4 3.0 14.0 4.0 17.6
    port_label VON metal4 $cmfb_west 14.0 [expr {$cmfb_west + 0.6}] 14.6

    # Bring VOP up west of the square to the west edge and up into XCSP's top plate
    set x -14.3
    set y [dict get $cmfb_tracks VOP]
    via 2 $x $y
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.165}] [expr {$x + 0.15}] 15.66
    via 3 $x 15.5
    rect metal4 $cmfb_west 15.2 [expr {$x + 0.2}] 15.8
    rect metal4 [expr {$x - 0.2}] 15.2 [expr {$x + 0.2}] 31.6
    rect metal4 [expr {$x - 0.2}] 31.0 -10.8 31.6
    port_label VOP metal4 $cmfb_west 15.2 [expr {$cmfb_west + 0.6}] 15.8
}

# Build the cell opamp_cmfb in the running Magic session
proc draw_opamp_cmfb {} {
    global device_cells cmfb_gate_x cmfb_pitch
    array unset device_cells
    array unset cmfb_gate_x
    load opamp_cmfb -silent
    set risers [cmfb_switches]
    set ends [cmfb_inverter [expr {-6 * $cmfb_pitch}]]
    cmfb_lines $ends
    cmfb_supplies
    cmfb_row_tracks
    cmfb_capacitors $risers
    select top cell
    puts "layout: opamp_cmfb [box width] x [box height] (internal units)"
}

# Draw the cell and write its GDS and LEF when run as the main script; any
# error leaves no GDS and a failed exit
if {[file normalize [lindex $argv end]] eq [file normalize [info script]]} {
    source [file join [file dirname [info script]] lef.tcl]
    drc off
    file mkdir build/opamp_cmfb
    file delete build/opamp_cmfb/opamp_cmfb.gds build/lef/opamp_cmfb.lef
    if {[catch {
        draw_opamp_cmfb
        gds write build/opamp_cmfb/opamp_cmfb.gds
        write_lef build/lef/opamp_cmfb.lef
    } message]} {
        puts stderr "layout: $message"
        file delete build/opamp_cmfb/opamp_cmfb.gds build/lef/opamp_cmfb.lef
        exit 1
    }
    quit -noprompt
}
