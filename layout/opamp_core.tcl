# Op-amp core layout

source [file join [file dirname [info script]] draw.tcl]

# Coordinates are in um. Branch 2 (east) mirrors branch 1 (west) about
# x = 0, and y = 0 lies under the south edge.

# Row centres and other heights
set core_y {
    A 119.0 inverter 113.0 XM17 106.93 VDD_rail 121.9
    B1 106.93 B2 99.5 chopper_in 103.6
    C 85.0
    D 73.0
    E 63.6
    F 51.5
    G 23.0
    tap_D 69.1 tap_EF 58.6 resistor 62.2 XMR6 62.2
}

# Column positions
set core_x {
    chopper_load 0.0 B_west -3.9 A_west -6.57 R_west -8.845 B_east 3.9 A_east 6.57 R_east 8.845
    XRZ1 -25.5 XRZ2 25.5 XMR6 -29.5 XMR7 29.5 Z1 -51.5 Z2 51.5 RST_west -53.0
    XCC1 -25.0 XCC2 25.0 VSS_west -45.0
    XM13 -25.8 XMT -2.58 XM15 8.385 XM14 25.8 XMR4 49.02 XMR3 58.2 inverter 64.5
    TAIL -3.0 D1 -1.0 D2 1.0
    G2 -10.4
    chopper_in -16.0
    TR 9.0 TR_down 19.0 VDD 10.2
    CH1 11.0 CH2 11.8 CH1B 12.6 CH2B 13.4 VCN 14.2 VCP 15.0 VLG 17.0
    XM17 17.5 XM3 -25.05 XM4 25.05 nvt -3.0 pmos 3.0 nvt_tap -6.2 pmos_tap 5.2 C2_jog 6.0 X1 -22.0 X2 22.0
    XR 60.0 VSS 62.0 RST 64.72 VON 65.7 VOP 67.5
}

# Cell outline
set core_west -53.6
set core_east 69.0
set core_north 124.0

# Channel tracks between the rows
set core_track {
    CH1 113.0 CH2 113.8 TR 114.6
    VCP 91.6 CH1B 92.4 CH2B 93.2
    CH1B_low 77.2 CH2B_low 78.0
    X 65.3 Z 59.2 RST 59.825 RST_low 44.5
    X1 68.3 X2 67.6 VON 45.9 VOP 45.3 VSS_west 98.3 VON_port 100.0 VOP_port 98.0
}

# Label a port and keep it for ports.txt
proc core_port {name layer x0 y0 x1 y1} {
    global core_ports
    port_label $name $layer $x0 $y0 $x1 $y1
    lappend core_ports [list $name $layer $x0 $y0 $x1 $y1]
}

# Stack vias from metal level low up to high at (x, y). A met3 pad that is
# only passed through is widened to the minimum area.
proc core_stack {x y low high} {
    for {set level $low} {$level < $high} {incr level} { square_via $level $x $y }
    if {$low <= 2 && $high >= 4} { centred metal3 $x $y 0.5 0.5 }
}

# Paint a horizontal wire
proc core_hwire {layer x0 x1 y width} {
    rect $layer $x0 [expr {$y - $width / 2.0}] $x1 [expr {$y + $width / 2.0}]
}

# Paint a vertical wire
proc core_vwire {layer x y0 y1 width} {
    rect $layer [expr {$x - $width / 2.0}] $y0 [expr {$x + $width / 2.0}] $y1
}

# Generate a device once per parameter set and measure its strips, gates
# and gate pads in internal units. Gates carry no vias, so every gate bar
# is drawn here.
proc core_cell {type w l nf topc botc} {
    global core_cells
    set key $type,$w,$l,$nf,$topc,$botc
    if {[info exists core_cells($key)]} { return $core_cells($key) }

    set name [magic::gencell_makecell sky130::sky130_fd_pr__$type \
        w $w l $l nf $nf guard 0 topc $topc botc $botc viagate 0]
    magic::pushstack $name
    select top cell
    set extent [box values]
    set boxes {}
    foreach layer {ndiffc,pdiffc,mvndiffc nmos,pmos,pmoslvt,nmoslvt,nnmos polycont} {
        select clear
        box values {*}$extent
        select area $layer
        lappend boxes [select bbox]
    }
    select clear
    magic::popstack

    lassign $boxes strips gates pads
    set pitch [expr {([lindex $strips 2] - [lindex $strips 0] - 34) / double($nf)}]
    set geometry [dict create cell $name pitch $pitch \
        strip0 [expr {[lindex $strips 0] + 17}] \
        gate0 [expr {[lindex $gates 0] + round($l * 100)}] \
        bottom [lindex $gates 1] top [lindex $gates 3] \
        pad_top [expr {[lindex $pads 3] - 17}] pad_bottom [expr {[lindex $pads 1] + 17}]]
    set core_cells($key) $geometry
    return $geometry
}

# Place a device with its channel centred at (x, y) and record its
# strips, gates and pads in um
proc core_device {name type w l nf x y {topc 1} {botc 0}} {
    global core_devices
    set geometry [core_cell $type $w $l $nf $topc $botc]
    set centre [expr {([dict get $geometry top] + [dict get $geometry bottom]) / 2}]
    set origin [expr {round($y * 200) - $centre}]
    box values 0 0 0 0
    getcell [dict get $geometry cell] child 0 0 parent [expr {round($x * 200)}]i ${origin}i
    set y [expr {$origin / 200.0}]
    set strips {}
    set gates {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$x + ([dict get $geometry strip0] + $k * [dict get $geometry pitch]) / 200.0}]
        if {$k < $nf} { lappend gates [expr {$x + ([dict get $geometry gate0] + $k * [dict get $geometry pitch]) / 200.0}] }
    }
    set core_devices($name) [dict create strips $strips gates $gates l $l \
        bottom [expr {$y + [dict get $geometry bottom] / 200.0}] top [expr {$y + [dict get $geometry top] / 200.0}] \
        pad_top [expr {$y + [dict get $geometry pad_top] / 200.0}] pad_bottom [expr {$y + [dict get $geometry pad_bottom] / 200.0}]]
}

proc core_get {name key} {
    global core_devices
    return [dict get $core_devices($name) $key]
}

proc core_strip {name k} { return [lindex [core_get $name strips] $k] }
proc core_gate {name k} { return [lindex [core_get $name gates] $k] }

# Strap the listed strips of a device to a met2 bar at height y, which can
# be stretched out to x0 and x1
proc core_bar {name strips y {x0 ""} {x1 ""} {height 0.32}} {
    set xs {}
    foreach k $strips {
        set x [core_strip $name $k]
        square_via 1 $x $y
        lappend xs $x
    }
    set west [expr {min([tcl::mathfunc::min {*}$xs] - 0.16, $x0 eq "" ? 1e9 : $x0)}]
    set east [expr {max([tcl::mathfunc::max {*}$xs] + 0.16, $x1 eq "" ? -1e9 : $x1)}]
    core_hwire metal2 $west $east $y $height
}

