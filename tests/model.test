set argv {}
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests model]
file delete -force $work
file mkdir $work
cd $root
source [file join $root checks model_check.tcl]

set check [file join $root checks model_check.tcl]
set generator [file join $root models gain_cell_model.tcl]
set model [file join $root models gain_cell.va]
set reference [file join $root models gain_cell_extracted.txt]

proc slurp {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

proc spit {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

proc parameter_value {text name} {
    regexp -line "parameter real $name = (\\S+) " $text -> value
    return $value
}

proc set_parameter {text name value} {
    regsub -line "(parameter real $name = )\\S+ " $text "\\1$value " text
    return $text
}

# the whole check on a model copy or a reference copy: exit status and the lines that failed
proc run_check {name args} {
    global check work
    set status [catch {exec tclsh $check -work [file join $work $name] {*}$args 2>@1} output]
    set said {}
    foreach line [split $output \n] {
        if {[regexp {^model_check: FAIL \S+:} $line failed]} {
            lappend said $failed
        } elseif {[regexp {^model_check: } $line] && ![regexp {^model_check: pass } $line]} {
            lappend said $line
        }
    }
    return [list $status $said]
}

proc model_copy {name edit} {
    global work model
    return [spit [file join $work $name.va] [apply [list text $edit] [slurp $model]]]
}

proc reference_copy {name edit} {
    global work reference
    return [spit [file join $work $name.txt] [apply [list text $edit] [slurp $reference]]]
}

# whole check
test check-committed {the committed model is within tolerance of the committed figures} -body {
    lindex [run_check committed] 0
} -result 0
test check-top-gain-high {the top code's output conductance cut for a gain 1 dB high} -body {
    set copy [model_copy top_high {
        set gout [parameter_value $text gout_code7_us]
        set_parameter $text gout_code7_us [format %.4f [expr {$gout / 10 ** (1 / 20.0)}]]
    }]
    run_check top_high -model $copy
} -result {1 {{model_check: FAIL gain_db_code7:} {model_check: 1 of 22 figures of */top_high.va out of tolerance}}} -match glob
test check-codes-swapped {codes 2 and 5 swapped in both conductances} -body {
    set copy [model_copy swapped {
        foreach name {gm gout} {
            set two [parameter_value $text ${name}_code2_us]
            set five [parameter_value $text ${name}_code5_us]
            set text [set_parameter [set_parameter $text ${name}_code2_us $five] ${name}_code5_us $two]
        }
        return $text
    }]
    lrange [lindex [run_check swapped -model $copy] 1] 0 3
} -result {{model_check: FAIL gain_db_code2:} {model_check: FAIL gain_db_code5:} {model_check: FAIL gm_us_code2:} {model_check: FAIL gm_us_code5:}}
test check-missing-reference {no figures file} -body {
    run_check missing -reference [file join $work nothing.txt]
} -result {1 {{model_check: */nothing.txt does not exist}}} -match glob
test check-garbled-reference {a figure that is not a number} -body {
    run_check garbled -reference [reference_copy garbled {regsub -line {^(ugb_top_mhz = ).*$} $text {\1eighty} text; return $text}]
} -result {1 {{model_check: */garbled.txt:*: ugb_top_mhz is not a number: "eighty"}}} -match glob
test check-nan-reference {a figure given as nan} -body {
    run_check nan -reference [reference_copy nan {regsub -line {^(idd_ua = ).*$} $text {\1nan} text; return $text}]
} -result {1 {{model_check: */nan.txt:*: idd_ua is not a number: "nan"}}} -match glob
test check-reference-no-equals {a line without its equals sign} -body {
    run_check no_equals -reference [reference_copy no_equals {regsub -line {^(vn_1meg_nv) = } $text {\1 } text; return $text}]
} -result {1 {{model_check: */no_equals.txt:*: unreadable line "vn_1meg_nv *"}}} -match glob
test check-reference-short {a figure left out} -body {
    run_check short -reference [reference_copy short {regsub -line {^gain_db_code4 = .*\n} $text {} text; return $text}]
} -result {1 {{model_check: */short.txt: no gain_db_code4}}} -match glob
test check-reference-twice {a figure given twice} -body {
    run_check twice -reference [reference_copy twice {return "${text}idd_ua = 99.5\n"}]
} -result {1 {{model_check: */twice.txt:*: idd_ua is given twice}}} -match glob
test check-reference-bias {figures made at another bias current} -body {
    run_check bias -reference [reference_copy bias {regsub -line {^(iref_ua = ).*$} $text {\120.00} text; return $text}]
} -result {1 {{model_check: *made with 20.00 uA of bias, benches/servo.inc gives 10 uA}}} -match glob
test check-missing-model {no model file} -body {
    run_check no_model -model [file join $work nothing.va]
} -result {1 {{model_check: */nothing.va does not exist}}} -match glob
test check-model-garbled {a model that does not compile} -body {
    run_check broken -model [model_copy broken {string map {endmodule {}} $text}]
} -result {1 {{model_check: openvaf could not compile *}}} -match glob
test check-missing-wrapper {no wrapper subcircuit} -body {
    run_check no_wrapper -wrapper [file join $work nothing.spice]
} -result {1 {{model_check: */nothing.spice does not exist}}} -match glob

test check-missing-bench {a bench the check cannot find} -body {
    check::model_deck nobench [model::read_reference $reference] wrapper.spice
} -returnCodes error -match glob -result {*benches/nobench.sp does not exist}
test check-simulation-fails {an ngspice run that ends with an error} -body {
    check::simulate broken "broken deck\n.control\necho \"error: stopped\"\nquit 1\n.endc\n.end\n" \
        [file join $work none.osdi] [file join $work simulate]
} -returnCodes error -match glob -result {broken bench on the model failed: *error: stopped*}
test check-simulation-no-osdi {ngspice exits 0 when the compiled model is missing, and the check fails on its error line} -body {
    check::simulate noisy "noisy deck\n.control\nquit 0\n.endc\n.end\n" \
        [file join $work none.osdi] [file join $work simulate]
} -returnCodes error -match glob -result {noisy bench on the model: Error opening osdi lib *none.osdi*}

# one figure against its tolerance, just inside and just past each bound, above and below
foreach {name extracted inside outside} {
    gain_db_code7 40.00 0.49 0.51
    gain_db_code0 13.00 0.49 0.51
    ugb_top_mhz 100.0 9.9 10.1
    vn_1meg_nv 20.00 1.98 2.02
    vn_1k_nv 200.0 19.8 20.2
    idd_ua 100.0 4.9 5.1
    gm_us_code3 600.0 29.4 30.6
    vcm_min_v 0.7500 0.019 0.021
    vcm_max_v 0.9500 0.019 0.021
} {
    foreach sign {1 -1} side {above below} {
        test compare-$name-inside-$side "$name just inside its tolerance, model $side" -body {
            lindex [check::compare $name [expr {$extracted + $sign * $inside}] $extracted] 0
        } -result pass
        test compare-$name-outside-$side "$name just past its tolerance, model $side" -body {
            lindex [check::compare $name [expr {$extracted + $sign * $outside}] $extracted] 0
        } -result FAIL
    }
}
test compare-unknown {a figure with no tolerance} -body {
    check::compare gain_db_code8 10 10
} -returnCodes error -result {no tolerance for gain_db_code8}
test compare-zero {a relative figure against an extracted 0} -body {
    check::compare idd_ua 1 0
} -returnCodes error -match glob -result {idd_ua: the extracted figure is 0*}
test compare-garbled {a model figure that is not a number} -body {
    check::compare idd_ua inf 100
} -returnCodes error -result {idd_ua: not a number: "inf"}

# the generator's fit against hand figures: gm 628.3 uS and 40 dB give gout 6.283 uS, and 12 dB
# gives 157.8 uS; 50 MHz with 1 pF of load needs sqrt(628.3^2 - 6.283^2) uS / (2 pi 50 MHz) =
# 1.99984 pF, so 999.8 fF beside it;
# 100 nV at 1 kHz and 10 nV at 1 MHz give 1/f power (1e-14 - 1e-16) / (1e-3 - 1e-6) = 9.9099e-12 V^2
# (3.148 uV at 1 Hz) and white power 1e-16 - 9.9099e-18 = 9.0090e-17 V^2 (9.492 nV)
proc hand_figures {args} {
    set figures [dict create vdd_v 1.8 cload_pf 1.0 temp_c 27 iref_ua 10 ugb_top_mhz 50 \
        vn_1k_nv 100 vn_1meg_nv 10 idd_ua 110 vout_v 0.7 vbias_v 0.65 vcm_min_v 0.7 vcm_max_v 1.0]
    for {set code 0} {$code < 8} {incr code} {
        dict set figures gain_db_code$code [expr {12 + 4 * $code}]
        dict set figures gm_us_code$code 628.3
    }
    return [dict merge $figures $args]
}
test fit-hand {the fitted parameters against the hand figures} -body {
    set parameters [model::parameters [hand_figures]]
    lmap name {gout_code7_us gout_code0_us cout_ff vn_white_nv vn_flicker_1hz_uv idd_cell_ua vout_drop_v} {
        dict get $parameters $name
    }
} -result {6.283 157.8 999.8 9.492 3.148 100.0 1.100}
test fit-gain-below-unity {a top gain under 0 dB fixes no capacitance} -body {
    model::parameters [hand_figures gain_db_code7 -1]
} -returnCodes error -match glob -result {top-code gain is below 0 dB*}
test fit-small-capacitance {a unity-gain frequency that needs less than the load} -body {
    model::parameters [hand_figures ugb_top_mhz 101]
} -returnCodes error -match glob -result {the unity-gain frequency needs 990.0 fF in all, less than the load}
test fit-noise-rising {noise lower at 1 kHz than at 1 MHz} -body {
    model::parameters [hand_figures vn_1k_nv 9]
} -returnCodes error -match glob -result {*is not white plus 1/f}
test fit-limits-order {common-mode limits the wrong way round} -body {
    model::parameters [hand_figures vcm_min_v 1.0 vcm_max_v 0.7]
} -returnCodes error -match glob -result {input common-mode limits 1.0 V and 0.7 V are out of order}
test fit-supply-low {supply current no more than the bias reference} -body {
    model::parameters [hand_figures idd_ua 10]
} -returnCodes error -match glob -result {supply current 10 uA is not above the bias reference}

# reading the sign-off run
proc fake_run {name args} {
    global work
    set run [file join $work $name]
    set logs [dict create \
        ac "chatter\n[join [lmap code {0 1 2 3 4 5 6 7} {string cat "gain_db_code$code = 1$code.5"}] \n]\nugb_top_mhz = 88.3\n" \
        gm "[join [lmap code {0 1 2 3 4 5 6 7} {string cat "gm_us_code$code = 60$code.25"}] \n]\n" \
        noise "vn_1meg_nv = 17.31\nvn_1k_nv = 232.9\n" \
        op "idd_ua = 99.5\nvout_v = 0.664\nvbias_v = 0.67\n" \
        icmr "vcm_min_v = 0.77\nvcm_max_v = 0.95\n"]
    set logs [dict merge $logs $args]
    dict for {bench text} $logs {
        spit [file join $run spec $bench tt run.log] $text
    }
    spit [file join $run spec op tt run.sp] "* run at tt\n.temp 27\n.param vdd=1.8\n.param cload=1e-12\n.include cells.spice\niref vdd ibias 10u\n"
    return $run
}
test run-read {every figure is read and rounded to four digits} -body {
    set figures [model::read_run [fake_run good]]
    list [dict get $figures gain_db_code3] [dict get $figures gm_us_code7] [dict get $figures cload_pf] [dict get $figures iref_ua] [dict size $figures]
} -result {13.50 607.2 1.000 10.00 28}
test run-missing-log {a bench that left no log} -body {
    set run [fake_run no_icmr]
    file delete [file join $run spec icmr tt run.log]
    model::read_run $run
} -returnCodes error -match glob -result {*icmr/tt/run.log does not exist}
test run-empty-figure {a figure with no value} -body {
    model::read_run [fake_run empty noise "vn_1meg_nv = \nvn_1k_nv = 232.9\n"]
} -returnCodes error -match glob -result {*noise/tt/run.log: vn_1meg_nv is not a number: ""}
test run-twice {a figure printed twice} -body {
    model::read_run [fake_run twice op "idd_ua = 99.5\nidd_ua = 99.6\nvout_v = 0.664\nvbias_v = 0.67\n"]
} -returnCodes error -match glob -result {*op/tt/run.log: idd_ua is printed more than once}
test run-missing-figure {a figure the log never printed} -body {
    model::read_run [fake_run missing gm "gm_us_code0 = 600\n"]
} -returnCodes error -match glob -result {*gm/tt/run.log: no gm_us_code1}
test run-no-temperature {a deck without its temperature} -body {
    set run [fake_run no_temp]
    spit [file join $run spec op tt run.sp] ".param vdd=1.8\n.param cload=1e-12\niref vdd ibias 10u\n"
    model::read_run $run
} -returnCodes error -match glob -result {*run.sp: no .temp line}

# the committed files follow from each other
test generated-model {the committed model and wrapper are what the generator writes from the committed figures} -body {
    exec tclsh $generator model models/gain_cell_extracted.txt [file join $work fresh]
    list [expr {[slurp [file join $work fresh gain_cell.va]] eq [slurp $model]}] \
        [expr {[slurp [file join $work fresh gain_cell.spice]] eq [slurp [file join $root models gain_cell.spice]]}]
} -result {1 1}
test generator-usage {the generator with a step it does not know} -body {
    catch {exec tclsh $generator fit a b 2>@1} output
    set output
} -match glob -result {gain_cell_model: give `figures RUN FILE`*}

cleanupTests
