namespace eval filpair {
    # inputs a gate kind takes
    variable gate_inputs {inv 1 nand2 2 nor2 2}
}

proc filpair::logic_row_defaults {} {
    return {gates ? inputs ? outputs ? wn 0.42 wp 0.84 l 0.15 x 0 y 0 ring_width 0.34 ring_gap 0.4}
}

proc filpair::logic_row_net {who name net} {
    if {$net in {vdd vss}} {
        error "$who: parameter $name uses $net as a signal; vdd and vss are the supplies"
    }
    if {![regexp {^[a-z][a-z0-9_]*$} $net]} {
        error "$who: parameter $name has the net name \"$net\", which is not a lower-case letter followed by lower-case letters, digits or underscores"
    }
}

proc filpair::logic_row_net_list {who name nets} {
    if {[catch {llength $nets} count]} {
        error "$who: parameter $name must be a list of net names, got \"$nets\""
    }
    if {$count == 0} {
        error "$who: parameter $name must name at least one net"
    }
    set seen {}
    foreach net $nets {
        logic_row_net $who $name $net
        if {$net in $seen} {
            error "$who: parameter $name names $net twice"
        }
        lappend seen $net
    }
    return $seen
}

proc filpair::logic_row_gate_list {who gates} {
    variable limit
    variable gate_inputs
    if {[catch {llength $gates} count]} {
        error "$who: parameter gates must be a list of gates, got \"$gates\""
    }
    if {$count == 0} {
        error "$who: parameter gates must hold at least one gate"
    }
    if {$count > $limit(logic_gates)} {
        error "$who: parameter gates must hold at most $limit(logic_gates) gates, got $count"
    }
    set result {}
    foreach gate $gates {
        if {[catch {llength $gate} size]} {
            error "$who: parameter gates holds \"$gate\", which is not a list"
        }
        set kind [lindex $gate 0]
        if {![dict exists $gate_inputs $kind]} {
            error "$who: parameter gates holds {$gate} of unknown kind \"$kind\"; the kinds are inv, nand2 and nor2"
        }
        set wanted [dict get $gate_inputs $kind]
        if {$size != $wanted + 2} {
            error "$who: parameter gates holds {$gate} with [expr {max(0, $size - 2)}] inputs; $kind takes $wanted"
        }
        foreach net [lrange $gate 1 end] {
            logic_row_net $who gates $net
        }
        lappend result [lrange $gate 0 end]
    }
    return $result
}

# every net driven once and read, every read net driven
proc filpair::logic_row_connections {who gates inputs outputs} {
    set driver {}
    set read {}
    foreach gate $gates {
        set out [lindex $gate 1]
        if {[dict exists $driver $out]} {
            error "$who: parameter gates drives $out twice, from {[dict get $driver $out]} and {$gate}"
        }
        dict set driver $out $gate
        lappend read {*}[lrange $gate 2 end]
    }
    foreach net $inputs {
        if {[dict exists $driver $net]} {
            error "$who: parameter inputs names $net, which {[dict get $driver $net]} drives as well"
        }
        if {$net in $outputs} {
            error "$who: parameter outputs names $net, which is also an input"
        }
        if {$net ni $read} {
            error "$who: parameter inputs names $net, which no gate reads"
        }
    }
    foreach net $outputs {
        if {![dict exists $driver $net]} {
            error "$who: parameter outputs names $net, which no gate drives"
        }
    }
    foreach gate $gates {
        foreach net [lrange $gate 2 end] {
            if {$net ni $inputs && ![dict exists $driver $net]} {
                error "$who: parameter gates has {$gate} read $net, which is neither an input nor driven by a gate"
            }
        }
        set out [lindex $gate 1]
        if {$out ni $outputs && $out ni $read} {
            error "$who: parameter gates has {$gate} drive $out, which is neither an output nor read by a gate"
        }
    }

    # The schematic names the inner node of a series pair after its gate's output.
    set nets [concat $inputs [dict keys $driver]]
    foreach gate $gates {
        lassign $gate kind out
        set inner [dict get {inv "" nand2 _n nor2 _p} $kind]
        if {$inner ne "" && "$out$inner" in $nets} {
            error "$who: parameter gates uses $out$inner as a net, which is the inner node of {$gate}"
        }
    }
}

