# Capacitor array layout

source [file join [file dirname [info script]] draw.tcl]

# The 60 units sit in a 9 x 7 grid inside a ring of dummy units. Each group
# (P and N units, feedback units of each side) has its centroid at the grid
# centre, so a linear gradient cancels in p = CF/(CF + CS) and between the
# sides. Element k's P and N units are mirror images about the centre column,
# in one row, so a gradient along the rows also cancels within each element,
# and both switch groups of an element share one row of the switch column. The
# centre column holds four feedback units and three dummies.
#
# Bottom plates leave each row on met2, below the row, towards the switch
# column on the left. Top plates leave on met5 strips over the units towards
# the top-plate buses on the right, so no bottom-plate wire crosses a
# top-plate net.

# Place the units, top row first: CPk/CNk are element k's P and N units,
# FP/FN the feedback units, D a dummy
set pattern {
    {FN   CP0  FN   CP1  D    CN1  FP   CN0  FP}
    {CP2  FN   CP3  FN   FN   FP   CN3  FP   CN2}
    {FN   CN5  FP   CP4  FP   CN4  FN   CP5  FP}
    {FP   CP6  CN8  CP7  D    CN7  CP8  CN6  FN}
    {FN   CN10 FP   CN9  FP   CP9  FN   CP10 FP}
    {CN12 FP   CP11 FP   FN   FN   CN11 FN   CP12}
    {FP   CN14 FP   CN13 D    CP13 FN   CP14 FN}
}

# Site pitch in um; site (i, j) of the 11 x 9 grid with its ring has its
# lower left corner at (i * pitch_x, j * pitch_y), the ring at i = 0, 10
# and j = 0, 8
set pitch_x 17.0
set pitch_y 23.0

# Bottom-plate channel of row j: met2 track t (0.4 um wide) centred at
# j * pitch_y + 0.8 + 0.8 t; track 0 VSS (dummies), 1 VOP, 2 VON, then the
# row's CS units from left to right
set track_pitch 0.8
set track_width 0.4

# Capacitor centre within its site, which leaves the met3 plate 7.8 to
# 22.2 um above the site's bottom edge
set array_unit_dx 7.77
set array_unit_dy 15.0

# Bottom-plate tab, the same for every unit apart from its depth
set array_tab_x0 8.0
set array_tab_x1 9.0
set array_tab_top 7.9

# Met5 strips over each row, lower edge above the site's bottom edge. The
# P-side strips lie below and the N-side strips above, with the widest gap
# between the two pairs, because side coupling along the rows joined the
# two summing nodes by 0.36 pF with the strips interleaved (0.10 pF now).
set array_strip_y {TP 8.2 VIP 11.4 VIN 17.0 TN 20.2}
set array_strip_width 1.6
set array_strip_x0 1.0

# Vertical met4 top-plate buses, left edges
set array_bus_x {TP 190.4 TN 192.8 VIP 195.2 VIN 197.6}
set array_bus_width 1.6

# Dummy tracks join the VSS rail on this met3 spine
set array_spine_x0 188.0
set array_spine_x1 189.0

# Top-plate switches, left to right: devices, links inside each switch, lines
set array_switch_x 202.0
set array_link_x {A 206.0 B 206.8 ON 207.6 ONB 208.4}
set array_line_x {VICM 209.5 G1 210.5 G2 211.5}
set array_line_width 0.5
set array_vss_x0 212.5
set array_vss_x1 213.5
set array_vdd_x0 214.0
set array_vdd_x1 215.0

# Switch column geometry in um. The groups of element k form a pair, XBPk to
# the right of the pair's centre and XBNk mirrored to its left, so both share
# one n-well in the middle. Inside a group u runs from the pair's centre
# outwards: p-channel column, BOTTOM spine, n-channel column. The spine is
# wide because the native device's thick oxide must stay 0.7 um from the
# n-well.
set switch_pair_pitch 7.3
set switch_pair_half 3.65
set switch_first_pair -4.85
set switch_pmos_edge 1.035
set switch_nmos_edge 2.195
set switch_well_half 1.245

# Heights in um above the row's lower edge: three device levels (out, then
# the two reference switches) and the n tap; the p tap lies under track 0
set switch_level_out 8.0
set switch_level_low 12.9
set switch_level_high 17.8
set switch_ntap_y 22.28
set switch_well_bottom 7.5
set switch_well_top 22.67

# Buses on met3 over the groups, centres in um. The clock and reference
# buses keep clear of every BOTTOM spine, and only the two groups of the
# third pair (row 4) run their BOTTOM wires under buses.
set switch_buses {P2D -14.75 P2DB -15.75 REFP -16.75 REFN -18.8 VOP -19.8 VON -21.0 VDD -12.65 VSS -11.65}
set switch_bus_width 0.6
set switch_bus_top 185.2
set switch_left -23.05

