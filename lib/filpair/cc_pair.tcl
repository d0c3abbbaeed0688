# two-row common-centroid differential pair with dummies, inside a p+ ring

namespace eval filpair {}

proc filpair::cc_pair_defaults {} {
    return {w {} l {} fingers {} dummies 1 x 0 y 0 ring_width 0.34 ring_gap 0.4}
}

proc filpair::cc_pair_check {who arglist} {
    set p [options $who [cc_pair_defaults] $arglist]
    dict with p {}
    require_width $who $w
    require_length $who $l
    # each row holds half the fingers of each device in runs of even length
    require_count $who fingers $fingers 1 4
    require_count $who dummies $dummies
    require_number $who x $x -1e6
    require_number $who y $y -1e6
    require_number $who ring_gap $ring_gap 0.3
    guard_ring_check $who [list -box {0 0 1 1} -type p -width $ring_width]
    return $p
}

# finger order of the upper row; the lower row swaps A and B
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

    set channel [expr {2 * [r licon.14] + [r li.1]}]
    set result [dict create w $w l $l fingers $fingers dummies $dummies rows [list $upper $lower]]
    # rows and everything taken from them are in cell coordinates
    set Y [u $y]
    set top [fet_row -type n -w $w -l $l -pattern $upper -gates top -x $x -y $y]
    set bottom [fet_row -type n -w $w -l $l -pattern $lower -gates bottom -x $x -y [um [expr {$Y - $channel}]]]

    # gate and drain straps between the rows: A on the left, B on the right
    set m1w [expr {[r via.1a] + 2 * [r via.4a]}]
    set m3w [expr {[r via2.1a] + 2 * [r m3.4]}]
    set edge_left [lindex [rect_units [dict get $top source_m1]] 0]
    set edge_right [lindex [rect_units [dict get $top source_m1]] 2]
    set gate_x(A) [expr {$edge_left - [r m1.2] - $m1w / 2}]
    set gate_x(B) [expr {$edge_right + [r m1.2] + $m1w / 2}]
    set straps {}
    foreach letter {A B} {
        set cx $gate_x($letter)
        set ends {}
        foreach row [list $top $bottom] {
            set bus [rect_units [dict get $row gate_li $letter]]
            lassign $bus x0 y0 x1 y1
            paint_rect li [union [list $bus [list [expr {$cx - $m1w / 2}] $y0 [expr {$cx + $m1w / 2}] $y1]]]
            set cut [square $cx [expr {($y0 + $y1) / 2}] [r ct.1]]
            paint_rect mcon $cut
            lappend ends $cut
        }
        set gate_strap [grow [union $ends] [expr {($m1w - [r ct.1]) / 2}] [r m1.5]]
        paint_rect m1 $gate_strap

        set ends {}
        foreach row [list $top $bottom] {
            set bus [rect_units [dict get $row drain_m2 $letter]]
            lassign $bus x0 y0 x1 y1
            set via [square $cx [expr {($y0 + $y1) / 2}] [r via2.1a]]
            paint_rect m2 [union [list $bus [grow $via [r via2.4a] [r via2.4]]]]
            paint_rect via2 [grow $via [r via2.4]]
            lappend ends $via
        }
        set drain_strap [grow [union $ends] [r m3.4]]
        paint_rect m3 $drain_strap
        dict set straps $letter [list $gate_strap $drain_strap]
    }

    set inside [union [list \
        [rect_units [dict get $top bbox]] [rect_units [dict get $bottom bbox]] \
        {*}[dict get $straps A] {*}[dict get $straps B]]]
    set ring [guard_ring -box [rect_um [grow $inside [u $ring_gap]]] -type p -width $ring_width]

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