# Join the listed gates of a device on a met1 bar over their pads
proc core_gate_bar {name gates side {x0 ""} {x1 ""} {height 0.23}} {
    set y [core_get $name pad_$side]
    set xs {}
    foreach k $gates {
        set x [core_gate $name $k]
        centred mcon $x $y 0.17 0.17
        lappend xs $x
    }
    set west [expr {min([tcl::mathfunc::min {*}$xs] - 0.145, $x0 eq "" ? 1e9 : $x0)}]
    set east [expr {max([tcl::mathfunc::max {*}$xs] + 0.145, $x1 eq "" ? -1e9 : $x1)}]
    core_hwire metal1 $west $east $y $height
    return $y
}

# Join two gate nets over the top pads of a row, the upper net on a met1
# comb and the lower on a met2 bar just above the pads. Both are lists of
# device and gate pairs, and each span stretches its bar. Returns the
# heights of the two bars.
proc core_comb {upper lower {upper_span {}} {lower_span {}}} {
    lassign $upper name
    set y [core_get $name pad_top]
    set comb [expr {$y + 0.6}]
    set xs $upper_span
    foreach {name k} $upper {
        set x [core_gate $name $k]
        centred mcon $x $y 0.17 0.17
        rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] $comb
        lappend xs [expr {$x - 0.145}] [expr {$x + 0.145}]
    }
    core_hwire metal1 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $comb 0.3

    set high [expr {$y + 0.1}]
    set xs $lower_span
    foreach {name k} $lower {
        set x [core_gate $name $k]
        centred mcon $x $y 0.17 0.17
        centred metal1 $x $y 0.29 0.23
        square_via 1 $x $high
        lappend xs [expr {$x - 0.16}] [expr {$x + 0.16}]
    }
    core_hwire metal2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $high 0.32
    return [list $comb $high]
}

# Paint a vertical met3 trunk with a via stack at each landing, given as a
# height and the metal level that it lands on
proc core_trunk {x y0 y1 landings {width 0.5}} {
    core_vwire metal3 $x $y0 $y1 $width
    foreach {y level} $landings { core_stack $x $y $level 3 }
}

# Paint a contacted tap strip with met1 along it, type p for the substrate
# and n for a well
proc core_tap {type x0 x1 y} {
    rect ${type}subdiff $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
    rect locali [expr {$x0 + 0.04}] [expr {$y - 0.12}] [expr {$x1 - 0.04}] [expr {$y + 0.12}]
    rect ${type}subdiffcont [expr {$x0 + 0.12}] [expr {$y - 0.085}] [expr {$x1 - 0.12}] [expr {$y + 0.085}]
    rect mcon [expr {$x0 + 0.2}] [expr {$y - 0.085}] [expr {$x1 - 0.2}] [expr {$y + 0.085}]
    rect metal1 [expr {$x0 + 0.1}] [expr {$y - 0.16}] [expr {$x1 - 0.1}] [expr {$y + 0.16}]
}

# Paint a vertical tap strip
proc core_vtap {type x y0 y1} {
    rect ${type}subdiff [expr {$x - 0.25}] $y0 [expr {$x + 0.25}] $y1
    rect locali [expr {$x - 0.12}] [expr {$y0 + 0.04}] [expr {$x + 0.12}] [expr {$y1 - 0.04}]
    rect ${type}subdiffcont [expr {$x - 0.085}] [expr {$y0 + 0.12}] [expr {$x + 0.085}] [expr {$y1 - 0.12}]
    rect mcon [expr {$x - 0.085}] [expr {$y0 + 0.2}] [expr {$x + 0.085}] [expr {$y1 - 0.2}]
    rect metal1 [expr {$x - 0.16}] [expr {$y0 + 0.1}] [expr {$x + 0.16}] [expr {$y1 - 0.1}]
}

# Tie a dummy finger's pad to the strip beside it
proc core_dummy_tie {name gate side strip} {
    set y [core_get $name pad_$side]
    set x [core_gate $name $gate]
    set xs [core_strip $name $strip]
    centred mcon $x $y 0.17 0.17
    core_hwire metal1 [expr {min($x, $xs) - 0.145}] [expr {max($x, $xs) + 0.145}] $y 0.23
    set end [core_get $name [expr {$side eq "top" ? "top" : "bottom"}]]
    core_vwire metal1 $xs [expr {min($y, $end)}] [expr {max($y, $end)}] 0.23
}

# Input pair in two rows, ABBA over BAAB, with A (XM1) in the upper row.
# Each row ends in a dummy finger tied to the drain beside it, because a
# group of three fingers leaves a drain at the row's end.
proc core_pair {} {
    global core_y
    set upper [dict get $core_y B1]
    set lower [dict get $core_y B2]
    core_device P1 pfet_01v8_lvt 6.25 0.9 14 0 $upper 1 1
    core_device P2 pfet_01v8_lvt 6.25 0.9 14 0 $lower 1 1

    # Strap tail and drains
    foreach name {P1 P2} own {D1 D2} other {D2 D1} {
        set y [dict get $core_y [string map {P B} $name]]
        core_bar $name {2 4 6 8 10 12} [expr {$y + 1.8}]
        core_bar $name {0 1 3 11 13 14} [expr {$y + 0.6}]
        core_bar $name {5 7 9} [expr {$y - 0.6}]
    }

    # Tie the dummies
    foreach name {P1 P2} side {top bottom} {
        core_dummy_tie $name 0 $side 0
        core_dummy_tie $name 13 $side 14
    }

    # Join G1 between the rows, G2 outside
    core_gate_bar P1 {1 2 3 10 11 12} bottom
    core_gate_bar P2 {4 5 6 7 8 9} top
    set g1_top [core_get P1 pad_bottom]
    set g1_bottom [core_get P2 pad_top]
    rect metal1 [expr {[core_gate P1 1] - 0.145}] [expr {$g1_bottom - 0.115}] \
        [expr {[core_gate P1 12] + 0.145}] [expr {$g1_top + 0.115}]
    core_gate_bar P1 {4 5 6 7 8 9} top
    core_gate_bar P2 {1 2 3 10 11 12} bottom

    # Link both G2 bars west of the well
    global core_x
    set link [dict get $core_x G2]
    foreach name {P1 P2} side {top bottom} gate {4 1} {
        set y [core_get $name pad_$side]
        square_via 1 [core_gate $name $gate] $y
        core_hwire metal2 [expr {$link - 0.2}] [core_gate $name $gate] $y 0.32
    }
    core_vwire metal2 $link [expr {[core_get P2 pad_bottom] - 0.16}] [expr {[core_get P1 pad_top] + 0.16}] 0.4

    # Tap the well
    set half 9.0
    foreach y [list [expr {[core_get P1 pad_top] + 0.6}] [expr {[core_get P2 pad_bottom] - 0.6}]] {
        core_tap n -$half $half $y
    }
    rect nwell [expr {-$half - 0.5}] [expr {[core_get P2 pad_bottom] - 1.1}] \
        [expr {$half + 0.5}] [expr {[core_get P1 pad_top] + 1.1}]

    # Join the rows and the taps on trunks
    set top [expr {[core_get P1 pad_top] + 0.6}]
    set bottom [expr {[core_get P2 pad_bottom] - 0.6}]
    core_trunk [dict get $core_x TAIL] $bottom $top [list $bottom 1 [expr {$upper + 1.8}] 2 [expr {$lower + 1.8}] 2 $top 1]
    core_trunk [dict get $core_x D1] [expr {$lower - 0.9}] [expr {$upper + 0.9}] [list [expr {$upper + 0.6}] 2 [expr {$lower - 0.6}] 2]
    core_trunk [dict get $core_x D2] [expr {$lower - 0.9}] [expr {$upper + 0.9}] [list [expr {$upper - 0.6}] 2 [expr {$lower + 0.6}] 2]
}

