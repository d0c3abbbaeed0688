namespace eval filpair {}

# moved and flipped frame
proc filpair::placed {x y flip body} {
    variable place
    set saved $place
    lassign $place ox oy sense
    set place [list [expr {$ox + $x}] [expr {$oy + $sense * $y}] [expr {$flip ? -$sense : $sense}]]
    try {
        uplevel 1 $body
    } finally {
        set place $saved
    }
}

# local rectangle to cell
proc filpair::to_cell {rect} {
    variable place
    lassign $place ox oy sense
    lassign $rect x0 y0 x1 y1
    set ya [expr {$oy + $sense * $y0}]
    set yb [expr {$oy + $sense * $y1}]
    return [list [expr {$ox + min($x0, $x1)}] [expr {min($ya, $yb)}] \
                 [expr {$ox + max($x0, $x1)}] [expr {max($ya, $yb)}]]
}

proc filpair::paint_rect {layer rect} {
    variable painting
    lassign [to_cell $rect] x0 y0 x1 y1
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "filpair: empty $layer rectangle $rect"
    }
    if {$painting} {
        box values $x0 $y0 $x1 $y1
        paint $layer
    }
}

# A primitive's shapes depend on its sizes only, so a run that paints nothing gives its box.
proc filpair::measured {body} {
    variable painting
    set saved $painting
    set painting 0
    try {
        return [uplevel 1 $body]
    } finally {
        set painting $saved
    }
}

# Unlike paint_rect, pin takes its rectangle in um and in cell coordinates.
proc filpair::pin {name layer rect} {
    lassign [rect_units $rect] x0 y0 x1 y1
    box values $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# a net name that is not a port
proc filpair::net_label {name layer rect} {
    lassign [rect_units $rect] x0 y0 x1 y1
    box values $x0 $y0 $x1 $y1
    label $name c $layer
}

# Magic reports a GDS file that it cannot open and carries on, so the file is looked at after.
proc filpair::write_gds {path} {
    select top cell
    file delete -force $path
    gds write $path
    if {![file exists $path] || [file size $path] == 0} {
        error "$path was not written"
    }
}

# rectangle helpers
proc filpair::grow {rect dx {dy ""}} {
    if {$dy eq ""} {
        set dy $dx
    }
    lassign $rect x0 y0 x1 y1
    return [list [expr {$x0 - $dx}] [expr {$y0 - $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

proc filpair::union {args} {
    set rects [concat {*}$args]
    lassign [lindex $rects 0] x0 y0 x1 y1
    foreach rect [lrange $rects 1 end] {
        lassign $rect a b c d
        set x0 [expr {min($x0, $a)}]
        set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]
        set y1 [expr {max($y1, $d)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

proc filpair::rect_um {rect} {
    return [lmap value $rect {um $value}]
}

proc filpair::rect_units {rect} {
    return [lmap value $rect {grid_units $value}]
}

# cut centred on a point
proc filpair::square {cx cy size} {
    set half [expr {$size / 2}]
    return [list [expr {$cx - $half}] [expr {$cy - $half}] [expr {$cx - $half + $size}] [expr {$cy - $half + $size}]]
}
