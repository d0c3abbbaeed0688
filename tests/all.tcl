#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set passed 0
set failed 0
set broken {}

proc tally {name output} {
    global passed failed broken
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total p s f]} {
        lappend broken $name
        return
    }
    if {$s > 0} {
        lappend broken "$name skipped $s"
    }
    incr passed $p
    incr failed $f
}

foreach file [lsort [glob -directory $here *.test]] {
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    tally [file tail $file] $output
}

set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
foreach file [lsort [glob -nocomplain -directory $here *.magic.tcl]] {
    set status [catch {exec magic -dnull -noconsole -rcfile $magicrc $file 2>@1} output]
    tally [file tail $file] $output
}

if {[llength $broken]} {
    puts "test files that did not report: [join $broken {, }]"
    incr failed [llength $broken]
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
