namespace eval filpair {}

proc filpair::source_pair_defaults {} {
    return {w ? l ? fingers ? dummies 1 x 0 y 0 ring_width 0.34 ring_gap 0.4}
}

proc filpair::source_pair_check {who arglist} {
    variable limit
    set p [options $who [source_pair_defaults] $arglist]
    set p [matched_check $who $p]
    set fingers [dict get $p fingers]
    require_count $who fingers $fingers 1 1 $limit(fingers)
    if {$fingers < 4} {
        error "$who: parameter fingers must be at least 4, got $fingers"
    }
    return $p
}

# finger order of both rows
proc filpair::source_pair_rows {fingers dummies} {
    if {$fingers % 4 == 0} {
        return [cc_pair_rows $fingers $dummies]
    }

    # Each row is symmetric about its own centre, so both centroids sit there.
    set ends [string repeat d $dummies]
    set upper AA[string repeat B [expr {$fingers - 4}]]AA
    set lower [string map {A B B A} $upper]
    return [list $ends$upper$ends $ends$lower$ends]
}

proc filpair::source_pair {args} {
    set who filpair::source_pair
    set p [source_pair_check $who $args]
    dict with p {}
    lassign [source_pair_rows $fingers $dummies] upper lower
    set result [dict create w $w l $l fingers $fingers dummies $dummies rows [list $upper $lower]]
    lassign [two_rows p $w $l $upper $lower $x $y {A g B g}] top bottom
    set rows [list $top $bottom]

    # gate and drain straps
    set left [strap_x $top left]
    set right [strap_x $top right]
    set gate [m1_strap $left [lmap row $rows {rect_units [dict get $row gate_li g]}]]
    set drain_a [m3_strap $left [lmap row $rows {rect_units [dict get $row drain_m2 A]}]]
    set drain_b [m3_strap $right [lmap row $rows {rect_units [dict get $row drain_m2 B]}]]

    # The lower row orders its drain buses B then A, so each strap is stretched over both
    # straps' height to keep da and db mirror images.
    lassign [union [list $drain_a $drain_b]] - low - high
    set drain_a [lreplace $drain_a 1 1 $low]
    set drain_a [lreplace $drain_a 3 3 $high]
    set drain_b [lreplace $drain_b 1 1 $low]
    set drain_b [lreplace $drain_b 3 3 $high]
    paint_rect m3 $drain_a
    paint_rect m3 $drain_b

    # n+ ring and vdd tie
    set inside [union [list [rect_units [dict get $top bbox]] [rect_units [dict get $bottom bbox]] \
        $gate $drain_a $drain_b]]
    set ring [part guard_ring -box [rect_um [grow $inside [grid_units $ring_gap]]] -type n -width $ring_width]
    tie_to_ring [rect_units [dict get $top source_m1]] [dict get $ring bbox] $ring_width right

    lassign [rect_units [dict get $top source_m1]] x0 - x1
    dict set result axis [um [expr {($x0 + $x1) / 2}]]
    dict set result pins [dict create \
        g [list m1 [rect_um $gate]] \
        da [list m3 [rect_um $drain_a]] \
        db [list m3 [rect_um $drain_b]] \
        vdd [dict get $ring pins vdd]]
    dict set result bbox [dict get $ring bbox]
    dict set result ring [dict get $ring ring]
    dict set result row_upper $top
    dict set result row_lower $bottom
    return $result
}
