package provide filpair 0.1

namespace eval filpair {
    variable here [file dirname [file normalize [info script]]]
    # current origin and y sense
    variable place {0 0 1}
    variable painting 1
}

source [file join $filpair::here rules.tcl]
source [file join $filpair::here params.tcl]
source [file join $filpair::here paint.tcl]
source [file join $filpair::here fet_row.tcl]
source [file join $filpair::here guard_ring.tcl]
source [file join $filpair::here matched.tcl]
source [file join $filpair::here cc_pair.tcl]
source [file join $filpair::here mirror_load.tcl]
source [file join $filpair::here tail_mirror.tcl]
source [file join $filpair::here switch_bank.tcl]
source [file join $filpair::here mim_cap.tcl]
source [file join $filpair::here device_table.tcl]
source [file join $filpair::here gain_cell.tcl]
source [file join $filpair::here cascode_pair.tcl]
source [file join $filpair::here cascode_mirror.tcl]
source [file join $filpair::here logic_row.tcl]
source [file join $filpair::here shunt_strings.tcl]
source [file join $filpair::here source_pair.tcl]
source [file join $filpair::here bias_rows.tcl]
source [file join $filpair::here gain_cell_cascode.tcl]
