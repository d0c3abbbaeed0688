namespace eval filpair {}

proc filpair::fet_row_defaults {} {
    return {type ? w ? l ? pattern ? x 0 y 0 gates top gate_nets {} even 1}
}

# pattern to nets and buses
proc filpair::fet_row_plan {who pattern {gate_nets {}} {even 1}} {
    if {![regexp {^(d*)([A-Z]+)(d*)$} $pattern -> left active right]} {
        error "$who: parameter pattern must be device letters with dummies (d) only at the ends, got \"$pattern\""
    }
    set runs [regexp -all -inline {A+|B+|C+|D+|E+|F+|G+|H+|I+|J+|K+|L+|M+|N+|O+|P+|Q+|R+|S+|T+|U+|V+|W+|X+|Y+|Z+} $active]
    if {$even} {
        foreach run $runs {
            if {[string length $run] % 2} {
                error "$who: parameter pattern has a run of [string length $run] [string index $run 0] fingers; every run must be even so that it starts and ends on the source"
            }
        }
    } elseif {[llength $runs] > 1 || $left ne "" || $right ne ""} {
        error "$who: parameter pattern must be one device without dummies when even is 0, got \"$pattern\""
    }
    set letters {}
    foreach letter [split $active ""] {
        if {$letter ni $letters} {
            lappend letters $letter
        }
    }

    # gate bus of each letter
    if {[llength $gate_nets] % 2} {
        error "$who: parameter gate_nets must pair letters with bus names, got \"$gate_nets\""
    }
    set buses {}
    set bus_of {}
    foreach letter $letters {
        set bus [expr {[dict exists $gate_nets $letter] ? [dict get $gate_nets $letter] : $letter}]
        dict set bus_of $letter $bus
        if {$bus ni $buses} {
            lappend buses $bus
        }
    }

    # diffusion nets, left to right
    set left_dummies [string length $left]
    set count [string length $pattern]
    set diffusions {}
    for {set j 0} {$j <= $count} {incr j} {
        if {$j <= $left_dummies || $j > $left_dummies + [string length $active]} {
            lappend diffusions s
        } elseif {($j - $left_dummies) % 2 == 0} {
            lappend diffusions s
        } else {
            lappend diffusions [string index $pattern [expr {$j - 1}]]
        }
    }
    return [dict create letters $letters buses $buses bus_of $bus_of diffusions $diffusions]
}

proc filpair::fet_row_check {who arglist} {
    variable limit
    set p [options $who [fet_row_defaults] $arglist]
    dict with p {}
    require_choice $who type $type {n p}
    require_width $who $w
    require_length $who $l
    require_choice $who gates $gates {top bottom}
    require_place $who x $x
    require_place $who y $y
    require_choice $who even $even {0 1}
    if {[string length $pattern] > $limit(gates)} {
        error "$who: parameter pattern must have at most $limit(gates) gates, got [string length $pattern]"
    }
    fet_row_plan $who $pattern $gate_nets $even
    return [grid_form $p {w l x y}]
}

# On a p row the poly contact's npc must also clear the psdm (licon.9 with psdm.5a).
proc filpair::contact_gap {type} {
    if {$type eq "p"} {
        return [expr {max([rule_units licon.14], [rule_units licon.9] + [rule_units psdm.5a])}]
    }
    return [rule_units licon.14]
}