# Input chopper west of the pair. Its four switches are single fingers with
# every gate pad on top, so both clocks leave northwards and no clock line
# crosses a summing node.
proc core_input_chopper {} {
    global core_x core_y
    set x [dict get $core_x chopper_in]
    set y [dict get $core_y chopper_in]
    foreach k {0 1 2 3} name {XCI1 XCI4 XCI2 XCI3} {
        core_device $name nfet_01v8 4 0.15 1 [expr {$x + 1.2 * ($k - 1.5)}] $y 1 0
    }

    # Drop each strip to its track below the switches, so that no summing
    # node runs over a clock gate
    global core_west
    set bottom [core_get XCI1 bottom]
    foreach {net track strips} [list \
            VIP [expr {$bottom - 0.7}] {XCI1 0 XCI3 1} VIN [expr {$bottom - 1.3}] {XCI4 1 XCI2 0} \
            G1 [expr {$bottom - 1.9}] {XCI1 1 XCI4 0} G2 [expr {$bottom - 2.5}] {XCI2 1 XCI3 0}] {
        set xs {}
        foreach {name k} $strips {
            set x [core_strip $name $k]
            core_vwire metal1 $x [expr {$track - 0.16}] $bottom 0.23
            square_via 1 $x $track
            lappend xs $x
        }
        set tracks($net) $track
        set east($net) [expr {[tcl::mathfunc::max {*}$xs] + 0.16}]
    }
    foreach net {VIP VIN} {
        core_hwire metal2 $core_west $east($net) $tracks($net) 0.32
    }
    set g1 [expr {$y - 0.4}]
    set rise [expr {[core_strip XCI3 1] + 0.7}]
    core_hwire metal2 [expr {[core_strip XCI1 1] - 0.16}] [expr {$rise + 0.16}] $tracks(G1) 0.32
    square_via 1 $rise $tracks(G1)
    core_vwire metal1 $rise $tracks(G1) [expr {$g1 + 0.2}] 0.4
    core_hwire metal1 $rise [expr {[core_gate P1 1] - 0.1}] $g1 0.4
    core_hwire metal2 [expr {[core_strip XCI2 1] - 0.16}] [expr {[dict get $core_x G2] + 0.2}] $tracks(G2) 0.32

    # Join the clocks
    lassign [core_comb {XCI1 0 XCI2 0} {XCI4 0 XCI3 0}] ch1 ch2

    # Lift the clocks over the pair
    global core_track
    foreach net {CH1 CH2} x [list [expr {[core_gate XCI1 0] + 0.2}] [expr {[core_gate XCI3 0] - 0.2}]] \
            low [list $ch1 $ch2] level {1 2} {
        set track [dict get $core_track $net]
        core_stack $x $low $level 3
        core_vwire metal3 $x $low $track 0.4
        square_via 2 $x $track
        core_hwire metal2 $x [expr {[dict get $core_x $net] + 0.2}] $track 0.32
    }

    # Tap the substrate
    core_tap p [expr {$x - 2.4}] [expr {$x + 2.4}] [dict get $core_track VSS_west]
}

# PMOS sources in the VDD well, XM13, XMT and XM14 with the reset replica's
# XMR4 on one VBP line. XM15 sits beside XMT with its gate pads below, so
# the VBP line passes over it.
proc core_sources {} {
    global core_x core_y core_east
    set y [dict get $core_y A]
    foreach name {XM13 XMT XM15 XM14 XMR4} nf {22 12 3 22 12} topc {1 1 0 1 1} {
        core_device $name pfet_01v8 4 1 $nf [dict get $core_x $name] $y $topc [expr {1 - $topc}]
    }
    foreach k {0 1 2} {
        core_device XMR3$k pfet_01v8 4 0.15 1 [expr {[dict get $core_x XMR3] + 1.2 * $k}] $y 0 1
    }

    # Strap sources and drains
    set vdd [expr {$y + 1.0}]
    set drain [expr {$y - 1.0}]
    foreach name {XM13 XMT XM14} nf {22 12 22} {
        set even {}
        set odd {}
        for {set k 0} {$k <= $nf} {incr k} { lappend [expr {$k % 2 ? "odd" : "even"}] $k }
        foreach k $even { square_via 1 [core_strip $name $k] $vdd }
        core_bar $name $odd $drain
    }
    foreach k {0 2} { square_via 1 [core_strip XM15 $k] $vdd }
    core_bar XM15 {1 3} $drain
    foreach k {0 1 2} { square_via 1 [core_strip XMR3$k 0] $vdd }
    core_hwire metal2 [expr {[core_strip XM13 0] - 0.16}] [expr {[dict get $core_x inverter] + 0.5}] $vdd 0.8

    # Step VDD up to its rail
    set rail [dict get $core_y VDD_rail]
    core_hwire metal4 [expr {[core_strip XM13 0] - 0.16}] $core_east $rail 1.0
    foreach x {-38.0 -20.0 0.0 20.0 36.0 50.0} {
        square_via 2 $x $vdd
        core_vwire metal3 $x $vdd $rail 0.4
        square_via 3 $x $rail
    }

    # Strap RS and XR
    set rs {}
    for {set k 0} {$k <= 12} {incr k} {
        if {$k % 2 == 0} { lappend rs $k }
    }
    core_bar XMR4 $rs $y "" [expr {[core_strip XMR32 1] + 0.16}]
    foreach k {0 1 2} { square_via 1 [core_strip XMR3$k 1] $y }
    core_bar XMR4 {1 3 5 7 9 11} $drain "" [dict get $core_x XR]

    # Join VBP, VCMFB and RST_N
    set gates {}
    for {set k 0} {$k < 22} {incr k} { lappend gates $k }
    core_gate_bar XM13 $gates top "" [expr {[core_gate XMR4 11] + 0.145}]
    foreach name {XMT XM14 XMR4} nf {12 22 12} {
        foreach k [lrange $gates 0 [expr {$nf - 1}]] {
            centred mcon [core_gate $name $k] [core_get $name pad_top] 0.17 0.17
        }
    }
    set vbp [core_get XMR4 pad_top]
    set end [expr {[core_gate XMR4 11] + 0.2}]
    square_via 1 $end $vbp
    core_hwire metal2 $end $core_east $vbp 0.32
    set vcmfb [core_gate_bar XM15 {0 1 2} bottom]
    square_via 1 [core_gate XM15 2] $vcmfb
    core_hwire metal2 [core_gate XM15 2] $core_east $vcmfb 0.32
    foreach k {0 1 2} {
        centred mcon [core_gate XMR3$k 0] [core_get XMR30 pad_bottom] 0.17 0.17
    }
    core_hwire metal1 [expr {[core_gate XMR30 0] - 0.145}] [dict get $core_x inverter] [core_get XMR30 pad_bottom] 0.23

    # Tap the well
    set tap [expr {$vbp + 0.6}]
    set west [expr {[core_strip XM13 0] - 0.5}]
    set east [expr {[dict get $core_x inverter] + 0.8}]
    core_tap n $west $east $tap
    foreach x {-38.0 -28.0 -18.0 -8.0 2.0 10.8 18.0 28.0 38.0 46.0 54.0} {
        square_via 1 $x $tap
        core_vwire metal2 $x $vdd $tap 0.4
    }
    rect nwell [expr {$west - 0.4}] [expr {$vcmfb - 0.5}] [expr {$east + 0.4}] [expr {$tap + 0.45}]

    core_inverter
}

