# one diffusion row of gates with shared source and drain

namespace eval filpair {}

proc filpair::fet_row_defaults {} {
    return {type ? w ? l ? pattern ? x 0 y 0 gates top gate_nets {} even 1}
}

# letters are devices and d is a dummy; returns the row's nets and buses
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

    # gate buses: a letter has its own unless gate_nets joins it to another's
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

    # diffusions left to right: s, or the drain letter
    set nleft [string length $left]
    set count [string length $pattern]
    set diffusions {}
    for {set j 0} {$j <= $count} {incr j} {
        if {$j <= $nleft || $j > $nleft + [string length $active]} {
            lappend diffusions s
        } elseif {($j - $nleft) % 2 == 0} {
            lappend diffusions s
        } else {
            lappend diffusions [string index $pattern [expr {$j - 1}]]
        }
    }
    return [dict create letters $letters buses $buses bus_of $bus_of diffusions $diffusions]
}

proc filpair::fet_row_check {who arglist} {
    set p [options $who [fet_row_defaults] $arglist]
    dict with p {}
    require_choice $who type $type {n p}
    require_width $who $w
    require_length $who $l
    require_choice $who gates $gates {top bottom}
    require_number $who x $x -1e6
    require_number $who y $y -1e6
    require_choice $who even $even {0 1}
    fet_row_plan $who $pattern $gate_nets $even
    return $p
}

# poly contact to diffusion; a p row also keeps the contact's npc off its psdm
proc filpair::contact_gap {type} {
    if {$type eq "p"} {
        return [expr {max([r licon.14], [r licon.9] + [r psdm.5a])}]
    }
    return [r licon.14]
}

# geometry of a row in grid units, local frame: diffusion from y 0 to w, gates taken out upward
proc filpair::fet_row_geometry {type w l pattern {gate_nets {}} {even 1}} {
    set plan [fet_row_plan fet_row $pattern $gate_nets $even]
    set W [u $w]
    set L [u $l]
    set cont [r licon.1]
    set half [expr {$cont / 2}]
    set pitch [expr {$L + 2 * [r licon.11] + $cont}]
    set count [string length $pattern]

    set g [dict create pitch $pitch W $W L $L count $count plan $plan]
    set gap [contact_gap $type]

    # source side: li bus tying dummy gates to the source, m1 bus over it
    set liS0 [expr {-$gap - [r li.1]}]
    set liS1 [expr {-$gap}]
    dict set g source_li [list [expr {-$half}] $liS0 [expr {$count * $pitch + $half}] $liS1]
    set m1S1 [expr {-[r m1.2]}]
    set m1S0 [expr {$liS0 - ($m1S1 - $liS1)}]
    set m1half [expr {([r via.1a] + 2 * [r via.4a]) / 2}]
    dict set g m1half $m1half
    dict set g source_m1 [list [expr {-$m1half}] $m1S0 [expr {$count * $pitch + $m1half}] $m1S1]
    dict set g source_bar [list [expr {$liS0 - [r licon.8a]}] [expr {$liS1 + [r licon.8a]}]]

    # gate side: one li bus and poly bar a letter, then one m2 bus a drain letter
    set bus0 [expr {$W + $gap}]
    set lipitch [expr {[r li.1] + [r li.3]}]
    set m2h [expr {[r via.1a] + 2 * [u 0.065]}]
    set m2pitch [expr {$m2h + [r m2.2]}]
    set k 0
    foreach bus [dict get $plan buses] {
        set y0 [expr {$bus0 + $k * $lipitch}]
        dict set g gate_li $bus [list [expr {-$half}] $y0 [expr {$count * $pitch + $half}] [expr {$y0 + [r li.1]}]]
        dict set g gate_bar $bus [list [expr {$y0 - [r licon.8a]}] [expr {$y0 + [r li.1] + [r licon.8a]}]]
        incr k
    }
    set k 0
    foreach letter [dict get $plan letters] {
        set b0 [expr {$bus0 + $k * $m2pitch}]
        set reach [expr {$m1half + [r via.5a] - [r via.4a]}]
        dict set g drain_m2 $letter [list [expr {-$reach}] $b0 [expr {$count * $pitch + $reach}] [expr {$b0 + $m2h}]]
        incr k
    }
    dict set g diff [list [expr {-$half - [r licon.5c]}] 0 [expr {$count * $pitch + $half + [r licon.5c]}] $W]

    # everything the row paints, drain strips over their vias and dummy bars included
    set extent [list [dict get $g diff] [dict get $g source_m1] [dict get $g source_li]]
    if {[string first d $pattern] >= 0} {
        lassign [dict get $g source_bar] b0 b1
        lappend extent [list 0 $b0 0 $b1]
    }
    foreach bus [dict get $plan buses] {
        lassign [dict get $g gate_bar $bus] b0 b1
        lappend extent [list 0 $b0 0 $b1]
    }
    foreach bus [dict values [dict get $g drain_m2]] {
        lassign $bus x0 y0 x1 y1
        lappend extent [list $x0 $y0 $x1 [expr {($y0 + $y1 + [r via.1a]) / 2 + [r via.5a]}]]
    }
    dict set g extent [union $extent]
    return $g
}