proc filpair::logic_row_check {who arglist} {
    variable limit
    set p [options $who [logic_row_defaults] $arglist]
    dict with p {}
    set gates [logic_row_gate_list $who $gates]
    set inputs [logic_row_net_list $who inputs $inputs]
    set outputs [logic_row_net_list $who outputs $outputs]
    logic_row_connections $who $gates $inputs $outputs
    require_width $who $wn $limit(inverter_w) wn
    require_width $who $wp $limit(inverter_w) wp
    require_length $who $l $limit(inverter_l) l
    require_place $who x $x
    require_place $who y $y
    ring_check $who $ring_width $ring_gap
    dict set p gates $gates
    dict set p inputs $inputs
    dict set p outputs $outputs
    return [grid_form $p {wn wp l x y ring_width ring_gap}]
}

# Gates that drive outputs take the places of such gates in the order of the outputs, so that
# the output pins come out in that order. The other gates keep their places.
proc filpair::logic_row_order {gates outputs} {
    set driving {}
    foreach net $outputs {
        lappend driving [lsearch -exact -index 1 $gates $net]
    }
    set order {}
    set next 0
    foreach gate $gates {
        if {[lindex $gate 1] in $outputs} {
            lappend order [lindex $gates [lindex $driving $next]]
            incr next
        } else {
            lappend order $gate
        }
    }
    return $order
}

# devices of one gate from left to right, as {role input}
proc filpair::logic_row_slots {gate} {
    lassign $gate kind - a b
    switch $kind {
        inv {return [list [list "" $a]]}
        nand2 {return [list [list B $b] [list A $a]]}
        nor2 {return [list [list A $a] [list B $b]]}
    }
}

# Vias up to metal 3 on each bus at cx, with one metal-3 line over them that reaches at least
# from low to high. Each bus is drawn out to the via.
proc filpair::m3_riser {cx buses {low ""} {high ""}} {
    set ends {}
    foreach bus $buses {
        lassign $bus x0 y0 x1 y1
        set via [square $cx [expr {($y0 + $y1) / 2}] [rule_units via2.1a]]
        paint_rect m2 [union [list $bus [grow $via [rule_units via2.4a] [rule_units via2.4]]]]
        paint_rect via2 [grow $via [rule_units via2.4]]
        lappend ends $via
    }
    lassign [grow [union $ends] [rule_units m3.4]] x0 y0 x1 y1
    if {$low ne ""} {
        set y0 [expr {min($y0, $low)}]
    }
    if {$high ne ""} {
        set y1 [expr {max($y1, $high)}]
    }
    set line [list $x0 $y0 $x1 $y1]
    paint_rect m3 $line
    return $line
}

# a pad on a point for m3_riser
proc filpair::riser_point {cx cy} {
    set half [expr {[rule_units via2.1a] / 2 + [rule_units via2.4]}]
    return [list [expr {$cx - 1}] [expr {$cy - $half}] [expr {$cx + 1}] [expr {$cy + $half}]]
}

# left-edge packing of net spans into tracks
proc filpair::pack_tracks {spans gap} {
    set ends {}
    set track_of {}
    foreach {net span} [lsort -integer -stride 2 -index {1 0} $spans] {
        lassign $span x0 x1
        set k 0
        while {$k < [llength $ends] && [lindex $ends $k] + $gap > $x0} {
            incr k
        }
        if {$k == [llength $ends]} {
            lappend ends $x1
        } else {
            lset ends $k $x1
        }
        dict set track_of $net $k
    }
    return [list [llength $ends] $track_of]
}

# One gate's devices of one type, left to right. A series pair shares its inner node on metal 2,
# and its right device reaches the output line through its source bus. Returns the rows whose
# source goes to the rail, the buses the output line takes and the shapes drawn.
proc filpair::logic_row_side {type kind rows cx} {
    set series [expr {($kind eq "nand2" && $type eq "n") || ($kind eq "nor2" && $type eq "p")}]
    if {!$series} {
        set buses [lmap row $rows {rect_units [dict get $row drain_m2 A]}]
        return [list $rows $buses {}]
    }
    lassign $rows outer inner
    set bridge [union [list [rect_units [dict get $outer drain_m2 A]] [rect_units [dict get $inner drain_m2 A]]]]
    paint_rect m2 $bridge

    # source bus out to the output line
    lassign [rect_units [dict get $inner source_m1]] x0 y0 x1 y1
    set cy [expr {($y0 + $y1) / 2}]
    paint_rect m1 [list $x0 $y0 $cx $y1]
    lassign [via_stack $cx $cy] pad cut
    paint_rect m1 $cut
    return [list [list $outer] [list [riser_point $cx $cy]] [list $bridge $pad $cut]]
}

