namespace eval filpair {}

proc filpair::gain_cell_defaults {} {
    return {table ? band_gap 1.0 row_gap 1.5 ring_width 0.34 ring_gap 0.4}
}

# primitive options from the device table, once the table check has passed
proc filpair::gain_cell_sizes {path devices} {
    check_device_table $path $devices
    foreach name {M1 M3 MT MS0 MN MP} {
        lassign [dict get $devices $name] - - w l fingers
        set size($name) [list [um [grid_units $w]] [um [grid_units $l]] $fingers]
    }
    lassign $size(M1) pair_w pair_l pair_fingers
    lassign $size(M3) load_w load_l load_fingers
    lassign $size(MT) tail_w tail_l tail
    lassign $size(MS0) switch_w switch_l
    lassign $size(MN) wn linv
    lassign $size(MP) wp
    return [dict create \
        cc_pair [list -w $pair_w -l $pair_l -fingers $pair_fingers -dummies 1] \
        mirror_load [list -w $load_w -l $load_l -fingers $load_fingers -dummies 1] \
        tail_mirror [list -w $tail_w -l $tail_l -ratio [expr {$tail / 2}] -dummies 1] \
        switch_bank [list -w $switch_w -l $switch_l -bits 3 -wn $wn -wp $wp -linv $linv]]
}

