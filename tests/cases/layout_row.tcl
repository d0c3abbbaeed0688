source [file join [file dirname [file normalize [info script]]] layout_case.tcl]

if {[catch {
    set tie [case_setting TIE {0 1}]
    set well [case_setting WELL {none half}]
    set place [case_setting PLACE {inside beside}]
    set row [filpair::fet_row -type n -w 1 -l 0.15 -pattern [case_setting PATTERN]]
    lassign [filpair::rect_units [dict get $row bbox]] x0 y0 x1 y1

    # gate buses tied left
    if {$tie} {
        set buses [lmap {letter bus} [dict get $row gate_li] {filpair::rect_units $bus}]
        lassign [filpair::union $buses] bus_x0 bus_y0 bus_x1 bus_y1
        filpair::paint_rect li [list $bus_x0 $bus_y0 [expr {$bus_x0 + [filpair::rule_units li.1]}] $bus_y1]
    }

    # n-well over the left half
    if {$well eq "half"} {
        set nwell [filpair::grow [list $x0 $y0 $x1 $y1] [filpair::grid_units 0.3]]
        filpair::paint_rect nwell [lreplace $nwell 2 2 [expr {($x0 + $x1) / 2}]]
    }

    # ring placement
    set gap [filpair::grid_units 0.4]
    if {$place eq "inside"} {
        set inner [filpair::grow [list $x0 $y0 $x1 $y1] $gap]
    } else {
        set inner [list [expr {$x1 + 2 * $gap}] $y0 [expr {2 * $x1 - $x0 + 2 * $gap}] $y1]
    }
    filpair::guard_ring -box [filpair::rect_um $inner] -type p
} message]} {
    puts stderr "$env(CASE): $message"
    exit 1
}

write_case
