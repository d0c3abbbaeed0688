namespace eval filpair {}

proc filpair::shunt_strings_defaults {} {
    return {w ? l ? units ? row_units 12 dummies 1 x 0 y 0 ring_width 0.34 ring_gap 0.4}
}

# a list of whole counts, one a group
proc filpair::require_counts {who name value most max} {
    if {[catch {llength $value} count] || $count < 1 || $count > $most} {
        error "$who: parameter $name must be a list of 1 to $most whole numbers, got \"$value\""
    }
    foreach item $value {
        require_count $who $name $item 0 1 $max
    }
    return [lmap item $value {format %d $item}]
}

proc filpair::shunt_strings_check {who arglist} {
    variable limit
    set p [options $who [shunt_strings_defaults] $arglist]
    dict with p {}
    require_width $who $w $limit(switch_w)
    require_length $who $l
    set units [require_counts $who units $units $limit(groups) $limit(units)]
    dict set p units $units
    require_count $who row_units $row_units 0 1 $limit(row_units)
    set largest [tcl::mathfunc::max {*}$units]
    if {$row_units < $largest} {
        error "$who: parameter row_units must be at least the largest group, $largest, got $row_units"
    }
    require_count $who dummies $dummies 0 1 $limit(dummies)
    require_place $who x $x
    require_place $who y $y
    ring_check $who $ring_width $ring_gap
    return [grid_form $p {w l x y ring_width ring_gap}]
}

# groups in order, a row filled until the next group would pass row_units
proc filpair::shunt_strings_pack {units row_units} {
    set rows {}
    set row {}
    set used 0
    set group 0
    foreach count $units {
        incr group
        if {[llength $row] && $used + $count > $row_units} {
            lappend rows $row
            set row {}
            set used 0
        }
        lappend row $group
        incr used $count
    }
    lappend rows $row
    return $rows
}

# columns and gates of one row along x, in grid units from the first column
proc filpair::shunt_strings_plan {L units groups dummies} {
    set half [expr {[rule_units licon.1] / 2}]
    set reach [expr {$half + [rule_units licon.11]}]
    set inner [rule_units poly.2]
    set net x
    set columns [list [list 0 $net]]
    set gates {}
    set strings {}
    set cx 0

    for {set i 0} {$i < $dummies} {incr i} {
        set x0 [expr {$cx + $reach}]
        lappend gates [list $x0 [expr {$x0 + $L}] d]
        set cx [expr {$x0 + $L + $reach}]
        lappend columns [list $cx $net]
    }
    foreach group $groups {
        set x0 [expr {$cx + $reach}]
        set first $x0
        for {set i 0} {$i < [lindex $units $group-1]} {incr i} {
            set x1 [expr {$x0 + $L}]
            lappend gates [list $x0 $x1 $group]
            set x0 [expr {$x1 + $inner}]
        }
        dict set strings $group [list $first $x1]
        set net [expr {$net eq "x" ? "out" : "x"}]
        set cx [expr {$x1 + $reach}]
        lappend columns [list $cx $net]
    }
    for {set i 0} {$i < $dummies} {incr i} {
        set x0 [expr {$cx + $reach}]
        lappend gates [list $x0 [expr {$x0 + $L}] d]
        set cx [expr {$x0 + $L + $reach}]
        lappend columns [list $cx $net]
    }
    return [dict create columns $columns gates $gates strings $strings ends [list x $net] length $cx]
}

# poly bar of a run of gates, widened to hold a poly contact
proc filpair::shunt_strings_bar {x0 x1} {
    set mid [expr {($x0 + $x1) / 2}]
    set half [expr {([rule_units licon.1] + 2 * [rule_units licon.8]) / 2}]
    return [list [expr {min($x0, $mid - $half)}] [expr {max($x1, $mid + $half)}] $mid]
}

