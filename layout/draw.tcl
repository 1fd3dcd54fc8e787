# Painting procs of the drawn cells

# Paint a rectangle from two corners in any order, snapped to the 5 nm grid
proc rect {layer x0 y0 x1 y1} {
    set corners {}
    foreach value [list [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]] {
        lappend corners [expr {round($value * 200.0)}]
    }
    box values {*}$corners
    paint $layer
}

# Paint a rectangle of width w and height h centred at (x, y)
proc centred {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# Paint a via centred at (x, y) with its metal pads; the met1 pad of a via1
# runs along y unless along is x
proc via {level x y {along y}} {
    set shapes [dict get {
        1 {metal1 0.26 0.32 metal2 0.32 0.26 via1 0.26 0.26}
        2 {metal2 0.37 0.28 metal3 0.33 0.33 via2 0.28 0.28}
        3 {metal3 0.32 0.38 metal4 0.33 0.33 via3 0.32 0.32}
    } $level]
    if {$along eq "x"} { set shapes [lreplace $shapes 1 2 0.32 0.26] }
    foreach {layer w h} $shapes { centred $layer $x $y $w $h }
}

# Paint a via with square pads that meet every enclosure rule, level 0
# being an mcon
proc square_via {level x y} {
    set shapes [dict get {
        0 {mcon 0.17 metal1 0.29}
        1 {via1 0.26 metal1 0.32 metal2 0.32}
        2 {via2 0.28 metal2 0.37 metal3 0.37}
        3 {via3 0.32 metal3 0.38 metal4 0.38}
    } $level]
    foreach {layer size} $shapes { centred $layer $x $y $size $size }
}

# Label a port on a drawn shape of the edited cell, with its index if given
proc port_label {name layer x0 y0 x1 y1 {index ""}} {
    box values [expr {round($x0 * 200)}] [expr {round($y0 * 200)}] [expr {round($x1 * 200)}] [expr {round($y1 * 200)}]
    label $name c $layer
    port make {*}$index
}

# Place a generated device with its channel centred on x and starting at y,
# and give the y of its gate contact. Each kind is generated once, with no
# guard ring and its gate contact on the side that gate names.
proc place_device {device w l gate x y} {
    global device_cells
    set key $device,$w,$l,$gate
    if {![info exists device_cells($key)]} {
        set top [expr {$gate eq "top"}]
        set name [magic::gencell_makecell sky130::sky130_fd_pr__$device \
            w $w l $l nf 1 guard 0 topc $top botc [expr {1 - $top}]]

        # Find the channel, the gate contact and the extent in internal units
        magic::pushstack $name
        select top cell
        set extent [box values]
        set channel_type [dict get {nfet_01v8 nmos pfet_01v8 pmos nfet_01v8_lvt nmoslvt
            pfet_01v8_lvt pmoslvt nfet_03v3_nvt nnmos} $device]
        set boxes {}
        foreach type [list $channel_type polycont] {
            select clear
            box values {*}$extent
            select area $type
            lappend boxes [select bbox]
        }
        select clear
        magic::popstack
        set device_cells($key) [list $name $extent {*}$boxes]
    }

    lassign $device_cells($key) name extent channel contact
    lassign $channel channel_x0 channel_y0 channel_x1
    set llx [expr {round($x * 200) - ($channel_x0 + $channel_x1) / 2 + [lindex $extent 0]}]
    set lly [expr {round($y * 200) - $channel_y0 + [lindex $extent 1]}]
    box values $llx $lly $llx $lly
    getcell $name
    return [expr {$y + (([lindex $contact 1] + [lindex $contact 3]) / 2.0 - $channel_y0) / 200.0}]
}
