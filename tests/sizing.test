set argv {}
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
foreach name {files corners ngspice fits table lambdas report} {
    source [file join $root sizing $name.tcl]
}
source [file join $root sizing targets.tcl]
set pdk $::env(PDK_ROOT)
set work [file join $root build tests sizing]
file delete -force $work
file mkdir $work

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc failure {script} {
    list [catch {uplevel 1 $script} message] $message
}

proc grid {start stop step} {
    set xs {}
    for {set i 0} {$i < [sizing::points $start $stop $step]} {incr i} {
        lappend xs [expr {$start + $i * $step}]
    }
    return $xs
}

# gain formula
test worked-example {lambda_n 0.02 and lambda_p 0.015 per volt, 50 uA, 200 uS give 114.3, 41.2 dB} -body {
    set gain [sizing::predicted_gain 200e-6 50e-6 0.02 0.015]
    list [format %.1f $gain] [format %.1f [sizing::db $gain]]
} -result {114.3 41.2}
test gain-no-lambda {zero lambdas give no gain} -body {
    failure {sizing::predicted_gain 200e-6 50e-6 0 0}
} -result {1 {lambda_n + lambda_p and Id must be positive}}

# slope over intercept
test least-squares-hand {three points off a line: slope 1.5 and intercept 1/3 by hand} -body {
    lassign [sizing::least_squares {1 2 3} {2 3 5}] slope intercept
    list [near $slope 1.5 1e-12] [near $intercept [expr {1 / 3.0}] 1e-12] [near [expr {$slope / $intercept}] 4.5 1e-12]
} -result {1 1 1}
test least-squares-one-point {a fit needs two points} -body {
    failure {sizing::least_squares {1} {2}}
} -result {1 {a straight-line fit needs two or more points with one value each}}
test least-squares-same-x {a fit needs two distinct x} -body {
    failure {sizing::least_squares {1 1} {2 3}}
} -result {1 {a straight-line fit needs two or more distinct x}}
test fit-straight-line {Id = 40 uA + 2 uA/V * Vds gives 2/40 = 0.05 per volt} -body {
    set vds [grid 0 1.8 0.01]
    set ids [lmap x $vds {expr {40e-6 + 2e-6 * $x}}]
    near [sizing::lambda_fit $vds $ids 0.1 1.8] 0.05 1e-9
} -result 1
test fit-window {points below Vdsat + 0.2 V are left out of the fit} -body {
    set vds [grid 0 1.8 0.01]
    set ids [lmap x $vds {expr {$x < 0.3 - 1e-9 ? 1e-6 * $x : 40e-6 + 2e-6 * $x}}]
    near [sizing::lambda_fit $vds $ids 0.1 1.8] 0.05 1e-9
} -result 1
test fit-window-above-supply {points above the supply are left out of the fit} -body {
    set vds [grid 0 2.5 0.01]
    set ids [lmap x $vds {expr {$x > 1.8 + 1e-9 ? 1e-3 : 40e-6 + 2e-6 * $x}}]
    near [sizing::lambda_fit $vds $ids 0.1 1.8] 0.05 1e-9
} -result 1
test fit-saturation-missing {a sweep that ends before Vdsat + 0.2 V} -body {
    set vds [grid 0 0.5 0.01]
    failure {sizing::lambda_fit $vds [lmap x $vds {expr {40e-6 + 2e-6 * $x}}] 0.15 1.8}
} -match glob -result {1 {saturated part of the sweep missing*}}
test fit-span-short {a window of 0.49 V is refused} -body {
    set vds [grid 0 1.8 0.01]
    failure {sizing::lambda_fit $vds [lmap x $vds {expr {40e-6 + 2e-6 * $x}}] 1.11 1.8}
} -match glob -result {1 {saturated part of the sweep missing: 0.490 V*}}
test fit-span-enough {a window of 0.50 V is taken} -body {
    set vds [grid 0 1.8 0.01]
    near [sizing::lambda_fit $vds [lmap x $vds {expr {40e-6 + 2e-6 * $x}}] 1.10 1.8] 0.05 1e-9
} -result 1
test fit-unordered {a sweep out of order} -body {
    failure {sizing::lambda_fit {0.5 0.4 1.0 1.5} {1 2 3 4} 0.1 1.8}
} -result {1 {sweep is not in increasing order at 0.5, 0.4}}

