namespace eval filpair {}

proc filpair::gain_cell_defaults {} {
    return {table ? band_gap 1.0 row_gap 1.5 ring_width 0.34 ring_gap 0.4}
}

# primitive options from the device table
proc filpair::gain_cell_sizes {path devices} {
    variable device_min
    set roles {M1 pair M2 pair M3 load M4 load MB reference MT tail MN inverter MP inverter MS switch}
    dict for {name device} $devices {
        lassign $device role - w l - line
        set key [expr {[regexp {^MS[0-9]+$} $name] ? "MS" : $name}]
        if {![dict exists $roles $key]} {
            error "$path:$line: the gain cell has no device $name"
        }
        set expected [dict get $roles $key]
        if {$role ne $expected} {
            error "$path:$line: $name must have the role $expected, got $role"
        }
        if {$w < $device_min(w) - 1e-9 || $l < $device_min(l) - 1e-9} {
            error "$path:$line: $name must be at least $device_min(w) um wide and $device_min(l) um long, got w $w l $l"
        }
    }
    foreach {name why} {
        M1 "each pair row holds half of each device in runs of even length"
        M3 "each load row holds half of each device in runs of even length"
        MT "each side of MB holds half of MT in a run of even length"
    } {
        lassign [dict get $devices $name] - - - - fingers line
        if {$fingers % 4} {
            error "$path:$line: $name must have a multiple of 4 fingers, because $why, got $fingers"
        }
    }
    foreach {name other} {M1 M2 M3 M4 MB MT MN MP} {
        lassign [dict get $devices $name] - model w l - line
        lassign [dict get $devices $other] - other_model other_w other_l - other_line
        if {$name in {M1 M3} && ($model ne $other_model || $w != $other_w || $l != $other_l \
                || [lindex [dict get $devices $name] 4] != [lindex [dict get $devices $other] 4])} {
            error "$path:$other_line: $other must match $name on line $line, because the two are drawn as one matched group"
        }
        if {$name eq "MB" && ($w != $other_w || $l != $other_l)} {
            error "$path:$other_line: $other must have the width and length of $name on line $line, because the two share one row"
        }
        if {$name eq "MN" && $l != $other_l} {
            error "$path:$other_line: $other must have the length of $name on line $line, because each inverter is drawn with one gate length"
        }
    }
    foreach {name model} {M1 nfet_01v8 M3 pfet_01v8 MB nfet_01v8 MN nfet_01v8 MP pfet_01v8} {
        lassign [dict get $devices $name] - given - - - line
        if {$given ne $model} {
            error "$path:$line: $name must be $model, got $given"
        }
    }
    lassign [dict get $devices MB] - - tail_w tail_l reference line
    lassign [dict get $devices MT] - - - - tail tail_line
    if {$reference != 2} {
        error "$path:$line: MB must have 2 fingers, because the tail row holds the reference as one pair at its centre"
    }

    # one switch row a code bit
    set switch_w {}
    set bits 0
    while {[dict exists $devices MS$bits]} {
        lassign [dict get $devices MS$bits] - model w l count line
        if {$count != (1 << $bits)} {
            error "$path:$line: MS$bits must have [expr {1 << $bits}] fingers, because code bit $bits drives 2^$bits unit switches"
        }
        if {$switch_w ne "" && ($w != $switch_w || $l != $switch_l)} {
            error "$path:$line: MS$bits must have the width and length of MS0, because every unit switch is the same"
        }
        set switch_w $w
        set switch_l $l
        incr bits
    }
    if {$bits != 3} {
        error "$path: expected switch groups MS0 to MS2, found $bits"
    }

    lassign [dict get $devices M1] - - pair_w pair_l pair_fingers
    lassign [dict get $devices M3] - - load_w load_l load_fingers
    lassign [dict get $devices MN] - - wn linv
    lassign [dict get $devices MP] - - wp
    return [dict create \
        cc_pair [list -w $pair_w -l $pair_l -fingers $pair_fingers -dummies 1] \
        mirror_load [list -w $load_w -l $load_l -fingers $load_fingers -dummies 1] \
        tail_mirror [list -w $tail_w -l $tail_l -ratio [expr {$tail / 2}] -dummies 1] \
        switch_bank [list -w $switch_w -l $switch_l -bits $bits -wn $wn -wp $wp -linv $linv]]
}

