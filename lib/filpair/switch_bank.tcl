# binary-weighted NMOS shunt switches between a and b, each bit driven through its own inverter

namespace eval filpair {}

proc filpair::switch_bank_defaults {} {
    return {w 0.42 l 4 bits 3 wn 0.42 wp 0.84 linv 0.15 x 0 y 0 ring_width 0.34 ring_gap 0.4}
}

proc filpair::switch_bank_check {who arglist} {
    set p [options $who [switch_bank_defaults] $arglist]
    dict with p {}
    require_width $who $w
    require_length $who $l
    require_count $who bits $bits
    if {$bits > 4} {
        error "$who: parameter bits must be at most 4, got $bits"
    }
    variable device_min
    require_number $who wn $wn $device_min(w)
    require_number $who wp $wp $device_min(w)
    require_number $who linv $linv $device_min(l)
    require_number $who x $x -1e6
    require_number $who y $y -1e6
    require_number $who ring_gap $ring_gap 0.3
    guard_ring_check $who [list -box {0 0 1 1} -type p -width $ring_width]
    return $p
}

# via1 and via2 stacked on one metal-2 pad, centred on (cx, cy)
proc filpair::via_stack {cx cy} {
    set via1 [square $cx $cy [r via.1a]]
    set via2 [square $cx $cy [r via2.1a]]
    set pad [union [list [grow $via1 [r via.5a] [r m2.4]] [grow $via2 [r via2.4a] [r via2.4]] \
        [grow $via1 [r m2.4] [r via.5a]]]]
    paint_rect m2 $pad
    paint_rect via1 [grow $via1 [r via.4a]]
    paint_rect via2 [grow $via2 [r via2.4]]
    return [list $pad [grow $via1 [r via.4a] [r via.5a]] [grow $via2 [r m3.4]]]
}

