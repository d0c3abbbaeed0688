namespace eval filpair {}

proc filpair::bias_rows_defaults {} {
    return {type ? devices ? x 0 y 0 ring_width 0.34 ring_gap 0.4}
}

proc filpair::bias_rows_ring_net {type} {
    return [expr {$type eq "n" ? "vss" : "vdd"}]
}

# drain and gate nets in order of first appearance
proc filpair::bias_rows_nets {devices} {
    set nets {}
    foreach device $devices {
        lassign $device - - - - drain gate
        foreach net [list $drain $gate] {
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    return $nets
}

proc filpair::bias_rows_check {who arglist} {
    variable limit
    variable rule
    set p [options $who [bias_rows_defaults] $arglist]
    dict with p {}
    require_choice $who type $type {n p}
    require_place $who x $x
    require_place $who y $y
    ring_check $who $ring_width $ring_gap
    set ring_net [bias_rows_ring_net $type]

    # device list
    if {[catch {llength $devices} count] || $count < 1} {
        error "$who: parameter devices must be a list of {name w l fingers drain gate}, got \"$devices\""
    }
    if {$count > $limit(devices)} {
        error "$who: parameter devices must hold at most $limit(devices) devices, got $count"
    }
    set names {}
    set sized {}
    foreach device $devices {
        if {[catch {llength $device} fields] || $fields != 6} {
            error "$who: parameter devices must be a list of {name w l fingers drain gate}, got \"$device\""
        }
        lassign $device name w l fingers drain gate
        if {![regexp {^[A-Za-z][A-Za-z0-9]*$} $name]} {
            error "$who: parameter devices must name each device with letters and digits, got \"$name\""
        }
        if {[string tolower $name] in $names} {
            error "$who: parameter devices names $name twice"
        }
        lappend names [string tolower $name]
        require_width $who $w {} "devices ($name w)"
        require_length $who $l {} "devices ($name l)"
        require_count $who "devices ($name fingers)" $fingers 0 1 $limit(fingers)
        if {$fingers > 1 && $fingers % 2} {
            error "$who: parameter devices ($name fingers) must be 1 or even, got $fingers"
        }
        foreach role {drain gate} net [list $drain $gate] {
            if {![regexp {^[a-z][a-z0-9_]*$} $net]} {
                error "$who: parameter devices ($name $role) must be a net name in lower case, got \"$net\""
            }
            if {$net eq $ring_net} {
                error "$who: parameter devices ($name $role) must not be the ring's net $ring_net"
            }
        }
        lappend sized [list $name [um [grid_units $w]] [um [grid_units $l]] $fingers $drain $gate]
    }
    dict set p devices $sized
    set p [grid_form $p {x y ring_width ring_gap}]

    # Only a dry run shows how far the middle rows lie from the ring, which must tap every
    # diffusion within lu.2 (n) or lu.3 (p).
    set drawn [measured {bias_rows_draw $p}]
    set reach [grid_units [expr {$type eq "n" ? $rule(lu.2) : $rule(lu.3)}]]
    lassign [rect_units [dict get $drawn bbox]] X0 Y0 X1 Y1
    set middle [expr {[grid_units $ring_width] / 2}]
    set contacts [list [expr {$X0 + $middle}] [expr {$Y0 + $middle}] [expr {$X1 - $middle}] [expr {$Y1 - $middle}]]
    foreach row [dict get $drawn rows] device $sized {
        set far [far_from_ring [rect_units [dict get $row diff]] $contacts]
        if {$far > $reach} {
            error "$who: parameter devices places [lindex $device 0] [um $far] um from the ring's contacts, more than [um $reach] um"
        }
    }
    return $p
}

# farthest point of a rectangle from the nearest side of a ring
proc filpair::far_from_ring {rect ring} {
    lassign $rect x0 y0 x1 y1
    lassign $ring X0 Y0 X1 Y1
    set far {}
    foreach {low high inner outer} [list $x0 $x1 $X0 $X1 $y0 $y1 $Y0 $Y1] {
        set centre [expr {min(max(($inner + $outer) / 2, $low), $high)}]
        lappend far [expr {max(min($low - $inner, $outer - $low), min($high - $inner, $outer - $high), \
            min($centre - $inner, $outer - $centre))}]
    }
    return [tcl::mathfunc::min {*}$far]
}

proc filpair::bias_rows {args} {
    return [bias_rows_draw [bias_rows_check filpair::bias_rows $args]]
}

proc filpair::bias_rows_draw {p} {
    dict with p {}
    set ring_net [bias_rows_ring_net $type]
    set nets [bias_rows_nets $devices]
    set space [grid_units 0.5]
    set m1_width [expr {[rule_units via.1a] + 2 * [rule_units via.4a]}]
    set m3_half [expr {[rule_units via2.1a] / 2 + [rule_units m3.4]}]
    set column_pitch [expr {2 * $m3_half + [rule_units m3.2]}]
    set stack_half [expr {max([rule_units via.1a] / 2 + [rule_units via.5a], [rule_units via2.1a] / 2 + [rule_units via2.4])}]

    # rows from the top down
    set rows {}
    set top [grid_units $y]
    set first 1
    foreach device $devices {
        lassign $device name w l fingers
        if {$fingers == 1} {
            set pattern A
            set even 0
        } else {
            set pattern d[string repeat A $fingers]d
            set even 1
        }
        set geometry [fet_row_geometry $type $w $l $pattern {} $even]
        lassign [dict get $geometry drain_m2 A] - - - bus_top
        set stack_y [expr {$bus_top + [rule_units m2.2] + $stack_half}]
        lassign [dict get $geometry extent] - below - above
        set above [expr {max($above, $stack_y + $stack_half)}]
        if {$first} {
            set row_y $top
            set first 0
        } else {
            set row_y [expr {$top - $space - $above}]
        }
        set row [part fet_row -type $type -w $w -l $l -pattern $pattern -even $even -gates top \
            -x $x -y [um $row_y]]
        lappend rows [list $row [expr {$row_y + $stack_y}]]
        set top [expr {$row_y + $below}]
    }

    # net columns right of the widest row
    set right {}
    foreach entry $rows {
        lappend right [strap_x [lindex $entry 0] right]
    }
    set first_column [tcl::mathfunc::max {*}$right]
    set column_x {}
    set k 0
    foreach net $nets {
        dict set column_x $net [expr {$first_column + $k * $column_pitch}]
        incr k
    }

    # drains, gates and diode straps
    set shapes {}
    set reached {}
    foreach device $devices entry $rows {
        lassign $device name - - - drain gate
        lassign $entry row stack_y
        set bus [rect_units [dict get $row drain_m2 A]]
        set gate_bus [rect_units [dict get $row gate_li A]]
        if {$drain eq $gate} {
            lappend shapes [m1_strap [strap_x $row left] [list $gate_bus] [list $bus]]
        }

        set cx [dict get $column_x $drain]
        lassign $bus x0 y0 x1 y1
        set via [square $cx [expr {($y0 + $y1) / 2}] [rule_units via2.1a]]
        set pad [grow $via [rule_units via2.4a] [rule_units via2.4]]
        paint_rect m2 [union [list $bus $pad]]
        paint_rect via2 [grow $via [rule_units via2.4]]
        lappend shapes $pad
        dict lappend reached $drain [expr {[lindex $via 1] - [rule_units m3.4]}]

        # The gate leaves on li under the drain bus and rises to metal 3 above it, so that its
        # metal-2 pad clears the drain buses that pass its column.
        if {$drain ne $gate} {
            set cx [dict get $column_x $gate]
            lassign $gate_bus x0 y0 x1 y1
            set cut [square $cx [expr {($y0 + $y1) / 2}] [rule_units ct.1]]
            paint_rect li [list $x0 $y0 [lindex $cut 2] $y1]
            paint_rect mcon $cut
            lassign [via_stack $cx $stack_y] stack_pad stack_m1 stack_m3
            paint_rect m1 [union [list [grow $cut [expr {($m1_width - [rule_units ct.1]) / 2}] [rule_units m1.5]] $stack_m1]]
            lappend shapes $stack_pad $stack_m1
            dict lappend reached $gate [lindex $stack_m3 1]
        }
    }

    # ring and source ties
    set inside [union [concat [lmap entry $rows {rect_units [dict get [lindex $entry 0] bbox]}] $shapes]]
    lassign $inside X0 Y0 X1 Y1
    set last [dict get $column_x [lindex $nets end]]
    set inside [list $X0 $Y0 [expr {max($X1, $last + $m3_half)}] $Y1]
    set ring [part guard_ring -box [rect_um [grow $inside [grid_units $ring_gap]]] -type [expr {$type eq "n" ? "p" : "n"}] \
        -width $ring_width]
    foreach entry $rows {
        tie_to_ring [rect_units [dict get [lindex $entry 0] source_m1]] [dict get $ring bbox] $ring_width left
    }

    # metal-3 columns up to the top edge
    lassign [rect_units [dict get $ring bbox]] - - - ring_top
    set pins {}
    foreach net $nets {
        set cx [dict get $column_x $net]
        set low [tcl::mathfunc::min {*}[dict get $reached $net]]
        set column [list [expr {$cx - $m3_half}] $low [expr {$cx + $m3_half}] $ring_top]
        paint_rect m3 $column
        dict set pins $net [list m3 [rect_um $column]]
    }
    dict set pins $ring_net [dict get $ring pins $ring_net]

    return [dict create type $type devices $devices nets $nets pins $pins bbox [dict get $ring bbox] \
        ring [dict get $ring ring] rows [lmap entry $rows {lindex $entry 0}]]
}