# Paint rectangles listed as {x x0 y0 x1 y1}, corners relative to (x, y)
proc offset_rects {layer y rects} {
    foreach {x x0 y0 x1 y1} $rects {
        rect $layer [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]
    }
}

# Drop a via1 of height h onto a device's met1 strip, widening the strip
proc strap {x y h} {
    centred metal1 $x $y 0.26 [expr {$h + 0.12}]
    centred via1 $x $y 0.26 $h
}

# Paint a met2 bar from x0 to x1 centred on y
proc bar {x0 x1 y {height 0.32}} {
    rect metal2 $x0 [expr {$y - $height / 2.0}] $x1 [expr {$y + $height / 2.0}]
}

# Paint a p or n tap strip centred on y, its contacts inset 0.1 more than its
# local interconnect. With a supply x, run met1 out to that met3 line.
proc tap {type x0 x1 y height local inset {supply ""}} {
    set cut [list [expr {$x0 + $inset + 0.1}] [expr {$y - 0.085}] [expr {$x1 - $inset - 0.1}] [expr {$y + 0.085}]]
    rect ${type}subdiff $x0 [expr {$y - $height / 2.0}] $x1 [expr {$y + $height / 2.0}]
    rect locali [expr {$x0 + $inset}] [expr {$y - $local / 2.0}] [expr {$x1 - $inset}] [expr {$y + $local / 2.0}]
    rect ${type}subdiffcont {*}$cut
    if {$supply eq ""} { return }
    rect viali {*}$cut
    rect metal1 [expr {$x0 + 0.1}] [expr {$y - 0.2}] $supply [expr {$y + 0.2}]
    via 1 [expr {$supply - 0.67}] $y
    rect metal2 [expr {$supply - 0.85}] [expr {$y - 0.2}] $supply [expr {$y + 0.2}]
    via 2 [expr {$supply - 0.24}] $y
}

# Name the unit at site (i, j), dummies of the ring included
proc site_name {i j} {
    global pattern
    if {$i < 1 || $i > 9 || $j < 1 || $j > 7} { return D }
    return [lindex $pattern [expr {7 - $j}] [expr {$i - 1}]]
}

# Give the bottom-plate nets of row j in track order
proc row_tracks {j} {
    global pattern
    if {$j == 0 || $j == 8} { return {VSS} }
    set tracks {VSS VOP VON}
    foreach unit [lindex $pattern [expr {7 - $j}]] {
        if {[string match C* $unit]} { lappend tracks B[string range $unit 1 end] }
    }
    return $tracks
}

proc track_y {j t} {
    global pitch_y track_pitch
    return [expr {$j * $pitch_y + 0.8 + $track_pitch * $t}]
}

# Draw one MIM unit centred at (cx, cy): capm 14 x 14 on its met3 plate. It
# is painted rather than generated because the generator adds a met4 contact
# to the bottom plate, which the top-plate strips would cross.
#
# A unit's top-plate contact and met4 cover only a band under its own strip
# (at contact_y), so the strips of the other nets pass over capm rather than
# over met4. Fully covered plates coupled the two summing nodes by 0.77 pF.
# A dummy is covered fully and gets a met4 bridge to its bottom plate, which
# ties its two plates together.
proc array_mim {cx cy dummy {contact_y ""}} {
    rect metal3 [expr {$cx - 7.2}] [expr {$cy - 7.2}] [expr {$cx + ($dummy ? 8.2 : 7.2)}] [expr {$cy + 7.2}]
    centred mimcap $cx $cy 14.0 14.0
    if {$contact_y eq ""} {
        foreach {layer size} {mimcc 13.6 metal4 13.61} { centred $layer $cx $cy $size $size }
    } else {
        centred mimcc $cx $contact_y 13.6 1.6
        centred metal4 $cx $contact_y 13.61 1.61
    }
    if {$dummy} {
        rect metal4 [expr {$cx + 6.805}] [expr {$cy - 6.805}] [expr {$cx + 8.1}] [expr {$cy + 6.805}]
        centred via3 [expr {$cx + 7.7}] $cy 0.32 13.0
    }
}

# Place an instance of a generated cell with its origin at (x, y)
proc array_place {cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
}

proc array_top_net {unit} {
    return [dict get {CP TP CN TN FP VIP FN VIN} [string range $unit 0 1]]
}

# Give the track index of a unit's bottom plate in row j
proc array_track_of {unit j} {
    switch -- [string range $unit 0 1] {
        D { return 0 }
        FP { return 1 }
        FN { return 2 }
    }
    return [lsearch -exact [row_tracks $j] B[string range $unit 1 end]]
}

