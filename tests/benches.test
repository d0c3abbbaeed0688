set argv {}
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set pdk $::env(PDK_ROOT)
set work [file join $root build tests benches]
file delete -force $work
file mkdir $work
set f [open [file join $work .spiceinit] w]
puts $f "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nsetcs ROOT=$root"
close $f

source [file join $root benches gain_figures.tcl]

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

# gain figures from made-up bench output
proc log_of {gains} {
    set code 0
    set text "some ngspice chatter\n"
    foreach gain $gains {
        append text "gain_db_code$code = $gain\n"
        incr code
    }
    return $text
}

test figures-rising-steps {steps growing with the code: the smallest is the first} -body {
    figures [code_gains [log_of {10 11 13 16 20 25 31 38}] 8]
} -result {gain_top_db 38 gain_range_db 28 gain_step_min_db 1}
test figures-falling-steps {steps shrinking with the code: the smallest is the last} -body {
    figures [code_gains [log_of {10 17 23 28 32 35 37 38}] 8]
} -result {gain_top_db 38 gain_range_db 28 gain_step_min_db 1}
test figures-step-down {a code whose gain falls gives a negative smallest step} -body {
    dict get [figures [code_gains [log_of {10 12 14 13 18 22 27 40}] 8]] gain_step_min_db
} -result -1
test figures-out-of-order {lines out of code order are sorted by code} -body {
    set text "gain_db_code1 = 12\ngain_db_code0 = 10\n"
    for {set code 2} {$code < 8} {incr code} {
        append text "gain_db_code$code = [expr {10 + 2 * $code}]\n"
    }
    dict get [figures [code_gains $text 8]] gain_step_min_db
} -result 2
test figures-missing-code {a code with no gain line} -body {
    list [catch {code_gains [log_of {10 11 13 16 20 25 31}] 8} message] $message
} -result {1 {no gain at code 7}}
test figures-garbled {a gain that is not a number} -body {
    list [catch {code_gains [log_of {10 11 13 16 x20 25 31 38}] 8} message] $message
} -result {1 {gain at code 4 is not a number: "x20"}}
test figures-empty-value {a gain line with no value} -body {
    list [catch {code_gains "[log_of {10 11 13 16 20 25 31}]gain_db_code7 = \n" 8} message] $message
} -result {1 {gain at code 7 is not a number: ""}}
test figures-twice {a code printed twice} -body {
    list [catch {code_gains "[log_of {10 11 13 16 20 25 31 38}]gain_db_code3 = 17\n" 8} message] $message
} -result {1 {gain at code 3 is printed twice}}
test figures-extra-code {a ninth code} -body {
    list [catch {code_gains [log_of {10 11 13 16 20 25 31 38 40}] 8} message] $message
} -result {1 {gains at codes outside 0 to 7}}
test figures-script-missing-file {the post script on a run.log that is not there} -body {
    list [catch {exec tclsh [file join $root benches gain_figures.tcl] [file join $work none.log] 2>@1} message] $message
} -match glob -result {1 *cannot read*}
test figures-script-empty-file {the post script on an empty run.log} -body {
    spit [file join $work empty.log] ""
    list [catch {exec tclsh [file join $root benches gain_figures.tcl] [file join $work empty.log] 2>@1} message] $message
} -match glob -result {1 *no gain at code 0*}
test figures-script-prints {the post script prints the three figures} -body {
    spit [file join $work good.log] [log_of {10 11 13 16 20 25 31 38}]
    exec tclsh [file join $root benches gain_figures.tcl] [file join $work good.log]
} -result "gain_top_db = 38.0000\ngain_range_db = 28.0000\ngain_step_min_db = 1.0000"

# altered copies of a bench and of the servo it includes
proc bench_case {bench name edits} {
    global root work
    set servo [slurp [file join $root benches servo.inc]]
    set deck [slurp [file join $root benches $bench.sp]]
    foreach {from to} $edits {
        if {[string first $from $servo$deck] < 0} {
            error "case $name: \"$from\" is not in the $bench bench"
        }
        foreach var {servo deck} {
            set $var [string map [list $from $to] [set $var]]
        }
    }
    spit [file join $work $name.inc] $servo
    set deck [string map [list \
        ../cells/gain_cell.spice [file join $root cells gain_cell.spice] \
        "servo.inc" [file join $work $name.inc] \
        "code_pins.inc" [file join $root benches code_pins.inc]] $deck]
    spit [file join $work $name.sp] $deck
    set failed [catch {exec sh -c "cd $work && ngspice -b $name.sp" 2>@1} output]
    spit [file join $work $name.log] $output
    set figure [regexp -line {^(idd_ua|gain_db_code\d|vn_1meg_nv|vos_mv|cmrr_1k_db) = [0-9.eE+-]+$} $output]
    set said [regexp -line {^error: .*$} $output message]
    return [list $failed $figure [expr {$said ? [lindex [split $message :] 0] : "no error"}]]
}

proc op_case {name edits} {
    bench_case op $name $edits
}

set stuck {"binn innservo 0 v = {vcm} + 0.1*tanh(v(int))" "vstuck innservo 0 400"}