# local row geometry
proc filpair::fet_row_geometry {type w l pattern {gate_nets {}} {even 1}} {
    set plan [fet_row_plan fet_row $pattern $gate_nets $even]
    set W [grid_units $w]
    set L [grid_units $l]
    set cut [rule_units licon.1]
    set half [expr {$cut / 2}]
    set pitch [expr {$L + 2 * [rule_units licon.11] + $cut}]
    set count [string length $pattern]

    set geometry [dict create pitch $pitch W $W L $L count $count plan $plan]
    set gap [contact_gap $type]

    # source buses
    set li_bottom [expr {-$gap - [rule_units li.1]}]
    set li_top [expr {-$gap}]
    dict set geometry source_li [list [expr {-$half}] $li_bottom [expr {$count * $pitch + $half}] $li_top]
    set m1_top [expr {-[rule_units m1.2]}]
    set m1_bottom [expr {$li_bottom - ($m1_top - $li_top)}]
    set m1half [expr {([rule_units via.1a] + 2 * [rule_units via.4a]) / 2}]
    dict set geometry m1half $m1half
    dict set geometry source_m1 [list [expr {-$m1half}] $m1_bottom [expr {$count * $pitch + $m1half}] $m1_top]
    dict set geometry source_bar [list [expr {$li_bottom - [rule_units licon.8a]}] [expr {$li_top + [rule_units licon.8a]}]]

    # gate and drain buses
    set first_bus [expr {$W + $gap}]
    set li_pitch [expr {[rule_units li.1] + [rule_units li.3]}]
    set m2_height [expr {[rule_units via.1a] + 2 * [grid_units 0.065]}]
    set m2_pitch [expr {$m2_height + [rule_units m2.2]}]
    set k 0
    foreach bus [dict get $plan buses] {
        set y0 [expr {$first_bus + $k * $li_pitch}]
        dict set geometry gate_li $bus [list [expr {-$half}] $y0 [expr {$count * $pitch + $half}] [expr {$y0 + [rule_units li.1]}]]
        dict set geometry gate_bar $bus [list [expr {$y0 - [rule_units licon.8a]}] [expr {$y0 + [rule_units li.1] + [rule_units licon.8a]}]]
        incr k
    }
    set k 0
    foreach letter [dict get $plan letters] {
        set y0 [expr {$first_bus + $k * $m2_pitch}]
        set reach [expr {$m1half + [rule_units via.5a] - [rule_units via.4a]}]
        dict set geometry drain_m2 $letter [list [expr {-$reach}] $y0 [expr {$count * $pitch + $reach}] [expr {$y0 + $m2_height}]]
        incr k
    }
    dict set geometry diff [list [expr {-$half - [rule_units licon.5c]}] 0 [expr {$count * $pitch + $half + [rule_units licon.5c]}] $W]

    # extent of everything painted
    set extent [list [dict get $geometry diff] [dict get $geometry source_m1] [dict get $geometry source_li]]
    if {[string first d $pattern] >= 0} {
        lassign [dict get $geometry source_bar] y0 y1
        lappend extent [list 0 $y0 0 $y1]
    }
    foreach bus [dict get $plan buses] {
        lassign [dict get $geometry gate_bar $bus] y0 y1
        lappend extent [list 0 $y0 0 $y1]
    }
    foreach bus [dict values [dict get $geometry drain_m2]] {
        lassign $bus x0 y0 x1 y1
        lappend extent [list $x0 $y0 $x1 [expr {($y0 + $y1 + [rule_units via.1a]) / 2 + [rule_units via.5a]}]]
    }
    dict set geometry extent [union $extent]
    return $geometry
}

# reach past the diffusion in um
proc filpair::fet_row_reach {type w l pattern {gate_nets {}} {even 1}} {
    set geometry [fet_row_geometry $type $w $l $pattern $gate_nets $even]
    lassign [dict get $geometry extent] - y0 - y1
    return [list [um [expr {-$y0}]] [um [expr {$y1 - [dict get $geometry W]}]]]
}

# gate and contact column x
proc filpair::gate_x {geometry i} {
    set x0 [expr {$i * [dict get $geometry pitch] + [rule_units licon.1] / 2 + [rule_units licon.11]}]
    return [list $x0 [expr {$x0 + [dict get $geometry L]}]]
}

proc filpair::column_x {geometry j} {
    return [expr {$j * [dict get $geometry pitch]}]
}

# poly bar over a run
proc filpair::gate_bar {geometry first last bar_y li_y} {
    lassign [gate_x $geometry $first] x0
    lassign [gate_x $geometry $last] - x1
    lassign $bar_y y0 y1
    lassign $li_y cut_y0 cut_y1
    set cut [rule_units licon.1]
    if {$first == $last} {
        set mid [expr {($x0 + $x1) / 2}]
        set half [expr {max([dict get $geometry L], $cut + 2 * [rule_units licon.8]) / 2}]
        set x0 [expr {min($x0, $mid - $half)}]
        set x1 [expr {max($x1, $mid + $half)}]
        paint_rect poly [list $x0 $y0 $x1 $y1]
        paint_rect pc [list [expr {$mid - $cut / 2}] $cut_y0 [expr {$mid - $cut / 2 + $cut}] $cut_y1]
        return
    }
    paint_rect poly [list $x0 $y0 $x1 $y1]

    # nitride cuts closer than npc.2 are drawn as one, since Magic leaves some such gaps open
    set npc_gap [expr {[dict get $geometry pitch] - $cut - 2 * [rule_units licon.15]}]
    if {$last > $first + 1 && $npc_gap < [rule_units npc.2]} {
        set left [expr {[column_x $geometry [expr {$first + 1}]] - $cut / 2}]
        set right [expr {[column_x $geometry $last] - $cut / 2 + $cut}]
        paint_rect pc [list $left $cut_y0 $right $cut_y1]
        return
    }
    for {set j [expr {$first + 1}]} {$j <= $last} {incr j} {
        set cx [column_x $geometry $j]
        paint_rect pc [list [expr {$cx - $cut / 2}] $cut_y0 [expr {$cx - $cut / 2 + $cut}] $cut_y1]
    }
}

proc filpair::fet_row {args} {
    return [fet_row_draw [fet_row_check filpair::fet_row $args]]
}