# derivative over Id
test deriv-exponential {Id = 30 uA * exp(0.08 Vds) gives 0.08 per volt at 0.9 V} -body {
    set vds [grid 0 1.8 0.01]
    near [sizing::lambda_at $vds [lmap x $vds {expr {30e-6 * exp(0.08 * $x)}}] 0.9] 0.08 1e-6
} -result 1
test deriv-between-points {the same exponential between two sweep points} -body {
    set vds [grid 0 1.8 0.01]
    near [sizing::lambda_at $vds [lmap x $vds {expr {30e-6 * exp(0.08 * $x)}}] 0.905] 0.08 1e-6
} -result 1
test deriv-steep-exponential {exp(2 Vds) on a 5 mV step, the step of the operating-point sweep} -body {
    set vds [grid 0.4 0.5 0.005]
    near [sizing::lambda_at $vds [lmap x $vds {expr {1e-5 * exp(2 * $x)}}] 0.45] 2 1e-4
} -result 1
test deriv-outside {a point outside the sweep} -body {
    failure {sizing::lambda_at {0 0.1 0.2} {1 2 3} 0.3}
} -result {1 {0.3 lies outside the sweep 0 to 0.2}}
test deriv-two-points {two points are too few} -body {
    failure {sizing::lambda_at {0 0.1} {1 2} 0.05}
} -result {1 {a derivative needs three or more points with one value each}}

# Vgs for a current
test crossing-exponential {1 uA * exp(10 Vgs) reaches 50 uA at ln(50)/10} -body {
    set vgs [grid 0 1 0.002]
    near [sizing::crossing $vgs [lmap x $vgs {expr {1e-6 * exp(10 * $x)}}] 50e-6] [expr {log(50) / 10}] 1e-9
} -result 1
test crossing-never {a current that stays below the target} -body {
    failure {sizing::crossing {0 0.5 1} {1e-6 2e-6 3e-6} 50e-6}
} -result {1 {current never reaches 50e-6 in the sweep}}
test gm-over-id-exponential {gm/Id of 1 uA * exp(10 Vgs) is 10 per volt} -body {
    set vgs [grid 0 1 0.002]
    near [sizing::gm_over_id $vgs [lmap x $vgs {expr {1e-6 * exp(10 * $x)}}] 50e-6] 10 1e-5
} -result 1

# worst corner and finger counts
test worst-first {the larger error first} -body {
    sizing::worst_corner {tt 2.0 sf -1.5}
} -result tt
test worst-second {the larger error second} -body {
    sizing::worst_corner {sf -1.5 tt 2.0}
} -result tt
test worst-negative-first {a negative error larger in size, first} -body {
    sizing::worst_corner {ss_cold -2.5 fs 1.0}
} -result ss_cold
test worst-negative-second {a negative error larger in size, second} -body {
    sizing::worst_corner {fs 1.0 ss_cold -2.5}
} -result ss_cold
test worst-none {no corners} -body {
    failure {sizing::worst_corner {}}
} -result {1 {no corners to choose from}}
test count-rising {pair gm/Id listed by rising count} -body {
    sizing::smallest_count {4 11.7 8 14.9 12 16.6} 13 at_least
} -result 8
test count-falling {pair gm/Id listed by falling count} -body {
    sizing::smallest_count {12 16.6 8 14.9 4 11.7} 13 at_least
} -result 8
test count-at-target {a value exactly at the target is enough} -body {
    sizing::smallest_count {4 12.999 8 13.0} 13.0 at_least
} -result 8
test count-load-rising {load |Vgs| listed by rising count} -body {
    sizing::smallest_count {4 1.214 8 1.145 12 1.112} 1.18 at_most
} -result 8
test count-load-falling {load |Vgs| listed by falling count} -body {
    sizing::smallest_count {12 1.112 8 1.145 4 1.214} 1.18 at_most
} -result 8
test count-load-just-over {a |Vgs| 1 mV over the target is refused} -body {
    sizing::smallest_count {4 1.181 8 1.145} 1.18 at_most
} -result 8
test count-none {no count reaches the target} -body {
    failure {sizing::smallest_count {4 11.7 8 12.9} 13 at_least}
} -result {1 {no finger count up to 8 brings the value at_least 13}}
test tail-ratio {Itail / Iref must be a whole number} -body {
    failure {sizing::tail_ratio {itail 105e-6 iref 10e-6}}
} -match glob -result {1 {Itail / Iref = 10.5* is not a whole number}}

