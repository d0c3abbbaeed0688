namespace eval filpair {}

proc filpair::tail_mirror_defaults {} {
    return {w ? l ? ratio ? dummies 1 x 0 y 0 ring_width 0.34 ring_gap 0.4}
}

proc filpair::tail_mirror_check {who arglist} {
    variable limit
    set p [options $who [tail_mirror_defaults] $arglist]
    set p [matched_check $who $p]
    # Each side of MB holds N tail fingers in one run, which must be even to end on vss.
    require_count $who ratio [dict get $p ratio] 1 1 $limit(ratio)
    return $p
}

proc filpair::tail_mirror_pattern {ratio dummies} {
    set ends [string repeat d $dummies]
    set side [string repeat T $ratio]
    return $ends${side}BB$side$ends
}

proc filpair::tail_mirror {args} {
    set who filpair::tail_mirror
    set p [tail_mirror_check $who $args]
    dict with p {}
    set pattern [tail_mirror_pattern $ratio $dummies]
    set result [dict create w $w l $l ratio $ratio dummies $dummies rows [list $pattern]]
    set row [part fet_row -type n -w $w -l $l -pattern $pattern -gates top -x $x -y $y -gate_nets {T g B g}]

    # bias and tail straps
    set bias [m1_strap [strap_x $row left] [list [rect_units [dict get $row gate_li g]]] \
        [list [rect_units [dict get $row drain_m2 B]]]]
    set tail [m3_strap [strap_x $row right] [list [rect_units [dict get $row drain_m2 T]]]]

    # p+ ring and vss ties
    set inside [union [list [rect_units [dict get $row bbox]] $bias $tail]]
    set ring [part guard_ring -box [rect_um [grow $inside [grid_units $ring_gap]]] -type p -width $ring_width]
    tie_to_ring [rect_units [dict get $row source_m1]] [dict get $ring bbox] $ring_width {left right}

    dict set result pins [dict create \
        bias [list m1 [rect_um $bias]] \
        tail [list m3 [rect_um $tail]] \
        vss [dict get $ring pins vss]]
    dict set result bbox [dict get $ring bbox]
    dict set result ring [dict get $ring ring]
    dict set result row $row
    return $result
}
