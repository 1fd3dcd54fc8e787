# Capacitor array layout

# The 60 units sit in a 9 x 7 grid inside a ring of dummy units. Each group
# (P and N units, feedback units of each side) has its centroid at the grid
# centre, so a linear gradient cancels in p = CF/(CF + CS) and between the
# sides. Element k's P and N units are mirror images about the centre column,
# in one row, so a gradient across the rows also cancels in each element and
# both switch groups of an element share one row of the switch column. The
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

# Paint one rectangle, corners in um
proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Label a port on a drawn shape of the top cell
proc port_label {name layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make
}

# Name the unit at site (i, j), dummies of the ring included
proc site_name {i j} {
    global pattern
    if {$i < 1 || $i > 9 || $j < 1 || $j > 7} { return D }
    return [lindex $pattern [expr {7 - $j}] [expr {$i - 1}]]
}

# Give the bottom-plate nets of row j in track order
proc row_tracks {j} {
    set tracks {VSS VOP VON}
    for {set i 1} {$i <= 9} {incr i} {
        set unit [site_name $i $j]
        if {[regexp {^C([PN])(\d+)$} $unit -> side element]} {
            lappend tracks B$side$element
        }
    }
    return $tracks
}

# Centre of track t of row j in um
proc track_y {j t} {
    global pitch_y track_pitch
    return [expr {$j * $pitch_y + 0.8 + $track_pitch * $t}]
}