# Draw the 99 units with their tabs and top-plate vias
proc array_units {} {
    global pitch_x pitch_y array_unit_dx array_unit_dy
    global array_tab_x0 array_tab_x1 array_tab_top array_strip_y array_strip_width
    global array_track_end

    for {set j 0} {$j <= 8} {incr j} {
        for {set i 0} {$i <= 10} {incr i} {
            set unit [site_name $i $j]
            set x [expr {$i * $pitch_x}]
            set y [expr {$j * $pitch_y}]
            if {$unit eq "D"} {
                array_mim [expr {$x + $array_unit_dx}] [expr {$y + $array_unit_dy}] 1
            } else {
                array_mim [expr {$x + $array_unit_dx}] [expr {$y + $array_unit_dy}] 0 \
                    [expr {$y + [dict get $array_strip_y [array_top_net $unit]] + $array_strip_width / 2.0}]
            }

            # Run the tab down to its track; every CS tab reaches track 3
            set t [array_track_of $unit $j]
            set ty [track_y $j $t]
            set bottom [track_y $j [expr {[string match C* $unit] ? 3 : $t}]]
            rect metal3 [expr {$x + $array_tab_x0}] [expr {$bottom - 0.3}] \
                [expr {$x + $array_tab_x1}] [expr {$y + $array_tab_top}]
            rect via2 [expr {$x + $array_tab_x0 + 0.16}] [expr {$ty - 0.14}] \
                [expr {$x + $array_tab_x1 - 0.16}] [expr {$ty + 0.14}]
            set end [expr {$x + $array_tab_x1}]
            if {![info exists array_track_end($j,$t)] || $array_track_end($j,$t) < $end} {
                set array_track_end($j,$t) $end
            }

            if {$unit eq "D"} { continue }

            # Drop the top plate onto its strip
            set sy [expr {$y + [dict get $array_strip_y [array_top_net $unit]] + $array_strip_width / 2.0}]
            centred via4 [expr {$x + $array_unit_dx}] $sy 3.0 1.18
        }
    }
}

# Draw the bottom-plate tracks of every row out to the left edge
proc array_tracks {} {
    global array_track_end array_spine_x0 array_spine_x1

    for {set j 0} {$j <= 8} {incr j} {
        set nets [row_tracks $j]
        for {set t 0} {$t < [llength $nets]} {incr t} {
            set ty [track_y $j $t]
            set end $array_track_end($j,$t)
            if {$t == 0} {
                set center [expr {($array_spine_x0 + $array_spine_x1) / 2.0}]
                set end [expr {$center + 0.3}]
                via 2 $center $ty
            }
            rect metal2 -2.0 [expr {$ty - 0.2}] $end [expr {$ty + 0.2}]
        }
    }

    # Shield the channels of rows 1 to 7 with a met4 sheet on VSS, because
    # a track's coupling to the strips and plates above it grows with its
    # length and becomes an element error (0.042% of a unit unshielded)
    for {set j 1} {$j <= 7} {incr j} {
        set y0 [expr {[track_y $j 0] - 0.5}]
        set y1 [expr {[track_y $j 8] + 0.5}]
        rect metal4 0.0 $y0 [expr {$array_spine_x1 + 0.1}] $y1
        rect via3 [expr {$array_spine_x0 + 0.34}] [expr {$y0 + 0.5}] \
            [expr {$array_spine_x0 + 0.66}] [expr {$y0 + 0.82}]
    }

    # Join the dummy tracks to the VSS rail
    rect metal3 $array_spine_x0 -3.0 $array_spine_x1 [expr {[track_y 8 0] + 0.3}]
}

# Draw the met5 strips of rows 1 to 7 and the buses they end on
proc array_top_plates {bus_bottom} {
    global pitch_y array_strip_y array_strip_width array_strip_x0 array_bus_x array_bus_width

    foreach net {TP TN VIP VIN} {
        set bx [dict get $array_bus_x $net]
        for {set j 1} {$j <= 7} {incr j} {
            set y0 [expr {$j * $pitch_y + [dict get $array_strip_y $net]}]
            rect metal5 $array_strip_x0 $y0 [expr {$bx + $array_bus_width}] [expr {$y0 + $array_strip_width}]
            centred via4 [expr {$bx + $array_bus_width / 2.0}] [expr {$y0 + $array_strip_width / 2.0}] 1.18 1.18
        }
        rect metal4 $bx [dict get $bus_bottom $net] [expr {$bx + $array_bus_width}] [expr {$y0 + $array_strip_width}]
    }
}

