namespace eval filpair {
    # every device of the cascoded cell, with its model
    variable cascode_models {
        M1 nfet_01v8 M2 nfet_01v8 MB nfet_01v8 MT nfet_01v8
        MP1 pfet_01v8 MP2 pfet_01v8 MC1 pfet_01v8 MC2 pfet_01v8
        MN1 nfet_01v8 MN2 nfet_01v8 MN1C nfet_01v8 MN2C nfet_01v8
        MBP nfet_01v8 MPB pfet_01v8 MPN pfet_01v8 MNB nfet_01v8
        MS1 nfet_01v8 MS2 nfet_01v8 MS3 nfet_01v8 MS4 nfet_01v8 MS5 nfet_01v8 MS6 nfet_01v8 MS7 nfet_01v8
        MDN nfet_01v8 MDP pfet_01v8
    }

    # the role of each device
    variable cascode_roles {
        M1 pair M2 pair MB reference MT tail MP1 source MP2 source MC1 cascode MC2 cascode
        MN1 mirror MN2 mirror MN1C cascode MN2C cascode MBP bias MPB bias MPN bias MNB bias
        MS1 shunt MS2 shunt MS3 shunt MS4 shunt MS5 shunt MS6 shunt MS7 shunt MDN logic MDP logic
    }

    # devices drawn as one, and what they share
    variable cascode_ties {
        M2   M1   {w l fingers} "the two are drawn as one matched group"
        MP2  MP1  {w l fingers} "the two are drawn as one matched group"
        MC2  MC1  {w l fingers} "the two are drawn as one matched group"
        MN2  MN1  {w l fingers} "the two are drawn as one matched group"
        MN2C MN1C {w l fingers} "the two are drawn as one matched group"
        MB   MT   {w l}         "the two share one row"
        MS2  MS1  {w l}         "every shunt unit is the same device"
        MS3  MS1  {w l}         "every shunt unit is the same device"
        MS4  MS1  {w l}         "every shunt unit is the same device"
        MS5  MS1  {w l}         "every shunt unit is the same device"
        MS6  MS1  {w l}         "every shunt unit is the same device"
        MS7  MS1  {w l}         "every shunt unit is the same device"
        MDP  MDN  {l}           "every gate of the decoder has one length"
    }

    # the decoder, line t<n> high below code n
    variable decoder_gates {
        {nor2 nor10 code1 code0} {inv or10 nor10} {nand2 nand10 code1 code0} {inv and10 nand10}
        {nor2 t1 code2 or10} {nor2 t2 code2 code1} {nor2 t3 code2 and10} {inv t4 code2}
        {nand2 t5 code2 or10} {nand2 t6 code2 code1} {nand2 t7 code2 and10}
    }
}

