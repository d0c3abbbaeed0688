namespace eval filpair {}

proc filpair::cascode_mirror_defaults {} {
    return {w ? l ? fingers ? cw ? cl ? cfingers ? dummies 1 x 0 y 0 ring_width 0.34 ring_gap 0.4}
}

proc filpair::cascode_mirror_check {who arglist} {
    variable limit
    set p [options $who [cascode_mirror_defaults] $arglist]
    set p [matched_check $who $p]
    dict with p {}
    require_count $who fingers $fingers 1 4 $limit(fingers)
    require_width $who $cw "" cw
    require_length $who $cl "" cl
    require_count $who cfingers $cfingers 1 4 $limit(fingers)
    return [grid_form $p {cw cl}]
}

proc filpair::cascode_mirror {args} {
    set who filpair::cascode_mirror
    set p [cascode_mirror_check $who $args]
    dict with p {}
    lassign [cc_pair_rows $fingers $dummies] upper lower
    set result [dict create w $w l $l fingers $fingers cw $cw cl $cl cfingers $cfingers dummies $dummies \
        rows [list $upper $lower]]
    lassign [two_rows n $w $l $upper $lower $x $y {A g B g}] top bottom
    set rows [list $top $bottom]
    set half [expr {[m3_width] / 2}]
    set pitch [expr {[m3_width] + [rule_units m3.2]}]
    lassign [rect_units [dict get $top diff]] diff_x0 - diff_x1
    set axis [expr {($diff_x0 + $diff_x1) / 2}]
    set mirror [expr {2 * $axis}]

    # gate strap, with a via stack in the source channel for x
    set gate_x [strap_x $top left]
    set gate [m1_strap $gate_x [lmap row $rows {rect_units [dict get $row gate_li g]}]]
    lassign [rect_units [dict get $top source_m1]] - channel_y0 - channel_y1
    lassign [via_stack $gate_x [expr {($channel_y0 + $channel_y1) / 2}]] stack_m2 stack_m1 stack_m3
    paint_rect m1 [union [list $gate $stack_m1]]

    # n1 outside the gate strap, n2 its mirror image
    set n1_x [expr {$gate_x - $pitch}]
    set n1 [m3_strap $n1_x [lmap row $rows {rect_units [dict get $row drain_m2 A]}]]
    set n2 [m3_strap [expr {$mirror - $n1_x}] [lmap row $rows {rect_units [dict get $row drain_m2 B]}]]

    # p+ ring and vss tie
    set inside [union [list [rect_units [dict get $top bbox]] [rect_units [dict get $bottom bbox]] \
        $gate $stack_m2 $stack_m3 $n1 $n2]]
    set ring [part guard_ring -box [rect_um [grow $inside [grid_units $ring_gap]]] -type p -width $ring_width]
    tie_to_ring [rect_units [dict get $top source_m1]] [dict get $ring bbox] $ring_width right
    lassign [rect_units [dict get $ring bbox]] ring_x0 - ring_x1 ring_top

    # cascode over a channel of two metal-3 tracks, on the same axis
    set channel [expr {2 * [m3_width] + [rule_units m3.2]}]
    set options [list -type n -w $cw -l $cl -fingers $cfingers -dummies $dummies -ring_width $ring_width -ring_gap $ring_gap]
    set trial [measured {part cascode_pair {*}$options -x 0 -y 0}]
    lassign [rect_units [dict get $trial bbox]] - trial_bottom
    set shift [expr {$axis - [grid_units [dict get $trial axis]]}]
    set rise [expr {$ring_top + $channel - $trial_bottom}]
    set cascode [part cascode_pair {*}$options -x [um $shift] -y [um $rise]]
    lassign [rect_units [dict get $cascode bbox]] cascode_x0 cascode_bottom cascode_x1

    # sa takes the lower track unless the gate riser would cross it there
    set centre [dict create]
    foreach net {sa da} {
        lassign [rect_units [lindex [dict get $cascode pins $net] 1]] x0 - x1
        dict set centre $net [expr {($x0 + $x1) / 2}]
    }
    set low [expr {$ring_top + $half}]
    set high [expr {$low + $pitch}]
    if {$gate_x - [dict get $centre sa] >= $pitch} {
        set track [dict create sa $low da $high]
    } else {
        set track [dict create sa $high da $low]
    }

    # n1 to sa and x to da on the left, n2 to sb on the right
    set wires {}
    foreach net {sa da} from [list $n1 $stack_m3] {
        set cx [dict get $centre $net]
        set ty [dict get $track $net]
        lassign $from f0 f1 f2
        set mx [expr {($f0 + $f2) / 2}]
        lassign [rect_units [lindex [dict get $cascode pins $net] 1]] - strap_bottom
        lappend wires \
            [list [expr {$cx - $half}] [expr {$ty - $half}] [expr {$cx + $half}] $strap_bottom] \
            [list [expr {min($cx, $mx) - $half}] [expr {$ty - $half}] [expr {max($cx, $mx) + $half}] [expr {$ty + $half}]] \
            [list [expr {$mx - $half}] $f1 [expr {$mx + $half}] [expr {$ty + $half}]]
    }
    foreach wire [lrange $wires 0 2] {
        lassign $wire x0 y0 x1 y1
        lappend wires [list [expr {$mirror - $x1}] $y0 [expr {$mirror - $x0}] $y1]
    }
    foreach wire $wires {
        paint_rect m3 $wire
    }

    # metal-1 ties between the two rings
    set thick [grid_units $ring_width]
    set left [expr {max($ring_x0, $cascode_x0)}]
    set tie [list $left [expr {$ring_top - $thick}] [expr {$left + $thick}] [expr {$cascode_bottom + $thick}]]
    paint_rect m1 $tie
    paint_rect m1 [list [expr {$mirror - $left - $thick}] [lindex $tie 1] [expr {$mirror - $left}] [lindex $tie 3]]

    dict set result pins [dict create \
        x [dict get $cascode pins da] \
        out [dict get $cascode pins db] \
        vbn [dict get $cascode pins g] \
        vss [dict get $ring pins vss]]
    dict set result labels [dict create n1 [list m3 [rect_um $n1]] n2 [list m3 [rect_um $n2]]]
    dict set result axis [um $axis]
    dict set result bbox [rect_um [union [list [rect_units [dict get $ring bbox]] [rect_units [dict get $cascode bbox]]]]]
    dict set result ring [dict get $ring ring]
    dict set result row_upper $top
    dict set result row_lower $bottom
    dict set result cascode $cascode
    return $result
}
