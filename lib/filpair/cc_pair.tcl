namespace eval filpair {}

proc filpair::cc_pair_defaults {} {
    return {w ? l ? fingers ? dummies 1 x 0 y 0 ring_width 0.34 ring_gap 0.4}
}

proc filpair::cc_pair_check {who arglist} {
    variable limit
    set p [options $who [cc_pair_defaults] $arglist]
    set p [matched_check $who $p]
    # Each row holds half of each device in runs of even length, which takes a multiple of 4.
    require_count $who fingers [dict get $p fingers] 1 4 $limit(fingers)
    return $p
}

# finger order of both rows
proc filpair::cc_pair_rows {fingers dummies} {
    set half [expr {$fingers / 2}]
    if {$half % 4 == 0} {
        set upper [string repeat A [expr {$half / 2}]][string repeat B $half][string repeat A [expr {$half / 2}]]
    } else {
        set upper [string repeat A $half][string repeat B $half]
    }
    set ends [string repeat d $dummies]
    set lower [string map {A B B A} $upper]
    return [list $ends$upper$ends $ends$lower$ends]
}

proc filpair::cc_pair {args} {
    set who filpair::cc_pair
    set p [cc_pair_check $who $args]
    dict with p {}
    lassign [cc_pair_rows $fingers $dummies] upper lower

    set result [dict create w $w l $l fingers $fingers dummies $dummies rows [list $upper $lower]]
    lassign [two_rows n $w $l $upper $lower $x $y {}] top bottom

    # gate and drain straps
    set straps {}
    foreach letter {A B} side {left right} {
        set cx [strap_x $top $side]
        set gate [m1_strap $cx [lmap row [list $top $bottom] {rect_units [dict get $row gate_li $letter]}]]
        set drain [m3_strap $cx [lmap row [list $top $bottom] {rect_units [dict get $row drain_m2 $letter]}]]
        dict set straps $letter [list $gate $drain]
    }

    # guard ring
    set inside [union [list \
        [rect_units [dict get $top bbox]] [rect_units [dict get $bottom bbox]] \
        {*}[dict get $straps A] {*}[dict get $straps B]]]
    set ring [part guard_ring -box [rect_um [grow $inside [grid_units $ring_gap]]] -type p -width $ring_width]

    set pins [dict create \
        ga [list m1 [rect_um [lindex [dict get $straps A] 0]]] \
        gb [list m1 [rect_um [lindex [dict get $straps B] 0]]] \
        da [list m3 [rect_um [lindex [dict get $straps A] 1]]] \
        db [list m3 [rect_um [lindex [dict get $straps B] 1]]] \
        s [list m1 [dict get $top source_m1]]]
    dict set pins vss [dict get $ring pins vss]
    dict set result pins $pins
    dict set result bbox [dict get $ring bbox]
    dict set result ring [dict get $ring ring]
    dict set result row_upper $top
    dict set result row_lower $bottom
    return $result
}
