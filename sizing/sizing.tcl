#!/usr/bin/env tclsh
# writes sizing/device_table.txt and cells/gain_cell.spice, then prints the sizing report
# and keeps it in build/sizing/report.txt
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib.tcl]
source [file join $here targets.tcl]

if {![info exists env(PDK_ROOT)]} {
    puts stderr "sizing: PDK_ROOT is not set"
    exit 1
}
set pdk $env(PDK_ROOT)
set work [file join $root build sizing]
file delete -force $work
file mkdir $work

if {[catch {
    set corners [sizing::read_corners [file join $root signoff filpair.limits.toml]]

    # device table and the schematic generated from it
    set table [sizing::size_table $targets $fixed_devices \
        [sizing::corner_named $corners [dict get $targets table_corner]] $pdk $work]
    set path [file join $here device_table.txt]
    sizing::spit $path [dict get $table text]
    exec [info nameofexecutable] [file join $root cells gain_cell_schematic.tcl] $path \
        [file join $root cells gain_cell.spice]

    # lambdas and gain at every corner
    set netlist [file join $root cells gain_cell.spice]
    set results [sizing::corner_runs $root $netlist [sizing::table_devices $path] $targets $corners $pdk $work]
    set report [sizing::report $targets $corners $table $results]
} message]} {
    puts stderr "sizing: $message"
    exit 1
}

sizing::spit [file join $work report.txt] $report
puts -nonewline $report
