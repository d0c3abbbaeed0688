set argv {}
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests decoder]
set check [file join $root benches decoder_check.tcl]
file delete -force $work
file mkdir $work
set f [open [file join $work .spiceinit] w]
puts $f "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nsetcs ROOT=$root"
close $f

source $check

proc slurp {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

proc spit {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# bench output for the thermometer code at vdd and 0 V, with readings replaced or dropped
proc table_log {vdd {changes {}} {dropped {}}} {
    set text "some ngspice chatter\n"
    if {"vdd_v" ni $dropped} {
        append text "vdd_v = $vdd\n"
    }
    for {set code 0} {$code < 8} {incr code} {
        for {set line 1} {$line <= 7} {incr line} {
            set name t${line}_code$code
            set volts [expr {$code < $line ? $vdd : 0}]
            if {[dict exists $changes $name]} {
                set volts [dict get $changes $name]
            }
            if {$name ni $dropped} {
                append text "$name = $volts\n"
            }
        }
    }
    return $text
}

# one line held at a voltage over every code
proc stuck {line volts} {
    set changes {}
    for {set code 0} {$code < 8} {incr code} {
        dict set changes t${line}_code$code $volts
    }
    return $changes
}

# two lines exchanged over every code
proc swapped {first second vdd} {
    set changes {}
    for {set code 0} {$code < 8} {incr code} {
        dict set changes t${first}_code$code [expr {$code < $second ? $vdd : 0}]
        dict set changes t${second}_code$code [expr {$code < $first ? $vdd : 0}]
    }
    return $changes
}

proc wrong {text} {
    wrong_readings [readings $text]
}

proc refusal {text} {
    list [catch {readings $text} message] $message
}

# exit status and output of the post script, without the note that exec adds on a non-zero exit
proc run_check {arguments {environment {}}} {
    global check
    set failed [catch {exec env {*}$environment tclsh $check {*}$arguments 2>@1} output options]
    set status 0
    if {$failed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    list $status $output
}

# the check run on a log written to the work folder
proc check_log {name text} {
    global work
    set log [file join $work $name.log]
    spit $log $text
    run_check [list $log]
}

# readings against the thermometer code
test right {every line as the code asks} -body {
    wrong [table_log 1.8]
} -result {}
test swap-neighbours {t3 and t4 exchanged differ only at code 3} -body {
    wrong [table_log 1.8 [swapped 3 4 1.8]]
} -result {{3 3 1.8 high low} {4 3 0 low high}}
test swap-far {t1 and t7 exchanged differ at codes 1 to 6 on both lines} -body {
    llength [wrong [table_log 1.8 [swapped 1 7 1.8]]]
} -result 12
test stuck-high {t5 held at vdd is wrong at codes 5 to 7} -body {
    wrong [table_log 1.8 [stuck 5 1.8]]
} -result {{5 5 1.8 high low} {5 6 1.8 high low} {5 7 1.8 high low}}
test stuck-low {t2 held at 0 V is wrong at codes 0 and 1} -body {
    wrong [table_log 1.8 [stuck 2 0]]
} -result {{2 0 0 low high} {2 1 0 low high}}
test stuck-both {t5 held high and t2 held low together} -body {
    llength [wrong [table_log 1.8 [dict merge [stuck 5 1.8] [stuck 2 0]]]]
} -result 5

# thresholds at 0.9 and 0.1 of vdd_v
test high-over {a high line at 0.91 vdd is read high} -body {
    wrong [table_log 1.8 {t4_code2 1.638}]
} -result {}
test high-under {a high line at 0.89 vdd is wrong} -body {
    wrong [table_log 1.8 {t4_code2 1.602}]
} -result {{4 2 1.602 between high}}
test low-under {a low line at 0.09 vdd is read low} -body {
    wrong [table_log 1.8 {t2_code6 0.162}]
} -result {}
test low-over {a low line at 0.11 vdd is wrong} -body {
    wrong [table_log 1.8 {t2_code6 0.198}]
} -result {{2 6 0.198 between low}}
test threshold-supply-high {1.5 V is high at vdd_v 1.62 and wrong at vdd_v 1.8} -body {
    list [wrong [table_log 1.62 {t7_code0 1.5}]] [wrong [table_log 1.8 {t7_code0 1.5}]]
} -result {{} {{7 0 1.5 between high}}}
test threshold-supply-low {0.17 V is low at vdd_v 1.8 and wrong at vdd_v 1.62} -body {
    list [wrong [table_log 1.8 {t1_code7 0.17}]] [wrong [table_log 1.62 {t1_code7 0.17}]]
} -result {{} {{1 7 0.17 between low}}}

# logs that cannot be judged
test garbled {a reading that is not a number} -body {
    refusal [table_log 1.8 {t4_code2 1.8x}]
} -result {1 {t4_code2 is not a number: "1.8x"}}
test garbled-empty {a reading with no value} -body {
    refusal [table_log 1.8 {t4_code2 {}}]
} -result {1 {t4_code2 is not a number: ""}}
test garbled-nan {a reading of nan} -body {
    refusal [table_log 1.8 {t6_code1 nan}]
} -result {1 {t6_code1 is not a number: "nan"}}
test garbled-supply {a vdd_v that is not a number} -body {
    refusal [string map {"vdd_v = 1.8" "vdd_v = 1.8 V"} [table_log 1.8]]
} -result {1 {vdd_v is not a number: "1.8 V"}}
test supply-zero {a vdd_v of 0 V gives no thresholds} -body {
    refusal [table_log 0]
} -result {1 {vdd_v is 0, not a supply}}
test missing-reading {t6 at code 7 not printed} -body {
    refusal [table_log 1.8 {} t6_code7]
} -result {1 {no reading of t6 at code 7}}
test twice {t3 at code 5 printed twice} -body {
    refusal "[table_log 1.8]t3_code5 = 0\n"
} -result {1 {t3_code5 is printed twice}}
test no-supply {no vdd_v} -body {
    refusal [table_log 1.8 {} vdd_v]
} -result {1 {no vdd_v}}
test extra-line {a reading of a line t8} -body {
    refusal "[table_log 1.8]t8_code0 = 1.8\n"
} -result {1 {readings of lines outside t1 to t7 or codes outside 0 to 7}}
test extra-code {a reading at code 8} -body {
    refusal "[table_log 1.8]t1_code8 = 0\n"
} -result {1 {readings of lines outside t1 to t7 or codes outside 0 to 7}}

# the post script
test script-right {the script prints a count of 0} -body {
    check_log right [table_log 1.8]
} -result {0 {wrong_lines = 0}}
test script-swapped {the script names each wrong reading and counts them} -body {
    check_log swapped [table_log 1.8 [swapped 3 4 1.8]]
} -result {0 {code 3 line t3 reads 1.8 V (high) where low is expected
code 3 line t4 reads 0 V (low) where high is expected
wrong_lines = 2}}
test script-missing-log {a run.log that is not there} -body {
    set log [file join $work none.log]
    run_check [list $log]
} -result [list 1 "decoder_check: cannot read [file join $work none.log]"]
test script-empty-log {an empty run.log} -body {
    check_log empty ""
} -result [list 1 "decoder_check: [file join $work empty.log] is empty"]
test script-blank-log {a run.log of blank lines} -body {
    check_log blank "\n \n"
} -result [list 1 "decoder_check: [file join $work blank.log] is empty"]
foreach {name text message} [list \
    garbled [table_log 1.8 {t4_code2 1.8x}] {t4_code2 is not a number: "1.8x"} \
    missing [table_log 1.8 {} t6_code7] {no reading of t6 at code 7} \
    twice "[table_log 1.8]t3_code5 = 0\n" {t3_code5 is printed twice} \
    no_supply [table_log 1.8 {} vdd_v] {no vdd_v}] {
    test script-$name "the script refuses the log and names it: $message" -body {
        check_log $name $text
    } -result [list 1 "decoder_check: [file join $work $name.log]: $message"]
}
test script-signoff-dir {the script reads run.log from SIGNOFF_DIR} -body {
    file mkdir [file join $work run]
    spit [file join $work run run.log] [table_log 1.8 [stuck 2 0]]
    lassign [run_check {} [list SIGNOFF_DIR=[file join $work run]]] status output
    list $status [lindex [split $output \n] end]
} -result {0 {wrong_lines = 2}}
test script-no-log {no argument and no SIGNOFF_DIR} -body {
    run_check {} {-u SIGNOFF_DIR}
} -result {1 {decoder_check: no run.log given and SIGNOFF_DIR is not set}}

# the bench on copies of the cell, at tt
proc line_count {text pattern} {
    llength [regexp -all -inline -line $pattern $text]
}

proc decoder_run {name cell} {
    global root work
    spit [file join $work $name.spice] $cell
    set deck [slurp [file join $root benches decoder.sp]]
    foreach {from to} [list \
        ../cells/gain_cell_cascode.spice [file join $work $name.spice] \
        gain_cell_cascode/servo.inc [file join $root benches gain_cell_cascode servo.inc] \
        code_pins.inc [file join $root benches code_pins.inc]] {
        if {[string first ".include $from\n" $deck] < 0} {
            error "case $name: \".include $from\" is not in the decoder bench"
        }
        set deck [string map [list ".include $from\n" ".include $to\n"] $deck]
    }
    spit [file join $work $name.sp] $deck
    set failed [catch {exec sh -c "cd $work && ngspice -b $name.sp" 2>@1} output]
    spit [file join $work $name.log] $output
    if {$failed} {
        return [list ngspice failed]
    }
    run_check [list [file join $work $name.log]]
}

set cell [slurp [file join $root cells gain_cell_cascode.spice]]

test bench-right {the cell as it is gives every line right} -body {
    decoder_run right_cell $cell
} -result {0 {wrong_lines = 0}}

# the gate outputs of t3 and t4 renamed, so each drives the other's shunt group and net
test bench-swapped {t3 and t4 exchanged at the decoder gates} -body {
    set altered {}
    foreach row [split $cell \n] {
        if {[string match Xt3_* $row]} {
            set row [regsub -all {\mt3\M} $row t4]
        } elseif {[string match Xt4_* $row]} {
            set row [regsub -all {\mt4\M} $row t3]
        }
        lappend altered $row
    }
    set altered [join $altered \n]
    if {[line_count $altered {^Xt3_\S+ t4 }] != 3 || [line_count $altered {^Xt4_\S+ t3 }] != 2} {
        error "the t3 and t4 gates were not renamed"
    }
    decoder_run swapped_cell $altered
} -match regexp -result {^0 \{code 3 line t3 reads \S+ V \(high\) where low is expected
code 3 line t4 reads \S+ V \(low\) where high is expected
wrong_lines = 2\}$}

# the t5 gate taken out and its net tied to vdd
test bench-stuck {t5 tied to vdd} -body {
    set altered [regsub -all -line {^Xt5_.*\n} $cell ""]
    if {[line_count $cell {^Xt5_}] != 4 || [line_count $altered {^Xt5_}] != 0} {
        error "the t5 gate was not taken out"
    }
    set altered [string map [list "\n.ends" "\nVt5_stuck t5 vdd 0\n.ends"] $altered]
    decoder_run stuck_cell $altered
} -match regexp -result {^0 \{code 5 line t5 reads \S+ V \(high\) where low is expected
code 6 line t5 reads \S+ V \(high\) where low is expected
code 7 line t5 reads \S+ V \(high\) where low is expected
wrong_lines = 3\}$}

cleanupTests
