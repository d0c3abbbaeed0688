namespace eval filpair {}

proc filpair::mirror_load_defaults {} {
    return {w ? l ? fingers ? dummies 1 x 0 y 0 ring_width 0.34 ring_gap 0.4}
}

proc filpair::mirror_load_check {who arglist} {
    variable limit
    set p [options $who [mirror_load_defaults] $arglist]
    set p [matched_check $who $p]
    require_count $who fingers [dict get $p fingers] 1 4 $limit(fingers)
    return $p
}

proc filpair::mirror_load {args} {
    set who filpair::mirror_load
    set p [mirror_load_check $who $args]
    dict with p {}
    lassign [cc_pair_rows $fingers $dummies] upper lower
    set result [dict create w $w l $l fingers $fingers dummies $dummies rows [list $upper $lower]]
    lassign [two_rows p $w $l $upper $lower $x $y {A g B g}] top bottom

    # diode and output straps
    set rows [list $top $bottom]
    set cx [strap_x $top left]
    set gate [m1_strap $cx [lmap row $rows {rect_units [dict get $row gate_li g]}] \
        [lmap row $rows {rect_units [dict get $row drain_m2 A]}]]
    set diode [m3_strap $cx [lmap row $rows {rect_units [dict get $row drain_m2 A]}]]
    set output [m3_strap [strap_x $top right] [lmap row $rows {rect_units [dict get $row drain_m2 B]}]]

    # n+ ring and vdd tie
    set inside [union [list [rect_units [dict get $top bbox]] [rect_units [dict get $bottom bbox]] \
        $gate $diode $output]]
    set ring [part guard_ring -box [rect_um [grow $inside [grid_units $ring_gap]]] -type n -width $ring_width]
    tie_to_ring [rect_units [dict get $top source_m1]] [dict get $ring bbox] $ring_width right

    dict set result pins [dict create \
        x [list m3 [rect_um $diode]] \
        out [list m3 [rect_um $output]] \
        vdd [dict get $ring pins vdd]]
    dict set result bbox [dict get $ring bbox]
    dict set result ring [dict get $ring ring]
    dict set result row_upper $top
    dict set result row_lower $bottom
    return $result
}