# primitive options from the cascoded cell's device table; sizes out of a primitive's range are
# refused by that primitive's own check
proc filpair::cascode_sizes {path devices} {
    variable cascode_models
    variable cascode_ties
    variable decoder_gates
    variable cascode_roles
    dict for {name model} $cascode_models {
        if {![dict exists $devices $name]} {
            error "$path: device $name is missing"
        }
        lassign [dict get $devices $name] role found - - - line
        if {$role ne [dict get $cascode_roles $name]} {
            error "$path:$line: $name role must be [dict get $cascode_roles $name], got $role"
        }
        if {$found ne $model} {
            error "$path:$line: $name model must be $model, got $found"
        }
    }
    dict for {name device} $devices {
        if {![dict exists $cascode_models $name]} {
            error "$path:[lindex $device 5]: name $name is no device of the cascoded gain cell"
        }
    }
    check_ties $path $devices $cascode_ties
    foreach {name count why} {MB 2 "the tail row holds the reference as one pair at its centre" MDN 1 "each gate is drawn one finger a device" MDP 1 "each gate is drawn one finger a device"} {
        lassign [dict get $devices $name] - - - - fingers line
        if {$fingers != $count} {
            error "$path:$line: $name fingers must be $count, because $why, got $fingers"
        }
    }
    lassign [dict get $devices MT] - - - - tail line
    if {$tail % 4} {
        error "$path:$line: MT fingers must be a multiple of 4, because each side of MB holds half of MT in a run of even length, got $tail"
    }

    foreach name [dict keys $cascode_models] {
        lassign [dict get $devices $name] - - w l fingers
        set size($name) [list $w $l $fingers]
    }
    set units [lmap group {1 2 3 4 5 6 7} {lindex $size(MS$group) 2}]
    return [dict create \
        cc_pair [list -w [lindex $size(M1) 0] -l [lindex $size(M1) 1] -fingers [lindex $size(M1) 2] -dummies 1] \
        tail_mirror [list -w [lindex $size(MT) 0] -l [lindex $size(MT) 1] -ratio [expr {$tail / 2}] -dummies 1] \
        source_pair [list -w [lindex $size(MP1) 0] -l [lindex $size(MP1) 1] -fingers [lindex $size(MP1) 2] -dummies 1] \
        cascode_pair [list -type p -w [lindex $size(MC1) 0] -l [lindex $size(MC1) 1] -fingers [lindex $size(MC1) 2] -dummies 1] \
        cascode_mirror [list -w [lindex $size(MN1) 0] -l [lindex $size(MN1) 1] -fingers [lindex $size(MN1) 2] \
            -cw [lindex $size(MN1C) 0] -cl [lindex $size(MN1C) 1] -cfingers [lindex $size(MN1C) 2] -dummies 1] \
        bias_n [list -type n -devices [list [list MBP {*}$size(MBP) vbp ibias] [list MNB {*}$size(MNB) vbn vbn]]] \
        bias_p [list -type p -devices [list [list MPB {*}$size(MPB) vbp vbp] [list MPN {*}$size(MPN) vbn vbp]]] \
        shunt_strings [list -w [lindex $size(MS1) 0] -l [lindex $size(MS1) 1] -units $units] \
        logic_row [list -gates $decoder_gates -inputs {code0 code1 code2} -outputs {t1 t2 t3 t4 t5 t6 t7} \
            -wn [lindex $size(MDN) 0] -wp [lindex $size(MDP) 0] -l [lindex $size(MDN) 1]]]
}

proc filpair::gain_cell_cascode_defaults {} {
    return {table ? row_gap 2.0 ring_width 0.34 ring_gap 0.4}
}

proc filpair::gain_cell_cascode_check {who arglist} {
    variable limit
    set p [options $who [gain_cell_cascode_defaults] $arglist]
    dict with p {}
    require_size $who row_gap $row_gap 2.0 $limit(cell_gap)
    ring_check $who $ring_width $ring_gap
    return $p
}

proc filpair::gain_cell_cascode {args} {
    set p [gain_cell_cascode_check filpair::gain_cell_cascode $args]
    set table [dict get $p table]
    set sizes [cascode_sizes $table [read_device_table $table]]

    # a first pass paints nothing, so a table that cannot be placed stops before the first shape
    if {[catch {measured {gain_cell_cascode_draw $p $sizes}} message]} {
        error "$table: the cell cannot be drawn with these sizes: $message"
    }
    return [gain_cell_cascode_draw $p $sizes]
}

# a rectangle in um moved by dx, dy grid units
proc filpair::moved {rect dx dy} {
    lassign [rect_units $rect] x0 y0 x1 y1
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

proc filpair::mid {rect} {
    lassign $rect x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]]
}

# wires of one width, centred on a line
proc filpair::m3_v {x y0 y1} {
    set half [expr {([rule_units via2.1a] + 2 * [rule_units m3.4]) / 2}]
    set rect [list [expr {$x - $half}] [expr {min($y0, $y1) - $half}] [expr {$x + $half}] [expr {max($y0, $y1) + $half}]]
    paint_rect m3 $rect
    return $rect
}

