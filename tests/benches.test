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

test figures-rising-steps {steps growing with the code: the smallest is the first, the largest below the top code the last} -body {
    figures [code_gains [log_of {10 11 13 16 20 25 31 38}] 8]
} -result {gain_top_db 38 gain_range_db 28 gain_step_min_db 1 gain_step_max_db 6}
test figures-falling-steps {steps shrinking with the code: the smallest is the last, the largest the first} -body {
    figures [code_gains [log_of {10 17 23 28 32 35 37 38}] 8]
} -result {gain_top_db 38 gain_range_db 28 gain_step_min_db 1 gain_step_max_db 7}
test figures-top-step-left-out {the step into code 7 is the largest and is left out of the largest step} -body {
    dict get [figures [code_gains [log_of {10 11 13 14 16 17 18 30}] 8]] gain_step_max_db
} -result 2
test figures-top-step-smallest {the step into code 7 is the smallest and still counts for the smallest step} -body {
    figures [code_gains [log_of {10 13 16 19 22 25 28 28.5}] 8]
} -result {gain_top_db 28.5 gain_range_db 18.5 gain_step_min_db 0.5 gain_step_max_db 3}

# largest step either side of a 4 dB limit, with a larger step into code 7
proc step_max {gains} {
    set step [dict get [figures [code_gains [log_of $gains] 8]] gain_step_max_db]
    list [format %.4f $step] [expr {$step > 4}]
}
test figures-step-max-over {a largest step of 4.01 dB} -body {
    step_max {20 21 22 26.01 27 28 29 36}
} -result {4.0100 1}
test figures-step-max-under {a largest step of 3.99 dB} -body {
    step_max {20 21 22 25.99 27 28 29 36}
} -result {3.9900 0}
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
test figures-script-prints {the post script prints the four figures} -body {
    spit [file join $work good.log] [log_of {10 11 13 16 20 25 31 38}]
    exec tclsh [file join $root benches gain_figures.tcl] [file join $work good.log]
} -result "gain_top_db = 38.0000\ngain_range_db = 28.0000\ngain_step_min_db = 1.0000\ngain_step_max_db = 6.0000"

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
    set figure [regexp -line {^(idd_ua|gain_db_code\d|gm_us_code\d|vn_1meg_nv|vn_1k_nv|vos_mv|cmrr_1k_db|vcm_min_v|vcm_max_v) = [0-9.eE+-]+$} $output]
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
foreach bench {ac noise cmrr offset gm icmr} {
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

# a bench that sets balance_figures prints the balance and goes on
proc balance_figures {name edits} {
    global work
    set ending "echo \"balance_output_mv = \$balance_output_worst\"\necho \"balance_inputs_mv = \$balance_inputs_worst\"\nquit 0"
    lassign [op_case $name [concat [list ".control" ".control\nset balance_figures" "quit 0" $ending] $edits]] failed figure
    set log [slurp [file join $work $name.log]]
    set values {}
    foreach key {balance_output_mv balance_inputs_mv} {
        if {![regexp -line "^$key = (\\S+)\$" $log -> value]} {
            return "no $key"
        }
        lappend values [format %.1f $value]
    }
    return [list $failed $figure {*}$values]
}
test balance-figures-nominal {with balance_figures the balanced bench prints both figures near zero} -body {
    balance_figures figures_nominal {}
} -result {0 1 0.0 0.0}
test balance-figures-output {with balance_figures an output 1.1 mV off x is printed and the run goes on} -body {
    balance_figures figures_output {"gservo 0 int out xdut.x 1u" "gservo 0 int out xsense 1u\nvsense xsense xdut.x 1.1m"}
} -result {0 1 1.1 0.0}
test balance-figures-output-negative {with balance_figures an output 1.1 mV below x is printed as 1.1 mV} -body {
    balance_figures figures_output_negative {"gservo 0 int out xdut.x 1u" "gservo 0 int out xsense 1u\nvsense xsense xdut.x -1.1m"}
} -result {0 1 1.1 0.0}
test balance-figures-inputs {with balance_figures inputs 51 mV apart are printed and the run goes on} -body {
    balance_figures figures_inputs {"xdut inp inn " "xdut inp inndut " "vinn inn innservo" "vshift inn inndut 51m\nvinn inn innservo"}
} -result {0 1 0.1 51.0}

# the worst balance over several operating points, on a made-up circuit whose out and x and
# inputs are held by sources
proc balance_worst {name outputs inputs} {
    balance_worst_deck $name $outputs $inputs "vx x 0 0.9\nrx x port 1k"
}

proc balance_worst_deck {name outputs inputs inside {mode "set balance_figures"}} {
    global root work
    set deck "made-up circuit for the worst balance\n"
    append deck ".subckt dut port\n$inside\n.ends\nxdut port dut\n"
    append deck ".param vo=0.9 vn=0.85\nvout out 0 {vo}\nvinp inp 0 0.85\nvinn inn 0 {vn}\n"
    append deck ".control\n$mode\nset where = \"case:\"\n"
    foreach output $outputs input $inputs {
        append deck "alterparam vo = [expr {0.9 + $output * 1e-3}]\nalterparam vn = [expr {0.85 + $input * 1e-3}]\nreset\nop\n"
        append deck "source [file join $root benches balance_check.ctl]\n"
    }
    append deck "echo \"balance_output_mv = \$balance_output_worst\"\necho \"balance_inputs_mv = \$balance_inputs_worst\"\nquit 0\n.endc\n.end\n"
    spit [file join $work $name.sp] $deck
    if {[catch {exec sh -c "cd $work && ngspice -b $name.sp" 2>@1} output]} {
        return "ngspice failed"
    }
    set values {}
    foreach key {balance_output_mv balance_inputs_mv} {
        if {![regexp -line "^$key = (\\S+)\$" $output -> value]} {
            return "no $key"
        }
        lappend values [format %.2f $value]
    }
    return $values
}
test balance-worst-middle {the largest offsets in the middle of three operating points} -body {
    balance_worst worst_middle {0.5 -1.2 0.3} {10 -60 20}
} -result {1.20 60.00}
test balance-worst-first {the largest offsets first} -body {
    balance_worst worst_first {1.2 0.5 0.3} {60 10 20}
} -result {1.20 60.00}
test balance-worst-no-x {a cell without the inner net x voids the run rather than printing a balance} -body {
    balance_worst_deck worst_no_x {0.3} {10} "vx xx 0 0.9\nrx xx port 1k"
} -result {ngspice failed}
test balance-stop-no-x {without balance_figures a cell without the inner net x stops the run too} -body {
    balance_worst_deck stop_no_x {0.3} {10} "vx xx 0 0.9\nrx xx port 1k" ""
} -result {ngspice failed}
test balance-worst-last {the largest offsets last, each figure at another point} -body {
    balance_worst worst_last {0.3 0.5 -1.2} {60 10 20}
} -result {1.20 60.00}

# unity-gain frequency at the top code
proc ugb_case {name edits} {
    global work
    set result [bench_case ac $name $edits]
    set log [slurp [file join $work $name.log]]
    if {![regexp -line {^ugb_top_mhz = (.*)$} $log -> ugb]} {
        set ugb none
    } elseif {[string is double -strict $ugb] && $ugb > 0} {
        set ugb positive
    }
    lappend result $ugb
}

# a resistor from out to x lowers the gain and leaves the balance alone, because out sits at x
proc shunt {resistance} {
    list "cl out 0 {cload}" "cl out 0 {cload}\nrshunt out xdut.x $resistance"
}
set peak {"let peak = vecmax(vdb(out))" "let peak = vecmax(vdb(out))\necho \"peak_db = $&peak\""}

proc peak_of {name} {
    global work
    if {![regexp -line {^peak_db = (\S+)$} [slurp [file join $work $name.log]] -> value]} {
        return none
    }
    return $value
}

test ugb-nominal {the ac bench as it is prints a unity-gain frequency} -body {
    ugb_case ugb_nominal {}
} -result {0 1 {no error} positive}
test ugb-below-unity {a 1 kohm shunt puts the top gain below 0 dB at every frequency: 0 MHz, with no failed measure} -body {
    set result [ugb_case ugb_below [shunt 1k]]
    lappend result [regexp -line {failed} [slurp [file join $work ugb_below.log]]]
} -result {0 1 {no error} 0 0}
test ugb-just-below {a 3 kohm shunt puts the peak gain less than 0.1 dB under 0 dB: 0 MHz} -body {
    set result [ugb_case ugb_just_below [concat [shunt 3k] $peak]]
    set value [peak_of ugb_just_below]
    lappend result [expr {[string is double -strict $value] && $value < 0 && $value > -0.1}]
} -result {0 1 {no error} 0 1}
test ugb-just-above {a 3.045 kohm shunt puts the peak gain less than 0.1 dB over 0 dB: a crossing} -body {
    set result [ugb_case ugb_just_above [concat [shunt 3.045k] $peak]]
    set value [peak_of ugb_just_above]
    lappend result [expr {[string is double -strict $value] && $value > 0 && $value < 0.1}]
} -result {0 1 {no error} positive 1}
test ugb-sweep-short {a sweep that stops at 10 kHz, above 0 dB throughout, voids the run} -body {
    set result [ugb_case ugb_short {"ac dec 20 1 1e9" "ac dec 20 1 1e4"}]
    lappend result [regexp -line {^error: code 7: no unity-gain crossing} [slurp [file join $work ugb_short.log]]]
} -result {1 1 error none 1}
test ugb-measure-garbled {a measure on a vector that is not there voids the run} -body {
    ugb_case ugb_garbled {"when vdb(out)=0" "when vdb(outx)=0"}
} -result {1 1 error none}
test ugb-peak-garbled {a peak on a vector that is not there voids the run of a stage below unity} -body {
    ugb_case ugb_peak_below [concat [shunt 1k] {"vecmax(vdb(out))" "vecmax(vdb(outx))"}]
} -result {1 1 error none}
test ugb-peak-garbled-above {a peak on a vector that is not there voids the run of a stage above unity} -body {
    ugb_case ugb_peak_above {"vecmax(vdb(out))" "vecmax(vdb(outx))"}
} -result {1 1 error none}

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

# noise taken off 1 kHz, after the 1 MHz figure is already printed
proc noise_1k_case {name frequency} {
    global work
    set result [bench_case noise $name [list "lin 1 1e3 1e3" "lin 1 $frequency $frequency"]]
    lappend result [regexp -line {^vn_1k_nv = } [slurp [file join $work $name.log]]]
}
test noise-1k-on-grid {the noise point 0.5 mHz off 1 kHz is taken} -body {
    noise_1k_case noise_1k_near 1000.0005
} -result {0 1 {no error} 1}
test noise-1k-off-grid {the noise point 2 mHz off 1 kHz is refused} -body {
    noise_1k_case noise_1k_off 1000.002
} -result {1 1 error 0}
test noise-1k-off-grid-under {the noise point 2 mHz under 1 kHz is refused} -body {
    noise_1k_case noise_1k_under 999.998
} -result {1 1 error 0}

# a common-mode walk that reaches a rail
test icmr-rail {the icmr bench refuses a walk that reaches vss} -body {
    bench_case icmr icmr_rail {"set vc = 0.85" "set vc = 0.1" "let low = low - 1" "let low = low - 1000" \
        "let high = high - 1" "let high = high - 1000"}
} -result {1 0 error}
test icmr-rail-high {the icmr bench refuses a walk that reaches 20 mV under vdd} -body {
    bench_case icmr icmr_rail_high {"set vc = 0.85" "set vc = 1.70" "let low = low - 1" "let low = low - 1000" \
        "let high = high - 1" "let high = high - 1000" "foreach side -1 1" "foreach side 1"}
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
proc gain_hand_output {} {
    global root pdk work gain_hand
    if {![info exists gain_hand]} {
        exec tclsh [file join $root tests cases gain_hand.tcl] $root $pdk [file join $work gain_hand.sp]
        set gain_hand [exec sh -c "cd $work && ngspice -b gain_hand.sp" 2>@1]
    }
    return $gain_hand
}

test gain-hand {ac gain within 1 dB of the hand calculation at every code, code 7 highest, code 0 lowest} -body {
    set output [gain_hand_output]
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

# transconductance at the top code against gm of one side of the pair, tt
test gm-hand {gm bench within 10 percent of gm1 at code 7, and lower at code 0} -body {
    set problems {}
    set run [bench_case gm gm_nominal {}]
    if {$run ne {0 1 {no error}}} {
        lappend problems "gm bench gave $run"
    }
    set gm {}
    foreach {- code value} [regexp -all -inline -line {^gm_us_code(\d) = (\S+)$} [slurp [file join $work gm_nominal.log]]] {
        dict set gm $code $value
    }
    regexp -line {^operating_point 7 (\S+) } [gain_hand_output] -> gm1
    set hand [expr {$gm1 * 1e6}]
    if {[dict size $gm] != 8} {
        lappend problems "expected 8 codes, got [dict size $gm]"
    } elseif {abs([dict get $gm 7] - $hand) > 0.1 * $hand} {
        lappend problems "code 7: bench [dict get $gm 7] uS, hand [format %.1f $hand] uS"
    } elseif {[dict get $gm 0] >= [dict get $gm 7]} {
        lappend problems "code 0 [dict get $gm 0] uS is not below code 7 [dict get $gm 7] uS"
    }
    set problems
} -result {}

# common-mode limits against the saturation edges of MT and M1 at vcm = 0.85 V, tt
proc icmr_figures {} {
    global root pdk work icmr
    if {![info exists icmr]} {
        set icmr [dict create run [bench_case icmr icmr_nominal {}]]
        set log [slurp [file join $work icmr_nominal.log]]
        foreach name {vcm_min_v vcm_max_v} {
            if {[regexp -line "^$name = (\\S+)\$" $log -> value]} {
                dict set icmr $name $value
            }
        }
        exec tclsh [file join $root tests cases icmr_hand.tcl] $root $pdk [file join $work icmr_hand.sp]
        set output [exec sh -c "cd $work && ngspice -b icmr_hand.sp" 2>@1]
        regexp -line {^operating_point (\S+) (\S+) (\S+) (\S+)$} $output -> tail x vdsat_mt vth_m1
        dict set icmr low_hand [expr {0.85 - ($tail - $vdsat_mt)}]
        dict set icmr high_hand [expr {$x + $vth_m1}]

        # square law: gm is 1 dB down when the tail current is 0.794 of its value in saturation,
        # which MT in triode gives at vds = (1 - sqrt(1 - 0.794)) vdsat = 0.546 vdsat
        dict set icmr low_triode [expr {0.85 - ($tail - (1 - sqrt(1 - 10 ** (-2 / 20.0))) * $vdsat_mt)}]

        # the first operating point above 0.85 V whose gm1 / (gds2 + gds4) or gm1 is 1 dB down,
        # interpolated in dB
        set walk [regexp -all -inline -line {^walk (\S+) (\S+) (\S+) (\S+)$} $output]
        set previous {}
        foreach {- vcm gm1 gds2 gds4} $walk {
            set gain [expr {20 * log10($gm1 / ($gds2 + $gds4))}]
            set drive [expr {20 * log10($gm1)}]
            if {$previous eq ""} {
                set floor [list [expr {$gain - 1}] [expr {$drive - 1}]]
            }
            set margin [expr {min($gain - [lindex $floor 0], $drive - [lindex $floor 1])}]
            if {$margin < 0} {
                lassign $previous last_vcm last_margin
                dict set icmr high_gds [expr {$last_vcm + ($vcm - $last_vcm) * $last_margin / ($last_margin - $margin)}]
                break
            }
            set previous [list $vcm $margin]
        }
    }
    return $icmr
}

# the headroom from 0.85 V is compared rather than the limit itself, because a window on the
# limit wide enough to pass would also pass a headroom half or twice the hand figure
proc headroom_problems {bench hand} {
    set figures [icmr_figures]
    if {[dict get $figures run] ne {0 1 {no error}}} {
        return [list "icmr bench gave [dict get $figures run]"]
    }
    set measured [expr {[dict get $figures $bench] - 0.85}]
    set expected [expr {[dict get $figures $hand] - 0.85}]
    if {abs($measured / $expected - 1) > 0.25} {
        return [list [format "%s %.3f V, hand %.3f V, headroom %.0f mV against %.0f mV" \
            $bench [dict get $figures $bench] [dict get $figures $hand] [expr {abs($measured) * 1e3}] [expr {abs($expected) * 1e3}]]]
    }
    return {}
}

test icmr-hand-low {vcm_min_v within 25 percent of the headroom to vgs(M1) + vdsat(MT)} -body {
    headroom_problems vcm_min_v low_hand
} -result {}
test icmr-hand-high {vcm_max_v within 25 percent of the headroom to v(x) + vth(M1)} -body {
    headroom_problems vcm_max_v high_hand
} -result {}
test icmr-hand-low-triode {vcm_min_v within 25 percent of the headroom to MT's 1 dB point in triode} -body {
    headroom_problems vcm_min_v low_triode
} -result {}
test icmr-hand-high-gds {vcm_max_v within 25 percent of the 1 dB point of gm1 / (gds2 + gds4) from operating points} -body {
    if {![dict exists [icmr_figures] high_gds]} {
        return "the operating points up to 1.1 V never fell 1 dB"
    }
    headroom_problems vcm_max_v high_gds
} -result {}

cleanupTests