# Run a met2 bar at height y from x1 to a top-plate bus and step up to it
proc array_to_bus {net x1 y height} {
    global array_bus_x
    set bx [dict get $array_bus_x $net]
    bar [expr {$bx + 0.1}] $x1 $y $height
    via 2 [expr {$bx + 0.29}] $y
    rect metal3 [expr {$bx + 0.1}] [expr {$y - 0.25}] [expr {$bx + 1.5}] [expr {$y + 0.25}]
    via 3 [expr {$bx + 1.16}] $y
}

# Run a met2 bar at height y from x0 to a vertical line and drop a via on it
proc array_to_line {net x0 y height} {
    global array_line_x array_line_width
    set lx [dict get $array_line_x $net]
    bar $x0 [expr {$lx + $array_line_width}] $y $height
    via 2 [expr {$lx + $array_line_width / 2.0}] $y
}

# Draw one switch_top at height yn, the NMOS below and the PMOS above in an
# n-well, with its gates on the G1 (ON) and G2 (ONB) lines
proc array_switch_top {cells yn a b} {
    global array_switch_x array_link_x array_line_x array_vss_x1 array_vdd_x1
    set xn $array_switch_x
    set xd [expr {$xn + 2.2}]
    set xp [expr {$xn - 0.4}]
    set xpd [expr {$xn + 1.6}]
    set yp [expr {$yn + 4.6}]

    # Place XN as four 4 um fingers, XND as two, XP and its dummy XPD; both
    # sides of each dummy are on B
    foreach {key x y} [list n16 $xn $yn n8 $xd $yn p2 $xp $yp p1 $xpd $yp] { array_place [dict get $cells $key] $x $y }

    # Join the alternating gate contacts of each NMOS
    offset_rects metal1 $yn [list $xn -1.7 2.16 0.865 2.39  $xn -1.7 -2.39 0.385 -2.16  $xn -1.7 -2.39 -1.3 2.39 \
        $xd 0.095 2.16 1.3 2.39  $xd -0.385 -2.39 1.3 -2.16  $xd 0.9 -2.39 1.3 2.39]

    # Land the PMOS gates for vias and give the unused pads their met1 area
    offset_rects metal1 $yp [list $xp -0.145 -1.6 0.145 -1.205  $xpd -0.145 0.705 0.145 1.1 \
        $xp -0.2 1.205 0.2 1.85  $xpd -0.2 -1.35 0.2 -0.705]

    # Strap the odd NMOS columns to A and the others to B
    foreach k {-2 -1 0 1 2} { strap [expr {$xn + 0.48 * $k}] [expr {$yn + ($k % 2 == 0 ? -1.2 : 1.2)}] 0.7 }
    foreach k {-1 0 1} { strap [expr {$xd + 0.48 * $k}] [expr {$yn - 1.2}] 0.7 }
    via 1 [expr {$xn - 1.5}] $yn
    via 1 [expr {$xd + 1.1}] [expr {$yn + 2.15}]

    # Strap the left side of XP to A, its right side and the dummy to B
    strap [expr {$xp - 0.24}] [expr {$yp - 0.5}] 0.26
    foreach x [list [expr {$xp + 0.24}] [expr {$xpd - 0.24}] [expr {$xpd + 0.24}]] { strap $x [expr {$yp + 0.3}] 0.26 }
    via 1 $xp [expr {$yp + 1.63}]
    via 1 $xpd [expr {$yp - 1.17}]

    # Run each NMOS bar out to its bus or line and link it to its PMOS bar
    foreach {role net nx dn nh px dp ph} [list \
            A $a [expr {$xn - 1.2}] 1.2 0.8 [expr {$xp - 0.42}] -0.5 0.4 \
            B $b {} -1.2 0.8 [expr {$xp + 0.06}] 0.3 0.4 \
            ON G1 [expr {$xn - 1.7}] 0.0 0.6 [expr {$xpd - 0.2}] -1.17 0.36 \
            ONB G2 [expr {$xd + 0.9}] 2.15 0.5 [expr {$xp - 0.2}] 1.63 0.36] {
        set lx [dict get $array_link_x $role]
        set low [expr {$yn + $dn}]
        set high [expr {$yp + $dp}]
        if {[dict exists $array_line_x $net]} {
            array_to_line $net $nx $low $nh
        } else {
            array_to_bus $net [expr {$lx + 0.4}] $low $nh
        }
        bar $px [expr {$lx + 0.4}] $high $ph
        rect metal3 $lx [expr {min($low, $high) - 0.2}] [expr {$lx + 0.4}] [expr {max($low, $high) + 0.2}]
        via 2 [expr {$lx + 0.2}] $low
        via 2 [expr {$lx + 0.2}] $high
    }

    # Tap the substrate below and the n-well above
    rect nwell [expr {$xn - 1.4}] [expr {$yp - 1.7}] [expr {$xn + 2.6}] [expr {$yp + 2.75}]
    tap p [expr {$xn - 1.8}] [expr {$xd + 1.4}] [expr {$yn - 3.1}] 0.5 0.34 0.1 $array_vss_x1
    tap n [expr {$xn - 1.1}] [expr {$xn + 2.3}] [expr {$yp + 2.2}] 0.5 0.34 0.1 $array_vdd_x1
}

