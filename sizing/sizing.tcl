#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach name {files corners ngspice fits table lambdas report} {
    source [file join $here $name.tcl]
}
source [file join $here targets.tcl]

if {![info exists env(PDK_ROOT)]} {
    puts stderr "sizing: PDK_ROOT is not set"
    exit 1
}
set pdk $env(PDK_ROOT)

# the device table and schematic go under this folder, the project itself unless one is named
set out [expr {[llength $argv] ? [file normalize [lindex $argv 0]] : $root}]
set work [file join $root build sizing]
file delete -force $work
file mkdir $work [file join $out sizing] [file join $out cells]

if {[catch {
    set corners [sizing::read_corners [file join $root signoff filpair.limits.toml]]

    # device table and its schematic
    set table [sizing::size_table $targets $fixed_devices \
        [sizing::corner_named $corners [dict get $targets table_corner]] $pdk $work]
    set path [file join $out sizing device_table.txt]
    set netlist [file join $out cells gain_cell.spice]
    sizing::spit $path [dict get $table text]
    exec [info nameofexecutable] [file join $root cells gain_cell_schematic.tcl] $path $netlist

    # lambdas and gain at every corner
    set results [sizing::corner_runs $root $netlist [sizing::table_devices $path] $targets $corners $pdk $work]
    set report [sizing::report $targets $corners $table $results]
} message]} {
    puts stderr "sizing: $message"
    exit 1
}

sizing::spit [file join $work report.txt] $report
puts -nonewline $report
