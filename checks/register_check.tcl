#!/usr/bin/env tclsh
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts options.tcl]

set period 100e-9

proc fail {message} {
    puts stderr "check-register: $message"
    exit 1
}

# vector file: a list of {line reset load data expected}, or an error naming the line
proc read_vectors {path} {
    if {[catch {open $path} f]} {
        error "$path: cannot be read"
    }
    set text [read $f]
    close $f
    set cycles {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} [lindex [split $line #] 0]]
        if {![llength $fields]} {
            continue
        }
        if {[llength $fields] != 4} {
            error "$path:$number: a cycle has four fields: reset load data expected"
        }
        lassign $fields reset load data expected
        foreach name {reset load} {
            if {![regexp {^[01]$} [set $name]]} {
                error "$path:$number: $name is not 0 or 1: [set $name]"
            }
        }
        foreach name {data expected} {
            if {![regexp {^[01]{3}$} [set $name]]} {
                error "$path:$number: $name is not three bits: [set $name]"
            }
        }
        if {![llength $cycles] && !$reset} {
            error "$path:$number: the first cycle must reset the register, whose state is unknown before it"
        }
        lappend cycles [list $number $reset $load $data $expected]
    }
    if {![llength $cycles]} {
        error "$path: no cycles"
    }
    return $cycles
}

# ngspice deck driving the register's ports with one cycle a period, as the Icarus testbench does
proc register_deck {cycles model table} {
    global period
    set edge 1e-9
    set sources {clk {} rst_n {} load {} data0 {} data1 {} data2 {}}
    set last {}
    set index 0
    foreach cycle $cycles {
        lassign $cycle number reset load data expected
        set start [expr {$index * $period}]
        set levels [list rst_n [expr {!$reset}] load $load \
            data0 [string index $data 2] data1 [string index $data 1] data2 [string index $data 0]]
        foreach {name level} $levels {
            set value [expr {$level ? "{vdd}" : "0"}]
            if {$index == 0} {
                dict lappend sources $name 0 $value
            } elseif {[dict get $last $name] != $level} {
                dict lappend sources $name [format %.6g $start] [expr {[dict get $last $name] ? "{vdd}" : "0"}]
                dict lappend sources $name [format %.6g [expr {$start + $edge}]] $value
            }
        }
        set last $levels
        incr index
    }
    set stop [expr {$index * $period}]

    set deck "code register driven from a vector file\n.param vdd=1.8\n.include $model\n"
    append deck [format "vclk clk 0 pulse(0 {vdd} %g %g %g %g %g)\n" \
        [expr {$period / 2}] $edge $edge [expr {$period * 0.4 - $edge}] $period]
    foreach name {rst_n load data0 data1 data2} {
        append deck "v$name $name 0 pwl([dict get $sources $name])\n"
    }
    append deck "xregister clk rst_n load data0 data1 data2 code0 code1 code2 code_register\n"
    append deck ".control\n"
    append deck [format "tran %g %g 0 %g\n" [expr {$period / 4}] $stop $edge]
    append deck "linearize v(code0) v(code1) v(code2)\n"
    append deck "set wr_singlescale\n"
    append deck "wrdata $table v(code2) v(code1) v(code0)\n"
    append deck "quit 0\n.endc\n.end\n"
    return $deck
}

proc bit_of {volts} {
    if {$volts < 0.18} {
        return 0
    }
    if {$volts > 1.62} {
        return 1
    }
    return x
}

# wrdata table on the quarter-period grid: the code before the edge at 1/4, after it at 3/4
proc ngspice_codes {path count} {
    global period
    if {[catch {open $path} f]} {
        error "$path: no table from ngspice"
    }
    set rows [split [string trim [read $f]] \n]
    close $f
    set codes {}
    for {set index 0} {$index < $count} {incr index} {
        set pair {}
        foreach quarter {1 3} {
            set row [expr {4 * $index + $quarter}]
            set fields [regexp -all -inline {\S+} [lindex $rows $row]]
            set time [expr {($index + $quarter / 4.0) * $period}]
            if {[llength $fields] != 4 || ![string is double -strict [lindex $fields 0]]
                || abs([lindex $fields 0] - $time) > 1e-12} {
                error "$path: no sample at [format %.4g $time] s (row $row)"
            }
            foreach volts [lrange $fields 1 3] {
                if {![string is double -strict $volts]} {
                    error "$path: row $row: $volts is not a voltage"
                }
            }
            lappend pair [join [lmap volts [lrange $fields 1 3] {bit_of $volts}] ""]
        }
        lappend codes $pair
    }
    return $codes
}

# Icarus log lines: cycle K line L before B after A expected E
proc icarus_codes {text} {
    set codes {}
    foreach {- held loaded} [regexp -all -inline -line {^cycle \d+ line \d+ before (\S+) after (\S+) expected \S+$} $text] {
        lappend codes [list $held $loaded]
    }
    return $codes
}

# mismatches of one side's {held loaded} codes against the vector file
proc judge {side cycles codes path} {
    set problems {}
    if {[llength $codes] != [llength $cycles]} {
        lappend problems "$side: [llength $codes] cycles recorded for [llength $cycles] in $path"
    }
    set previous ""
    foreach cycle $cycles code $codes {
        if {$cycle eq "" || $code eq ""} {
            break
        }
        lassign $cycle number reset load data expected
        lassign $code held loaded
        if {$loaded ne $expected} {
            lappend problems "$side: $path:$number: code $loaded after the edge, expected $expected"
        }

        # the code may move before the edge only under reset, and then to 000 at once
        if {$reset && $held ne "000"} {
            lappend problems "$side: $path:$number: code $held before the edge under reset, expected 000"
        } elseif {!$reset && $held ne $previous} {
            lappend problems "$side: $path:$number: code $held before the edge, expected $previous from the line before"
        }
        set previous $expected
    }
    return $problems
}

# the first line of a tool's output that names an error, or else its last line
proc error_line {text} {
    set lines [split [string trim $text] \n]
    set found [lsearch -inline -regexp $lines {(?i)error}]
    if {$found eq ""} {
        set found [lindex $lines end]
    }
    return [string trim $found]
}

proc run_yosys {rtl work} {
    set log [file join $work yosys.log]
    set script "read_verilog $rtl; synth -top code_register; select -assert-none t:\$*latch* t:\$_*LATCH*"
    set status [catch {exec yosys -q -l $log -p $script 2>@1} output]
    set text ""
    if {[file exists $log]} {
        set f [open $log]
        set text [read $f]
        close $f
    }
    set latches [regexp -all -inline -line {^.*[Ll]atch inferred.*$} $text]
    if {[llength $latches]} {
        return "yosys: a latch is inferred in $rtl: [lindex $latches 0]"
    }
    if {$status} {
        return "yosys: synthesis of $rtl failed: [error_line [expr {$text ne "" ? $text : $output}]]"
    }
    return ""
}

proc run_icarus {rtl bench vectors work} {
    set binary [file join $work code_register_tb.vvp]
    if {[catch {exec iverilog -g2012 -o $binary $rtl $bench 2>@1} output]} {
        return [list [list "icarus: $bench does not compile: [error_line $output]"] {}]
    }
    set status [catch {exec vvp -n $binary +vectors=$vectors 2>@1} text]
    set f [open [file join $work icarus.log] w]
    puts $f $text
    close $f
    set problems {}
    if {![regexp -line {^(\d+) passed, (\d+) failed$} $text -> passed failed]} {
        lappend problems "icarus: no count printed ([error_line $text])"
    } else {
        puts "icarus: $passed passed, $failed failed"
    }
    if {$status} {
        lappend problems "icarus: the testbench exited with an error ([lindex [regexp -all -inline -line {^FATAL.*$} $text] 0])"
    }
    return [list $problems [icarus_codes $text]]
}

proc run_ngspice {cycles model work} {
    set folder [file join $work ngspice]
    file delete -force $folder
    file mkdir $folder
    set f [open [file join $folder .spiceinit] w]
    puts $f "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $f
    set f [open [file join $folder register.sp] w]
    puts -nonewline $f [register_deck $cycles [file normalize $model] codes.txt]
    close $f
    set status [catch {exec sh -c "cd '$folder' && ngspice -b register.sp > run.log 2>&1"} output]
    if {$status} {
        set log ""
        if {![catch {open [file join $folder run.log]} f]} {
            set log [read $f]
            close $f
        }
        return [list [list "ngspice: the register deck failed ([error_line $log]), see $folder/run.log"] {}]
    }
    if {[catch {ngspice_codes [file join $folder codes.txt] [llength $cycles]} codes]} {
        return [list [list "ngspice: $codes"] {}]
    }
    return [list {} $codes]
}

if {[info script] eq $argv0} {
    set options [dict create -vectors tests/cases/code_register.vec -rtl rtl/code_register.v \
        -bench rtl/code_register_tb.v -model benches/code_register.inc -work build/register]
    if {[catch {parse_options $options $argv} options]} {
        fail $options
    }
    dict with options {}
    file delete -force ${-work}
    file mkdir ${-work}
    foreach {name path} [list rtl ${-rtl} testbench ${-bench} model ${-model}] {
        if {![file readable $path]} {
            fail "the $name $path cannot be read"
        }
    }

    set problems {}
    set message [run_yosys ${-rtl} ${-work}]
    if {$message ne ""} {
        lappend problems $message
    } else {
        puts "yosys: ${-rtl} synthesises without a latch"
    }

    lassign [run_icarus ${-rtl} ${-bench} ${-vectors} ${-work}] found icarus
    lappend problems {*}$found

    if {[catch {read_vectors ${-vectors}} cycles]} {
        lappend problems "vectors: $cycles"
        set cycles {}
        set ngspice {}
    } else {
        lassign [run_ngspice $cycles ${-model} ${-work}] found ngspice
        lappend problems {*}$found
        if {![llength $found]} {
            set failed [llength [lsort -unique [lmap problem [judge ngspice $cycles $ngspice ${-vectors}] {
                regexp -inline {:\d+:} $problem
            }]]]
            puts "ngspice: [expr {[llength $cycles] - $failed}] passed, $failed failed"
        }
        # a side that ran but recorded no cycles is judged too, and fails on the count
        lappend problems {*}[judge icarus $cycles $icarus ${-vectors}]
        if {![llength $found]} {
            lappend problems {*}[judge ngspice $cycles $ngspice ${-vectors}]
        }
        if {[llength $icarus] && [llength $ngspice] && $icarus ne $ngspice} {
            foreach cycle $cycles a $icarus b $ngspice {
                if {$a ne $b} {
                    lappend problems "icarus and ngspice differ at ${-vectors}:[lindex $cycle 0]: $a against $b"
                    break
                }
            }
        }
    }

    if {[llength $problems]} {
        foreach problem $problems {
            puts stderr "check-register: $problem"
        }
        exit 1
    }
    puts "check-register: [llength $cycles] cycles, Icarus and ngspice agree with ${-vectors}"
}