# Reset inverter at the east end, XMR2 in the VDD well and XMR1 below it
proc core_inverter {} {
    global core_x core_y core_east
    set x [dict get $core_x inverter]
    core_device XMR2 pfet_01v8 0.84 0.15 1 $x [dict get $core_y A] 0 1
    core_device XMR1 nfet_01v8 0.42 0.15 1 $x [dict get $core_y inverter] 1 0

    # Join the gates to RST_N
    set low [core_get XMR1 pad_top]
    set high [core_get XMR2 pad_bottom]
    foreach y [list $low $high] {
        centred mcon $x $y 0.17 0.17
        centred metal1 $x $y 0.29 0.23
    }
    core_vwire metal1 $x $low $high 0.23
    set rst_n [expr {($low + $high) / 2.0 - 0.6}]
    square_via 1 $x $rst_n
    core_hwire metal2 $x $core_east $rst_n 0.32

    # Connect RST, VDD and VSS
    foreach name {XMR2 XMR1} {
        set y [expr {([core_get $name top] + [core_get $name bottom]) / 2.0}]
        core_stack [core_strip $name 1] $y 1 3
    }
    set vdd [expr {[dict get $core_y A] + 1.0}]
    core_vwire metal1 [core_strip XMR2 0] [core_get XMR2 bottom] $vdd 0.23
    square_via 1 [core_strip XMR2 0] $vdd
    set y [dict get $core_y inverter]
    core_hwire metal1 [dict get $core_x VSS] [core_strip XMR1 0] $y 0.23
    core_stack [dict get $core_x VSS] $y 1 3
    set tap [expr {[core_get XMR1 bottom] - 0.6}]
    core_tap p [expr {[dict get $core_x VSS] - 0.4}] [expr {$x + 1.0}] $tap
    core_stack [dict get $core_x VSS] $tap 1 3
}

# Pair replica XM17 in its own TR well east of the clock lines
proc core_replica {} {
    global core_x core_y
    set x [dict get $core_x XM17]
    set y [dict get $core_y XM17]
    core_device XM17 pfet_01v8_lvt 6.25 0.9 3 $x $y 1 0
    core_bar XM17 {0 2} [expr {$y + 1.2}] "" [expr {[dict get $core_x TR_down] + 0.2}]
    core_bar XM17 {1 3} [expr {$y - 1.2}]
    core_gate_bar XM17 {0 1 2} top [expr {[dict get $core_x VCP] - 0.2}]

    # Tap the well
    set tap [expr {[core_get XM17 pad_top] + 0.6}]
    core_tap n [expr {$x - 2.4}] [expr {$x + 2.4}] $tap
    rect nwell [expr {$x - 2.9}] [expr {[core_get XM17 bottom] - 0.6}] [expr {$x + 2.9}] [expr {$tap + 0.45}]
}

# PMOS cascodes mirrored about the axis, each in its own well on its
# source, with the pair's output chopper between them
proc core_cascodes {} {
    global core_x core_y core_track
    set y [dict get $core_y C]
    set source [expr {$y + 2.5}]
    set drain [expr {$y - 2.5}]
    set gates {}
    for {set k 0} {$k < 20} {incr k} { lappend gates $k }
    foreach name {XM3 XM4} {
        set x [dict get $core_x $name]
        core_device $name pfet_01v8_lvt 10 0.7 20 $x $y 1 0
        core_bar $name {0 2 4 6 8 10 12 14 16 18 20} $source
        core_bar $name {1 3 5 7 9 11 13 15 17 19} $drain
        core_gate_bar $name $gates top

        # Tap the well
        set tap [expr {[core_get $name pad_top] + 0.6}]
        set west [expr {[core_strip $name 0] - 0.6}]
        set east [expr {[core_strip $name 20] + 0.6}]
        core_tap n $west $east $tap
        foreach k {2 6 10 14 18} {
            set sx [expr {[core_strip $name $k] + 0.5}]
            square_via 1 $sx $tap
            core_vwire metal2 $sx $source $tap 0.4
        }
        rect nwell [expr {$west - 0.4}] [expr {[core_get $name bottom] - 0.6}] [expr {$east + 0.4}] [expr {$tap + 0.45}]
    }

    # Join both gate bars to VCP
    set pad [core_get XM3 pad_top]
    set line [dict get $core_track VCP]
    foreach x [list [expr {[core_gate XM3 19] + 0.1}] [expr {[core_gate XM4 0] - 0.1}]] {
        square_via 1 $x $pad
        core_vwire metal2 $x [expr {$pad - 0.16}] [expr {$line + 0.16}] 0.32
    }
    core_hwire metal2 [expr {[core_gate XM3 19] - 0.06}] [expr {[core_gate XM4 0] + 0.06}] $line 0.32

    core_output_chopper
}

