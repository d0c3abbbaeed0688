namespace eval filpair {}

proc filpair::cascode_pair_defaults {} {
    return {type ? w ? l ? fingers ? dummies 1 x 0 y 0 ring_width 0.34 ring_gap 0.4}
}

proc filpair::cascode_pair_check {who arglist} {
    variable limit
    set p [options $who [cascode_pair_defaults] $arglist]
    require_choice $who type [dict get $p type] {n p}
    set p [matched_check $who $p]
    # Each of a device's two islands holds half its fingers in one even run.
    require_count $who fingers [dict get $p fingers] 1 4 $limit(fingers)
    return $p
}

# island patterns, left to right
proc filpair::cascode_pair_islands {fingers dummies} {
    set ends [string repeat d $dummies]
    set half [expr {$fingers / 2}]
    return [lmap letter {A B B A} {string cat $ends [string repeat $letter $half] $ends}]
}

# metal-3 width over a via2
proc filpair::m3_width {} {
    return [expr {[rule_units via2.1a] + 2 * [rule_units m3.4]}]
}

proc filpair::cascode_pair {args} {
    return [cascode_pair_draw [cascode_pair_check filpair::cascode_pair $args]]
}

proc filpair::cascode_pair_draw {p} {
    dict with p {}
    set patterns [cascode_pair_islands $fingers $dummies]
    set geometry [fet_row_geometry $type $w $l [lindex $patterns 0]]
    set count [dict get $geometry count]
    set span [expr {$count * [dict get $geometry pitch]}]
    set cut [rule_units licon.1]
    # diffusions difftap.3 apart, with an even step to keep the axis on the grid
    set step [expr {$span + $cut + 2 * [rule_units licon.5c] + [rule_units difftap.3]}]
    set step [expr {$step + $step % 2}]
    set origin [grid_units $x]
    set axis [expr {$origin + (3 * $step + $span) / 2}]
    set result [dict create type $type w $w l $l fingers $fingers dummies $dummies rows $patterns axis [um $axis]]

    # four islands, A B B A
    set islands {}
    set centres {}
    foreach pattern $patterns letter {A B B A} {
        set column [expr {$origin + [llength $islands] * $step}]
        lappend islands [part fet_row -type $type -w $w -l $l -pattern $pattern -gates top \
            -x [um $column] -y $y -gate_nets [list $letter g]]
        lappend centres [expr {$column + $span / 2}]
    }
    set first [lindex $islands 0]
    set last [lindex $islands end]

    # bus heights
    set m1half [dict get $geometry m1half]
    set via_reach [expr {[rule_units via.1a] / 2 + [rule_units via.5a]}]
    set via2_reach [expr {[rule_units via2.1a] / 2 + [rule_units via2.4a]}]
    set via2_side [expr {[rule_units via2.1a] / 2 + [rule_units via2.4]}]
    set half3 [expr {[m3_width] / 2}]
    set m2_half [expr {([rule_units via.1a] + 2 * [grid_units 0.065]) / 2}]
    lassign [rect_units [dict get $first drain_m2 A]] - drain_y0 - drain_y1
    set drain_y [expr {($drain_y0 + $drain_y1) / 2}]
    set da_y [expr {$drain_y + [m3_width] + [rule_units m3.2]}]
    lassign [rect_units [dict get $first source_m1]] - source_y0 - source_y1
    set sb_y [expr {($source_y0 + $source_y1) / 2}]
    set sa_y [expr {$sb_y - $m2_half - [rule_units m2.2] - [rule_units via.1a] / 2 - [rule_units m2.5]}]
    lassign [rect_units [dict get $first gate_li g]] gate_x0 gate_y0 - gate_y1
    set gate_y [expr {($gate_y0 + $gate_y1) / 2}]

    # gate exits and strap columns, the right ones mirrored
    lassign [rect_units [dict get $first drain_m2 A]] drain_x0
    set gate_x [expr {$drain_x0 - [rule_units m2.2] - $via_reach}]
    set da_x $gate_x
    set sa_x [expr {$da_x - [m3_width] - [rule_units m3.2]}]
    set mirror [expr {2 * $axis}]

    # shared gate bus, out to a via1 on each side
    lassign [rect_units [dict get $last gate_li g]] - - gate_x1
    set gate_li [list $gate_x0 $gate_y0 $gate_x1 $gate_y1]
    set exits {}
    foreach cx [list $gate_x [expr {$mirror - $gate_x}]] {
        set pad [list [expr {$cx - $via_reach}] [expr {$gate_y - $m2_half}] [expr {$cx + $via_reach}] [expr {$gate_y + $m2_half}]]
        set strap [m1_strap $cx [list $gate_li] [list $pad]]
        lappend exits [union [list $pad $strap]]
    }

    # B drains straight up to their metal-3 bus, A drains on metal-2 risers to the bus above
    set da_end [expr {[lindex $centres 3] + $half3}]
    set da_bus [list [expr {$da_x - $half3}] [expr {$da_y - $half3}] $da_end [expr {$da_y + $half3}]]
    set db_bus [list [expr {$mirror - $da_end}] [expr {$drain_y - $half3}] [expr {$mirror - $da_x + $half3}] [expr {$drain_y + $half3}]]
    set risers {}
    foreach cx $centres letter {A B B A} {
        if {$letter eq "B"} {
            via2_at $cx $drain_y
            continue
        }
        set riser [list [expr {$cx - $via2_side}] $drain_y0 [expr {$cx + $via2_side}] [expr {$da_y + $via2_reach}]]
        paint_rect m2 $riser
        via2_at $cx $da_y y
        lappend risers $riser
    }
    paint_rect m3 $da_bus
    paint_rect m3 $db_bus

    # B sources up to a metal-2 bus over the source buses, A sources down to the bus below
    set sa_end [expr {[lindex $centres 3] + $via_reach}]
    set sa_bus [list [expr {$sa_x - $via2_reach}] [expr {$sa_y - $m2_half}] $sa_end [expr {$sa_y + $m2_half}]]
    set sb_bus [list [expr {$mirror - $sa_end}] [expr {$sb_y - $m2_half}] [expr {$mirror - $sa_x + $via2_reach}] [expr {$sb_y + $m2_half}]]
    set drops {}
    foreach cx $centres letter {A B B A} {
        if {$letter eq "B"} {
            via1_at $cx $sb_y
            continue
        }
        set drop [list [expr {$cx - $m1half}] [expr {$sa_y - $via_reach}] [expr {$cx + $m1half}] $source_y1]
        paint_rect m1 $drop
        via1_at $cx $sa_y y
        lappend drops $drop
    }
    paint_rect m2 $sa_bus
    paint_rect m2 $sb_bus

    # pin straps
    set strap_y0 [expr {$sa_y - $half3}]
    set strap_y1 [expr {$da_y + $half3}]
    set straps {}
    foreach net {sa da} cx [list $sa_x $da_x] {
        dict set straps $net [list [expr {$cx - $half3}] $strap_y0 [expr {$cx + $half3}] $strap_y1]
    }
    foreach net {sb db} left {sa da} {
        lassign [dict get $straps $left] x0 y0 x1 y1
        dict set straps $net [list [expr {$mirror - $x1}] $y0 [expr {$mirror - $x0}] $y1]
    }
    dict for {net strap} $straps {
        paint_rect m3 $strap
    }
    via2_at $sa_x $sa_y
    via2_at [expr {$mirror - $sa_x}] $sb_y

    # ring, and the gate out across it on metal 2
    set inside [union [concat [lmap island $islands {rect_units [dict get $island bbox]}] \
        [dict values $straps] $exits $risers $drops [list $da_bus $db_bus $sa_bus $sb_bus]]]
    set ring_type [expr {$type eq "n" ? "p" : "n"}]
    set ring [part guard_ring -box [rect_um [grow $inside [grid_units $ring_gap]]] -type $ring_type -width $ring_width]
    lassign [rect_units [dict get $ring bbox]] ring_x0 - ring_x1
    set gate_pin [list $ring_x0 [expr {$gate_y - $m2_half}] [expr {$gate_x + $via_reach}] [expr {$gate_y + $m2_half}]]
    paint_rect m2 $gate_pin
    paint_rect m2 [list [expr {$mirror - $gate_x - $via_reach}] [expr {$gate_y - $m2_half}] $ring_x1 [expr {$gate_y + $m2_half}]]

    set pins {}
    foreach net {sa da sb db} {
        dict set pins $net [list m3 [rect_um [dict get $straps $net]]]
    }
    dict set pins g [list m2 [rect_um $gate_pin]]
    dict set pins [dict get $ring net] [dict get $ring pins [dict get $ring net]]
    dict set result pins $pins
    dict set result bbox [dict get $ring bbox]
    dict set result ring [dict get $ring ring]
    dict set result islands $islands
    return $result
}
