# pieces shared by the matched primitives: two mirrored rows, vertical straps and rail ties

namespace eval filpair {}

# checks shared by the matched primitives; each adds its own count check
proc filpair::matched_check {who p ring_type} {
    dict with p {}
    require_width $who $w
    require_length $who $l
    require_count $who dummies $dummies
    require_number $who x $x -1e6
    require_number $who y $y -1e6
    require_number $who ring_gap $ring_gap 0.3
    guard_ring_check $who [list -box {0 0 1 1} -type $ring_type -width $ring_width]
}

# two rows with their source buses merged in the channel between them; the lower row
# is the upper one flipped, with its gates taken out at the bottom
proc filpair::two_rows {type w l upper lower x y gate_nets} {
    set channel [expr {2 * [contact_gap $type] + [r li.1]}]
    set top [fet_row -type $type -w $w -l $l -pattern $upper -gates top -x $x -y $y -gate_nets $gate_nets]
    set bottom [fet_row -type $type -w $w -l $l -pattern $lower -gates bottom -x $x \
        -y [um [expr {[u $y] - $channel}]] -gate_nets $gate_nets]
    return [list $top $bottom]
}

# x of a strap just clear of a row's metal-1 on the given side
proc filpair::strap_x {row side} {
    lassign [rect_units [dict get $row source_m1]] x0 - x1
    set width [expr {[r via.1a] + 2 * [r via.4a]}]
    if {$side eq "left"} {
        return [expr {$x0 - [r m1.2] - $width / 2}]
    }
    return [expr {$x1 + [r m1.2] + $width / 2}]
}

# metal-1 strap at cx joining gate li buses (through mcon) and, if given, m2 buses (through via1)
proc filpair::m1_strap {cx li_buses {m2_buses {}}} {
    set width [expr {[r via.1a] + 2 * [r via.4a]}]
    set ends {}
    foreach bus $li_buses {
        lassign $bus x0 y0 x1 y1
        paint_rect li [union [list $bus [list [expr {$cx - $width / 2}] $y0 [expr {$cx + $width / 2}] $y1]]]
        set cut [square $cx [expr {($y0 + $y1) / 2}] [r ct.1]]
        paint_rect mcon $cut
        lappend ends [grow $cut [expr {($width - [r ct.1]) / 2}] [r m1.5]]
    }
    foreach bus $m2_buses {
        lassign $bus x0 y0 x1 y1
        set cut [square $cx [expr {($y0 + $y1) / 2}] [r via.1a]]
        paint_rect m2 [union [list $bus [grow $cut [r via.5a] [r m2.4]]]]
        paint_rect via1 [grow $cut [r via.4a]]
        lappend ends [grow $cut [r via.4a] [r via.5a]]
    }
    set strap [union $ends]
    paint_rect m1 $strap
    return $strap
}

# metal-3 strap at cx joining m2 buses through via2
proc filpair::m3_strap {cx m2_buses} {
    set ends {}
    foreach bus $m2_buses {
        lassign $bus x0 y0 x1 y1
        set via [square $cx [expr {($y0 + $y1) / 2}] [r via2.1a]]
        paint_rect m2 [union [list $bus [grow $via [r via2.4a] [r via2.4]]]]
        paint_rect via2 [grow $via [r via2.4]]
        lappend ends $via
    }
    set strap [grow [union $ends] [r m3.4]]

    # a lone via's strap is stretched along its bus to the metal-3 area rule
    lassign $strap x0 y0 x1 y1
    set short [expr {int(ceil(double([u 1] * [u 1] * $filpair::rule(m3.6)) / ($y1 - $y0))) - ($x1 - $x0)}]
    if {$short > 0} {
        set x0 [expr {$x0 - ($short + 1) / 2}]
        set x1 [expr {$x1 + ($short + 1) / 2}]
        set strap [list $x0 $y0 $x1 $y1]
    }
    paint_rect m3 $strap
    return $strap
}

# a metal-1 bus carried out to the ring's metal on one or both sides
proc filpair::tie_to_ring {bus ring_bbox ring_width sides} {
    lassign $bus x0 y0 x1 y1
    lassign [rect_units $ring_bbox] X0 - X1
    set t [u $ring_width]
    if {"left" in $sides} {
        paint_rect m1 [list [expr {$X0 + $t / 2}] $y0 $x1 $y1]
    }
    if {"right" in $sides} {
        paint_rect m1 [list $x0 $y0 [expr {$X1 - $t / 2}] $y1]
    }
}