# ngspice output
test values-read {name = value lines among other output} -body {
    sizing::read_values "Circuit: x\nvgs = 1.0e-01\nid_n = 2.5e-05\nNo. of Data Rows : 2\nvgs = 2.0e-01\nid_n = 3.5e-05\n" {vgs id_n}
} -result {vgs {1.0e-01 2.0e-01} id_n {2.5e-05 3.5e-05}}
test values-garbled {a value that is not a number} -body {
    failure {sizing::read_values "vgs = 0.1\nid_n = 2.5e-0x5\n" {vgs id_n}}
} -result {1 {id_n is not a number: "2.5e-0x5"}}
test values-cut-off {a line cut off after the equals sign} -body {
    failure {sizing::read_values "vgs = 0.1\nid_n = \n" {vgs id_n}}
} -result {1 {id_n is not a number: ""}}
test values-empty {empty output} -body {
    failure {sizing::read_values "" {vgs id_n}}
} -result {1 {no value of vgs in the output}}
test values-empty-file {an empty output file} -body {
    sizing::spit [file join $work empty.out] ""
    failure {sizing::read_values [sizing::slurp [file join $work empty.out]] {gain_db}}
} -result {1 {no value of gain_db in the output}}
test values-short-sweep {a sweep with a point missing} -body {
    failure {sizing::series {vgs {0 0.1}} vgs 3}
} -result {1 {vgs has 2 points, expected 3}}
test values-twice {a scalar printed twice} -body {
    failure {sizing::scalar {gain_db {40.1 40.2}} gain_db}
} -result {1 {gain_db is printed 2 times, expected once}}

test values-nan {a value printed as nan} -body {
    failure {sizing::read_values "vgs = 0.1\nid_n = nan\n" {vgs id_n}}
} -result {1 {id_n is not a number: "nan"}}

# lambdas from made-up sweeps
set made_corner {name tt process tt vdd 1.8 temp 27 params {cload 1e-12}}
set made_op {gm2 7e-4 id2 45e-6 id4 45e-6 vds2 0.5 vsd4 1.1 gain_db 40.5}
proc made_output {{mid_offset 0} {op_offset 0}} {
    set lines {"vdsat_n = 0.1" "vdsat_p = 0.15" "gds_id_n = 0.05" "gds_id_p = 0.03"}
    foreach type {n p} lambda {0.05 0.03} {
        set start [expr {50e-6 * (1 + $mid_offset) / (1 + $lambda * 0.9)}]
        foreach x [grid 0 1.8 0.01] {
            lappend lines [format "vds_$type = %.12e" $x] [format "id_$type = %.12e" [expr {$start * (1 + $lambda * $x)}]]
        }
    }
    foreach sweep {on op} center {0.5 1.1} lambda {0.12 0.027} {
        foreach x [grid [expr {$center - 0.05}] [expr {$center + 0.05}] 0.005] {
            lappend lines [format "vds_$sweep = %.12e" $x] \
                [format "id_$sweep = %.12e" [expr {45e-6 * (1 + $op_offset) * exp($lambda * ($x - $center))}]]
        }
    }
    return [join $lines \n]
}