proc filpair::gain_cell_check {who arglist} {
    set p [options $who [gain_cell_defaults] $arglist]
    dict with p {}
    require_number $who band_gap $band_gap 0.5
    require_number $who row_gap $row_gap 1.0
    ring_check $who $ring_width $ring_gap
    return $p
}

# via1 with its metal pads, long side along x or y
proc filpair::via1_at {cx cy {along x}} {
    set cut [square $cx $cy [rule_units via.1a]]
    if {$along eq "x"} {
        set m1 [grow $cut [rule_units via.5a] [rule_units via.4a]]
        set m2 [grow $cut [rule_units m2.5] [rule_units m2.4]]
    } else {
        set m1 [grow $cut [rule_units via.4a] [rule_units via.5a]]
        set m2 [grow $cut [rule_units m2.4] [rule_units m2.5]]
    }
    paint_rect m1 $m1
    paint_rect m2 $m2
    paint_rect via1 [grow $cut [rule_units via.4a]]
    return $m2
}

proc filpair::via2_at {cx cy {along x}} {
    set cut [square $cx $cy [rule_units via2.1a]]
    if {$along eq "x"} {
        set m2 [grow $cut [rule_units via2.4a] [rule_units via2.4]]
    } else {
        set m2 [grow $cut [rule_units via2.4] [rule_units via2.4a]]
    }
    set m3 [grow $cut [rule_units m3.4]]
    paint_rect m2 $m2
    paint_rect m3 $m3
    paint_rect via2 [grow $cut [rule_units via2.4]]
    return $m3
}

proc filpair::gain_cell {args} {
    set p [gain_cell_check filpair::gain_cell $args]
    set table [dict get $p table]
    set sizes [gain_cell_sizes $table [read_device_table $table]]

    # a first pass paints nothing, so a table that cannot be placed stops before the first shape
    if {[catch {measured {gain_cell_draw $p $sizes}} message]} {
        error "$table: the cell cannot be drawn with these sizes: $message"
    }
    return [gain_cell_draw $p $sizes]
}