# how far a row reaches below its diffusion and above it, in um, before it is drawn
proc filpair::fet_row_reach {type w l pattern {gate_nets {}} {even 1}} {
    set g [fet_row_geometry $type $w $l $pattern $gate_nets $even]
    lassign [dict get $g extent] - y0 - y1
    return [list [um [expr {-$y0}]] [um [expr {$y1 - [dict get $g W]}]]]
}

# x range of a gate and of a diffusion's contact column
proc filpair::gate_x {g i} {
    set x0 [expr {$i * [dict get $g pitch] + [r licon.1] / 2 + [r licon.11]}]
    return [list $x0 [expr {$x0 + [dict get $g L]}]]
}

proc filpair::column_x {g j} {
    return [expr {$j * [dict get $g pitch]}]
}

# a poly bar joining gates first..last, with a poly contact between each pair or on a lone gate
proc filpair::gate_bar {g first last ybar yli} {
    lassign [gate_x $g $first] x0
    lassign [gate_x $g $last] - x1
    lassign $ybar b0 b1
    lassign $yli c0 c1
    set cont [r licon.1]
    if {$first == $last} {
        set mid [expr {($x0 + $x1) / 2}]
        set half [expr {max([dict get $g L], $cont + 2 * [r licon.8]) / 2}]
        set x0 [expr {min($x0, $mid - $half)}]
        set x1 [expr {max($x1, $mid + $half)}]
        paint_rect poly [list $x0 $b0 $x1 $b1]
        paint_rect pc [list [expr {$mid - $cont / 2}] $c0 [expr {$mid - $cont / 2 + $cont}] $c1]
        return
    }
    paint_rect poly [list $x0 $b0 $x1 $b1]
    for {set j [expr {$first + 1}]} {$j <= $last} {incr j} {
        set cx [column_x $g $j]
        paint_rect pc [list [expr {$cx - $cont / 2}] $c0 [expr {$cx - $cont / 2 + $cont}] $c1]
    }
}