proc filpair::gain_cell_check {who arglist} {
    set p [options $who [gain_cell_defaults] $arglist]
    dict with p {}
    variable limit
    require_size $who band_gap $band_gap 0.5 $limit(cell_gap)
    require_size $who row_gap $row_gap 1.0 $limit(cell_gap)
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
    set half [expr {$m3_width / 2}]
    set thick [grid_units $ring_width]
    set clearance [rule_units nwell.2a]
    set well_reach [rule_units difftap.10]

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

    # x crosses to the switches between their first two rows, under the tail row's buses
    set switches [dict get $shape(switch_bank) switches]
    lassign [rect_units [dict get [lindex $switches 0] drain_m2 A]] - - - first_bus_top
    lassign [rect_units [dict get [lindex $switches 1] drain_m2 A]] - second_bus_bottom
    # the via onto the strap has the tallest metal-2 pad
    set pad [expr {max($m2_width / 2, [rule_units via.1a] / 2 + [rule_units m2.5])}]
    set x_y [expr {$bank_y + $first_bus_top + [rule_units m2.2] + $pad}]
    if {$x_y + $pad + [rule_units m2.2] > $bank_y + $second_bus_bottom} {
        error "$who: no room for x between the first two switch rows"
    }
    lassign [rect_units [dict get $shape(tail_mirror) row drain_m2 T]] t0 bus_bottom t1
    set tail_y [expr {max($tail_y, $x_y + $pad + [rule_units m2.2] - $bus_bottom)}]

    # the axis stays over MT's drain bus, clear of the tail row's own metal-3 strap
    lassign [rect_units [lindex [dict get $shape(tail_mirror) pins tail] 1]] strap_left
    set lowest [expr {$tail_x + $t0 + [rule_units via2.4a] + [rule_units via2.1a]}]
    set highest [expr {$tail_x + min($t1 - [rule_units via2.4a] - [rule_units via2.1a], \
        $strap_left - [rule_units m3.2] - $half)}]
    set axis [expr {min(max($axis, $lowest), $highest)}]

    # pair over the band, clear of the inverters' n-well, and the load over the pair
    lassign [rect_units [dict get $shape(switch_bank) p_ring]] - - - p_ring_top
    lassign [rect_units [dict get $shape(switch_bank) n_ring]] nx0 ny0 nx1 ny1
    set n_left [expr {$bank_x + $nx0}]
    set n_right [expr {$bank_x + $nx1}]
    set n_top [expr {$bank_y + $ny1}]
    set floor [expr {max($tail_y + $ty1, $bank_y + $p_ring_top)}]
    lassign $box(cc_pair) px0 py0 px1 py1
    set pair_x [expr {$axis - $pair_centre}]
    if {$pair_x + $px1 + $clearance > $n_left && $pair_x + $px0 - $clearance < $n_right} {
        set floor [expr {max($floor, $n_top)}]
    }
    set pair_y [expr {$floor + [grid_units $row_gap] - $py0}]
    lassign $box(mirror_load) lx0 ly0 lx1 ly1
    set load_x [expr {$axis - $load_centre}]
    set load_y [expr {$pair_y + $py1 + [grid_units $row_gap] - $ly0}]
    if {$load_x + $lx1 + $clearance > $n_left && $load_x + $lx0 - $clearance < $n_right} {
        set load_y [expr {max($load_y, $n_top + 2 * $well_reach + $clearance - $ly0)}]
    }

    # vdd drops beside the pair onto the inverters' n+ ring
    set drop [expr {max(($n_left + $n_right) / 2, $pair_x + $px1 + $clearance + $thick / 2)}]

    # the cell is as wide on each side of the axis, so the inputs are mirror images
    set left [expr {min(0, $pair_x + $px0, $load_x + $lx0)}]
    set right [expr {max($width, $pair_x + $px1, $load_x + $lx1, $drop + $thick / 2)}]
    set reach [expr {max($axis - $left, $right - $axis)}]
    set shift [expr {$reach - $axis}]
    set width [expr {2 * $reach}]
    foreach name {axis tail_x bank_x pair_x load_x drop n_left n_right} {
        incr $name $shift
    }

    set tail [tail_mirror {*}[dict get $sizes tail_mirror] {*}$options -x [um $tail_x] -y [um $tail_y]]
    set bank [switch_bank {*}[dict get $sizes switch_bank] {*}$options -x [um $bank_x] -y [um $bank_y]]
    set pair [cc_pair {*}[dict get $sizes cc_pair] {*}$options -x [um $pair_x] -y [um $pair_y]]
    set load [mirror_load {*}[dict get $sizes mirror_load] {*}$options -x [um $load_x] -y [um $load_y]]
    set top [expr {max([lindex [rect_units [dict get $load bbox]] 3], [lindex [rect_units [dict get $bank bbox]] 3])}]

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
    lassign [rect_units [dict get $load bbox]] load_left load_bottom load_right load_top
    set wires {}
    foreach net {x out} {
        lassign [dict get $risers $net] at_pair at_load
        if {$at_load == $at_pair} {
            set lower [list [expr {$at_pair - $half}] $riser_bottom [expr {$at_pair + $half}] $riser_top]
            paint_rect m3 $lower
        } else {
            # the pair's strap turns under the load, since two straps side by side may be closer than m3.2
            set turn [expr {$load_bottom - $m3_width}]
            set lower [list [expr {$at_pair - $half}] $riser_bottom [expr {$at_pair + $half}] $load_bottom]
            paint_rect m3 $lower
            paint_rect m3 [list [expr {min($at_pair, $at_load) - $half}] $turn [expr {max($at_pair, $at_load) + $half}] $load_bottom]
            paint_rect m3 [list [expr {$at_load - $half}] $turn [expr {$at_load + $half}] $riser_top]
        }
        dict set wires $net $lower
    }

    # x down to the switches' common source, under the tail row's buses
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

    # out down to the switches' drain strap, straight over the switch rows where it can
    lassign [rect_units [lindex [dict get $bank pins b] 1]] b0 - b1 b_top
    set b_x [expr {($b0 + $b1) / 2}]
    lassign [rect_units [lindex [dict get $bank pins code0] 1]] code_left
    lassign [rect_units [dict get $pair bbox]] pair_left pair_bottom pair_right
    if {$out_pair >= $b_x && $out_pair + $half + [rule_units m3.2] <= $code_left} {
        set turn [expr {$b_top - $m3_width}]
        set branch_y $turn
    } else {
        # otherwise it turns in the gap under the pair, which is clear of every metal-3 wire
        set turn [expr {$pair_bottom - ([grid_units $row_gap] + $m3_width) / 2}]
        paint_rect m3 [list [expr {$b_x - $half}] [expr {$b_top - $m3_width}] [expr {$b_x + $half}] [expr {$turn + $m3_width}]]
        set branch_y [expr {min($turn, $b_top - $m3_width)}]
    }
    paint_rect m3 [list [expr {$out_pair - $half}] $turn [expr {$out_pair + $half}] $riser_bottom]
    paint_rect m3 [list [expr {min($b_x, $out_pair) - $half}] $turn [expr {max($b_x, $out_pair) + $half}] [expr {$turn + $m3_width}]]
    dict set wires out_branch [list [expr {min($b_x, $out_pair)}] $branch_y [expr {max($b_x, $out_pair)}] $riser_bottom]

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
    lassign [rect_units [dict get $tail bbox]] tail_ring_left tail_ring_bottom tail_ring_right tail_ring_top
    lassign [rect_units [dict get $bank p_ring]] bank_ring_left - bank_ring_right bank_ring_top
    paint_rect m1 [list $tail_ring_right $tail_ring_bottom $bank_ring_left [expr {$tail_ring_bottom + $thick}]]
    set side [expr {max($pair_left, $tail_ring_left)}]
    paint_rect m1 [list $side $tail_ring_top [expr {$side + $thick}] $pair_bottom]
    # the right strap lands on the switch bank's ring where it is clear of the n-well, else on the tail's
    set side [expr {min($pair_right, $bank_ring_right, $n_left - $clearance)}]
    if {$side - $thick >= $bank_ring_left} {
        paint_rect m1 [list [expr {$side - $thick}] $bank_ring_top $side $pair_bottom]
    } else {
        set side [expr {min($pair_right, $tail_ring_right)}]
        paint_rect m1 [list [expr {$side - $thick}] $tail_ring_top $side $pair_bottom]
    }
    if {$tail_ring_bottom == 0} {
        dict set pins vss [list m1 [rect_um [list $tail_ring_left 0 $tail_ring_right $thick]]]
    } else {
        dict set pins vss [list m1 [rect_um [list $bank_ring_left 0 $bank_ring_right $thick]]]
    }

    # vdd: the load's n+ ring down to the inverters' ring
    lassign [rect_units [dict get $bank n_ring]] n0 - n1 n_top
    if {$drop + $thick / 2 > $load_right} {
        paint_rect m1 [list $load_right $load_bottom [expr {$drop + $thick / 2}] [expr {$load_bottom + $thick}]]
    }
    paint_rect m1 [list [expr {$drop - $thick / 2}] [expr {$n_top - $thick}] [expr {$drop + $thick / 2}] [expr {$load_bottom + $thick}]]
    if {$drop + $thick / 2 > $n1} {
        paint_rect m1 [list [expr {$n1 - $thick}] [expr {$n_top - $thick}] [expr {$drop + $thick / 2}] $n_top]
    }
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