# Neighbouring gate contacts closer than their nitride cuts allow (npc.2) are set one level
# higher, each level far enough above the last for npc.2 and poly.2.
proc filpair::shunt_strings_levels {strings} {
    set cut [rule_units licon.1]
    set apart [expr {$cut + 2 * [rule_units licon.15] + [rule_units npc.2]}]
    set levels {}
    set previous {}
    dict for {group span} $strings {
        lassign [shunt_strings_bar {*}$span] x0 x1 mid
        set level 0
        if {$previous ne ""} {
            lassign $previous last_x1 last_mid last_level
            if {$mid - $last_mid < $apart || $x0 - $last_x1 < [rule_units poly.2]} {
                set level [expr {1 - $last_level}]
            }
        }
        dict set levels $group $level
        set previous [list $x1 $mid $level]
    }
    return $levels
}

# shapes of one row, in grid units with the diffusion's lower edge at y 0
proc filpair::shunt_strings_row {W plan left right stubs} {
    set cut [rule_units licon.1]
    set half [expr {$cut / 2}]
    set enclosure [rule_units licon.5c]
    set via1 [rule_units via.1a]
    set via2 [rule_units via2.1a]
    set track [expr {max($via1 + 2 * [rule_units m2.4], $via2 + 2 * [rule_units via2.4])}]
    set track_pitch [expr {$track + [rule_units m2.2]}]
    set riser_half [expr {$half + [rule_units m1.5]}]
    set strip_half [expr {($via1 + 2 * [rule_units via.4a]) / 2}]
    set shapes {}
    set columns [dict get $plan columns]
    set strings [dict get $plan strings]
    set levels [shunt_strings_levels $strings]

    # diffusion
    set first [lindex $columns 0 0]
    set last [lindex $columns end 0]
    set diff [list [expr {$first - $half - $enclosure}] 0 [expr {$last + $half + $enclosure}] $W]
    lappend shapes [list ndiff $diff]

    # gate contact levels
    set contact_y [expr {$W + [rule_units licon.14]}]
    set step [expr {$cut + 2 * [rule_units licon.15] + [rule_units npc.2]}]
    set highest [tcl::mathfunc::max {*}[dict values $levels]]
    set pads_top [expr {$contact_y + $highest * $step + $cut + [rule_units m1.4]}]

    # dummy bars under the row, tied to the end columns
    set bar_y0 [expr {-[rule_units licon.14] - $cut - [rule_units licon.8a]}]
    set bar_y1 [expr {-[rule_units licon.14] + [rule_units licon.8a]}]
    set tie_y0 [expr {-[rule_units licon.14] - $cut}]
    set tie_y1 [expr {-[rule_units licon.14]}]
    set dummies [lsearch -all -inline -index 2 [dict get $plan gates] d]
    set count [expr {[llength $dummies] / 2}]
    set ends [list [lrange $dummies 0 $count-1] [lrange $dummies $count end]]
    set ties [list [lrange $columns 0 $count] [lrange $columns end-$count end]]
    foreach run $ends tied $ties {
        foreach gate $run {
            lassign $gate x0 x1
            lappend shapes [list poly [list $x0 $bar_y0 $x1 [expr {$W + [rule_units poly.8]}]]]
        }
        lassign [shunt_strings_bar [lindex $run 0 0] [lindex $run end 1]] x0 x1 mid
        lappend shapes [list poly [list $x0 $bar_y0 $x1 $bar_y1]]
        lappend shapes [list pc [list [expr {$mid - $half}] $tie_y0 [expr {$mid - $half + $cut}] $tie_y1]]
        lappend shapes [list li [list [expr {[lindex $tied 0 0] - $half}] $tie_y0 [expr {[lindex $tied end 0] + $half}] $tie_y1]]
    }
    set tied_columns [concat {*}$ties]

    # strings, one poly bar and contact a group
    set gate_y0 [expr {-[rule_units poly.8]}]
    set risers {}
    set result_groups {}
    dict for {group span} $strings {
        set level [dict get $levels $group]
        set y0 [expr {$contact_y + $level * $step}]
        set y1 [expr {$y0 + $cut}]
        lassign [shunt_strings_bar {*}$span] x0 x1 mid
        set top [expr {$y1 + [rule_units licon.8a]}]
        foreach gate [lsearch -all -inline -index 2 [dict get $plan gates] $group] {
            lassign $gate gx0 gx1
            lappend shapes [list poly [list $gx0 $gate_y0 $gx1 $top]]
        }
        set contact [list [expr {$mid - $half}] $y0 [expr {$mid - $half + $cut}] $y1]
        lappend shapes [list poly [list $x0 [expr {$y0 - [rule_units licon.8a]}] $x1 $top]]
        lappend shapes [list pc $contact]
        lappend shapes [list li [grow $contact [rule_units li.5] 0]]
        lappend shapes [list mcon $contact]
        dict set risers $group [list $mid [expr {$y0 - [rule_units m1.4]}]]
        dict set result_groups $group [dict create level $level contact $contact \
            gates [list [lindex $span 0] 0 [lindex $span 1] $W]]
    }

    # gate tracks above the row, out to each group's stub
    set track_y $pads_top
    dict for {group riser} $risers {
        lassign $riser cx riser_y0
        set cy [expr {$track_y + $track / 2}]
        set cut1 [square $cx $cy $via1]
        set stub [dict get $stubs $group]
        set cut2 [square $stub $cy $via2]
        lappend shapes [list m1 [list [expr {$cx - $riser_half}] $riser_y0 [expr {$cx + $riser_half}] [expr {[lindex $cut1 3] + [rule_units via.5a]}]]]
        lappend shapes [list via1 [grow $cut1 [rule_units via.4a]]]
        lappend shapes [list m2 [list \
            [expr {min([lindex $cut1 0] - [rule_units via.5a], [lindex $cut2 0] - [rule_units via2.4a])}] $track_y \
            [expr {max([lindex $cut1 2] + [rule_units via.5a], [lindex $cut2 2] + [rule_units via2.4a])}] [expr {$track_y + $track}]]]
        lappend shapes [list via2 [grow $cut2 [rule_units via2.4]]]
        lappend shapes [list m3 [grow $cut2 [rule_units m3.4]]]
        dict set result_groups $group track [list $stub $cy]
        incr track_y $track_pitch
    }

    # x and out buses under the row
    set bus_y1 $bar_y0
    set buses {}
    set bus_y {}
    foreach net {x out} strap [list $left $right] {
        set bus_y0 [expr {$bus_y1 - $track}]
        set cy [expr {$bus_y0 + $track / 2}]
        set xs {}
        foreach column $columns {
            if {[lindex $column 1] eq $net} {
                lappend xs [lindex $column 0]
            }
        }
        set cut2 [square $strap $cy $via2]
        set reach [list [expr {[lindex $cut2 0] - [rule_units via2.4a]}] [expr {[lindex $cut2 2] + [rule_units via2.4a]}]]
        foreach cx $xs {
            set cut1 [square $cx $cy $via1]
            lappend shapes [list via1 [grow $cut1 [rule_units via.4a]]]
            lappend reach [expr {[lindex $cut1 0] - [rule_units via.5a]}] [expr {[lindex $cut1 2] + [rule_units via.5a]}]
            dict set buses $cx [expr {[lindex $cut1 1] - [rule_units via.5a]}]
        }
        lappend shapes [list m2 [list [tcl::mathfunc::min {*}$reach] $bus_y0 [tcl::mathfunc::max {*}$reach] $bus_y1]]
        lappend shapes [list via2 [grow $cut2 [rule_units via2.4]]]
        lappend shapes [list m3 [grow $cut2 [rule_units m3.4]]]
        dict set bus_y $net $cy
        set bus_y1 [expr {$bus_y0 - [rule_units m2.2]}]
    }

    # contact columns, each down to its bus
    foreach column $columns {
        set cx [lindex $column 0]
        set contact [list [expr {$cx - $half}] $enclosure [expr {$cx - $half + $cut}] [expr {$W - $enclosure}]]
        set li_y0 [expr {$enclosure - [rule_units li.5]}]
        if {$column in $tied_columns} {
            set li_y0 $tie_y0
        }
        lappend shapes [list li [list [lindex $contact 0] $li_y0 [lindex $contact 2] [expr {$W - $enclosure + [rule_units li.5]}]]]
        lappend shapes [list m1 [list [expr {$cx - $strip_half}] [dict get $buses $cx] [expr {$cx + $strip_half}] $W]]
        lappend shapes [list ndc $contact]
        lappend shapes [list mcon $contact]
    }

    set extent [union [lmap shape $shapes {lindex $shape 1}]]
    return [dict create shapes $shapes extent $extent diff $diff groups $result_groups \
        x_bus [dict get $bus_y x] out_bus [dict get $bus_y out]]
}

