set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require filpair

if {![info exists env(GDS)]} {
    puts stderr "gain_cell_cascode_layout: set GDS to the file to write"
    exit 1
}
set gds $env(GDS)
set table [expr {[info exists env(TABLE)] ? $env(TABLE) : [file join $root sizing cascode_device_table.txt]}]
set cell [expr {[info exists env(CELL)] ? $env(CELL) : "gain_cell_cascode"}]

# draw, label and write
units internal
snap internal
cellname rename (UNNAMED) $cell
load $cell
if {[catch {filpair::gain_cell_cascode -table $table} drawn]} {
    puts stderr "gain_cell_cascode_layout: $drawn"
    exit 1
}
foreach net {inp inn out ibias code0 code1 code2 vdd vss} {
    filpair::pin $net {*}[dict get $drawn pins $net]
}
dict for {net shape} [dict get $drawn labels] {
    filpair::net_label $net {*}$shape
}
if {[catch {filpair::write_gds $gds} message]} {
    puts stderr "gain_cell_cascode_layout: $message"
    exit 1
}
quit -noprompt