# Output chopper of the pair, four native switches beside their four
# low-threshold PMOS partners in a VDD well. Both groups run C1 D1 C2 D2 C1.
proc core_output_chopper {} {
    global core_x core_y core_track
    set y [dict get $core_y C]
    core_device XCDN nfet_03v3_nvt 10 0.65 4 [dict get $core_x nvt] $y 1 0
    core_device XCDP pfet_01v8_lvt 10 0.35 4 [dict get $core_x pmos] $y 1 0

    # Strap C1, C2, D1 and D2
    set c1 [expr {$y + 2.5}]
    set c2 [expr {$y + 1.5}]
    set jog [dict get $core_x C2_jog]
    foreach name {XCDN XCDP} {
        foreach k {0 4} { square_via 1 [core_strip $name $k] $c1 }
        square_via 1 [core_strip $name 2] $c2
        square_via 1 [core_strip $name 1] [expr {$y - 1.0}]
        square_via 1 [core_strip $name 3] [expr {$y - 2.0}]
    }
    core_hwire metal2 [core_strip XM3 20] [expr {[core_strip XCDP 4] + 0.16}] $c1 0.32
    core_hwire metal2 [expr {[core_strip XCDN 2] - 0.16}] [expr {$jog + 0.16}] $c2 0.32
    core_vwire metal2 $jog [expr {$c2 - 0.16}] [expr {$c1 + 0.16}] 0.32
    core_hwire metal2 $jog [core_strip XM4 0] $c1 0.32
    core_hwire metal2 [expr {[core_strip XCDN 1] - 0.16}] [expr {[core_strip XCDP 1] + 0.16}] [expr {$y - 1.0}] 0.32
    core_hwire metal2 [expr {[core_strip XCDN 3] - 0.16}] [expr {[core_strip XCDP 3] + 0.16}] [expr {$y - 2.0}] 0.32

    # Join the clocks and run them to their lines
    lassign [core_comb {XCDN 0 XCDN 2} {XCDN 1 XCDN 3}] ch2b ch1b
    lassign [core_comb {XCDP 0 XCDP 2} {XCDP 1 XCDP 3} {} [list [expr {[dict get $core_x CH1] + 0.2}]]] ch2 ch1
    set x [expr {[core_gate XCDP 2] + 0.1}]
    square_via 1 $x $ch2
    core_hwire metal2 $x [expr {[dict get $core_x CH2] + 0.2}] $ch2 0.32
    set x [expr {[core_gate XCDN 3] - 0.3}]
    square_via 2 $x $ch1b
    core_vwire metal3 $x $ch1b [dict get $core_track CH1B] 0.4
    square_via 2 $x [dict get $core_track CH1B]
    core_hwire metal2 $x [expr {[dict get $core_x CH1B] + 0.2}] [dict get $core_track CH1B] 0.32
    set x [expr {[core_gate XCDN 0] + 0.1}]
    core_stack $x $ch2b 1 3
    core_vwire metal3 $x $ch2b [dict get $core_track CH2B] 0.4
    square_via 2 $x [dict get $core_track CH2B]
    core_hwire metal2 $x [expr {[dict get $core_x CH2B] + 0.2}] [dict get $core_track CH2B] 0.32

    # Tap the substrate and the well
    set y0 [expr {[core_get XCDN bottom] + 0.2}]
    set y1 [expr {[core_get XCDN top] - 0.2}]
    core_vtap mvp [dict get $core_x nvt_tap] $y0 $y1
    core_vtap n [dict get $core_x pmos_tap] $y0 $y1
    rect nwell [expr {[core_strip XCDP 0] - 0.6}] [expr {[core_get XCDP bottom] - 0.4}] \
        [expr {[dict get $core_x pmos_tap] + 0.5}] [expr {[core_get XCDP top] + 0.4}]
}

# NMOS cascodes XM5 (A) and XM6 (B) with their replica XM18 (R) in one
# row, R A B and B A R about the load chopper
proc core_load_cascodes {} {
    global core_x core_y core_track
    set y [dict get $core_y D]
    foreach side {west east} {
        foreach group {R A B} nf {1 2 2} {
            core_device $group$side nfet_01v8 6 0.5 $nf [dict get $core_x ${group}_$side] $y 0 1
        }
    }
    set x [dict get $core_x chopper_load]
    foreach k {0 1 2 3} name {XCL1 XCL3 XCL2 XCL4} {
        core_device $name nfet_01v8 4 0.15 1 [expr {$x + 1.2 * ($k - 1.5)}] $y 1 0
    }

    # Strap drains and sources
    set x1 [expr {$y + 1.5}]
    set s1 [expr {$y + 0.9}]
    set l1 [expr {$y + 0.3}]
    set l2 [expr {$y - 0.3}]
    set s2 [expr {$y - 0.9}]
    set x2 [expr {$y - 1.5}]
    foreach side {west east} {
        foreach k {0 2} {
            square_via 1 [core_strip A$side $k] $s1
            square_via 1 [core_strip B$side $k] $s2
        }
        square_via 1 [core_strip A$side 1] $x1
        square_via 1 [core_strip B$side 1] $x2
    }
    foreach {name k height} [list XCL1 0 $s1 XCL1 1 $l1 XCL3 0 $l1 XCL3 1 $s2 XCL2 0 $s2 XCL2 1 $l2 XCL4 0 $l2 XCL4 1 $s1] {
        square_via 1 [core_strip $name $k] $height
    }
    # Drop X1 and X2 to tracks under the row, clear of the chopper's
    # clock gates
    set track_x1 [dict get $core_track X1]
    set track_x2 [dict get $core_track X2]
    foreach side {west east} {
        foreach group {A B} high [list $x1 $x2] low [list $track_x1 $track_x2] {
            set x [core_strip $group$side 1]
            square_via 2 $x $high
            core_vwire metal3 $x $low $high 0.4
            square_via 2 $x $low
        }
    }
    core_hwire metal2 [dict get $core_x X1] [expr {[core_strip Aeast 1] + 0.18}] $track_x1 0.32
    core_hwire metal2 [expr {[core_strip Bwest 1] - 0.18}] [dict get $core_x X2] $track_x2 0.32
    core_hwire metal2 [expr {[core_strip Awest 0] - 0.16}] [expr {[core_strip Aeast 2] + 0.16}] $s1 0.32
    core_hwire metal2 [expr {[core_strip Bwest 0] - 0.16}] [expr {[core_strip Beast 2] + 0.16}] $s2 0.32
    core_hwire metal2 [expr {[core_strip XCL1 1] - 0.16}] [expr {[core_strip XCL3 0] + 0.16}] $l1 0.32
    core_hwire metal2 [expr {[core_strip XCL2 1] - 0.16}] [expr {[core_strip XCL4 0] + 0.16}] $l2 0.32

    # Strap the replica halves
    foreach side {west east} outer {0 1} inner {1 0} {
        core_bar R$side $outer [expr {$y + 2.1}]
        core_bar R$side $inner [expr {$y - 2.1}]
    }

    # Join VCN
    set vcn [core_gate_bar Rwest 0 bottom "" [expr {[dict get $core_x VCN] + 0.2}]]
    foreach side {west east} {
        foreach group {A B} {
            foreach k {0 1} { centred mcon [core_gate $group$side $k] $vcn 0.17 0.17 }
        }
    }
    centred mcon [core_gate Reast 0] $vcn 0.17 0.17
    core_stack [dict get $core_x VCN] $vcn 1 3

    # Join the clocks and lift them to their tracks
    lassign [core_comb {XCL1 0 XCL2 0} {XCL3 0 XCL4 0}] ch2b ch1b
    foreach net {CH1B CH2B} x [list 1.5 [expr {[core_gate XCL1 0] + 0.2}]] low [list $ch1b $ch2b] level {2 1} {
        set track [dict get $core_track ${net}_low]
        core_stack $x $low $level 3
        core_vwire metal3 $x $low $track 0.4
        square_via 2 $x $track
        core_hwire metal2 $x [expr {[dict get $core_x $net] + 0.2}] $track 0.32
    }

    # Tap the substrate
    core_tap p [expr {[core_strip Rwest 0] - 0.5}] [expr {[core_strip Reast 1] + 0.5}] [dict get $core_y tap_D]
}