proc filpair::gain_cell_draw {p sizes} {
    set who filpair::gain_cell
    dict with p {}
    set options [list -ring_width $ring_width -ring_gap $ring_gap]
    set m3_width [expr {[rule_units via2.1a] + 2 * [rule_units m3.4]}]
    set m2_width [expr {[rule_units via2.1a] + 2 * [rule_units via2.4]}]

    # boxes at the origin
    foreach name {cc_pair mirror_load tail_mirror switch_bank} {
        set shape($name) [measured {$name {*}[dict get $sizes $name] {*}$options}]
        set box($name) [rect_units [dict get $shape($name) bbox]]
    }
    lassign [rect_units [dict get $shape(cc_pair) row_upper source_m1]] x0 - x1
    set pair_centre [expr {($x0 + $x1) / 2}]
    lassign [rect_units [dict get $shape(mirror_load) row_upper source_m1]] x0 - x1
    set load_centre [expr {($x0 + $x1) / 2}]

    # bottom band: tail mirror, then the switch bank
    lassign $box(tail_mirror) tx0 ty0 tx1 ty1
    set tail_x [expr {-$tx0}]
    set tail_y [expr {-$ty0}]
    set tail_right [expr {$tx1 - $tx0}]
    lassign $box(switch_bank) sx0 sy0 sx1 sy1
    set gap [grid_units $band_gap]
    set width [expr {$tail_right + $gap + $sx1 - $sx0}]
    # an even width puts the axis on the grid
    if {$width % 2} {
        incr gap
        incr width
    }
    set bank_x [expr {$tail_right + $gap - $sx0}]
    set bank_y [expr {-$sy0}]
    set axis [expr {$width / 2}]

    # pair over both, load over the pair, each centred on the axis
    lassign [rect_units [dict get $shape(switch_bank) p_ring]] - - - p_ring_top
    set floor [expr {max($ty1 - $ty0, $bank_y + $p_ring_top)}]
    lassign $box(cc_pair) px0 py0 px1 py1
    set pair_x [expr {$axis - $pair_centre}]
    set pair_y [expr {$floor + [grid_units $row_gap] - $py0}]
    lassign $box(mirror_load) lx0 ly0 lx1 ly1
    set load_x [expr {$axis - $load_centre}]
    set load_y [expr {$pair_y + $py1 + [grid_units $row_gap] - $ly0}]
    if {$pair_x + $px0 < 0 || $pair_x + $px1 > $width || $load_x + $lx0 < 0 || $load_x + $lx1 > $width} {
        error "$who: the pair and the load are wider than the bottom band"
    }
    lassign [rect_units [dict get $shape(switch_bank) n_ring]] nx0 - - n_ring_top
    if {$pair_x + $px1 >= $bank_x + $nx0} {
        error "$who: the pair reaches over the inverters' n-well"
    }

    set tail [tail_mirror {*}[dict get $sizes tail_mirror] {*}$options -x [um $tail_x] -y [um $tail_y]]
    set bank [switch_bank {*}[dict get $sizes switch_bank] {*}$options -x [um $bank_x] -y [um $bank_y]]
    set pair [cc_pair {*}[dict get $sizes cc_pair] {*}$options -x [um $pair_x] -y [um $pair_y]]
    set load [mirror_load {*}[dict get $sizes mirror_load] {*}$options -x [um $load_x] -y [um $load_y]]
    set top [lindex [rect_units [dict get $load bbox]] 3]

    # x and out, a mirrored pair of metal-3 risers from the pair's drains to the load's
    set risers {}
    foreach net {x out} pair_pin {da db} load_pin {x out} {
        lassign [rect_units [lindex [dict get $pair pins $pair_pin] 1]] a0 b0 a1 b1
        lassign [rect_units [lindex [dict get $load pins $load_pin] 1]] c0 d0 c1 d1
        dict set risers $net [list [expr {($a0 + $a1) / 2}] [expr {($c0 + $c1) / 2}] $b0 $d1]
    }
    lassign [dict get $risers x] x_pair x_load x_bottom x_top
    lassign [dict get $risers out] out_pair out_load out_bottom out_top
    if {$x_pair + $out_pair != 2 * $axis || $x_load + $out_load != 2 * $axis} {
        error "$who: the drain straps of the pair or the load are not mirrored about the cell's axis"
    }
    set riser_bottom [expr {min($x_bottom, $out_bottom)}]
    set riser_top [expr {max($x_top, $out_top)}]
    set half [expr {$m3_width / 2}]
    set wires {}
    foreach net {x out} {
        lassign [dict get $risers $net] at_pair at_load
        set lower [list [expr {$at_pair - $half}] $riser_bottom [expr {$at_pair + $half}] $riser_top]
        paint_rect m3 $lower
        dict set wires $net $lower
        if {$at_load != $at_pair} {
            lassign [rect_units [dict get $load bbox]] - load_bottom
            paint_rect m3 [list [expr {min($at_pair, $at_load) - $half}] [expr {$load_bottom - $m3_width}] \
                [expr {max($at_pair, $at_load) + $half}] $load_bottom]
            paint_rect m3 [list [expr {$at_load - $half}] [expr {$load_bottom - $m3_width}] [expr {$at_load + $half}] $riser_top]
        }
    }

    # x down to the switches' common source, under the tail row's buses
    set switches [dict get $bank switches]
    lassign [rect_units [dict get [lindex $switches 0] drain_m2 A]] - - - first_bus_top
    lassign [rect_units [dict get [lindex $switches 1] drain_m2 A]] - second_bus_bottom
    # the via onto the strap has the tallest metal-2 pad
    set pad [expr {max($m2_width / 2, [rule_units via.1a] / 2 + [rule_units m2.5])}]
    set x_y [expr {$first_bus_top + [rule_units m2.2] + $pad}]
    if {$x_y + $pad + [rule_units m2.2] > $second_bus_bottom} {
        error "$who: no room for x between the first two switch rows"
    }
    lassign [rect_units [dict get $tail row drain_m2 T]] - tail_bus_bottom
    if {$x_y + $pad + [rule_units m2.2] > $tail_bus_bottom} {
        error "$who: x would cross the tail row's drain buses"
    }
    lassign [rect_units [lindex [dict get $bank pins a] 1]] a0 a_bottom a1 a_top
    set a_x [expr {($a0 + $a1) / 2}]
    if {$x_y < $a_bottom + [rule_units via.5a] || $x_y > $a_top - [rule_units via.5a]} {
        error "$who: x misses the switches' common-source strap"
    }
    paint_rect m3 [list [expr {$x_pair - $half}] [expr {$x_y - $half}] [expr {$x_pair + $half}] $riser_bottom]
    via2_at $x_pair $x_y
    paint_rect m2 [list $x_pair [expr {$x_y - $m2_width / 2}] $a_x [expr {$x_y + $m2_width / 2}]]
    via1_at $a_x $x_y y
    dict set wires x_branch [list $x_pair $x_y $a_x $riser_bottom]

    # out down to the switches' drain strap
    lassign [rect_units [lindex [dict get $bank pins b] 1]] b0 - b1 b_top
    set b_x [expr {($b0 + $b1) / 2}]
    paint_rect m3 [list [expr {$out_pair - $half}] [expr {$b_top - $m3_width}] [expr {$out_pair + $half}] $riser_bottom]
    paint_rect m3 [list [expr {$b_x - $half}] [expr {$b_top - $m3_width}] [expr {$out_pair + $half}] $b_top]
    dict set wires out_branch [list $b_x [expr {$b_top - $m3_width}] $out_pair $riser_bottom]

    # tail from the middle of MT's drain bus up to the middle of the pair's source bus
    lassign [rect_units [dict get $tail row drain_m2 T]] t0 tail_bus_bottom t1 tail_bus_top
    if {$axis < $t0 + [rule_units via2.4a] + [rule_units via2.1a] || $axis > $t1 - [rule_units via2.4a] - [rule_units via2.1a]} {
        error "$who: the axis misses the tail row's drain bus"
    }
    lassign [rect_units [lindex [dict get $pair pins s] 1]] - source_bottom - source_top
    set tail_y0 [expr {($tail_bus_bottom + $tail_bus_top) / 2}]
    set tail_y1 [expr {($source_bottom + $source_top) / 2}]
    via2_at $axis $tail_y0
    via1_at $axis $tail_y1
    via2_at $axis $tail_y1
    set strap [list [expr {$axis - $half}] [expr {$tail_y0 - $half}] [expr {$axis + $half}] [expr {$tail_y1 + $half}]]
    paint_rect m3 $strap
    dict set wires tail $strap

    # inputs enter the gate straps level with the middle of the pair's upper row
    lassign [rect_units [dict get $pair row_upper diff]] - diff_bottom - diff_top
    set input_y [expr {($diff_bottom + $diff_top) / 2}]
    set pins {}
    foreach net {inp inn} pin {ga gb} edge [list 0 $width] {
        lassign [rect_units [lindex [dict get $pair pins $pin] 1]] g0 - g1
        set cx [expr {($g0 + $g1) / 2}]
        via1_at $cx $input_y y
        set wire [list [expr {min($edge, $cx)}] [expr {$input_y - $m2_width / 2}] [expr {max($edge, $cx)}] [expr {$input_y + $m2_width / 2}]]
        paint_rect m2 $wire
        dict set wires $net $wire
        dict set pins $net [edge_pin m2 $wire $edge]
    }

    # out leaves level with the load's source channel
    lassign [rect_units [dict get $load row_upper source_m1]] - channel_bottom - channel_top
    set out_y [expr {($channel_bottom + $channel_top) / 2}]
    set wire [list $out_load [expr {$out_y - $m2_width / 2}] $width [expr {$out_y + $m2_width / 2}]]
    via2_at $out_load $out_y
    paint_rect m2 $wire
    dict set pins out [edge_pin m2 $wire $width]

    # ibias leaves along MB's drain bus
    lassign [rect_units [dict get $tail row drain_m2 B]] - bias_bottom - bias_top
    lassign [rect_units [lindex [dict get $tail pins bias] 1]] c0 - c1
    set wire [list 0 $bias_bottom [expr {($c0 + $c1) / 2}] $bias_top]
    paint_rect m2 $wire
    dict set pins ibias [edge_pin m2 $wire 0]

    # code lines down to the bottom edge
    for {set k 0} {$k < 3} {incr k} {
        lassign [rect_units [lindex [dict get $bank pins code$k] 1]] c0 c1 c2
        set wire [list $c0 0 $c2 $c1]
        paint_rect m3 $wire
        dict set pins code$k [list m3 [rect_um [list $c0 0 $c2 [expr {min($c1, [grid_units 0.5])}]]]]
    }

    # vss: the three p+ rings joined on metal 1
    lassign [rect_units [dict get $tail bbox]] - - tail_ring_right tail_ring_top
    lassign [rect_units [dict get $bank p_ring]] bank_ring_left - - bank_ring_top
    lassign [rect_units [dict get $pair bbox]] pair_left pair_bottom pair_right
    set thick [grid_units $ring_width]
    paint_rect m1 [list $tail_ring_right 0 $bank_ring_left $thick]
    paint_rect m1 [list $pair_left $tail_ring_top [expr {$pair_left + $thick}] $pair_bottom]
    paint_rect m1 [list [expr {$pair_right - $thick}] $bank_ring_top $pair_right $pair_bottom]
    dict set pins vss [list m1 [rect_um [list 0 0 $tail_ring_right $thick]]]

    # vdd: the load's n+ ring down to the inverters' ring
    lassign [rect_units [dict get $load bbox]] load_left load_bottom load_right load_top
    lassign [rect_units [dict get $bank n_ring]] n0 - n1 n_top
    set drop [expr {($n0 + $n1) / 2}]
    paint_rect m1 [list $load_right $load_bottom [expr {$drop + $thick / 2}] [expr {$load_bottom + $thick}]]
    paint_rect m1 [list [expr {$drop - $thick / 2}] [expr {$n_top - $thick}] [expr {$drop + $thick / 2}] [expr {$load_bottom + $thick}]]
    dict set pins vdd [list m1 [rect_um [list $load_left [expr {$load_top - $thick}] $load_right $load_top]]]

    # inner nets that the benches probe
    set labels [dict create \
        x [list m3 [rect_um [dict get $wires x]]] \
        tail [list m3 [rect_um $strap]]]

    return [dict create sizes $sizes axis [um $axis] bbox [rect_um [list 0 0 $width $top]] \
        pins $pins labels $labels wires [dict map {net rect} $wires {rect_um $rect}] \
        pair $pair load $load tail $tail bank $bank]
}

# the end of a wire at the cell's edge
proc filpair::edge_pin {layer wire edge} {
    lassign $wire x0 y0 x1 y1
    set reach [grid_units 0.5]
    if {$edge == $x0} {
        set x1 [expr {min($x1, $x0 + $reach)}]
    } else {
        set x0 [expr {max($x0, $x1 - $reach)}]
    }
    return [list $layer [rect_um [list $x0 $y0 $x1 $y1]]]
}
