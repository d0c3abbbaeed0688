set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require filpair
source [file join $root cells test_cells.tcl]

if {![info exists env(CELL)] || ![info exists env(GDS)]} {
    puts stderr "build_cell: set CELL to a cell of cells/test_cells.tcl and GDS to the file to write"
    exit 1
}
set cell $env(CELL)
set gds $env(GDS)
if {![dict exists $test_cells $cell]} {
    puts stderr "build_cell: no test cell named $cell"
    exit 1
}
lassign [dict get $test_cells $cell] procedure parameters

# draw and write
units internal
snap internal
cellname rename (UNNAMED) $cell
load $cell
if {[catch {filpair::$procedure {*}$parameters} drawn]} {
    puts stderr "build_cell: $cell: $drawn"
    exit 1
}
dict for {net pin} [dict get $drawn pins] {
    filpair::pin $net {*}$pin
}
if {[dict exists $drawn labels]} {
    dict for {net shape} [dict get $drawn labels] {
        filpair::net_label $net {*}$shape
    }
}
if {[catch {filpair::write_gds $gds} message]} {
    puts stderr "build_cell: $message"
    exit 1
}
quit -noprompt