proc filpair::shunt_strings {args} {
    set who filpair::shunt_strings
    set p [shunt_strings_check $who $args]
    dict with p {}
    set W [grid_units $w]
    set L [grid_units $l]
    set gap [grid_units $ring_gap]
    set width [grid_units $ring_width]
    set groups [llength $units]
    set result [dict create w $w l $l units $units row_units $row_units dummies $dummies]

    # rows along x
    set packed [shunt_strings_pack $units $row_units]
    set plans [lmap row $packed {shunt_strings_plan $L $units $row $dummies}]
    set half [expr {[rule_units licon.1] / 2}]
    set pad_half [expr {[rule_units via2.1a] / 2 + [rule_units via2.4a]}]
    set strap_half [expr {[rule_units via2.1a] / 2 + [rule_units m3.4]}]
    set edge [expr {$half + [rule_units licon.5c]}]
    set longest [tcl::mathfunc::max {*}[lmap plan $plans {dict get $plan length}]]

    # straps at both sides and gate stubs between them
    set left [expr {-$edge - $pad_half}]
    set right [expr {$longest + $edge + $pad_half}]
    set side [expr {$strap_half + [rule_units m3.2] + $strap_half}]
    set stub_pitch [expr {2 * $strap_half + [rule_units m3.2]}]
    set first_stub [expr {$left + $side}]
    set right [expr {max($right, $first_stub + ($groups - 1) * $stub_pitch + $side)}]
    if {($left + $right) % 2} {
        incr right
    }
    set last_stub [expr {$right - $side}]
    set stubs {}
    for {set k 1} {$k <= $groups} {incr k} {
        if {$groups == 1} {
            dict set stubs $k [expr {($first_stub + $last_stub) / 2}]
        } else {
            dict set stubs $k [expr {$first_stub + ($k - 1) * ($last_stub - $first_stub) / ($groups - 1)}]
        }
    }

    # rows down from the first, one ring hole each
    set rows {}
    set holes {}
    set hole_top ""
    foreach plan $plans row $packed {
        set row_stubs {}
        foreach group $row {
            dict set row_stubs $group [dict get $stubs $group]
        }
        set drawn [shunt_strings_row $W $plan $left $right $row_stubs]
        lassign [dict get $drawn extent] - bottom - top
        if {$hole_top eq ""} {
            set offset 0
            set hole_top [expr {$top + $gap}]
        } else {
            set offset [expr {$hole_top - $gap - $top}]
        }
        set hole_bottom [expr {$offset + $bottom - $gap}]
        lappend rows [list $offset $drawn]
        lappend holes [list $hole_bottom $hole_top]
        set hole_top [expr {$hole_bottom - $width}]
    }
    set box_x0 [expr {$left - $pad_half - $gap}]
    set box_x1 [expr {$right + $pad_half + $gap}]

    placed [grid_units $x] [grid_units $y] 0 {
        set row_results {}
        set group_results {}
        set x_ends {}
        set out_ends {}
        foreach entry $rows row $packed plan $plans {
            lassign $entry offset drawn
            foreach shape [dict get $drawn shapes] {
                lassign $shape layer rect
                lassign $rect x0 y0 x1 y1
                paint_rect $layer [list $x0 [expr {$y0 + $offset}] $x1 [expr {$y1 + $offset}]]
            }
            lappend x_ends [expr {[dict get $drawn x_bus] + $offset}]
            lappend out_ends [expr {[dict get $drawn out_bus] + $offset}]

            set pattern [string repeat d $dummies]
            foreach group $row {
                append pattern [string repeat [format %c [expr {64 + $group}]] [lindex $units $group-1]]
                set placed_group [dict get $drawn groups $group]
                foreach key {contact gates} {
                    lassign [dict get $placed_group $key] x0 y0 x1 y1
                    dict set placed_group $key [rect_um [to_cell [list $x0 [expr {$y0 + $offset}] $x1 [expr {$y1 + $offset}]]]]
                }
                dict set placed_group row [llength $row_results]
                dict set placed_group units [lindex $units $group-1]
                dict set group_results $group $placed_group
            }
            append pattern [string repeat d $dummies]
            lassign [dict get $drawn diff] x0 y0 x1 y1
            lappend row_results [dict create groups $row pattern $pattern ends [dict get $plan ends] \
                diff [rect_um [to_cell [list $x0 [expr {$y0 + $offset}] $x1 [expr {$y1 + $offset}]]]]]
        }

        # rings, neighbours sharing a side
        set rings {}
        foreach hole $holes {
            lassign $hole y0 y1
            lappend rings [part guard_ring -box [rect_um [list $box_x0 $y0 $box_x1 $y1]] -type p -width $ring_width]
        }
        set bottom [expr {[lindex $holes end 0] - $width}]
        set bbox [list [expr {$box_x0 - $width}] $bottom [expr {$box_x1 + $width}] [expr {[lindex $holes 0 1] + $width}]]

        # straps and stubs
        set strap_y0 [expr {[lindex $out_ends end] - $strap_half}]
        set strap_y1 [expr {[lindex $x_ends 0] + $strap_half}]
        set x_strap [list [expr {$left - $strap_half}] $strap_y0 [expr {$left + $strap_half}] $strap_y1]
        set out_strap [list [expr {$right - $strap_half}] $strap_y0 [expr {$right + $strap_half}] $strap_y1]
        paint_rect m3 $x_strap
        paint_rect m3 $out_strap
        set pins [dict create x [list m3 [rect_um [to_cell $x_strap]]] out [list m3 [rect_um [to_cell $out_strap]]]]
        dict for {group placed_group} $group_results {
            lassign [dict get $placed_group track] cx cy
            set row_offset [lindex $rows [dict get $placed_group row] 0]
            set top [expr {$cy + $row_offset + $strap_half}]
            set stub [list [expr {$cx - $strap_half}] $bottom [expr {$cx + $strap_half}] $top]
            paint_rect m3 $stub
            dict set pins g$group [list m3 [rect_um [to_cell $stub]]]
            dict unset group_results $group track
            dict set group_results $group stub [rect_um [to_cell $stub]]
        }
        dict set pins vss [dict get [lindex $rings end] pins vss]
        set middle [expr {($left + $right) / 2}]
        lassign [to_cell [list $middle 0 $middle 0]] axis
        set bbox [to_cell $bbox]
    }

    dict set result pins $pins
    dict set result axis [um $axis]
    dict set result bbox [rect_um $bbox]
    dict set result ring [lmap ring $rings {dict get $ring ring}]
    dict set result rows $row_results
    dict set result groups $group_results
    return $result
}