# Draw one reset NMOS at height yr between a top-plate net and VICM
proc array_reset {cell yr net} {
    global array_switch_x array_vss_x1
    set xr $array_switch_x
    array_place $cell $xr $yr

    # Land the gate below the device and enlarge the unused pad above
    offset_rects metal1 $yr [list $xr -0.145 1.16 0.145 1.55 $xr -0.2 -1.8 0.2 -1.16]
    via 1 $xr [expr {$yr - 1.62}]

    # Strap source and drain and run them to the bus and VICM, the gate to RST
    strap [expr {$xr - 0.24}] [expr {$yr - 0.58}] 0.26
    strap [expr {$xr + 0.24}] [expr {$yr + 0.58}] 0.26
    array_to_bus $net [expr {$xr - 0.06}] [expr {$yr - 0.58}] 0.45
    array_to_line VICM [expr {$xr + 0.06}] [expr {$yr + 0.58}] 0.45
    array_to_line G1 [expr {$xr - 0.2}] [expr {$yr - 1.62}] 0.36

    # Tap the substrate
    tap p [expr {$xr - 1.0}] [expr {$xr + 1.0}] [expr {$yr - 2.45}] 0.5 0.34 0.1 $array_vss_x1
}

# Draw the top-plate switches, the resets and their vertical lines
proc array_switches {} {
    global array_line_x array_line_width array_vss_x0 array_vss_x1 array_vdd_x0 array_vdd_x1
    foreach {key type w nf} {n16 nfet 4 4 n8 nfet 4 2 p2 pfet 2 1 p1 pfet 1 1 n2 nfet 2 1} {
        dict set cells $key [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 w $w l 0.15 nf $nf guard 0]
    }

    # Place XRTP, XRTN, XRIP and XRIN nearest the RST rail
    foreach net {TP TN VIP VIN} yr {4.0 9.0 14.0 19.0} { array_reset [dict get $cells n2] $yr $net }

    # Place XP1P and XP1N on the P1 segments of G1 and G2, then XP2P and XP2N
    foreach {yn a b} {26.0 VICM TP 38.0 VICM TN 50.0 TP VIP 62.0 TN VIN} { array_switch_top $cells $yn $a $b }

    # Draw the vertical lines and label the gate and common-mode ports
    foreach {net bottom top} {VICM 4.2 39.8 G1 -0.1 17.7 G1 25.5 38.5 G1 49.5 62.5 G2 27.7 40.6 G2 51.7 64.6} {
        set x [dict get $array_line_x $net]
        rect metal3 $x $bottom [expr {$x + $array_line_width}] $top
    }
    rect metal3 $array_vss_x0 -3.0 $array_vss_x1 59.3
    rect metal3 $array_vdd_x0 -0.1 $array_vdd_x1 69.1
    foreach {name net y} {VICM VICM 20.0 P1 G1 31.0 P1B G2 33.0 P2 G1 55.0 P2B G2 57.0} {
        set x [dict get $array_line_x $net]
        port_label $name metal3 $x $y [expr {$x + $array_line_width}] [expr {$y + 1.0}]
    }

    # Bring RST and VDD up under the VSS rail on met2
    set g1 [dict get $array_line_x G1]
    set vdd [expr {($array_vdd_x0 + $array_vdd_x1) / 2.0}]
    rect metal2 $g1 -8.0 [expr {$g1 + $array_line_width}] 0.3
    rect metal2 [expr {$vdd - 0.3}] -6.0 [expr {$vdd + 0.3}] 0.3
    via 2 [expr {$g1 + $array_line_width / 2.0}] 0.14
    via 2 $vdd 0.14
    via 2 $vdd -5.0
}

