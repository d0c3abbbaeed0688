#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set passed 0
set failed 0
set broken {}

# cases that fail and stay in, each with its reason; they are printed and do not fail the run
set listed {}
set channel [open [file join $here misses]]
foreach line [split [read $channel] \n] {
    if {[regexp {^(\S+)\s+(\S.*)$} $line -> case reason]} {
        dict set listed $case $reason
    } elseif {[string trim $line] ne ""} {
        puts "tests/misses: unreadable line \"$line\""
        lappend broken misses
    }
}
close $channel
set missed {}

proc tally {name output} {
    global passed failed broken listed missed
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total p s f]} {
        lappend broken $name
        return
    }
    if {$s > 0} {
        lappend broken "$name skipped $s"
    }
    foreach {- case} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {
        if {[dict exists $listed $case]} {
            lappend missed $case
            incr f -1
        }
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

# a listed case that no longer fails must leave the list
foreach case [dict keys $listed] {
    if {$case ni $missed} {
        puts "tests/misses: $case did not fail; take it off the list"
        lappend broken $case
    }
}
foreach case $missed {
    puts "listed miss: $case: [dict get $listed $case]"
}

if {[llength $broken]} {
    puts "test files that did not report, or listed misses in error: [join $broken {, }]"
    incr failed [llength $broken]
}
puts "$passed passed, $failed failed, [llength $missed] listed misses"
exit [expr {$failed > 0}]