proc filpair::fet_row_draw {p} {
    dict with p {}
    set geometry [fet_row_geometry $type $w $l $pattern $gate_nets $even]
    set plan [dict get $geometry plan]
    set W [dict get $geometry W]
    set count [dict get $geometry count]
    set cut [rule_units licon.1]
    set half [expr {$cut / 2}]
    set m1half [dict get $geometry m1half]
    set diffusion [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set contact [expr {$type eq "n" ? "ndc" : "pdc"}]
    set result [dict create type $type w $w l $l pattern $pattern pitch [um [dict get $geometry pitch]]]

    placed [grid_units $x] [grid_units $y] [expr {$gates eq "bottom"}] {
        paint_rect $diffusion [dict get $geometry diff]

        # gate fingers
        lassign [dict get $geometry source_bar] source_bar_y0
        set gate_rects {}
        for {set i 0} {$i < $count} {incr i} {
            set letter [string index $pattern $i]
            lassign [gate_x $geometry $i] x0 x1
            if {$letter eq "d"} {
                set rect [list $x0 $source_bar_y0 $x1 [expr {$W + [rule_units poly.8]}]]
            } else {
                set top [lindex [dict get $geometry gate_bar [dict get $plan bus_of $letter]] 1]
                set rect [list $x0 [expr {-[rule_units poly.8]}] $x1 $top]
            }
            paint_rect poly $rect
            lappend gate_rects [list $letter [rect_um [to_cell [list $x0 0 $x1 $W]]]]
        }

        # one gate bar a run
        set runs [regexp -all -indices -inline {d+|A+|B+|C+|D+|E+|F+|G+|H+|I+|J+|K+|L+|M+|N+|O+|P+|Q+|R+|S+|T+|U+|V+|W+|X+|Y+|Z+} $pattern]
        foreach run $runs {
            lassign $run first last
            set letter [string index $pattern $first]
            if {$letter eq "d"} {
                set li [dict get $geometry source_li]
                gate_bar $geometry $first $last [dict get $geometry source_bar] [list [lindex $li 1] [lindex $li 3]]
            } else {
                set bus [dict get $plan bus_of $letter]
                set li [dict get $geometry gate_li $bus]
                gate_bar $geometry $first $last [dict get $geometry gate_bar $bus] [list [lindex $li 1] [lindex $li 3]]
            }
        }
        foreach bus [dict get $plan buses] {
            paint_rect li [dict get $geometry gate_li $bus]
        }
        paint_rect li [dict get $geometry source_li]
        paint_rect m1 [dict get $geometry source_m1]

        # source and drain columns
        set j 0
        foreach net [dict get $plan diffusions] {
            set cx [column_x $geometry $j]
            set cut_x0 [expr {$cx - $half}]
            set cut_x1 [expr {$cut_x0 + $cut}]
            set m1_x0 [expr {$cx - $m1half}]
            set m1_x1 [expr {$cx + $m1half}]
            set y0 [rule_units licon.5c]
            set y1 [expr {$W - [rule_units licon.5c]}]
            if {$net eq "s"} {
                paint_rect li [list $cut_x0 [lindex [dict get $geometry source_li] 1] $cut_x1 [expr {$y1 + [rule_units li.5]}]]
                paint_rect m1 [list $m1_x0 [lindex [dict get $geometry source_m1] 1] $m1_x1 [expr {$y1 + [rule_units m1.5]}]]
            } else {
                set bus [dict get $geometry drain_m2 $net]
                set via_y0 [expr {([lindex $bus 1] + [lindex $bus 3] - [rule_units via.1a]) / 2}]
                set via_y1 [expr {$via_y0 + [rule_units via.1a]}]
                paint_rect li [list $cut_x0 [expr {$y0 - [rule_units li.5]}] $cut_x1 [expr {$y1 + [rule_units li.5]}]]
                paint_rect m1 [list $m1_x0 [expr {$y0 - [rule_units m1.5]}] $m1_x1 [expr {$via_y1 + [rule_units via.5a]}]]
                paint_rect via1 [grow [list [expr {$cx - [rule_units via.1a] / 2}] $via_y0 [expr {$cx - [rule_units via.1a] / 2 + [rule_units via.1a]}] $via_y1] [rule_units via.4a]]
            }
            paint_rect $contact [list $cut_x0 $y0 $cut_x1 $y1]
            paint_rect mcon [list $cut_x0 $y0 $cut_x1 $y1]
            incr j
        }

        # drain buses
        set drains {}
        foreach letter [dict get $plan letters] {
            paint_rect m2 [dict get $geometry drain_m2 $letter]
            dict set drains $letter [rect_um [to_cell [dict get $geometry drain_m2 $letter]]]
        }

        # result in cell um
        set gate_buses {}
        foreach bus [dict get $plan buses] {
            dict set gate_buses $bus [rect_um [to_cell [dict get $geometry gate_li $bus]]]
        }
        dict set result bbox [rect_um [to_cell [dict get $geometry extent]]]
        dict set result diff [rect_um [to_cell [dict get $geometry diff]]]
        dict set result gates $gate_rects
        dict set result gate_li $gate_buses
        dict set result drain_m2 $drains
        dict set result source_li [rect_um [to_cell [dict get $geometry source_li]]]
        dict set result source_m1 [rect_um [to_cell [dict get $geometry source_m1]]]
        dict set result diffusions [dict get $plan diffusions]
    }
    return $result
}
