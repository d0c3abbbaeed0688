set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root cells test_cells.tcl]

# test cells of the primitives, or with "tables" the gain cells drawn from the tables in tests/cases
if {[lindex $argv 0] eq "tables"} {
    set names {}
    foreach path [lsort [glob -nocomplain -directory [file join $root tests cases] gain_cell_table_*.txt]] {
        regexp {^gain_cell_table_(.*)\.txt$} [file tail $path] -> name
        lappend names gain_cell_$name
    }
    puts $names
} else {
    puts [dict keys $test_cells]
}