# the shared balance check, on the op bench
test balance-nominal {the bench as it is balances and prints its figure} -body {
    op_case nominal {}
} -result {0 1 {no error}}
test balance-stuck-400 {servo output stuck at 400 V} -body {
    op_case stuck $stuck
} -result {1 0 error}
test balance-output-over {output held 1.1 mV off x} -body {
    op_case out_over {"gservo 0 int out xdut.x 1u" "gservo 0 int out xsense 1u\nvsense xsense xdut.x 1.1m"}
} -result {1 0 error}
test balance-output-under {output held 0.9 mV off x} -body {
    op_case out_under {"gservo 0 int out xdut.x 1u" "gservo 0 int out xsense 1u\nvsense xsense xdut.x 0.9m"}
} -result {0 1 {no error}}
test balance-output-negative {output held 1.1 mV below x} -body {
    op_case out_negative {"gservo 0 int out xdut.x 1u" "gservo 0 int out xsense 1u\nvsense xsense xdut.x -1.1m"}
} -result {1 0 error}
test balance-inputs-over {inputs held 51 mV apart} -body {
    op_case in_over {"xdut inp inn " "xdut inp inndut " "vinn inn innservo" "vshift inn inndut 51m\nvinn inn innservo"}
} -result {1 0 error}
test balance-inputs-under {inputs held 49 mV apart} -body {
    op_case in_under {"xdut inp inn " "xdut inp inndut " "vinn inn innservo" "vshift inn inndut 49m\nvinn inn innservo"}
} -result {0 1 {no error}}
test balance-inputs-negative {inputs held 51 mV apart the other way} -body {
    op_case in_negative {"xdut inp inn " "xdut inp inndut " "vinn inn innservo" "vshift inn inndut -51m\nvinn inn innservo"}
} -result {1 0 error}
test balance-script-missing {the shared check cannot be found} -body {
    op_case no_script {balance_check.ctl balance_gone.ctl}
} -result {1 0 {no error}}

# every other bench calls the shared check after its operating point
foreach bench {ac noise cmrr offset} {
    test balance-$bench-stuck "the $bench bench with its servo output stuck at 400 V" -body {
        bench_case $bench ${bench}_stuck $stuck
    } -result {1 0 error}
    test balance-$bench-output-over "the $bench bench with its output held 1.1 mV off x" -body {
        bench_case $bench ${bench}_out_over {"gservo 0 int out xdut.x 1u" "gservo 0 int out xsense 1u\nvsense xsense xdut.x 1.1m"}
    } -result {1 0 error}
}
test balance-ac-code {the ac bench names the code whose balance failed} -body {
    bench_case ac ac_code $stuck
    regexp -line {^error: code 0: servo did not balance} [slurp [file join $work ac_code.log]]
} -result 1

# noise taken off 1 MHz
test noise-on-grid {the noise point 0.5 Hz off 1 MHz is taken} -body {
    bench_case noise noise_near {"lin 1 1e6 1e6" "lin 1 1000000.5 1000000.5"}
} -result {0 1 {no error}}
test noise-off-grid {the noise point 2 Hz off 1 MHz is refused} -body {
    bench_case noise noise_off {"lin 1 1e6 1e6" "lin 1 1000002 1000002"}
} -result {1 0 error}
test noise-off-grid-under {the noise point 2 Hz under 1 MHz is refused} -body {
    bench_case noise noise_under {"lin 1 1e6 1e6" "lin 1 999998 999998"}
} -result {1 0 error}

# a bench run on its own through make, finding the kit from PDK_ROOT
test bench-on-its-own {make bench-op prints the supply current} -body {
    set output [exec make -s -C $root bench-op 2>@1]
    regexp -line {^idd_ua = ([0-9.]+)$} $output -> idd
    expr {$idd > 90 && $idd < 110}
} -result 1
test bench-no-kit {make bench-op with PDK_ROOT at a folder that holds no kit} -body {
    set failed [catch {exec env PDK_ROOT=[file join $work nokit] make -s -C $root bench-op 2>@1} output]
    list $failed [regexp -line {^idd_ua = } $output]
} -result {1 0}
test bench-ac-figures {make bench-ac adds the gain figures to the code gains} -body {
    set output [exec make -s -C $root bench-ac 2>@1]
    list [llength [regexp -all -inline -line {^gain_db_code\d = } $output]] [regexp -line {^gain_range_db = } $output]
} -result {8 1}

# gain at every code against gm1 / (gds2 + gds4 + 2 Gsw) from the same operating point, tt
test gain-hand {ac gain within 1 dB of the hand calculation at every code, code 7 highest, code 0 lowest} -body {
    exec tclsh [file join $root tests cases gain_hand.tcl] $root $pdk [file join $work gain_hand.sp]
    set output [exec sh -c "cd $work && ngspice -b gain_hand.sp" 2>@1]
    set ac {}
    set hand {}
    foreach {- code gm1 gds2 gds4 gsw} [regexp -all -inline -line {^operating_point (\d) (\S+) (\S+) (\S+) (\S+)$} $output] {
        dict set hand $code [expr {20 * log10($gm1 / ($gds2 + $gds4 + 2 * $gsw))}]
    }
    foreach {- code gain} [regexp -all -inline -line {^ac_gain (\d) (\S+)$} $output] {
        dict set ac $code $gain
    }
    set problems {}
    if {[dict size $ac] != 8 || [dict size $hand] != 8} {
        lappend problems "expected 8 codes, got [dict size $ac] ac gains and [dict size $hand] operating points"
    }
    dict for {code gain} $ac {
        if {abs($gain - [dict get $hand $code]) > 1.0} {
            lappend problems "code $code: ac [format %.2f $gain] dB, hand [format %.2f [dict get $hand $code]] dB"
        }
    }
    set order [lsort -real -stride 2 -index 1 [dict get [list x $ac] x]]
    if {[lindex $order 0] != 0 || [lindex $order end-1] != 7} {
        lappend problems "codes by gain: $order"
    }
    set problems
} -result {}

cleanupTests
