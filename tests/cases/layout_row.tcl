# CASE=cell GDS=file PATTERN=fingers TIE=0|1 PLACE=inside|beside WELL=none|half: one NMOS row and a p+ ring
source [file join [file dirname [file normalize [info script]]] layout_case.tcl]

if {[catch {
    set row [filpair::fet_row -type n -w 1 -l 0.15 -pattern $env(PATTERN)]
    lassign [filpair::rect_units [dict get $row bbox]] x0 y0 x1 y1

    # TIE 1 joins every gate bus at the left end, which gives one gate and a drain a letter
    if {$env(TIE)} {
        set buses [lmap {letter bus} [dict get $row gate_li] {filpair::rect_units $bus}]
        lassign [filpair::union $buses] bx0 by0 bx1 by1
        filpair::paint_rect li [list $bx0 $by0 [expr {$bx0 + [filpair::r li.1]}] $by1]
    }

    # half: an n-well over the left half of the row, which Magic turns into pdiff there
    switch -- $env(WELL) {
        none {}
        half {
            set well [filpair::grow [list $x0 $y0 $x1 $y1] [filpair::u 0.3]]
            filpair::paint_rect nwell [lreplace $well 2 2 [expr {($x0 + $x1) / 2}]]
        }
        default {error "WELL must be none or half"}
    }

    set gap [filpair::u 0.4]
    switch -- $env(PLACE) {
        inside {set inner [filpair::grow [list $x0 $y0 $x1 $y1] $gap]}
        beside {set inner [list [expr {$x1 + 2 * $gap}] $y0 [expr {2 * $x1 - $x0 + 2 * $gap}] $y1]}
        default {error "PLACE must be inside or beside"}
    }
    filpair::guard_ring -box [filpair::rect_um $inner] -type p
} message]} {
    puts stderr "$env(CASE): $message"
    exit 1
}

write_case
