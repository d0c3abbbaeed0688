# CASE=cell GDS=file ROW=n|p RING=n|p WELL=keep|cut: one dAABBd row in a guard ring of either type
source [file join [file dirname [file normalize [info script]]] layout_case.tcl]

set row_options [list -type $env(ROW) -w 1 -l 0.15 -pattern dAABBd]
if {[catch {
    if {$env(WELL) ni {keep cut}} {
        error "WELL must be keep or cut"
    }

    # the row is drawn once for its extent and erased, because the wells must go down
    # first: Magic turns ndiff into pdiff where an n-well is painted over it
    set extent [filpair::rect_units [dict get [filpair::fet_row {*}$row_options] bbox]]
    box values {*}[filpair::grow $extent [filpair::u 3]]
    erase *

    # a p row in a p ring gets its own well, clear of the ring
    if {$env(ROW) eq "p" && $env(RING) eq "p"} {
        filpair::paint_rect nwell [filpair::grow $extent [filpair::u 0.3]]
        set inner [filpair::grow $extent [filpair::u 1.0]]
    } else {
        set inner [filpair::grow $extent [filpair::u 0.4]]
    }
    filpair::guard_ring -box [filpair::rect_um $inner] -type $env(RING)

    # cut: the n-well stays under the ring only, so the row is outside it
    if {$env(WELL) eq "cut"} {
        box values {*}$inner
        erase nwell
    }

    filpair::fet_row {*}$row_options
} message]} {
    puts stderr "$env(CASE): $message"
    exit 1
}

write_case