# Loads in one row, D A B R B A D, with A (XM7, XM9) on L1, B (XM8, XM10)
# on L2, R (XM16) on LR and the dummies D on VSS
proc core_loads {} {
    global core_x core_y
    set y [dict get $core_y E]
    core_device LOADS nfet_01v8 6 3 12 0 $y 1 1
    core_bar LOADS {0 1 3 5 7 9 11 12} [expr {$y + 1.8}]
    core_bar LOADS {2 10} [expr {$y + 0.6}]
    core_bar LOADS {4 8} [expr {$y - 0.6}]
    core_bar LOADS 6 [expr {$y - 1.8}] [expr {[dict get $core_x R_west] - 0.7}] [expr {[dict get $core_x R_east] + 0.7}]
    core_gate_bar LOADS {1 2 3 4 5 6 7 8 9 10} top "" [expr {[dict get $core_x VLG] + 0.2}]
    core_dummy_tie LOADS 0 bottom 0
    core_dummy_tie LOADS 11 bottom 12
}

# Second stage in one row, pairs of fingers around each drain taking turns
# between A (XM11) and B (XM12), with half of XMR5 at each end
proc core_second_stage {} {
    global core_x core_y
    set y [dict get $core_y F]
    core_device STAGE2 nfet_01v8_lvt 10 1 76 0 $y 1 0

    # Sort the strips
    set vss {}
    set von {}
    set vop {}
    set xr {}
    for {set k 0} {$k <= 76} {incr k} {
        if {$k % 2 == 0} {
            lappend vss $k
        } elseif {$k < 8 || $k > 68} {
            lappend xr $k
        } elseif {(($k - 9) / 2) % 2 == 0} {
            lappend von $k
        } else {
            lappend vop $k
        }
    }
    core_bar STAGE2 $vss [expr {$y + 3.0}] "" [dict get $core_x VSS]
    core_bar STAGE2 $xr [expr {$y - 3.0}] "" [dict get $core_x XR]

    # Drop the drains to the output tracks under the row, so that neither
    # output runs over an X1 or X2 finger
    global core_track
    set bottom [core_get STAGE2 bottom]
    foreach net {VON VOP} strips [list $von $vop] {
        set track [dict get $core_track $net]
        foreach k $strips {
            set x [core_strip STAGE2 $k]
            core_vwire metal1 $x [expr {$track - 0.16}] [expr {$bottom + 0.1}] 0.23
            square_via 1 $x $track
        }
        set west [expr {[core_strip STAGE2 [lindex $strips 0]] - 0.16}]
        if {$net eq "VON"} { set west [expr {[dict get $core_x XCC1] - 16.2}] }
        core_hwire metal2 $west [dict get $core_x $net] $track 0.32
    }

    # Tie XMR5 as a diode
    set pad [core_get STAGE2 pad_top]
    foreach first {0 68} {
        set gates {}
        for {set k $first} {$k < $first + 8} {incr k} { lappend gates $k }
        core_gate_bar STAGE2 $gates top
        foreach k $gates {
            if {$k % 2 == 0} {
                core_vwire metal1 [core_strip STAGE2 [expr {$k + 1}]] [expr {[core_get STAGE2 top] - 0.1}] $pad 0.23
            }
        }
    }

    # Join X1 and X2
    set a {}
    set b {}
    for {set pair 0} {$pair < 30} {incr pair} {
        foreach k [list [expr {8 + 2 * $pair}] [expr {9 + 2 * $pair}]] {
            lappend [expr {$pair % 2 ? "b" : "a"}] STAGE2 $k
        }
    }
    lassign [core_comb $a $b [list [dict get $core_x X1]] [list [dict get $core_x X2]]] x1 x2
    core_stack [dict get $core_x X1] $x1 1 3
    square_via 2 [dict get $core_x X2] $x2

    # Tap the substrate above
    global core_west
    core_tap p [expr {[core_strip STAGE2 0] - 0.5}] [dict get $core_x VSS] [dict get $core_y tap_EF]
    core_stack [dict get $core_x VSS] [dict get $core_y tap_EF] 1 3
}

# Paint a MIM capacitor of side a centred at (x, y), its top plate on met4
proc core_mim {x y a} {
    centred metal3 $x $y [expr {$a + 0.6}] [expr {$a + 0.6}]
    centred mimcap $x $y $a $a
    centred mimcc $x $y [expr {$a - 0.4}] [expr {$a - 0.4}]
    centred metal4 $x $y [expr {$a - 0.39}] [expr {$a - 0.39}]
}

# Miller capacitors below the second stage, mirrored about the axis, each
# bottom plate fed from its output's track
proc core_miller {} {
    global core_x core_y core_track
    set y [dict get $core_y G]
    set top [expr {$y + 20.3}]
    foreach name {XCC1 XCC2} net {VON VOP} sign {-1 1} {
        set x [dict get $core_x $name]
        core_mim $x $y 40.0
        set bar [dict get $core_track $net]
        foreach dx {-16.0 -8.0 0.0 8.0 16.0} {
            set sx [expr {$x + $dx}]
            square_via 2 $sx $bar
            core_vwire metal3 $sx [expr {$top - 0.1}] $bar 0.6
        }
    }
}

# Generate the nulling resistor between two dummies once and measure its
# end contacts
proc core_resistor_cell {} {
    global core_resistor
    if {[info exists core_resistor]} { return $core_resistor }
    set name [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 l 1 nx 3 guard 0]
    magic::pushstack $name
    select top cell
    set extent [box values]
    select clear
    box values {*}$extent
    select area xpolycontact
    lassign [select bbox] x0 y0 x1 y1
    select clear
    magic::popstack
    set core_resistor [dict create cell $name pitch [expr {($x1 - $x0 - 70) / 400.0}] \
        contact [expr {($y1 - 60) / 200.0}]]
    return $core_resistor
}