proc filpair::m3_h {y x0 x1} {
    set half [expr {([rule_units via2.1a] + 2 * [rule_units m3.4]) / 2}]
    set rect [list [expr {min($x0, $x1) - $half}] [expr {$y - $half}] [expr {max($x0, $x1) + $half}] [expr {$y + $half}]]
    paint_rect m3 $rect
    return $rect
}

proc filpair::m2_h {y x0 x1} {
    set half [expr {([rule_units via2.1a] + 2 * [rule_units via2.4]) / 2}]
    set rect [list [expr {min($x0, $x1)}] [expr {$y - $half}] [expr {max($x0, $x1)}] [expr {$y + $half}]]
    paint_rect m2 $rect
    return $rect
}

proc filpair::m2_v {x y0 y1} {
    set half [expr {([rule_units via2.1a] + 2 * [rule_units via2.4]) / 2}]
    set rect [list [expr {$x - $half}] [expr {min($y0, $y1)}] [expr {$x + $half}] [expr {max($y0, $y1)}]]
    paint_rect m2 $rect
    return $rect
}

# metal-3 risers joined by a metal-2 jog at y
proc filpair::dogleg {x0 y0 x1 y1 y} {
    set wires {}
    if {$x0 == $x1} {
        lappend wires [m3_v $x0 $y0 $y1]
        return $wires
    }
    lappend wires [m3_v $x0 $y0 $y] [m3_v $x1 $y $y1]
    via2_at $x0 $y
    via2_at $x1 $y
    set half [expr {[rule_units via2.1a] / 2 + [rule_units via2.4a]}]
    lappend wires [m2_h $y [expr {min($x0, $x1) - $half}] [expr {max($x0, $x1) + $half}]]
    return $wires
}

# a pin of a placed block, in grid units
proc filpair::pin_of {block net} {
    return [rect_units [lindex [dict get $block pins $net] 1]]
}

proc filpair::x_of {rect} {
    lassign $rect x0 - x1
    return [expr {($x0 + $x1) / 2}]
}

