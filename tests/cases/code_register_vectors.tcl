#!/usr/bin/env tclsh

proc euler_walk {codes} {
    # Hierholzer's walk over every ordered pair of unequal codes, from code 0
    foreach from $codes {
        set left($from) [lsearch -all -inline -not -exact $codes $from]
    }
    set stack [list 0]
    set walk {}
    while {[llength $stack]} {
        set here [lindex $stack end]
        if {[llength $left($here)]} {
            set next [lindex $left($here) 0]
            set left($here) [lrange $left($here) 1 end]
            lappend stack $next
        } else {
            lappend walk $here
            set stack [lrange $stack 0 end-1]
        }
    }
    return [lreverse $walk]
}

proc bits {code} {
    return [format %d%d%d [expr {($code >> 2) & 1}] [expr {($code >> 1) & 1}] [expr {$code & 1}]]
}

proc cycle {reset load data expected} {
    return "$reset $load [bits $data] [bits $expected]"
}

set out [lindex $argv 0]
if {$out eq ""} {
    puts stderr "usage: code_register_vectors.tcl OUTPUT"
    exit 2
}

set walk [euler_walk {0 1 2 3 4 5 6 7}]
set lines [list \
    "# code register vectors, written by tests/cases/code_register_vectors.tcl" \
    "# one clock cycle a line: reset (1 asserts rst_n low) load data expected, codes as code2 code1 code0" \
    [cycle 1 0 0 0] \
    [cycle 1 1 5 0]]
set code 0
set step 0
foreach next [lrange $walk 1 end] {
    incr step

    # a hold every seventh step, with data that differs from the code
    if {$step % 7 == 0} {
        lappend lines [cycle 0 0 [expr {7 - $code}] $code]
    }

    # resets in the middle of runs of loads, the code then loaded back
    if {$step == 20 || $step == 41} {
        lappend lines [cycle 1 1 $next 0] [cycle 0 1 $code $code]
    }

    # the same code loaded again once
    if {$step == 30} {
        lappend lines [cycle 0 1 $code $code]
    }

    lappend lines [cycle 0 1 $next $next]
    set code $next
}

# two holds in a row, then a reset held for two cycles, first with the load low and then high
lappend lines [cycle 0 1 6 6] [cycle 0 0 1 6] [cycle 0 0 3 6] [cycle 1 0 2 0] [cycle 1 1 2 0] [cycle 0 1 2 2]

# every ordered pair must be loaded, or the file is not written
set pairs [dict create]
set previous ""
foreach line $lines {
    if {[string index $line 0] eq "#"} {
        continue
    }
    lassign $line reset load data expected
    if {!$reset && $load && $previous ne "" && $previous ne $expected} {
        dict set pairs $previous,$expected 1
    }
    set previous $expected
}
if {[dict size $pairs] != 56} {
    puts stderr "code_register_vectors: only [dict size $pairs] of 56 code changes are loaded"
    exit 1
}

file mkdir [file dirname $out]
set f [open $out w]
puts $f [join $lines \n]
close $f