proc filpair::fet_row {args} {
    set who filpair::fet_row
    set p [fet_row_check $who $args]
    dict with p {}
    set g [fet_row_geometry $type $w $l $pattern $gate_nets $even]
    set plan [dict get $g plan]
    set W [dict get $g W]
    set count [dict get $g count]
    set cont [r licon.1]
    set half [expr {$cont / 2}]
    set m1half [dict get $g m1half]
    set diffusion [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set contact [expr {$type eq "n" ? "ndc" : "pdc"}]
    set result [dict create type $type w $w l $l pattern $pattern pitch [um [dict get $g pitch]]]

    placed [u $x] [u $y] [expr {$gates eq "bottom"}] {
        paint_rect $diffusion [dict get $g diff]

        # gates, taken to their bars
        lassign [dict get $g source_bar] sb0 sb1
        set gate_rects {}
        for {set i 0} {$i < $count} {incr i} {
            set letter [string index $pattern $i]
            lassign [gate_x $g $i] x0 x1
            if {$letter eq "d"} {
                set rect [list $x0 $sb0 $x1 [expr {$W + [r poly.8]}]]
            } else {
                set top [lindex [dict get $g gate_bar [dict get $plan bus_of $letter]] 1]
                set rect [list $x0 [expr {-[r poly.8]}] $x1 $top]
            }
            paint_rect poly $rect
            lappend gate_rects [list $letter [rect_um [to_cell [list $x0 0 $x1 $W]]]]
        }

        # gate bars, one for each run of equal letters
        set runs [regexp -all -indices -inline {d+|A+|B+|C+|D+|E+|F+|G+|H+|I+|J+|K+|L+|M+|N+|O+|P+|Q+|R+|S+|T+|U+|V+|W+|X+|Y+|Z+} $pattern]
        foreach run $runs {
            lassign $run first last
            set letter [string index $pattern $first]
            if {$letter eq "d"} {
                set li [dict get $g source_li]
                gate_bar $g $first $last [dict get $g source_bar] [list [lindex $li 1] [lindex $li 3]]
            } else {
                set bus [dict get $plan bus_of $letter]
                set li [dict get $g gate_li $bus]
                gate_bar $g $first $last [dict get $g gate_bar $bus] [list [lindex $li 1] [lindex $li 3]]
            }
        }
        foreach bus [dict get $plan buses] {
            paint_rect li [dict get $g gate_li $bus]
        }
        paint_rect li [dict get $g source_li]
        paint_rect m1 [dict get $g source_m1]

        # source and drain columns
        set j 0
        foreach net [dict get $plan diffusions] {
            set cx [column_x $g $j]
            set c0 [expr {$cx - $half}]
            set c1 [expr {$c0 + $cont}]
            set m0 [expr {$cx - $m1half}]
            set m1 [expr {$cx + $m1half}]
            set y0 [r licon.5c]
            set y1 [expr {$W - [r licon.5c]}]
            if {$net eq "s"} {
                paint_rect li [list $c0 [lindex [dict get $g source_li] 1] $c1 [expr {$y1 + [r li.5]}]]
                paint_rect m1 [list $m0 [lindex [dict get $g source_m1] 1] $m1 [expr {$y1 + [r m1.5]}]]
            } else {
                set bus [dict get $g drain_m2 $net]
                set v0 [expr {([lindex $bus 1] + [lindex $bus 3] - [r via.1a]) / 2}]
                set v1 [expr {$v0 + [r via.1a]}]
                paint_rect li [list $c0 [expr {$y0 - [r li.5]}] $c1 [expr {$y1 + [r li.5]}]]
                paint_rect m1 [list $m0 [expr {$y0 - [r m1.5]}] $m1 [expr {$v1 + [r via.5a]}]]
                paint_rect via1 [grow [list [expr {$cx - [r via.1a] / 2}] $v0 [expr {$cx - [r via.1a] / 2 + [r via.1a]}] $v1] [r via.4a]]
            }
            paint_rect $contact [list $c0 $y0 $c1 $y1]
            paint_rect mcon [list $c0 $y0 $c1 $y1]
            incr j
        }
        set drains {}
        foreach letter [dict get $plan letters] {
            paint_rect m2 [dict get $g drain_m2 $letter]
            dict set drains $letter [rect_um [to_cell [dict get $g drain_m2 $letter]]]
        }

        set gate_buses {}
        foreach bus [dict get $plan buses] {
            dict set gate_buses $bus [rect_um [to_cell [dict get $g gate_li $bus]]]
        }
        dict set result bbox [rect_um [to_cell [dict get $g extent]]]
        dict set result diff [rect_um [to_cell [dict get $g diff]]]
        dict set result gates $gate_rects
        dict set result gate_li $gate_buses
        dict set result drain_m2 $drains
        dict set result source_li [rect_um [to_cell [dict get $g source_li]]]
        dict set result source_m1 [rect_um [to_cell [dict get $g source_m1]]]
        dict set result diffusions [dict get $plan diffusions]
    }
    return $result
}
