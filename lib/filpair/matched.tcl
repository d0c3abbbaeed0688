namespace eval filpair {}

# checks of every matched primitive
proc filpair::matched_check {who p} {
    variable limit
    dict with p {}
    require_width $who $w
    require_length $who $l
    require_count $who dummies $dummies 0 1 $limit(dummies)
    require_place $who x $x
    require_place $who y $y
    ring_check $who $ring_width $ring_gap
    return [grid_form $p {w l x y ring_width ring_gap}]
}

# rows sharing one source channel
proc filpair::two_rows {type w l upper lower x y gate_nets} {
    set channel [expr {2 * [contact_gap $type] + [rule_units li.1]}]
    set top [part fet_row -type $type -w $w -l $l -pattern $upper -gates top -x $x -y $y -gate_nets $gate_nets]
    set bottom [part fet_row -type $type -w $w -l $l -pattern $lower -gates bottom -x $x \
        -y [um [expr {[grid_units $y] - $channel}]] -gate_nets $gate_nets]
    return [list $top $bottom]
}

# strap centre beside a row
proc filpair::strap_x {row side} {
    lassign [rect_units [dict get $row source_m1]] x0 - x1
    set width [expr {[rule_units via.1a] + 2 * [rule_units via.4a]}]
    if {$side eq "left"} {
        return [expr {$x0 - [rule_units m1.2] - $width / 2}]
    }
    return [expr {$x1 + [rule_units m1.2] + $width / 2}]
}

# metal-1 strap over buses
proc filpair::m1_strap {cx li_buses {m2_buses {}}} {
    set width [expr {[rule_units via.1a] + 2 * [rule_units via.4a]}]
    set ends {}
    foreach bus $li_buses {
        lassign $bus x0 y0 x1 y1
        paint_rect li [union [list $bus [list [expr {$cx - $width / 2}] $y0 [expr {$cx + $width / 2}] $y1]]]
        set cut [square $cx [expr {($y0 + $y1) / 2}] [rule_units ct.1]]
        paint_rect mcon $cut
        lappend ends [grow $cut [expr {($width - [rule_units ct.1]) / 2}] [rule_units m1.5]]
    }

    # Magic paints a via as its cut grown by the lower metal's enclosure.
    foreach bus $m2_buses {
        lassign $bus x0 y0 x1 y1
        set cut [square $cx [expr {($y0 + $y1) / 2}] [rule_units via.1a]]
        paint_rect m2 [union [list $bus [grow $cut [rule_units via.5a] [rule_units m2.4]]]]
        paint_rect via1 [grow $cut [rule_units via.4a]]
        lappend ends [grow $cut [rule_units via.4a] [rule_units via.5a]]
    }
    set strap [union $ends]
    paint_rect m1 $strap
    return $strap
}

# metal-3 strap over buses
proc filpair::m3_strap {cx m2_buses} {
    set ends {}
    foreach bus $m2_buses {
        lassign $bus x0 y0 x1 y1
        set via [square $cx [expr {($y0 + $y1) / 2}] [rule_units via2.1a]]
        paint_rect m2 [union [list $bus [grow $via [rule_units via2.4a] [rule_units via2.4]]]]
        paint_rect via2 [grow $via [rule_units via2.4]]
        lappend ends $via
    }
    set strap [grow [union $ends] [rule_units m3.4]]

    # A strap over one via is stretched along its bus to meet the metal-3 area rule (m3.6).
    lassign $strap x0 y0 x1 y1
    set short [expr {int(ceil(double([grid_units 1] * [grid_units 1] * $filpair::rule(m3.6)) / ($y1 - $y0))) - ($x1 - $x0)}]
    if {$short > 0} {
        set x0 [expr {$x0 - ($short + 1) / 2}]
        set x1 [expr {$x1 + ($short + 1) / 2}]
        set strap [list $x0 $y0 $x1 $y1]
    }
    paint_rect m3 $strap
    return $strap
}

# bus out to the ring
proc filpair::tie_to_ring {bus ring_bbox ring_width sides} {
    lassign $bus x0 y0 x1 y1
    lassign [rect_units $ring_bbox] X0 - X1
    set middle [expr {[grid_units $ring_width] / 2}]
    if {"left" in $sides} {
        paint_rect m1 [list [expr {$X0 + $middle}] $y0 $x1 $y1]
    }
    if {"right" in $sides} {
        paint_rect m1 [list $x0 $y0 [expr {$X1 - $middle}] $y1]
    }
}