# The derivative over Id of a straight line is lambda / (1 + lambda Vds), not lambda, which the
# expected mid values allow for.
test lambdas-made-up {the three lambdas of made-up sweeps and the gain they predict} -body {
    set result [sizing::lambdas [made_output] $made_corner $targets $made_op]
    set expected [list n_fit 0.05 n_mid [expr {0.05 / 1.045}] n_op 0.12 p_fit 0.03 p_mid [expr {0.03 / 1.027}] p_op 0.027]
    set misses {}
    dict for {key value} $expected {
        if {![near [dict get $result lambda_$key] $value 1e-5]} {
            lappend misses $key [dict get $result lambda_$key]
        }
    }
    lappend misses [format %.2f [dict get $result predicted_op_db]] [format %.2f [dict get $result error_op_db]]
} -result {40.49 -0.01}
test lambdas-mid-over {a sweep carrying 1.1 % over Itail/2 at 0.9 V} -body {
    failure {sizing::lambdas [made_output 0.011] $made_corner $targets $made_op}
} -match glob -result {1 {n device carries * A at 0.9 V, not Itail/2}}
test lambdas-mid-under {a sweep carrying 1.1 % under Itail/2 at 0.9 V} -body {
    failure {sizing::lambdas [made_output -0.011] $made_corner $targets $made_op}
} -match glob -result {1 {n device carries * A at 0.9 V, not Itail/2}}
test lambdas-mid-within {a sweep carrying 0.9 % over Itail/2 at 0.9 V} -body {
    lindex [failure {sizing::lambdas [made_output 0.009] $made_corner $targets $made_op}] 0
} -result 0
test lambdas-op-over {an operating-point sweep carrying 1.1 % over the cell's own device} -body {
    failure {sizing::lambdas [made_output 0 0.011] $made_corner $targets $made_op}
} -match glob -result {1 {n device carries * A at the cell's operating point*}}
test lambdas-op-within {an operating-point sweep carrying 0.9 % over the cell's own device} -body {
    lindex [failure {sizing::lambdas [made_output 0 0.009] $made_corner $targets $made_op}] 0
} -result 0
test lambdas-point-missing {a sweep with one point left out} -body {
    failure {sizing::lambdas [regsub {vds_p = 9.0+e-01\nid_p = \S+\n} [made_output] {}] $made_corner $targets $made_op}
} -result {1 {vds_p has 180 points, expected 181}}
test lambdas-garbled {a current cut off in the middle of a sweep} -body {
    failure {sizing::lambdas [regsub -line {^(id_n = )\S+} [made_output] {\1-}] $made_corner $targets $made_op}
} -result {1 {id_n is not a number: "-"}}
test lambdas-empty {empty output} -body {
    failure {sizing::lambdas "" $made_corner $targets $made_op}
} -result {1 {no value of vdsat_n in the output}}
test report-largest {the report names the corner of the largest error of each method} -body {
    set base [dict merge $made_op [sizing::lambdas [made_output] $made_corner $targets $made_op]]
    set results [dict create \
        tt [dict merge $base {error_fit_db 1.0 error_mid_db 2.0 error_op_db 0.1}] \
        sf [dict merge $base {error_fit_db -3.0 error_mid_db 0.5 error_op_db 0.2}]]
    set corners [list $made_corner [dict replace $made_corner name sf process sf]]
    set table {pair_fingers 8 load_fingers 8 pair_gm_id {4 11.7 8 14.9} load_vsg {4 1.214 8 1.145}}
    regexp -all -inline -line {^largest.*$} [sizing::report $targets $corners $table $results]
} -result {{largest fit error: -3.00 dB at sf} {largest mid error: +2.00 dB at tt} {largest op error: +0.20 dB at sf}}
test gm-over-id-negative {a Vgs sweep with a negative current} -body {
    failure {sizing::gm_over_id {0 0.1 0.2 0.3} {-1e-9 1e-6 1e-5 1e-4} 5e-6}
} -result {1 {drain current -1e-9 in the Vgs sweep is not positive}}

# corner file
set corner_file [file join $work corners.toml]
proc corners {text} {
    global corner_file
    sizing::spit $corner_file $text
    sizing::read_corners $corner_file
}
set good "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.8\ntemp = 27\nparams = {cload = 1e-12}\n"
test corners-project {the seven corners of the limits file} -body {
    lmap corner [sizing::read_corners [file join $root signoff filpair.limits.toml]] {
        list [dict get $corner name] [dict get $corner process] [dict get $corner vdd] [dict get $corner temp]
    }
} -result {{tt tt 1.8 27} {ss_cold ss 1.8 -40} {ss_hot ss 1.8 125} {ff_cold ff 1.8 -40} {ff_hot ff 1.8 125} {sf sf 1.8 27} {fs fs 1.8 27}}
test corners-one {one corner and a table after it} -body {
    set corner [lindex [corners "$good\n\[\[spec\]\]\nname = \"gain\"\n"] 0]
    list [dict get $corner name] [dict get $corner params cload]
} -result {tt 1e-12}
test corners-garbled-elsewhere {a garbled line in a table that is not a corner names its line} -body {
    failure {corners "$good\n\[\[spec\]\]\nname = \"gain\"\nmin 30\n"}
} -match glob -result {1 {*corners.toml:10: cannot read "min 30"}}
test corners-garbled-value-elsewhere {a value that cannot be read outside a corner names its line} -body {
    failure {corners "kit = sky130\n$good"}
} -match glob -result {1 {*corners.toml:1: cannot read the value "sky130"}}
test corners-all-limits {every limits file of the project reads, with its seven corners} -body {
    lmap path [lsort [glob -directory [file join $root signoff] *.limits.toml]] {
        llength [sizing::read_corners $path]
    }
} -result {7 7 7}
test corners-empty {an empty file} -body {
    failure {corners ""}
} -match glob -result {1 {*no \[\[corner\]\] tables}}
test corners-missing-file {no file} -body {
    failure {sizing::read_corners [file join $work none.toml]}
} -match glob -result {1 {couldn't open*}}
test corners-process {a process the kit does not have} -body {
    failure {corners [string map {{process = "tt"} {process = "nokit"}} $good]}
} -match glob -result {1 {*process "nokit" is not one of tt ss ff sf fs}}
test corners-no-vdd {a corner without vdd} -body {
    failure {corners [string map {"vdd = 1.8\n" ""} $good]}
} -match glob -result {1 {*corner has no vdd}}
test corners-garbled {a line that is not key = value} -body {
    failure {corners [string map {"temp = 27" "temp 27"} $good]}
} -match glob -result {1 {*:5: cannot read "temp 27"}}
test corners-bad-number {a temperature that is not a number} -body {
    failure {corners [string map {"temp = 27" "temp = 2x7"} $good]}
} -match glob -result {1 {*cannot read the value "2x7"}}
test corners-twice {the same corner name twice} -body {
    failure {corners "$good$good"}
} -match glob -result {1 {*corner names repeat: tt tt}}

# runs
proc small_deck {body} {
    return "small deck\nv1 a 0 1\nr1 a 0 1k\n.control\n$body\n.endc\n.end\n"
}
test run-prints {a run's output comes back} -body {
    set output [sizing::run_decks [list [file join $work good] [small_deck "op\nlet va = v(a)\nprint va\nquit 0"]]]
    sizing::read_values [dict get $output [file join $work good]] {va}
} -result {va 1.000000e+00}
test run-exit-status {a run that quits with 1 fails the whole set} -body {
    failure {sizing::run_decks [list [file join $work good] [small_deck "op\nquit 0"] \
        [file join $work quits] [small_deck "op\nquit 1"]]}
} -match glob -result {1 {*quits: ngspice failed*}}
test run-no-kit {a run whose model library is missing} -body {
    failure {sizing::run_decks [list [file join $work nokit] ".lib /nokit/models.lib tt\nv1 a 0 1\n.end\n"]}
} -match glob -result {1 {*nokit: ngspice failed*}}
test sizing-no-kit {the sizing run without PDK_ROOT} -body {
    list [catch {exec env -u PDK_ROOT [info nameofexecutable] [file join $root sizing sizing.tcl] 2>@1} message] $message
} -match glob -result {1 {sizing: PDK_ROOT is not set*}}
test run-spiceinit {every run folder holds the .spiceinit} -body {
    sizing::slurp [file join $work good .spiceinit]
} -result "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# against simulation
test table-committed {the committed device table is the sizing code's output} -body {
    set corners [sizing::read_corners [file join $root signoff filpair.limits.toml]]
    set table [sizing::size_table $targets $fixed_devices [sizing::corner_named $corners tt] $pdk $work]
    expr {[dict get $table text] eq [sizing::slurp [file join $root sizing device_table.txt]]}
} -result 1

set corners [sizing::read_corners [file join $root signoff filpair.limits.toml]]
set tt [dict get [sizing::corner_runs $root [file join $root cells gain_cell.spice] \
    [sizing::table_devices [file join $root sizing device_table.txt]] $targets \
    [list [sizing::corner_named $corners tt]] $pdk $work] tt]
test lambda-op-n {M2's lambda at its operating point within 10 % of its gds/Id} -body {
    near [dict get $tt lambda_n_op] [expr {[dict get $tt gds2] / [dict get $tt id2]}] 0.1
} -result 1
test lambda-op-p {M4's lambda at its operating point within 10 % of its gds/Id} -body {
    near [dict get $tt lambda_p_op] [expr {[dict get $tt gds4] / [dict get $tt id4]}] 0.1
} -result 1
test lambda-mid-n {nfet lambda at 0.9 V within 10 % of gds/Id there} -body {
    near [dict get $tt lambda_n_mid] [dict get $tt gds_id_n_mid] 0.1
} -result 1
test lambda-mid-p {pfet lambda at 0.9 V within 10 % of gds/Id there} -body {
    near [dict get $tt lambda_p_mid] [dict get $tt gds_id_p_mid] 0.1
} -result 1
test gain-op {predicted gain at the operating point within 10 % of gm / (gds2 + gds4)} -body {
    set predicted [expr {10 ** ([dict get $tt predicted_op_db] / 20)}]
    near $predicted [expr {[dict get $tt gm2] / ([dict get $tt gds2] + [dict get $tt gds4])}] 0.1
} -result 1

cleanupTests
