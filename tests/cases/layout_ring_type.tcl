source [file join [file dirname [file normalize [info script]]] layout_case.tcl]

if {[catch {
    set row_options [list -type [case_setting ROW {n p}] -w 1 -l 0.15 -pattern dAABBd]
    set ring [case_setting RING {n p}]
    set well [case_setting WELL {keep cut}]

    # Magic turns ndiff into pdiff where an n-well is painted over it, so the wells go down
    # first. The row is drawn once for its extent and erased.
    set extent [filpair::rect_units [dict get [filpair::fet_row {*}$row_options] bbox]]
    box values {*}[filpair::grow $extent [filpair::grid_units 3]]
    erase *

    # well for a p row
    if {[dict get $row_options -type] eq "p" && $ring eq "p"} {
        filpair::paint_rect nwell [filpair::grow $extent [filpair::grid_units 0.3]]
        set inner [filpair::grow $extent [filpair::grid_units 1.0]]
    } else {
        set inner [filpair::grow $extent [filpair::grid_units 0.4]]
    }
    filpair::guard_ring -box [filpair::rect_um $inner] -type $ring

    # well under the ring only
    if {$well eq "cut"} {
        box values {*}$inner
        erase nwell
    }

    filpair::fet_row {*}$row_options
} message]} {
    puts stderr "$env(CASE): $message"
    exit 1
}

write_case
