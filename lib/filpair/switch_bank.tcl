namespace eval filpair {}

proc filpair::switch_bank_defaults {} {
    return {w 0.42 l 4 bits 3 wn 0.42 wp 0.84 linv 0.15 x 0 y 0 ring_width 0.34 ring_gap 0.4}
}

proc filpair::switch_bank_check {who arglist} {
    variable limit
    set p [options $who [switch_bank_defaults] $arglist]
    dict with p {}
    require_width $who $w $limit(switch_w)
    require_length $who $l
    require_count $who bits $bits 0 1 $limit(bits)
    require_width $who $wn $limit(inverter_w) wn
    require_width $who $wp $limit(inverter_w) wp
    require_length $who $linv $limit(inverter_l) linv
    require_place $who x $x
    require_place $who y $y
    ring_check $who $ring_width $ring_gap
    return [grid_form $p {w l wn wp linv x y ring_width ring_gap}]
}

# stacked via1 and via2
proc filpair::via_stack {cx cy} {
    set via1 [square $cx $cy [rule_units via.1a]]
    set via2 [square $cx $cy [rule_units via2.1a]]
    set pad [union [list [grow $via1 [rule_units via.5a] [rule_units m2.4]] [grow $via2 [rule_units via2.4a] [rule_units via2.4]] \
        [grow $via1 [rule_units m2.4] [rule_units via.5a]]]]
    paint_rect m2 $pad
    paint_rect via1 [grow $via1 [rule_units via.4a]]
    paint_rect via2 [grow $via2 [rule_units via2.4]]
    return [list $pad [grow $via1 [rule_units via.4a] [rule_units via.5a]] [grow $via2 [rule_units m3.4]]]
}

