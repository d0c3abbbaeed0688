set argv {}
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

# the committed schematics are the generator's output
set out [file join $root build tests schematics]
file delete -force $out
file mkdir $out
exec [info nameofexecutable] [file join $root cells schematics.tcl] $out

proc slurp {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

foreach path [lsort [glob -directory $out *.spice]] {
    set name [file tail $path]
    test committed-$name "cells/$name is the generator's output" -body {
        expr {[slurp $path] eq [slurp [file join $root cells $name]]}
    } -result 1
}

# test cells through the primitives' own checks
proc cell_list {name cells} {
    global root out
    set folder [file join $out $name]
    file mkdir $folder
    set path [file join $folder cells.tcl]
    set f [open $path w]
    puts $f [list set test_cells $cells]
    close $f
    set failed [catch {exec [info nameofexecutable] [file join $root cells schematics.tcl] $folder $path 2>@1} message]
    return [list $failed [lsort [glob -nocomplain -tails -directory $folder *.spice]] $message]
}

test cell-off-grid {the pair of W 0.4231 and L 0.1525 that failed LVS writes no schematic} -body {
    lassign [cell_list off_grid {
        cc_pair_w4_l1_f8 {cc_pair {-w 4 -l 1 -fingers 8}}
        cc_pair_off_grid {cc_pair {-w 0.4231 -l 0.1525 -fingers 4}}
    }] failed written message
    list $failed $written [string match {*cc_pair_off_grid: parameter w must be on the 0.005 um grid, got 0.4231*} $message]
} -result {1 {} 1}
test cell-switch-off-grid {an inverter length off the grid} -body {
    lassign [cell_list linv {switch_bank_linv {switch_bank {-linv 0.1525}}}] failed written message
    list $failed $written [string match {*switch_bank_linv: parameter linv must be on the 0.005 um grid*} $message]
} -result {1 {} 1}
test cell-cap-past {a plate past its largest side} -body {
    lassign [cell_list plate {mim_cap_huge {mim_cap {-w 100000 -l 100000}}}] failed written message
    list $failed $written [string match {*mim_cap_huge: parameter w must be at most 100 um*} $message]
} -result {1 {} 1}
test cell-form {sizes are written in the layout's own form} -body {
    lassign [cell_list form {cc_pair_form {cc_pair {-w 1.50 -l 0.500 -fingers 4}}}] failed written
    set text [slurp [file join $out form cc_pair_form.spice]]
    list $failed $written [regexp -all {w=1.5 l=0.5\n} $text]
} -result {0 cc_pair_form.spice 8}

# the gain cell's generator on altered copies of the device table
set table [slurp [file join $root sizing device_table.txt]]

proc generate {name text} {
    global root out
    set path [file join $out $name.txt]
    set netlist [file join $out $name.spice]
    file delete -force $netlist
    if {$text ne ""} {
        set f [open $path w]
        puts -nonewline $f $text
        close $f
    }
    set failed [catch {exec [info nameofexecutable] [file join $root cells gain_cell_schematic.tcl] $path $netlist 2>@1} message]
    return [list $failed [file exists $netlist] [lindex [split $message \n] 0]]
}

proc edited {from to} {
    global table
    set text [regsub -line $from $table $to]
    if {$text eq $table} {
        error "\"$from\" is not in the device table"
    }
    return $text
}

test table-as-is {the committed table gives the committed schematic} -body {
    generate as_is $table
    expr {[slurp [file join $out as_is.spice]] eq [slurp [file join $root cells gain_cell.spice]]}
} -result 1
test table-short-row {a row with five words} -body {
    lassign [generate short [edited {^MB .*$} {MB reference nfet_01v8 4 1}]] failed written message
    list $failed $written [string match {*short.txt:*: expected name role model w l fingers, got "MB reference nfet_01v8 4 1"} $message]
} -result {1 0 1}
test table-open-brace {a row with an open brace} -body {
    lassign [generate brace [edited {^MB .*$} "MB reference nfet_01v8 \{4 1 2"]] failed written message
    list $failed $written [string match {*brace.txt:*: expected name role model w l fingers*} $message]
} -result {1 0 1}
test table-fingers-one {one finger is the least taken} -body {
    lrange [generate one [edited {^(MB\s+reference\s+nfet_01v8\s+4\s+1\s+)2$} {\11}]] 0 1
} -result {0 1}
test table-fingers-zero {no fingers} -body {
    lassign [generate zero [edited {^(MB\s+reference\s+nfet_01v8\s+4\s+1\s+)2$} {\10}]] failed written message
    list $failed $written [string match {*zero.txt:*: w and l must be numbers and fingers a positive whole number*} $message]
} -result {1 0 1}
test table-width-text {a width that is not a number} -body {
    lassign [generate text [edited {^(MB\s+reference\s+nfet_01v8\s+)4} {\1four}]] failed written message
    list $failed $written [string match {*w and l must be numbers*} $message]
} -result {1 0 1}
test table-missing-device {the tail device left out} -body {
    lassign [generate no_tail [edited {^MT .*\n} {}]] failed written message
    list $failed $written [string match {*no_tail.txt: device MT is missing} $message]
} -result {1 0 1}
test table-twice {a device listed twice} -body {
    lassign [generate twice [edited {^(MB .*)$} "\\1\n\\1"]] failed written message
    list $failed $written [string match {*device MB is listed twice} $message]
} -result {1 0 1}
test table-four-groups {a fourth switch group, which has no code port} -body {
    lassign [generate four [edited {^(MS2 .*)$} "\\1\nMS3     switch    nfet_01v8  0.42  4     8"]] failed written message
    list $failed $written [string match {*expected switch groups MS0 to MS2, found 4} $message]
} -result {1 0 1}
test table-two-groups {the third switch group left out} -body {
    lassign [generate two [edited {^MS2 .*\n} {}]] failed written message
    list $failed $written [string match {*expected switch groups MS0 to MS2, found 2} $message]
} -result {1 0 1}
test table-missing-file {no device table} -body {
    lassign [generate absent ""] failed written message
    list $failed $written [string match {*absent.txt*} $message]
} -result {1 0 1}

cleanupTests