proc filpair::switch_bank {args} {
    set who filpair::switch_bank
    set p [switch_bank_check $who $args]
    dict with p {}
    set X [u $x]
    set Y [u $y]
    set space [u 0.5]
    set m1w [expr {[r via.1a] + 2 * [r via.4a]}]
    set result [dict create w $w l $l bits $bits wn $wn wp $wp linv $linv]

    # inverter nmos along the bottom, one column a bit to the right of the switches
    set switch_pitch [expr {[u $l] + 2 * [r licon.11] + [r licon.1]}]
    set inverter_pitch [expr {[u $linv] + 2 * [r licon.11] + [r licon.1]}]
    set longest [expr {(1 << ($bits - 1)) * $switch_pitch}]
    set column_pitch [expr {$inverter_pitch + [u 1.6]}]
    set first_column [expr {$X + $longest + [u 2.0]}]
    lassign [fet_row_reach n $wn $linv A {} 0] below
    set ny [expr {$Y + [u $below]}]
    set nmos {}
    set stacks {}
    for {set k 0} {$k < $bits} {incr k} {
        set xk [expr {$first_column + $k * $column_pitch}]
        set row [fet_row -type n -w $wn -l $linv -pattern A -even 0 -gates top -x [um $xk] -y [um $ny]]
        lappend nmos $row

        # input: gate bus to a via stack above it for the metal-3 input line
        lassign [rect_units [dict get $row gate_li A]] - g0 - g1
        set cx [expr {$xk - [dict get [fet_row_geometry n $wn $linv A {} 0] m1half] - [r m1.2] - $m1w / 2}]
        set gy [expr {($g0 + $g1) / 2}]
        set strap [m1_strap $cx [list [rect_units [dict get $row gate_li A]]]]
        lassign [via_stack $cx [expr {$gy + [u 0.6]}]] pad cut1 top
        paint_rect m1 [union [list $strap $cut1]]
        dict set stacks $k [list $cx $pad $top]
    }
    set nmos_top [expr {max([lindex [rect_units [dict get [lindex $nmos 0] bbox]] 3], \
        [lindex [dict get $stacks 0] 1 3])}]

    # switch rows stacked above, bit 0 lowest, all starting at x
    set switches {}
    set sy $nmos_top
    for {set k 0} {$k < $bits} {incr k} {
        set pattern [string repeat A [expr {1 << $k}]]
        lassign [fet_row_reach n $w $l $pattern {} 0] below
        set sy [expr {$sy + $space + [u $below]}]
        set row [fet_row -type n -w $w -l $l -pattern $pattern -even 0 -gates top -x $x -y [um $sy]]
        lappend switches $row
        set sy [lindex [rect_units [dict get $row bbox]] 3]
    }

    # a on a metal-1 strap and b on a metal-3 strap, both on the left
    set first [lindex $switches 0]
    set cx_a [strap_x $first left]
    set ends {}
    foreach row $switches {
        lassign [rect_units [dict get $row source_m1]] x0 y0 x1 y1
        paint_rect m1 [list [expr {$cx_a - $m1w / 2}] $y0 $x1 $y1]
        lappend ends [list [expr {$cx_a - $m1w / 2}] $y0 [expr {$cx_a + $m1w / 2}] $y1]
    }
    set strap_a [union $ends]
    paint_rect m1 $strap_a
    set strap_b [m3_strap [expr {$cx_a - [u 0.6]}] [lmap row $switches {rect_units [dict get $row drain_m2 A]}]]

    # each bit's gate bus to its inverter output line on metal 2
    set outputs {}
    for {set k 0} {$k < $bits} {incr k} {
        set row [lindex $switches $k]
        lassign [rect_units [dict get $row gate_li A]] x0 y0 x1 y1
        set gy [expr {($y0 + $y1) / 2}]
        set xm [expr {$x1 + [u 0.365]}]
        set xv [expr {$xm + [u 0.35]}]
        paint_rect li [list $x0 $y0 [expr {$xm + [r ct.1] / 2}] $y1]
        set cut [square $xm $gy [r ct.1]]
        paint_rect mcon $cut
        set via [square $xv $gy [r via.1a]]
        paint_rect via1 [grow $via [r via.4a]]
        paint_rect m1 [union [list [grow $cut [u 0.045] [r m1.5]] [grow $via [r via.4a] [r via.5a]]]]
        dict set outputs $k [list $via $gy]
    }

    set inside [union [concat \
        [lmap row $switches {rect_units [dict get $row bbox]}] \
        [lmap row $nmos {rect_units [dict get $row bbox]}] \
        [lmap k [dict keys $stacks] {lindex [dict get $stacks $k] 1}] \
        [list $strap_a $strap_b]]]
    lassign $inside - - right_edge
    set inside [lreplace $inside 2 2 [expr {$right_edge + [u 0.2]}]]
    set pring [guard_ring -box [rect_um [grow $inside [u $ring_gap]]] -type p -width $ring_width]
    lassign [rect_units [dict get $pring bbox]] - - - pring_top

    # inverter pmos above the p ring, in their own well, gates taken out downward
    lassign [fet_row_reach p $wp $linv A {} 0] above below
    set gap_between [expr {[r difftap.11] + [r difftap.10] + [u 0.5]}]
    set box_bottom [expr {$pring_top + $gap_between + [u $ring_width]}]
    set py [expr {$box_bottom + [u $ring_gap] + [u 0.8] + [u $below] + [u $wp]}]
    set pmos {}
    set pstacks {}
    for {set k 0} {$k < $bits} {incr k} {
        set xk [expr {$first_column + $k * $column_pitch}]
        set row [fet_row -type p -w $wp -l $linv -pattern A -even 0 -gates bottom -x [um $xk] -y [um $py]]
        lappend pmos $row
        lassign [rect_units [dict get $row gate_li A]] - g0 - g1
        set cx [lindex [dict get $stacks $k] 0]
        set strap [m1_strap $cx [list [rect_units [dict get $row gate_li A]]]]
        lassign [via_stack $cx [expr {($g0 + $g1) / 2 - [u 0.6]}]] pad cut1 top
        paint_rect m1 [union [list $strap $cut1]]
        dict set pstacks $k [list $cx $pad $top]
    }
    set pinside [union [concat [lmap row $pmos {rect_units [dict get $row bbox]}] \
        [lmap k [dict keys $pstacks] {lindex [dict get $pstacks $k] 1}]]]
    lassign $pinside px0 py0 px1 py1
    set nring [guard_ring -box [rect_um [list [expr {$px0 - [u $ring_gap]}] $box_bottom \
        [expr {$px1 + [u $ring_gap]}] [expr {$py1 + [u $ring_gap]}]]] -type n -width $ring_width]

    # inputs and outputs on metal 3, rails tied to their rings on metal 1
    set pins [dict create]
    for {set k 0} {$k < $bits} {incr k} {
        set input [union [list [lindex [dict get $stacks $k] 2] [lindex [dict get $pstacks $k] 2]]]
        paint_rect m3 $input
        dict set pins code$k [list m3 [rect_um $input]]

        set nrow [lindex $nmos $k]
        set prow [lindex $pmos $k]
        set buses [list [rect_units [dict get $nrow drain_m2 A]] [rect_units [dict get $prow drain_m2 A]]]
        lassign [lindex $buses 0] - - bx1
        set cx [expr {$bx1 + [r m2.2] + [u 0.1]}]
        lassign [dict get $outputs $k] via gy
        set hy [expr {$gy - [r via2.1a] / 2 - [r via2.4]}]
        paint_rect m2 [list [expr {[lindex $via 0] - [r via.5a]}] [expr {$gy - [r via.1a] / 2 - [u 0.065]}] \
            [expr {$cx + [r via2.1a] / 2 + [r via2.4a]}] [expr {$gy + [r via.1a] / 2 + [u 0.065]}]]
        lappend buses [list [expr {$cx - 1}] $hy [expr {$cx + 1}] [expr {$hy + [r via2.1a] + 2 * [r via2.4]}]]
        m3_strap $cx $buses

        lassign [rect_units [dict get $nrow source_m1]] x0 y0 x1 y1
        lassign [rect_units [dict get $pring bbox]] - ring_bottom
        paint_rect m1 [list $x0 [expr {$ring_bottom + [u $ring_width] / 2}] $x1 $y1]
        lassign [rect_units [dict get $prow source_m1]] x0 y0 x1 y1
        lassign [rect_units [dict get $nring bbox]] - - - ring_top
        paint_rect m1 [list $x0 $y0 $x1 [expr {$ring_top - [u $ring_width] / 2}]]
    }
    dict set pins a [list m1 [rect_um $strap_a]]
    dict set pins b [list m3 [rect_um $strap_b]]
    dict set pins vss [dict get $pring pins vss]
    dict set pins vdd [dict get $nring pins vdd]
    dict set result pins $pins
    dict set result bbox [rect_um [union [list [rect_units [dict get $pring bbox]] [rect_units [dict get $nring bbox]]]]]
    dict set result rings [list [dict get $pring ring] [dict get $nring ring]]
    return $result
}