# Nulling resistors and reset switches beside the X1 and X2 trunks,
# mirrored about the axis. Z runs round the end of the second stage to its
# capacitor's top plate, so that X1 and X2 stay short.
proc core_compensation {} {
    global core_x core_y core_track
    set cell [core_resistor_cell]
    set pitch [dict get $cell pitch]
    set ry [dict get $core_y resistor]
    set contact [dict get $cell contact]
    set track_x [dict get $core_track X]
    set track_z [dict get $core_track Z]
    set tap [dict get $core_y tap_EF]
    foreach name {XRZ1 XRZ2} trunk {X1 X2} z {Z1 Z2} cap {XCC1 XCC2} switch {XMR6 XMR7} sign {-1 1} {
        set rx [dict get $core_x $name]
        box values 0 0 0 0
        getcell [dict get $cell cell] child 0 0 parent [expr {round($rx * 200)}]i [expr {round($ry * 200)}]i
        set top [expr {$ry + $contact}]
        set bottom [expr {$ry - $contact}]

        # Short the dummies to the tap
        foreach dx [list -$pitch $pitch] {
            set x [expr {$rx + $dx}]
            square_via 1 $x $top
            square_via 1 $x $bottom
            core_vwire metal2 $x $bottom $top 0.32
            core_vwire metal1 $x $tap $bottom 0.25
        }

        # Run X and Z
        set tx [dict get $core_x $trunk]
        set zx [dict get $core_x $z]
        square_via 1 $rx $top
        core_vwire metal2 $rx $top $track_x 0.32
        square_via 1 $rx $bottom
        core_vwire metal2 $rx $track_z $bottom 0.32
        core_hwire metal2 $rx $zx $track_z 0.4
        core_stack $zx $track_z 2 4
        set plate [expr {[dict get $core_y G] + 17.0}]
        core_vwire metal4 $zx $plate $track_z 1.0
        core_hwire metal4 $zx [expr {[dict get $core_x $cap] + $sign * 19.0}] $plate 1.0

        # Place the reset switch
        set sx [dict get $core_x $switch]
        core_device $switch nfet_01v8 4 0.15 1 $sx [dict get $core_y XMR6] 0 1
        set outer [expr {$sign < 0 ? 0 : 1}]
        set inner [expr {1 - $outer}]
        set y_top [expr {[core_get $switch top] - 0.4}]
        square_via 1 [core_strip $switch $outer] $y_top
        core_vwire metal2 [core_strip $switch $outer] $y_top $track_x 0.32
        set low [expr {min($tx, [core_strip $switch $outer]) - 0.16}]
        set high [expr {max($tx, [core_strip $switch $outer]) + 0.16}]
        core_hwire metal2 $low $high $track_x 0.32
        square_via 2 $tx $track_x
        set y_xr [expr {[core_get $switch bottom] + 0.4}]
        core_stack [core_strip $switch $inner] $y_xr 1 3
        set bar [expr {[dict get $core_y F] - 3.0}]
        core_vwire metal3 [core_strip $switch $inner] $bar $y_xr 0.4
        square_via 2 [core_strip $switch $inner] $bar

        # Land RST
        set pad [core_get $switch pad_bottom]
        centred mcon $sx $pad 0.17 0.17
        centred metal1 $sx $pad 0.29 0.23
        square_via 1 $sx [dict get $core_track RST]
    }
}

# Run the trunks and lines that join the rows
proc core_routes {} {
    global core_x core_y core_track core_north core_east
    set ya [dict get $core_y A]
    set drain_a [expr {$ya - 1.0}]
    set vdd_a [expr {$ya + 1.0}]

    # Run TAIL, D1 and D2
    set tap [expr {[core_get P1 pad_top] + 0.6}]
    core_trunk [dict get $core_x TAIL] $tap $drain_a [list $drain_a 2]
    set yc [dict get $core_y C]
    set low [expr {[dict get $core_y B2] - 0.9}]
    core_trunk [dict get $core_x D1] [expr {$yc - 1.2}] $low [list [expr {$yc - 1.0}] 2]
    core_trunk [dict get $core_x D2] [expr {$yc - 2.2}] $low [list [expr {$yc - 2.0}] 2]

    # Run X1 and X2
    set yd [dict get $core_y D]
    set comb [expr {[core_get STAGE2 pad_top] + 0.6}]
    core_trunk [dict get $core_x X1] $comb [expr {$yc - 2.5}] [list [expr {$yc - 2.5}] 2 [dict get $core_track X1] 2]
    core_trunk [dict get $core_x X2] [expr {$comb - 0.5}] [expr {$yc - 2.5}] [list [expr {$yc - 2.5}] 2 [dict get $core_track X2] 2]

    # Run TR across the clock lines
    set tr [dict get $core_track TR]
    set x0 [dict get $core_x TR]
    set x1 [dict get $core_x TR_down]
    core_trunk $x0 $tr $drain_a [list $drain_a 2 $tr 2]
    core_hwire metal2 $x0 $x1 $tr 0.32
    set bar [expr {[dict get $core_y XM17] + 1.2}]
    set xm17_tap [expr {[core_get XM17 pad_top] + 0.6}]
    core_trunk $x1 $bar $tr [list $tr 2 $xm17_tap 1 $bar 2]

    # Run VLG and LR
    set vlg [core_get LOADS pad_top]
    set ye [dict get $core_y E]
    set yd [dict get $core_y D]
    core_trunk [dict get $core_x VLG] $vlg [expr {[dict get $core_y XM17] - 1.2}] \
        [list [expr {[dict get $core_y XM17] - 1.2}] 2 $vlg 1]
    foreach side {west east} outer {0 1} inner {1 0} {
        set x [core_strip R$side $inner]
        core_trunk $x $vlg [expr {$yd - 2.1}] [list [expr {$yd - 2.1}] 2 $vlg 1] 0.4
        set x [core_strip R$side $outer]
        core_trunk $x [expr {$ye - 1.8}] [expr {$yd + 2.1}] [list [expr {$yd + 2.1}] 2 [expr {$ye - 1.8}] 2] 0.4
    }

    # Run L1 and L2
    core_trunk -1.2 [expr {$ye + 0.6}] [expr {$yd + 0.3}] [list [expr {$yd + 0.3}] 2 [expr {$ye + 0.6}] 2]
    core_trunk 1.2 [expr {$ye - 0.6}] [expr {$yd - 0.3}] [list [expr {$yd - 0.3}] 2 [expr {$ye - 0.6}] 2]

    # Join the taps to VSS
    set tap_d [dict get $core_y tap_D]
    set tap_ef [dict get $core_y tap_EF]
    foreach x {-5.2 5.2} {
        core_trunk $x $tap_ef $tap_d [list $tap_d 1 [expr {$ye + 1.8}] 2 $tap_ef 1]
    }
    set x [dict get $core_x nvt_tap]
    set y [expr {[core_get XCDN bottom] + 0.6}]
    core_stack $x $y 1 3
    core_hwire metal3 $x -5.0 $y 0.4
    core_trunk -5.2 $tap_d $y {} 0.4
    set x [dict get $core_x VSS_west]
    set y [dict get $core_track VSS_west]
    core_trunk $x $tap_ef $y [list $tap_ef 1 $y 2]
    set chopper [expr {[dict get $core_x chopper_in] - 2.0}]
    core_hwire metal2 $x $chopper $y 0.32
    square_via 1 $chopper $y
    set yf [dict get $core_y F]
    core_trunk [dict get $core_x VSS] [expr {$yf + 3.0}] [dict get $core_y inverter] \
        [list [expr {$yf + 3.0}] 2]

    # Run XR down the east side and RST round the south
    core_trunk [dict get $core_x XR] [expr {$yf - 3.0}] $drain_a [list $drain_a 2 [expr {$yf - 3.0}] 2]
    set rst [dict get $core_track RST]
    set rst_low [dict get $core_track RST_low]
    set x [dict get $core_x RST]
    set west [dict get $core_x RST_west]
    core_trunk $x $rst_low $ya [list $rst 2 $rst_low 2]
    core_hwire metal2 [expr {[dict get $core_x XMR7] - 0.16}] $x $rst 0.32
    core_hwire metal2 $west $x $rst_low 0.32
    core_trunk $west $rst_low $rst [list $rst_low 2 $rst 2]
    core_hwire metal2 $west [expr {[dict get $core_x XMR6] + 0.16}] $rst 0.32

    # Tie the chopper's well to VDD
    set x [dict get $core_x VDD]
    set y [expr {[core_get XCDP bottom] + 1.0}]
    core_trunk $x $y $vdd_a [list $vdd_a 2 $y 1]
    core_hwire metal1 [dict get $core_x pmos_tap] $x $y 0.32

    # Run the outputs on met4 along the sources and down the east side
    set von [dict get $core_x VON]
    set vop [dict get $core_x VOP]
    set x [expr {[core_strip XM13 21] - 0.1}]
    core_stack $x $drain_a 2 4
    core_hwire metal4 $x [expr {$von + 0.5}] $drain_a 1.0
    set track [dict get $core_track VON]
    core_vwire metal4 $von $track [expr {$drain_a + 0.5}] 1.0
    core_stack $von $track 2 4
    set x [expr {[core_strip XM14 21] - 0.1}]
    set high [expr {$ya + 0.5}]
    square_via 2 $x $drain_a
    core_vwire metal3 $x $drain_a $high 0.4
    square_via 3 $x $high
    core_hwire metal4 $x [expr {$vop + 0.6}] $high 1.0
    set track [dict get $core_track VOP]
    core_vwire metal4 $vop $track [expr {$high + 0.5}] 1.2
    core_stack $vop $track 2 4

    # Bring the clock and bias lines from the north edge
    foreach {net bottom landings} [list \
            CH1 [dict get $core_track CH1] {} \
            CH2 [dict get $core_track CH2] {} \
            CH1B [dict get $core_track CH1B_low] [list [dict get $core_track CH1B] 2 [dict get $core_track CH1B_low] 2] \
            CH2B [dict get $core_track CH2B_low] [list [dict get $core_track CH2B] 2 [dict get $core_track CH2B_low] 2] \
            VCN [core_get Rwest pad_bottom] {} \
            VCP [dict get $core_track VCP] [list [core_get XM17 pad_top] 1 [dict get $core_track VCP] 2]] {
        set x [dict get $core_x $net]
        if {$net in {CH1 CH2}} {
            set bottom [expr {$net eq "CH1" ? [core_get XCDP pad_top] + 0.1 : [core_get XCDP pad_top] + 0.6}]
            set landings [list [dict get $core_track $net] 2 $bottom 2]
        }
        core_trunk $x $bottom $core_north $landings 0.4
    }
}