# Draw the array with its top-plate switches and the rails below both parts
proc draw_array {} {
    global array_track_end array_bus_x array_bus_width array_vdd_x1 switch_left
    array unset array_track_end
    array_units
    array_tracks
    array_top_plates {TP 3.0 TN 8.0 VIP 13.0 VIN 18.0}
    array_switches

    # Run the VSS, VDD and RST rails below the array and the switch column
    rect metal3 $switch_left -3.0 $array_vdd_x1 -1.0
    rect metal3 $switch_left -6.0 $array_vdd_x1 -4.0
    rect metal2 $switch_left -8.0 $array_vdd_x1 -7.6

    # Label the summing nodes on their buses
    foreach net {VIP VIN} {
        set bx [dict get $array_bus_x $net]
        port_label $net metal4 $bx 100.0 [expr {$bx + $array_bus_width}] 101.0
    }
}

# Give the x of a group's gate contact in column pmos or nmos
proc switch_gate_x {xc side column l} {
    global switch_pmos_edge switch_nmos_edge
    if {$column eq "pmos"} { return [expr {$xc + $side * ($switch_pmos_edge - $l / 2.0 - 0.26)}] }
    return [expr {$xc + $side * ($switch_nmos_edge + $l / 2.0 + 0.26)}]
}

# Draw one switch group as a column pair of devices per level. The pair's
# centre is xc and side is +1 (right) or -1 (left, mirrored), base is the
# row's lower edge. A level is {bottom pmos w l nmos w l nmos_top terminal},
# terminal being one y or {pmos_y nmos_y}. The BOTTOM spine is {bottom top
# via_y ...} in absolute y.
proc switch_group {xc side base levels spine} {
    global switch_pmos_edge switch_nmos_edge

    foreach level $levels {
        lassign $level bottom pdevice pw pl ndevice nw nl ntop terminal
        set bottom [expr {$base + $bottom}]
        set ntop [expr {$base + $ntop}]
        set nbottom [expr {$ntop - $nw}]
        lassign $terminal pterminal nterminal
        if {$nterminal eq ""} { set nterminal $pterminal }

        # Place the p-channel device gate down and the n-channel device gate up
        set xp [switch_gate_x $xc $side pmos $pl]
        set xn [switch_gate_x $xc $side nmos $nl]
        place_device $pdevice $pw $pl bottom $xp $bottom
        place_device $ndevice $nw $nl top $xn $nbottom

        # Bring the outer terminals and the gates out on met1
        set outer [expr {$xc + $side * ($switch_pmos_edge - $pl - 0.405)}]
        rect metal1 [expr {$outer - 0.115}] [expr {$bottom + 0.06}] \
            [expr {$outer + 0.115}] [expr {$bottom + max($pw, 2.0)}]
        via 1 $outer [expr {$base + $pterminal}]
        set outer [expr {$xc + $side * ($switch_nmos_edge + $nl + 0.405)}]
        rect metal1 [expr {$outer - 0.115}] [expr {min($nbottom, $bottom)}] \
            [expr {$outer + 0.115}] [expr {$ntop - 0.06}]
        via 1 $outer [expr {$base + $nterminal}]
        foreach x [list $xp $xn] y [list [expr {$bottom - 0.275}] [expr {$ntop + 0.275}]] {
            centred metal1 $x $y 0.32 0.26
            via 1 $x $y x
        }
    }

    # Join the inner sides of both columns in one spine
    set spine_x [expr {$xc + $side * ($switch_pmos_edge + $switch_nmos_edge) / 2.0}]
    set half [expr {($switch_nmos_edge - $switch_pmos_edge) / 2.0 + 0.03}]
    rect metal1 [expr {$spine_x - $half}] [lindex $spine 0] [expr {$spine_x + $half}] [lindex $spine 1]
    foreach y [lrange $spine 2 end] { via 1 $spine_x $y }
    return $spine_x
}

# Draw the n-well and its tap across a pair's p-channel columns
proc switch_well {xc base well_bottom} {
    global switch_well_half switch_ntap_y switch_well_top
    rect nwell [expr {$xc - $switch_well_half}] [expr {$base + $well_bottom}] \
        [expr {$xc + $switch_well_half}] [expr {$base + $switch_well_top}]
    set y [expr {$base + $switch_ntap_y}]
    tap n [expr {$xc - 1.0}] [expr {$xc + 1.0}] $y 0.42 0.25 0.05
    centred metal1 $xc $y 0.7 0.32
    centred mcon $xc $y 0.58 0.17
    via 1 $xc $y
}

# Run met2 lines across the row from x1 to the buses, one per {net y}
proc switch_to_buses {x1 lines} {
    global switch_buses switch_left
    foreach {net y} $lines {
        bar [expr {$switch_left + 0.1}] $x1 $y
        via 2 [dict get $switch_buses $net] $y
    }
}

