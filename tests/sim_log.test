set argv {}
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests sim_log]
source [file join $root doc tables.tcl]
source [file join $root scripts sim_log.tcl]
file delete -force $work
file mkdir $work

# fail exits the process in the scripts; here it is an error that the case can catch
proc fail {message} {
    error $message
}

proc run_case {name command} {
    set log [file join $::work $name.log]
    set status [file join $::work $name.status]
    set failed [catch {run_logged $command $log $status} result]
    return [list $failed $result [expr {[file exists $status] ? [string trim [slurp $status]] : "none"}] \
        [expr {[file exists $log] ? [string trim [slurp $log]] : "none"}]]
}

test run-zero {a command that exits 0 keeps 0 and its output} -body {
    run_case zero [list sh -c "echo row gain_top, met; exit 0"]
} -result {0 0 0 {row gain_top, met}}

test run-one {a command that exits 1 keeps 1, with its standard error in the log} -body {
    run_case one [list sh -c "echo to-stderr >&2; exit 1"]
} -result {0 1 1 to-stderr}

test run-three {a command that exits 3 keeps 3} -body {
    lrange [run_case three [list sh -c "exit 3"]] 0 2
} -result {0 3 3}

test run-missing {a command that cannot be started fails and keeps no status} -body {
    lassign [run_case missing [list nokit-sim run]] failed message status
    list $failed [string match "nokit-sim run did not run: *" $message] $status
} -result {1 1 none}

test run-killed {a command killed by a signal fails and keeps no status} -body {
    lassign [run_case killed [list sh -c {kill -9 $$}]] failed message status
    list $failed [string match "sh -c did not run: *" $message] $status
} -result {1 1 none}

test status-garbled {a status file that is not a number is refused} -body {
    set path [file join $work garbled.status]
    set channel [open $path w]
    puts $channel killed
    close $channel
    list [catch {read_status $path} message] $message
} -result [list 1 "[file join $work garbled.status]: \"killed\" is not an exit status"]

test status-missing {no status file is refused} -body {
    list [catch {read_status [file join $work none.status]} message] $message
} -result [list 1 "no [file join $work none.status]"]

cleanupTests