# Label the ports at the cell's edges
proc core_ports {} {
    global core_x core_y core_track core_west core_east core_north
    set ya [dict get $core_y A]
    set yin [dict get $core_y chopper_in]
    set bottom [core_get XCI1 bottom]
    foreach {name y} [list VIP [expr {$bottom - 0.7}] VIN [expr {$bottom - 1.3}]] {
        core_port $name metal2 $core_west [expr {$y - 0.16}] [expr {$core_west + 0.4}] [expr {$y + 0.16}]
    }
    set edge [expr {$core_east - 0.4}]
    set rst_n [expr {([core_get XMR1 pad_top] + [core_get XMR2 pad_bottom]) / 2.0 - 0.6}]
    set y [dict get $core_y VDD_rail]
    core_port VDD metal4 $edge [expr {$y - 0.5}] $core_east [expr {$y + 0.5}]
    foreach {name y height} [list VBP [core_get XMR4 pad_top] 0.32 \
            VCMFB [core_get XM15 pad_bottom] 0.32 RST_N $rst_n 0.32] {
        core_port $name metal2 $edge [expr {$y - $height / 2.0}] $core_east [expr {$y + $height / 2.0}]
    }

    # Bring VSS, VON and VOP out east
    set y [expr {[dict get $core_y F] + 3.0}]
    core_hwire metal2 [dict get $core_x VSS] $core_east $y 0.4
    core_port VSS metal2 $edge [expr {$y - 0.2}] $core_east [expr {$y + 0.2}]
    set y [dict get $core_track VON_port]
    set x [dict get $core_x VON]
    square_via 3 $x $y
    core_hwire metal3 $x $core_east $y 0.4
    core_port VON metal3 $edge [expr {$y - 0.2}] $core_east [expr {$y + 0.2}]
    set y [dict get $core_track VOP_port]
    core_hwire metal4 [dict get $core_x VOP] $core_east $y 0.6
    core_port VOP metal4 $edge [expr {$y - 0.3}] $core_east [expr {$y + 0.3}]

    foreach name {CH1 CH2 CH1B CH2B VCN VCP} {
        set x [dict get $core_x $name]
        core_port $name metal3 [expr {$x - 0.2}] [expr {$core_north - 0.4}] [expr {$x + 0.2}] $core_north
    }
}

# Build the cell opamp_core in the running session
proc draw_opamp_core {} {
    global core_ports core_cells core_devices core_resistor
    set core_ports {}
    array unset core_cells
    array unset core_devices
    unset -nocomplain core_resistor
    load opamp_core -silent
    foreach step {sources pair input_chopper replica cascodes load_cascodes loads
            second_stage miller compensation routes ports} {
        puts "layout: opamp_core [string map {_ " "} $step]"
        core_$step
    }
}

# Draw the cell and write its GDS when run as the main script. Any error
# leaves no GDS and a failed exit.
if {[info exists ::opamp_core_standalone] ? $::opamp_core_standalone
        : [file normalize [lindex $argv end]] eq [file normalize [info script]]} {
    drc off
    if {[catch {
        draw_opamp_core
        select top cell
        lassign [box values] x0 y0 x1 y1
        puts [format "layout: opamp_core %.2f x %.2f um" [expr {($x1 - $x0) / 200.0}] [expr {($y1 - $y0) / 200.0}]]
        file mkdir build/opamp_core
        gds write build/opamp_core/opamp_core.gds
        set ports [open build/opamp_core/ports.txt w]
        puts $ports [format "%-6s %-7s %9s %9s %9s %9s" name layer x0 y0 x1 y1]
        foreach port $core_ports {
            puts $ports [format "%-6s %-7s %9.3f %9.3f %9.3f %9.3f" {*}$port]
        }
        close $ports
        puts "layout: wrote build/opamp_core/opamp_core.gds and ports.txt"
    } message]} {
        puts stderr "layout: $message"
        file delete build/opamp_core/opamp_core.gds build/opamp_core/ports.txt
        exit 1
    }
    quit -noprompt
}
