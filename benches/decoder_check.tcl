#!/usr/bin/env tclsh
proc fail {message} {
    puts stderr "decoder_check: $message"
    exit 1
}

# supply and line voltages by name, each present once
proc readings {text} {
    set values {}
    foreach {- name value} [regexp -all -inline -line {^(vdd_v|t\d+_code\d+)[ \t]*=(.*)$} $text] {
        set value [string trim $value]
        if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
            error "$name is not a number: \"$value\""
        }
        if {[dict exists $values $name]} {
            error "$name is printed twice"
        }
        dict set values $name $value
    }
    if {![dict exists $values vdd_v]} {
        error "no vdd_v"
    }
    if {[dict get $values vdd_v] <= 0} {
        error "vdd_v is [dict get $values vdd_v], not a supply"
    }
    for {set code 0} {$code < 8} {incr code} {
        for {set line 1} {$line <= 7} {incr line} {
            if {![dict exists $values t${line}_code$code]} {
                error "no reading of t$line at code $code"
            }
        }
    }
    if {[dict size $values] != 57} {
        error "readings of lines outside t1 to t7 or codes outside 0 to 7"
    }
    return $values
}

proc level {volts vdd} {
    if {$volts > 0.9 * $vdd} {
        return high
    }
    if {$volts < 0.1 * $vdd} {
        return low
    }
    return between
}

# line tn is high while the code is below n
proc expected_level {line code} {
    expr {$code < $line ? "high" : "low"}
}

# every reading that differs from the thermometer code, as {line code volts level expected}
proc wrong_readings {values} {
    set vdd [dict get $values vdd_v]
    set wrong {}
    for {set code 0} {$code < 8} {incr code} {
        for {set line 1} {$line <= 7} {incr line} {
            set volts [dict get $values t${line}_code$code]
            set read [level $volts $vdd]
            set expected [expected_level $line $code]
            if {$read ne $expected} {
                lappend wrong [list $line $code $volts $read $expected]
            }
        }
    }
    return $wrong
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
    if {[string trim $text] eq ""} {
        fail "$log is empty"
    }
    if {[catch {readings $text} values]} {
        fail "$log: $values"
    }
    set wrong [wrong_readings $values]
    foreach reading $wrong {
        lassign $reading line code volts read expected
        puts "code $code line t$line reads $volts V ($read) where $expected is expected"
    }
    puts "wrong_lines = [llength $wrong]"
}
