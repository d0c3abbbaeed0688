#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach name {files corners ngspice fits table lambdas report cascode} {
    source [file join $here $name.tcl]
}
source [file join $here targets.tcl]
source [file join $here cascode_targets.tcl]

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

    # the cascoded variant, from the gain cell's pair and tail
    set cascode_corners [sizing::read_corners [file join $root signoff filpair_cascode.limits.toml]]
    set table_corner [sizing::corner_named $cascode_corners [dict get $cascode_targets table_corner]]
    set gain_rows [sizing::gain_cell_rows $path]
    set rows_of [list apply {{targets gain_rows fixed diode law source_fingers bias_l} {
        sizing::cascode_rows $targets $gain_rows $fixed $diode $law $source_fingers $bias_l
    }} $cascode_targets $gain_rows $cascode_fixed_devices $cascode_bias_diode $cascode_law_devices]
    set source [sizing::source_fingers $cascode_targets [{*}$rows_of 1 [lindex [dict get $cascode_targets bias_l_candidates] 0]] \
        $table_corner $pdk $work]
    set bias [sizing::bias_length $root $cascode_targets [concat $rows_of [dict get $source fingers]] $cascode_corners $pdk $work]
    set rows [{*}$rows_of [dict get $source fingers] [dict get $bias length]]
    set cascode_path [file join $out sizing cascode_device_table.txt]
    set cascode_netlist [file join $out cells gain_cell_cascode.spice]
    sizing::spit $cascode_path [sizing::cascode_table_text $rows]
    exec [info nameofexecutable] [file join $root cells gain_cell_cascode_schematic.tcl] $cascode_path $cascode_netlist
    set cascode_results [sizing::cascode_runs $root $cascode_netlist $rows $cascode_corners $pdk $work]
    append report \n [sizing::cascode_report $cascode_targets $cascode_corners $source $bias $cascode_results]
} message]} {
    puts stderr "sizing: $message"
    exit 1
}

sizing::spit [file join $work report.txt] $report
puts -nonewline $report