# Draw the groups of one row of elements
proc switch_row {j} {
    global pitch_y switch_first_pair switch_pair_pitch switch_pair_half switch_well_bottom switch_ntap_y
    global switch_level_out switch_level_low switch_level_high
    set out $switch_level_out
    set low $switch_level_low
    set high $switch_level_high
    set base [expr {$j * $pitch_y}]
    set tracks [row_tracks $j]

    # Stack the out switch, then the REFN and REFP switches, swapped on the
    # N side so that each local gate line joins pads at one height
    set refn {pfet_01v8 0.5 0.15 nfet_01v8 2 0.15}
    set refp {pfet_01v8 4 0.15 nfet_01v8 0.5 0.15}
    foreach side {P N} dy {0.4 1.2} lower [list $refn $refp] upper [list $refp $refn] {
        set levels($side) [list \
            [list $out pfet_01v8_lvt 4 0.35 nfet_03v3_nvt 2.5 0.65 [expr {$out + 2.5}] [expr {$out + $dy}]] \
            [list $low {*}$lower [expr {$low + 2.0}] [expr {$low + $dy + 0.1}]] \
            [list $high {*}$upper [expr {$high + 2.0}] [expr {$high + $dy + 0.1}]]]
    }

    # List the row's elements in track order; the first pair sits nearest the array
    set elements {}
    foreach net [lrange $tracks 3 end] {
        set element [string range $net 2 end]
        if {$element ni $elements} { lappend elements $element }
    }

    foreach element $elements {
        set xc [expr {$switch_first_pair - [lsearch $elements $element] * $switch_pair_pitch}]

        # Place the element's P group right of the pair centre, N group left,
        # and continue each bottom-plate track to its group's spine
        foreach side {1 -1} name {P N} {
            set y [track_y $j [lsearch $tracks B$name$element]]
            set top [expr {$base + $high + ($side > 0 ? 4.0 : 2.0)}]
            set spine_x [switch_group $xc $side $base $levels($name) [list [expr {$y - 0.2}] $top $y]]
            rect metal2 [expr {$spine_x - 0.2}] [expr {$y - 0.2}] -1.0 [expr {$y + 0.2}]
        }

        # Join the gates of both groups on local lines
        foreach column {pmos pmos nmos nmos} y [list [expr {$low - 0.275}] [expr {$high - 0.275}] \
                [expr {$low + 2.275}] [expr {$high + 2.275}]] net {ENB EPB EN EP} {
            set y [expr {$base + $y}]
            bar [expr {[switch_gate_x $xc -1 $column 0.15] - 0.2}] [expr {[switch_gate_x $xc 1 $column 0.15] + 0.2}] $y
            port_label $net$element metal2 [expr {$xc - 0.1}] [expr {$y - 0.1}] [expr {$xc + 0.1}] [expr {$y + 0.1}]
        }
        switch_well $xc $base $switch_well_bottom
    }

    # Run the shared lines to their buses
    set lines {}
    foreach {net y} [list P2DB [expr {$out - 0.275}] VOP [expr {$out + 0.4}] VON [expr {$out + 1.2}] \
            P2D [expr {$out + 2.775}] REFN [expr {$low + 0.5}] REFP [expr {$low + 1.3}] \
            REFP [expr {$high + 0.5}] REFN [expr {$high + 1.3}] VDD $switch_ntap_y] {
        lappend lines $net [expr {$base + $y}]
    }
    switch_to_buses [expr {$switch_first_pair + $switch_pair_half - 0.45}] $lines
}

