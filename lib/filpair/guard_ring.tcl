namespace eval filpair {}

proc filpair::guard_ring_defaults {} {
    return {box ? type ? width 0.34 net auto}
}

proc filpair::guard_ring_width_min {} {
    variable rule
    return [expr {$rule(licon.1) + 2 * $rule(licon.5c)}]
}

proc filpair::guard_ring_check {who arglist} {
    variable limit
    set p [options $who [guard_ring_defaults] $arglist]
    dict with p {}
    require_choice $who type $type {n p}
    require_size $who width $width [guard_ring_width_min] $limit(ring_width)
    if {[llength $box] != 4} {
        error "$who: parameter box must be four numbers x0 y0 x1 y1, got \"$box\""
    }
    foreach value $box {
        require_place $who box $value
    }
    lassign $box x0 y0 x1 y1
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "$who: parameter box must have x1 > x0 and y1 > y0, got \"$box\""
    }
    dict set p box [lmap value $box {um [grid_units $value]}]
    return [grid_form $p width]
}

# the ring options of a primitive that draws its own ring
proc filpair::ring_check {who ring_width ring_gap} {
    variable limit
    require_size $who ring_width $ring_width [guard_ring_width_min] $limit(ring_width)
    require_size $who ring_gap $ring_gap 0.3 $limit(ring_gap)
}

proc filpair::guard_ring {args} {
    return [guard_ring_draw [guard_ring_check filpair::guard_ring $args]]
}

proc filpair::guard_ring_draw {p} {
    dict with p {}
    if {$net eq "auto"} {
        set net [expr {$type eq "p" ? "vss" : "vdd"}]
    }
    lassign [rect_units $box] x0 y0 x1 y1
    set thickness [grid_units $width]
    set X0 [expr {$x0 - $thickness}]
    set Y0 [expr {$y0 - $thickness}]
    set X1 [expr {$x1 + $thickness}]
    set Y1 [expr {$y1 + $thickness}]
    set sides [list \
        [list $X0 $Y0 $X1 $y0] [list $X0 $y1 $X1 $Y1] \
        [list $X0 $y0 $x0 $y1] [list $x1 $y0 $X1 $y1]]

    # tap, li and metal 1
    set tap [expr {$type eq "p" ? "psd" : "nsd"}]
    set contact [expr {$type eq "p" ? "psc" : "nsc"}]
    if {$type eq "n"} {
        paint_rect nwell [grow [list $X0 $Y0 $X1 $Y1] [rule_units difftap.10]]
    }
    foreach side $sides {
        paint_rect $tap $side
        paint_rect li $side
        paint_rect m1 $side
    }

    # cuts clear of the corners
    set half [expr {[rule_units licon.1] / 2}]
    set mid [expr {$thickness / 2}]
    set clear [expr {max([rule_units ct.2], [rule_units licon.2])}]
    set cuts [list \
        [list $x0 [expr {$Y0 + $mid - $half}] $x1 [expr {$Y0 + $mid + $half}]] \
        [list $x0 [expr {$y1 + $mid - $half}] $x1 [expr {$y1 + $mid + $half}]] \
        [list [expr {$X0 + $mid - $half}] [expr {$y0 + $clear}] [expr {$X0 + $mid + $half}] [expr {$y1 - $clear}]] \
        [list [expr {$x1 + $mid - $half}] [expr {$y0 + $clear}] [expr {$x1 + $mid + $half}] [expr {$y1 - $clear}]]]
    foreach cut $cuts {
        paint_rect $contact $cut
        paint_rect mcon $cut
    }

    return [dict create type $type net $net box $box \
        bbox [rect_um [to_cell [list $X0 $Y0 $X1 $Y1]]] \
        ring [lmap side $sides {rect_um [to_cell $side]}] \
        pins [dict create $net [list m1 [rect_um [to_cell [lindex $sides 0]]]]]]
}
