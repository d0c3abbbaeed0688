set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require filpair

if {![info exists env(GDS)]} {
    puts stderr "gain_cell_layout: set GDS to the file to write"
    exit 1
}
set gds $env(GDS)

# the gain cell, or with DRAW=gain_cell_cascode the cascoded variant, each from its own table
set draw [expr {[info exists env(DRAW)] ? $env(DRAW) : "gain_cell"}]
set tables {gain_cell device_table.txt gain_cell_cascode cascode_device_table.txt}
if {![dict exists $tables $draw]} {
    puts stderr "gain_cell_layout: DRAW must be gain_cell or gain_cell_cascode, got \"$draw\""
    exit 1
}
set table [expr {[info exists env(TABLE)] ? $env(TABLE) : [file join $root sizing [dict get $tables $draw]]}]
set cell [expr {[info exists env(CELL)] ? $env(CELL) : $draw}]

# draw, label and write
units internal
snap internal
cellname rename (UNNAMED) $cell
load $cell
if {[catch {filpair::$draw -table $table} drawn]} {
    puts stderr "gain_cell_layout: $drawn"
    exit 1
}
foreach net {inp inn out ibias code0 code1 code2 vdd vss} {
    filpair::pin $net {*}[dict get $drawn pins $net]
}
dict for {net shape} [dict get $drawn labels] {
    filpair::net_label $net {*}$shape
}
if {[catch {filpair::write_gds $gds} message]} {
    puts stderr "gain_cell_layout: $message"
    exit 1
}
quit -noprompt
