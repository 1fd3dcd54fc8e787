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