# Draw the reset inverter and the output ties in row 0
proc switch_reset {} {
    global switch_first_pair switch_pair_pitch switch_pair_half switch_well_bottom switch_ntap_y
    global switch_level_out switch_level_low
    set out $switch_level_out
    set low $switch_level_low

    # Place the ties, VOP right of each pair centre and VON left
    set level [list $out pfet_01v8_lvt 4 0.35 nfet_03v3_nvt 2.5 0.65 [expr {$out + 2.5}] [expr {$out + 0.4}]]
    foreach pair {0 1} {
        set xc [expr {$switch_first_pair - $pair * $switch_pair_pitch}]
        foreach side {1 -1} y [list [expr {$out + 1.2}] [expr {$out + 2.0}]] {
            switch_group $xc $side 0 [list $level] [list $out [expr {$out + 4.0}] $y]
        }
        switch_well $xc 0 $switch_well_bottom
    }

    # Place the inverter in the third pair's right half; its spine is RST
    # and runs down to the RST rail below the array
    set xc [expr {$switch_first_pair - 2 * $switch_pair_pitch}]
    set level [list $low pfet_01v8 2 0.15 nfet_01v8 1 0.15 [expr {$low + 2.0}] [list [expr {$low + 0.5}] [expr {$low + 1.3}]]]
    set spine_x [switch_group $xc 1 0 [list $level] [list -7.95 [expr {$low + 2.0}] -7.8 [expr {$out + 2.775}]]]
    switch_well $xc 0 [expr {$low - 0.6}]

    # Join RST_N from the ties' and the inverter's gates on a met3 jumper
    set jumper [expr {$xc - 2.9}]
    rect metal3 [expr {$jumper - 0.2}] [expr {$out - 0.45}] [expr {$jumper + 0.2}] [expr {$low + 2.45}]
    foreach y [list [expr {$out - 0.275}] [expr {$low - 0.275}] [expr {$low + 2.275}]] \
            gate [list [switch_gate_x $switch_first_pair 1 pmos 0.35] [switch_gate_x $xc 1 pmos 0.15] \
                [switch_gate_x $xc 1 nmos 0.15]] {
        bar [expr {$jumper - 0.2}] [expr {$gate + 0.2}] $y
        via 2 $jumper $y
    }
    port_label RST_N metal2 [expr {$jumper + 0.4}] [expr {$out - 0.375}] [expr {$jumper + 0.6}] [expr {$out - 0.175}]

    # Run RST from the inverter to the ties' n-channel gates
    bar [expr {$spine_x - 0.2}] [expr {[switch_gate_x $switch_first_pair 1 nmos 0.65] + 0.2}] [expr {$out + 2.775}]

    # Run VCM along the ties' outer terminals
    set vcm_left [expr {$switch_first_pair - $switch_pair_pitch - $switch_pair_half + 0.4}]
    set y [expr {$out + 0.4}]
    bar $vcm_left [expr {$switch_first_pair + $switch_pair_half - 0.4}] $y
    port_label VCM metal2 [expr {$vcm_left + 0.1}] [expr {$y - 0.1}] [expr {$vcm_left + 0.3}] [expr {$y + 0.1}]

    # Run the ties' outputs and the inverter's supplies to the buses
    switch_to_buses [expr {$switch_first_pair + $switch_pair_half - 0.45}] [list VOP [expr {$out + 1.2}] \
        VON [expr {$out + 2.0}] VDD [expr {$low + 0.5}] VSS [expr {$low + 1.3}] VDD $switch_ntap_y]
}

# Draw the buses and the tracks' shared nets
proc switch_buses {} {
    global switch_buses switch_bus_width switch_bus_top switch_left switch_first_pair switch_pair_pitch
    set half [expr {$switch_bus_width / 2.0}]

    # Draw the buses; VSS joins its rail, VDD crosses it on met4
    foreach {net x} $switch_buses {
        set bottom [expr {$net eq "VSS" ? -2.0 : ($net eq "VDD" ? -0.56 : 0.0)}]
        rect metal3 [expr {$x - $half}] $bottom [expr {$x + $half}] $switch_bus_top
        port_label $net metal3 [expr {$x - 0.2}] 20.0 [expr {$x + 0.2}] 20.4
    }
    set x [dict get $switch_buses VDD]
    rect metal4 [expr {$x - $half}] -5.35 [expr {$x + $half}] -0.1
    via 3 $x -0.3
    via 3 $x -5.0

    # Run track 0 of every row and tracks 1 and 2 of the inner rows; tap
    # the substrate under every track 0
    for {set j 0} {$j <= 8} {incr j} {
        set y [track_y $j 0]
        tap p [expr {$switch_left + 0.1}] -1.35 $y 0.45 0.25 0.05
        foreach pair {0 1 2} {
            foreach dx {-2.95 2.95} {
                set x [expr {$switch_first_pair - $pair * $switch_pair_pitch + $dx}]
                centred metal1 $x $y 0.4 0.32
                centred mcon $x $y 0.28 0.17
                via 1 $x $y
            }
        }
        foreach net [lrange [row_tracks $j] 0 2] t {0 1 2} {
            if {$net eq ""} { continue }
            set y [track_y $j $t]
            rect metal2 [expr {$switch_left + 0.1}] [expr {$y - 0.2}] -1.0 [expr {$y + 0.2}]
            via 2 [dict get $switch_buses $net] $y
        }
    }
}

# Draw the switch column left of the array
proc draw_switches {} {
    for {set j 1} {$j <= 7} {incr j} { switch_row $j }
    switch_reset
    switch_buses
}

# Draw the block and write its GDS; any error leaves no GDS and a failed exit
drc off
load cap_array -silent
if {[catch {
    draw_switches
    draw_array
    select top cell
    puts "layout: cap_array [box width] x [box height] (internal units)"
    gds write build/gds/cap_array.gds
    source [file join [file dirname [info script]] lef.tcl]
    write_lef build/lef/cap_array.lef
} message]} {
    puts stderr "layout: $message"
    exit 1
}
quit -noprompt