proc filpair::switch_bank {args} {
    set who filpair::switch_bank
    set p [switch_bank_check $who $args]
    dict with p {}
    set origin_x [grid_units $x]
    set origin_y [grid_units $y]
    set space [grid_units 0.5]
    set m1_width [expr {[rule_units via.1a] + 2 * [rule_units via.4a]}]
    set result [dict create w $w l $l bits $bits wn $wn wp $wp linv $linv]

    # inverter nmos columns
    set switch_pitch [expr {[grid_units $l] + 2 * [rule_units licon.11] + [rule_units licon.1]}]
    set inverter_pitch [expr {[grid_units $linv] + 2 * [rule_units licon.11] + [rule_units licon.1]}]
    set longest [expr {(1 << ($bits - 1)) * $switch_pitch}]
    set column_pitch [expr {$inverter_pitch + [grid_units 1.6]}]
    set first_column [expr {$origin_x + $longest + [grid_units 2.0]}]
    lassign [fet_row_reach n $wn $linv A {} 0] below
    set nmos_y [expr {$origin_y + [grid_units $below]}]
    set nmos {}
    set n_stacks {}
    for {set k 0} {$k < $bits} {incr k} {
        set column [expr {$first_column + $k * $column_pitch}]
        set row [part fet_row -type n -w $wn -l $linv -pattern A -even 0 -gates top -x [um $column] -y [um $nmos_y]]
        lappend nmos $row

        # gate to input via stack
        lassign [rect_units [dict get $row gate_li A]] - gate_y0 - gate_y1
        set cx [expr {$column - [dict get [fet_row_geometry n $wn $linv A {} 0] m1half] - [rule_units m1.2] - $m1_width / 2}]
        set gate_y [expr {($gate_y0 + $gate_y1) / 2}]
        set strap [m1_strap $cx [list [rect_units [dict get $row gate_li A]]]]
        lassign [via_stack $cx [expr {$gate_y + [grid_units 0.6]}]] pad cut1 top
        paint_rect m1 [union [list $strap $cut1]]
        dict set n_stacks $k [list $cx $pad $top]
    }
    set nmos_top [expr {max([lindex [rect_units [dict get [lindex $nmos 0] bbox]] 3], \
        [lindex [dict get $n_stacks 0] 1 3])}]

    # switch rows, bit 0 lowest
    set switches {}
    set switch_y $nmos_top
    for {set k 0} {$k < $bits} {incr k} {
        set pattern [string repeat A [expr {1 << $k}]]
        lassign [fet_row_reach n $w $l $pattern {} 0] below
        set switch_y [expr {$switch_y + $space + [grid_units $below]}]
        set row [part fet_row -type n -w $w -l $l -pattern $pattern -even 0 -gates top -x $x -y [um $switch_y]]
        lappend switches $row
        set switch_y [lindex [rect_units [dict get $row bbox]] 3]
    }

    # a and b straps
    set first [lindex $switches 0]
    set a_x [strap_x $first left]
    set ends {}
    foreach row $switches {
        lassign [rect_units [dict get $row source_m1]] x0 y0 x1 y1
        paint_rect m1 [list [expr {$a_x - $m1_width / 2}] $y0 $x1 $y1]
        lappend ends [list [expr {$a_x - $m1_width / 2}] $y0 [expr {$a_x + $m1_width / 2}] $y1]
    }
    set strap_a [union $ends]
    paint_rect m1 $strap_a
    set strap_b [m3_strap [expr {$a_x - [grid_units 0.6]}] [lmap row $switches {rect_units [dict get $row drain_m2 A]}]]

    # switch gates to inverter outputs
    set outputs {}
    for {set k 0} {$k < $bits} {incr k} {
        set row [lindex $switches $k]
        lassign [rect_units [dict get $row gate_li A]] x0 y0 x1 y1
        set gate_y [expr {($y0 + $y1) / 2}]
        set mcon_x [expr {$x1 + [grid_units 0.365]}]
        set via_x [expr {$mcon_x + [grid_units 0.35]}]
        paint_rect li [list $x0 $y0 [expr {$mcon_x + [rule_units ct.1] / 2}] $y1]
        set cut [square $mcon_x $gate_y [rule_units ct.1]]
        paint_rect mcon $cut
        set via [square $via_x $gate_y [rule_units via.1a]]
        paint_rect via1 [grow $via [rule_units via.4a]]
        paint_rect m1 [union [list [grow $cut [grid_units 0.045] [rule_units m1.5]] [grow $via [rule_units via.4a] [rule_units via.5a]]]]
        dict set outputs $k [list $via $gate_y]
    }

    # p+ ring
    set inside [union [concat \
        [lmap row $switches {rect_units [dict get $row bbox]}] \
        [lmap row $nmos {rect_units [dict get $row bbox]}] \
        [lmap k [dict keys $n_stacks] {lindex [dict get $n_stacks $k] 1}] \
        [list $strap_a $strap_b]]]
    lassign $inside - - right_edge
    set inside [lreplace $inside 2 2 [expr {$right_edge + [grid_units 0.2]}]]
    set p_ring [part guard_ring -box [rect_um [grow $inside [grid_units $ring_gap]]] -type p -width $ring_width]
    lassign [rect_units [dict get $p_ring bbox]] - - - p_ring_top

    # inverter pmos and n+ ring
    lassign [fet_row_reach p $wp $linv A {} 0] above below
    set gap_between [expr {[rule_units difftap.11] + [rule_units difftap.10] + [grid_units 0.5]}]
    set box_bottom [expr {$p_ring_top + $gap_between + [grid_units $ring_width]}]
    set pmos_y [expr {$box_bottom + [grid_units $ring_gap] + [grid_units 0.8] + [grid_units $below] + [grid_units $wp]}]
    set pmos {}
    set p_stacks {}
    for {set k 0} {$k < $bits} {incr k} {
        set column [expr {$first_column + $k * $column_pitch}]
        set row [part fet_row -type p -w $wp -l $linv -pattern A -even 0 -gates bottom -x [um $column] -y [um $pmos_y]]
        lappend pmos $row
        lassign [rect_units [dict get $row gate_li A]] - gate_y0 - gate_y1
        set cx [lindex [dict get $n_stacks $k] 0]
        set strap [m1_strap $cx [list [rect_units [dict get $row gate_li A]]]]
        lassign [via_stack $cx [expr {($gate_y0 + $gate_y1) / 2 - [grid_units 0.6]}]] pad cut1 top
        paint_rect m1 [union [list $strap $cut1]]
        dict set p_stacks $k [list $cx $pad $top]
    }
    set p_inside [union [concat [lmap row $pmos {rect_units [dict get $row bbox]}] \
        [lmap k [dict keys $p_stacks] {lindex [dict get $p_stacks $k] 1}]]]
    lassign $p_inside px0 py0 px1 py1
    set n_ring [part guard_ring -box [rect_um [list [expr {$px0 - [grid_units $ring_gap]}] $box_bottom \
        [expr {$px1 + [grid_units $ring_gap]}] [expr {$py1 + [grid_units $ring_gap]}]]] -type n -width $ring_width]

    # code lines, outputs and rails
    set pins [dict create]
    for {set k 0} {$k < $bits} {incr k} {
        set input [union [list [lindex [dict get $n_stacks $k] 2] [lindex [dict get $p_stacks $k] 2]]]
        paint_rect m3 $input
        dict set pins code$k [list m3 [rect_um $input]]

        set n_row [lindex $nmos $k]
        set p_row [lindex $pmos $k]
        set buses [list [rect_units [dict get $n_row drain_m2 A]] [rect_units [dict get $p_row drain_m2 A]]]
        lassign [lindex $buses 0] - - bus_x1
        set cx [expr {$bus_x1 + [rule_units m2.2] + [grid_units 0.1]}]
        lassign [dict get $outputs $k] via gate_y
        set hop_y [expr {$gate_y - [rule_units via2.1a] / 2 - [rule_units via2.4]}]
        paint_rect m2 [list [expr {[lindex $via 0] - [rule_units via.5a]}] [expr {$gate_y - [rule_units via.1a] / 2 - [grid_units 0.065]}] \
            [expr {$cx + [rule_units via2.1a] / 2 + [rule_units via2.4a]}] [expr {$gate_y + [rule_units via.1a] / 2 + [grid_units 0.065]}]]
        lappend buses [list [expr {$cx - 1}] $hop_y [expr {$cx + 1}] [expr {$hop_y + [rule_units via2.1a] + 2 * [rule_units via2.4]}]]
        m3_strap $cx $buses

        lassign [rect_units [dict get $n_row source_m1]] x0 y0 x1 y1
        lassign [rect_units [dict get $p_ring bbox]] - ring_bottom
        paint_rect m1 [list $x0 [expr {$ring_bottom + [grid_units $ring_width] / 2}] $x1 $y1]
        lassign [rect_units [dict get $p_row source_m1]] x0 y0 x1 y1
        lassign [rect_units [dict get $n_ring bbox]] - - - ring_top
        paint_rect m1 [list $x0 $y0 $x1 [expr {$ring_top - [grid_units $ring_width] / 2}]]
    }
    dict set pins a [list m1 [rect_um $strap_a]]
    dict set pins b [list m3 [rect_um $strap_b]]
    dict set pins vss [dict get $p_ring pins vss]
    dict set pins vdd [dict get $n_ring pins vdd]
    dict set result pins $pins
    dict set result bbox [rect_um [union [list [rect_units [dict get $p_ring bbox]] [rect_units [dict get $n_ring bbox]]]]]
    dict set result rings [list [dict get $p_ring ring] [dict get $n_ring ring]]
    dict set result p_ring [dict get $p_ring bbox]
    dict set result n_ring [dict get $n_ring bbox]
    dict set result switches $switches
    return $result
}