proc filpair::gain_cell_cascode_draw {p sizes} {
    dict with p {}
    set options [list -ring_width $ring_width -ring_gap $ring_gap]
    set gap [grid_units $row_gap]
    set thick [grid_units $ring_width]
    set half [expr {([rule_units via2.1a] + 2 * [rule_units m3.4]) / 2}]

    # boxes at the origin
    foreach {block name} {tail tail_mirror pair cc_pair src source_pair mc cascode_pair mir cascode_mirror
            nbias bias_n pbias bias_p strings shunt_strings dec logic_row} {
        set procedure [expr {$name in {bias_n bias_p} ? "bias_rows" : $name}]
        set shape($block) [measured {$procedure {*}[dict get $sizes $name] {*}$options}]
        set box($block) [rect_units [dict get $shape($block) bbox]]
    }

    # bottom band: the n bias rows, then the tail mirror
    lassign $box(nbias) bx0 by0 bx1 by1
    set nbias_x [expr {-$bx0}]
    set nbias_y [expr {-$by0}]
    lassign $box(tail) tx0 ty0 tx1 ty1
    set tail_x [expr {$nbias_x + $bx1 + $gap - $tx0}]
    set tail_y [expr {-$ty0}]

    # the axis lies over MT's drain bus, clear of the tail row's own metal-3 strap
    lassign [rect_units [dict get $shape(tail) row drain_m2 T]] t0 - t1
    lassign [rect_units [lindex [dict get $shape(tail) pins tail] 1]] strap_left
    set lowest [expr {$tail_x + $t0 + [rule_units via2.4a] + [rule_units via2.1a]}]
    set highest [expr {$tail_x + min($t1 - [rule_units via2.4a] - [rule_units via2.1a], $strap_left - [rule_units m3.2] - $half)}]
    set axis [expr {$tail_x + ($tx0 + $tx1) / 2}]
    set axis [expr {min(max($axis, $lowest), $highest)}]

    # the stack over the axis: pair, sources, cascodes and mirror
    lassign [rect_units [dict get $shape(pair) row_upper source_m1]] x0 - x1
    set centre(pair) [expr {($x0 + $x1) / 2}]
    foreach block {src mc mir strings} {
        set centre($block) [grid_units [dict get $shape($block) axis]]
    }
    set floor [expr {$tail_y + $ty1}]
    foreach block {pair src mc mir} {
        lassign $box($block) x0 y0 x1 y1
        set pos_x($block) [expr {$axis - $centre($block)}]
        set pos_y($block) [expr {$floor + $gap - $y0}]
        set floor [expr {$pos_y($block) + $y1}]
    }

    # p bias rows at the far left, level with the sources
    lassign $box(pbias) qx0 qy0 qx1 qy1
    set pbias_x [expr {-$qx0}]
    set pbias_y [expr {$pos_y(src) + [lindex $box(src) 1] - $qy0}]

    # decoder right of the stack, its p+ ring level with the mirror's cascode ring, and its
    # code lines clear of the tail mirror
    lassign $box(dec) dx0 dy0 dx1 dy1
    lassign [rect_units [dict get $shape(mir) cascode bbox]] - cascode_bottom
    set dec_y [expr {$pos_y(mir) + $cascode_bottom + $thick + [grid_units 0.5] - $dy0}]
    lassign [rect_units [lindex [dict get $shape(dec) pins code0] 1]] code_left
    set dec_x [expr {max($pos_x(mir) + [lindex $box(mir) 2] + 2 * $gap - $dx0, \
        $tail_x + $tx1 + $gap - $code_left)}]

    # channel over the mirror and the decoder, and the shunt strings over it
    set channel [expr {max($pos_y(mir) + [lindex $box(mir) 3], $dec_y + $dy1) + $gap / 2}]
    set track [grid_units 0.6]
    set tracks 8
    lassign $box(strings) sx0 sy0 sx1 sy1
    set strings_x [expr {$axis - $centre(strings)}]
    set strings_y [expr {$channel + ($tracks + 1) * $track + $gap / 2 - $sy0}]

    # the strings are the widest block, so the stack moves right until they clear the left edge
    set shift [expr {max(0, -($strings_x + $sx0))}]
    foreach name {tail_x axis dec_x strings_x pos_x(pair) pos_x(src) pos_x(mc) pos_x(mir)} {
        incr $name $shift
    }
    set width [expr {max($dec_x + $dx1, $strings_x + $sx1, $tail_x + $tx1)}]

    # blocks
    set tail [tail_mirror {*}[dict get $sizes tail_mirror] {*}$options -x [um $tail_x] -y [um $tail_y]]
    set nbias [bias_rows {*}[dict get $sizes bias_n] {*}$options -x [um $nbias_x] -y [um $nbias_y]]
    set pbias [bias_rows {*}[dict get $sizes bias_p] {*}$options -x [um $pbias_x] -y [um $pbias_y]]
    set pair [cc_pair {*}[dict get $sizes cc_pair] {*}$options -x [um $pos_x(pair)] -y [um $pos_y(pair)]]
    set src [source_pair {*}[dict get $sizes source_pair] {*}$options -x [um $pos_x(src)] -y [um $pos_y(src)]]
    set mc [cascode_pair {*}[dict get $sizes cascode_pair] {*}$options -x [um $pos_x(mc)] -y [um $pos_y(mc)]]
    set mir [cascode_mirror {*}[dict get $sizes cascode_mirror] {*}$options -x [um $pos_x(mir)] -y [um $pos_y(mir)]]
    set dec [logic_row {*}[dict get $sizes logic_row] {*}$options -x [um $dec_x] -y [um $dec_y]]
    set strings [shunt_strings {*}[dict get $sizes shunt_strings] {*}$options -x [um $strings_x] -y [um $strings_y]]
    set top [lindex [rect_units [dict get $strings bbox]] 3]

    set wires {}
    set labels {}

    # tail from the middle of MT's drain bus up to the middle of the pair's source bus
    lassign [rect_units [dict get $tail row drain_m2 T]] - bus_bottom - bus_top
    lassign [pin_of $pair s] - source_bottom - source_top
    set y0 [expr {($bus_bottom + $bus_top) / 2}]
    set y1 [expr {($source_bottom + $source_top) / 2}]
    via2_at $axis $y0
    via1_at $axis $y1
    via2_at $axis $y1
    set strap [list [expr {$axis - $half}] [expr {$y0 - $half}] [expr {$axis + $half}] [expr {$y1 + $half}]]
    paint_rect m3 $strap
    dict set labels tail [list m3 [rect_um $strap]]

    # folded nodes: pair drains up to the sources' drains and on to the cascodes' sources, both
    # risers from the lower of the two drain straps' tops so that they are mirror images
    set start [expr {min([lindex [pin_of $pair da] 3], [lindex [pin_of $pair db] 3])}]
    foreach net {f1 f2} pair_pin {da db} src_pin {da db} mc_pin {sa sb} {
        set a [pin_of $pair $pair_pin]
        set b [pin_of $src $src_pin]
        set c [pin_of $mc $mc_pin]
        set low [expr {([lindex $box(pair) 3] + $pos_y(pair) + [lindex $box(src) 1] + $pos_y(src)) / 2}]
        set high [expr {([lindex $box(src) 3] + $pos_y(src) + [lindex $box(mc) 1] + $pos_y(mc)) / 2}]
        set first [m3_v [x_of $a] $start $low]
        m3_h $low [x_of $a] [x_of $b]
        m3_v [x_of $b] $low [lindex $b 1]
        m3_v [x_of $b] [lindex $b 3] $high
        m3_h $high [x_of $b] [x_of $c]
        m3_v [x_of $c] $high [lindex $c 1]
        dict set labels $net [list m3 [rect_um $first]]
    }

    # x and out: the cascodes' drains pass outside the mirror, whose inner tracks they would
    # cross, and meet its straps from above in the channel
    set channel_y [expr {$channel + $track}]
    lassign [rect_units [dict get $mir bbox]] mir_left mir_bottom mir_right mir_top
    lassign [rect_units [dict get $mc bbox]] - - - mc_top
    set between [expr {($mc_top + $mir_bottom) / 2}]
    foreach net {x out} mc_pin {da db} outside [list [expr {$mir_left - [grid_units 0.6]}] [expr {$mir_right + [grid_units 0.6]}]] {
        set a [pin_of $mc $mc_pin]
        set riser [dogleg [x_of $a] [lindex $a 3] $outside $channel_y $between]
        via2_at $outside $channel_y
        dict set wires $net [lindex $riser 0]
    }
    dict set labels x [list m3 [rect_um [dict get $wires x]]]
    foreach net {n1 n2} {
        dict set labels $net [dict get $mir labels $net]
    }

    # channel: x and out to the strings' ends on the lowest track, which carries out on to the
    # right edge, and each thermometer line on its own track
    set y $channel_y
    foreach net {x out} {
        set a [pin_of $mir $net]
        set b [pin_of $strings $net]
        dogleg [x_of $a] [lindex $a 3] [x_of $b] [lindex $b 1] $y
    }
    set out_wire [m2_h $y [x_of [pin_of $mir out]] $width]
    for {set k 1} {$k <= 7} {incr k} {
        set y [expr {$channel + ($k + 1) * $track}]
        set a [pin_of $dec t$k]
        set b [pin_of $strings g$k]
        dogleg [x_of $a] [lindex $a 3] [x_of $b] [lindex $b 1] $y
    }

    # vss spine left of the stack, on metal 1
    set spine [expr {$pos_x(mc) + [lindex $box(mc) 0] - $gap / 2}]
    lassign [rect_units [dict get $pair bbox]] pair_left pair_bottom pair_right pair_top
    lassign [rect_units [dict get $mir cascode bbox]] casc_left casc_bottom - casc_top
    set spine_bottom [expr {($pair_bottom + $pair_top) / 2}]
    set spine_top [expr {$casc_bottom + $thick / 2 + [grid_units 1.0]}]
    paint_rect m1 [list [expr {$spine - $thick / 2}] [expr {$spine_bottom - $thick / 2}] [expr {$spine + $thick / 2}] [expr {$spine_top + $thick / 2}]]
    paint_rect m1 [list $spine [expr {$spine_bottom - $thick / 2}] [expr {$pair_left + $thick}] [expr {$spine_bottom + $thick / 2}]]
    paint_rect m1 [list $spine [expr {$spine_top - $thick / 2}] [expr {$casc_left + $thick}] [expr {$spine_top + $thick / 2}]]

    # cascode gates on vss through the spine
    set g [pin_of $mc g]
    lassign [mid $g] - gy
    m2_h $gy [expr {$spine - [grid_units 0.2]}] [lindex $g 2]
    via1_at $spine $gy y

    # pair's ring down to the tail's on both sides
    lassign [rect_units [dict get $tail bbox]] tail_left tail_bottom tail_right tail_top
    paint_rect m1 [list $pair_left $tail_top [expr {$pair_left + $thick}] $pair_bottom]
    paint_rect m1 [list [expr {$pair_right - $thick}] $tail_top $pair_right $pair_bottom]

    # n bias ring to the tail's along the bottom
    lassign [rect_units [dict get $nbias bbox]] nb_left nb_bottom nb_right nb_top
    paint_rect m1 [list $nb_right $tail_bottom $tail_left [expr {$tail_bottom + $thick}]]

    # mirror ring to the strings' ring and to the decoder's p+ ring
    lassign [rect_units [dict get $strings bbox]] str_left str_bottom str_right str_top
    paint_rect m1 [list [expr {$axis - $thick / 2}] [expr {$casc_top - $thick}] [expr {$axis + $thick / 2}] [expr {$str_bottom + $thick}]]
    lassign [rect_units [dict get $dec bbox]] dec_left dec_bottom dec_right dec_top
    paint_rect m1 [list [expr {$casc_left + [lindex $box(mir) 2] - [lindex $box(mir) 0] - $thick}] $dec_bottom [expr {$dec_left + $thick}] [expr {$dec_bottom + $thick}]]

    # vdd: the sources' ring to the cascodes', the p bias ring to the sources', the decoder's
    # n+ ring to the cascodes'
    lassign [rect_units [dict get $src bbox]] src_left src_bottom src_right src_top
    lassign [rect_units [dict get $mc bbox]] mc_left mc_bottom mc_right mc_top
    paint_rect m1 [list [expr {$axis - $thick / 2}] [expr {$src_top - $thick}] [expr {$axis + $thick / 2}] [expr {$mc_bottom + $thick}]]
    lassign [rect_units [dict get $pbias bbox]] pb_left pb_bottom pb_right pb_top
    set y [expr {$src_bottom + $thick + [grid_units 1.0]}]
    via1_at [expr {$pb_right - $thick / 2}] $y y
    via1_at [expr {$src_left + $thick / 2}] $y y
    m2_h $y [expr {$pb_right - $thick / 2}] [expr {$src_left + $thick / 2}]
    lassign [pin_of $dec vdd] - vdd_bottom - vdd_top
    set y [expr {($vdd_bottom + $vdd_top) / 2}]
    set x [expr {$mc_right + $gap}]
    set ymc [expr {$mc_bottom + $thick / 2 + [grid_units 1.0]}]
    via1_at [expr {$dec_left + $thick / 2}] $y
    via1_at [expr {$mc_right - $thick / 2}] $ymc
    m2_h $y $x [expr {$dec_left + $thick / 2}]
    m2_v $x $ymc $y
    m2_h $ymc [expr {$mc_right - $thick / 2}] $x

    # ibias: the tail's bias strap down to the bottom edge and up over to the n bias rows
    set bias [pin_of $tail bias]
    set bias_x [x_of $bias]
    lassign [mid [rect_units [dict get $tail row drain_m2 B]]] - bias_y
    via2_at $bias_x $bias_y
    paint_rect m3 [list [expr {$bias_x - $half}] 0 [expr {$bias_x + $half}] [expr {$bias_y + $half}]]
    set over [expr {$nb_top + $gap / 2}]
    set ib [pin_of $nbias ibias]
    dogleg $bias_x $bias_y [x_of $ib] [lindex $ib 3] $over
    set ibias_pin [list [expr {$bias_x - $half}] 0 [expr {$bias_x + $half}] [grid_units 0.5]]

    # vbp: n bias rows up to the p bias rows and across to the sources' gate strap
    set vbp_n [pin_of $nbias vbp]
    set vbp_p [pin_of $pbias vbp]
    set over_p [expr {$pb_top + $gap / 2}]
    dogleg [x_of $vbp_n] [lindex $vbp_n 3] [x_of $vbp_p] [lindex $vbp_p 3] $over_p
    set gate [pin_of $src g]
    lassign [rect_units [dict get $src row_upper source_m1]] - c0 - c1
    set y [expr {($c0 + $c1) / 2}]
    m3_v [x_of $vbp_n] [lindex $vbp_n 3] $y
    via2_at [x_of $vbp_n] $y
    m2_h $y [x_of $vbp_n] [x_of $gate]
    via1_at [x_of $gate] $y y
    dict set labels vbp [list m3 [rect_um [list [expr {[x_of $vbp_n] - $half}] [lindex $vbp_n 3] [expr {[x_of $vbp_n] + $half}] $y]]]

    # vbn: n bias rows up to the p bias rows and to the mirror's cascode gate
    set vbn_n [pin_of $nbias vbn]
    set vbn_p [pin_of $pbias vbn]
    dogleg [x_of $vbn_n] [lindex $vbn_n 3] [x_of $vbn_p] [lindex $vbn_p 3] [expr {$over_p + $track}]
    set gate [pin_of $mir vbn]
    lassign [mid $gate] - y
    m3_v [x_of $vbn_n] [lindex $vbn_n 3] $y
    via2_at [x_of $vbn_n] $y
    m2_h $y [x_of $vbn_n] [lindex $gate 2]
    dict set labels vbn [list m3 [rect_um [list [expr {[x_of $vbn_n] - $half}] [lindex $vbn_n 3] [expr {[x_of $vbn_n] + $half}] $y]]]

    # inputs enter the gate straps level with the middle of the pair's upper row
    lassign [rect_units [dict get $pair row_upper diff]] - diff_bottom - diff_top
    set input_y [expr {($diff_bottom + $diff_top) / 2}]
    set pins {}
    foreach net {inp inn} pin {ga gb} edge [list 0 $width] {
        set cx [x_of [pin_of $pair $pin]]
        via1_at $cx $input_y y
        set wire [m2_h $input_y $edge $cx]
        dict set pins $net [edge_pin m2 $wire $edge]
    }
    dict set pins out [edge_pin m2 $out_wire $width]
    dict set pins ibias [list m3 [rect_um $ibias_pin]]

    # code lines down to the bottom edge
    for {set k 0} {$k < 3} {incr k} {
        lassign [pin_of $dec code$k] c0 c1 c2
        paint_rect m3 [list $c0 0 $c2 $c1]
        dict set pins code$k [list m3 [rect_um [list $c0 0 $c2 [grid_units 0.5]]]]
    }
    dict set pins vss [list m1 [rect_um [list $tail_left 0 $tail_right $thick]]]
    dict set pins vdd [list m1 [rect_um [list 0 $pb_bottom $thick $pb_top]]]

    return [dict create sizes $sizes axis [um $axis] bbox [rect_um [list 0 0 $width $top]] \
        pins $pins labels $labels tail $tail nbias $nbias pbias $pbias pair $pair src $src mc $mc mir $mir dec $dec \
        strings $strings]
}