proc filpair::logic_row {args} {
    set who filpair::logic_row
    set p [logic_row_check $who $args]
    dict with p {}
    set order [logic_row_order $gates $outputs]

    # spacing in grid units
    set L [grid_units $l]
    set pitch [expr {$L + 2 * [rule_units licon.11] + [rule_units licon.1]}]
    set m1_width [expr {[rule_units via.1a] + 2 * [rule_units via.4a]}]
    set line_offset [expr {$m1_width + [rule_units m1.2]}]
    set slot_step [expr {$pitch + 2 * $m1_width + 2 * [rule_units m1.2]}]
    set m3half [expr {[rule_units via2.1a] / 2 + [rule_units m3.4]}]
    set line_pitch [expr {2 * $m3half + [rule_units m3.2]}]
    set pad_x [expr {[rule_units via2.1a] / 2 + [rule_units via2.4a]}]
    set pad_half [expr {[rule_units via.1a] / 2 + [rule_units via.5a]}]
    set track_height [expr {[rule_units via2.1a] + 2 * [rule_units via2.4]}]
    set track_pitch [expr {$track_height + [rule_units m2.2]}]
    set ring_units [grid_units $ring_width]
    set gap_units [grid_units $ring_gap]

    # a gate line left of every device and an output line right of every gate
    set column [grid_units $x]
    set slots {}
    set output_x {}
    foreach gate $order {
        set out [lindex $gate 1]
        set first 1
        foreach slot [logic_row_slots $gate] {
            if {!$first} {
                incr column $slot_step
            }
            set first 0
            lassign $slot role input
            lappend slots [dict create gate $gate role $role input $input column $column \
                line [expr {$column - $line_offset}]]
        }
        dict set output_x $out [expr {$column + $pitch + $line_offset}]
        set column [expr {[dict get $output_x $out] + $line_pitch + $line_offset}]
    }
    set first_line [dict get [lindex $slots 0] line]
    set input_x {}
    set count [llength $inputs]
    foreach net $inputs {
        dict set input_x $net [expr {$first_line - $count * $line_pitch}]
        incr count -1
    }

    # a track for every net that joins two lines
    set points {}
    dict for {net cx} $input_x {
        dict lappend points $net $cx
    }
    dict for {net cx} $output_x {
        dict lappend points $net $cx
    }
    foreach slot $slots {
        dict lappend points [dict get $slot input] [dict get $slot line]
    }
    set spans {}
    dict for {net xs} $points {
        if {[llength $xs] > 1} {
            dict set spans $net [list [expr {[tcl::mathfunc::min {*}$xs] - $pad_x}] [expr {[tcl::mathfunc::max {*}$xs] + $pad_x}]]
        }
    }
    lassign [pack_tracks $spans [rule_units m2.2]] track_count track_of

    # x reach of everything inside the rings
    set left [expr {[tcl::mathfunc::min {*}[dict values $input_x]] - $m3half}]
    set right [expr {[tcl::mathfunc::max {*}[dict values $output_x]] + $pad_x}]

    # nmos devices and their gate stacks
    set rows {}
    set inside {}
    set stacks {}
    foreach slot $slots {
        lassign [dict get $slot gate] kind out
        set row [part fet_row -type n -w $wn -l $l -pattern A -even 0 -gates top -x [um [dict get $slot column]] -y $y]
        dict set rows ${out}_N[dict get $slot role] $row
        set cx [dict get $slot line]
        set strap [m1_strap $cx [list [rect_units [dict get $row gate_li A]]]]
        set cy [expr {[lindex [rect_units [dict get $row drain_m2 A]] 3] + [rule_units m2.2] + $pad_half}]
        lassign [via_stack $cx $cy] pad cut
        set strap [union [list $strap $cut]]
        paint_rect m1 $strap
        lappend stacks [list $cx $cy]
        lappend inside [rect_units [dict get $row bbox]] $pad $strap
    }

    # nmos outputs and series nodes
    set rails {}
    set output_buses {}
    foreach gate $order {
        lassign $gate kind out
        set devices [lmap role [lmap slot [logic_row_slots $gate] {lindex $slot 0}] {dict get $rows ${out}_N$role}]
        lassign [logic_row_side n $kind $devices [dict get $output_x $out]] tied buses shapes
        lappend rails {*}$tied
        dict set output_buses $out $buses
        lappend inside {*}$shapes
    }

    # p+ ring
    lassign [union $inside] - y0 - y1
    set p_ring [part guard_ring -type p -width $ring_width \
        -box [rect_um [list [expr {$left - $gap_units}] [expr {$y0 - $gap_units}] [expr {$right + $gap_units}] [expr {$y1 + $gap_units}]]]]
    lassign [rect_units [dict get $p_ring bbox]] ring_x0 ring_y0 ring_x1 ring_y1
    foreach row $rails {
        lassign [rect_units [dict get $row source_m1]] x0 - x1 y1
        paint_rect m1 [list $x0 [expr {$ring_y0 + $ring_units / 2}] $x1 $y1]
    }

    # tracks, with the n-well kept off the p+ tap
    set channel_y0 $ring_y1
    set channel [expr {max($track_count * $track_pitch + [rule_units m2.2], [rule_units difftap.10] + [rule_units difftap.11])}]
    set tracks {}
    dict for {net k} $track_of {
        lassign [dict get $spans $net] x0 x1
        set ty [expr {$channel_y0 + [rule_units m2.2] + $k * $track_pitch}]
        dict set tracks $net [list $x0 $ty $x1 [expr {$ty + $track_height}]]
        paint_rect m2 [dict get $tracks $net]
    }

    # pmos devices, gate side down, clear of the n+ ring
    set box_y0 [expr {$channel_y0 + $channel + $ring_units}]
    set geometry [fet_row_geometry p $wp $l A {} 0]
    set reach [expr {[lindex [dict get $geometry drain_m2 A] 3] - [dict get $geometry W] + [rule_units m2.2] + 2 * $pad_half}]
    set top [expr {$box_y0 + $gap_units + $reach + [grid_units $wp]}]
    set p_inside {}
    set k 0
    foreach slot $slots {
        lassign [dict get $slot gate] kind out
        set row [part fet_row -type p -w $wp -l $l -pattern A -even 0 -gates bottom -x [um [dict get $slot column]] -y [um $top]]
        dict set rows ${out}_P[dict get $slot role] $row
        set cx [dict get $slot line]
        set strap [m1_strap $cx [list [rect_units [dict get $row gate_li A]]]]
        set cy [expr {[lindex [rect_units [dict get $row drain_m2 A]] 1] - [rule_units m2.2] - $pad_half}]
        lassign [via_stack $cx $cy] pad cut
        set strap [union [list $strap $cut]]
        paint_rect m1 $strap
        lset stacks $k [list {*}[lindex $stacks $k] $cy]
        lappend p_inside [rect_units [dict get $row bbox]] $pad $strap
        incr k
    }
    set p_rails {}
    foreach gate $order {
        lassign $gate kind out
        set devices [lmap role [lmap slot [logic_row_slots $gate] {lindex $slot 0}] {dict get $rows ${out}_P$role}]
        lassign [logic_row_side p $kind $devices [dict get $output_x $out]] tied buses shapes
        lappend p_rails {*}$tied
        dict lappend output_buses $out {*}$buses
        lappend p_inside {*}$shapes
    }

    # n+ ring
    lassign [union $p_inside] - - - y1
    set n_ring [part guard_ring -type n -width $ring_width \
        -box [rect_um [list [expr {$left - $gap_units}] $box_y0 [expr {$right + $gap_units}] [expr {$y1 + $gap_units}]]]]
    set n_ring_y1 [lindex [rect_units [dict get $n_ring bbox]] 3]
    foreach row $p_rails {
        lassign [rect_units [dict get $row source_m1]] x0 y0 x1
        paint_rect m1 [list $x0 $y0 $x1 [expr {$n_ring_y1 - $ring_units / 2}]]
    }

    # gate lines
    foreach slot $slots stack $stacks {
        lassign $stack cx n_y p_y
        m3_riser $cx [list [riser_point $cx $n_y] [dict get $tracks [dict get $slot input]] [riser_point $cx $p_y]]
    }

    # output lines and pins
    set pins {}
    foreach net $inputs {
        dict set pins $net [list m3 [rect_um [m3_riser [dict get $input_x $net] [list [dict get $tracks $net]] $ring_y0]]]
    }
    set lines {}
    dict for {out buses} $output_buses {
        if {[dict exists $tracks $out]} {
            lappend buses [dict get $tracks $out]
        }
        dict set lines $out [m3_riser [dict get $output_x $out] $buses "" [expr {$out in $outputs ? $n_ring_y1 : ""}]]
    }
    foreach net $outputs {
        dict set pins $net [list m3 [rect_um [dict get $lines $net]]]
    }
    dict set pins vdd [dict get $n_ring pins vdd]
    dict set pins vss [dict get $p_ring pins vss]

    set result [dict create gates $gates inputs $inputs outputs $outputs wn $wn wp $wp l $l order $order]
    dict set result pins $pins
    dict set result bbox [rect_um [union [list [rect_units [dict get $p_ring bbox]] [rect_units [dict get $n_ring bbox]]]]]
    dict set result rings [list [dict get $p_ring ring] [dict get $n_ring ring]]
    dict set result p_ring [dict get $p_ring bbox]
    dict set result n_ring [dict get $n_ring bbox]
    dict set result tracks [dict map {net rect} $tracks {rect_um $rect}]
    dict set result rows $rows
    return $result
}
