#!/usr/bin/env tclsh
proc fail {message} {
    puts stderr "gain_figures: $message"
    exit 1
}

proc code_gains {text codes} {
    set gains {}
    foreach {- code value} [regexp -all -inline -line {^gain_db_code(\d+)\s*=\s*(\S*)\s*$} $text] {
        if {![string is double -strict $value]} {
            error "gain at code $code is not a number: \"$value\""
        }
        if {[dict exists $gains $code]} {
            error "gain at code $code is printed twice"
        }
        dict set gains $code $value
    }
    for {set code 0} {$code < $codes} {incr code} {
        if {![dict exists $gains $code]} {
            error "no gain at code $code"
        }
    }
    if {[dict size $gains] != $codes} {
        error "gains at codes outside 0 to [expr {$codes - 1}]"
    }
    return [lmap code [lsort -integer [dict keys $gains]] {dict get $gains $code}]
}

# top gain, range and steps, from gains in code order
proc figures {gains} {
    set steps {}
    foreach low [lrange $gains 0 end-1] high [lrange $gains 1 end] {
        lappend steps [expr {$high - $low}]
    }

    # the largest step leaves out the one into the top code, where the cascoded cell has no
    # shunt left and its gain jumps
    return [dict create \
        gain_top_db [lindex $gains end] \
        gain_range_db [expr {[lindex $gains end] - [lindex $gains 0]}] \
        gain_step_min_db [tcl::mathfunc::min {*}$steps] \
        gain_step_max_db [tcl::mathfunc::max {*}[lrange $steps 0 end-1]]]
}

if {[info script] eq $argv0} {
    if {[llength $argv]} {
        set log [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set log [file join $env(SIGNOFF_DIR) run.log]
    } else {
        fail "no run.log given and SIGNOFF_DIR is not set"
    }
    if {[catch {open $log} f]} {
        fail "cannot read $log"
    }
    set text [read $f]
    close $f
    if {[catch {code_gains $text 8} gains]} {
        fail "$log: $gains"
    }
    dict for {name value} [figures $gains] {
        puts "$name = [format %.4f $value]"
    }
}
