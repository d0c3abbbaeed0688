set argv {}
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
foreach name {files corners ngspice fits table lambdas report cascode} {
    source [file join $root sizing $name.tcl]
}
source [file join $root sizing cascode_targets.tcl]
set work [file join $root build tests cascode_sizing]
file delete -force $work
file mkdir $work

proc failure {script} {
    list [catch {uplevel 1 $script} message] $message
}

# MC2 120 uS with gmbs and 1 MOhm over MP2 || M2 = 100 kOhm gives Rup 12 MOhm; MN2C 180 uS,
# 500 kOhm over 500 kOhm gives Rdown 45 MOhm; 700 uS into 12 || 45 = 9.4737 MOhm is 6631.6, 76.43 dB
proc hand_op {} {
    return [dict create \
        gm_m2 700e-6 gmbs_m2 0 gds_m2 5e-6 id_m2 45e-6 \
        gm_mp2 400e-6 gmbs_mp2 0 gds_mp2 5e-6 id_mp2 60e-6 \
        gm_mc2 100e-6 gmbs_mc2 20e-6 gds_mc2 1e-6 id_mc2 15e-6 \
        gm_mn2 150e-6 gmbs_mn2 0 gds_mn2 2e-6 id_mn2 15e-6 \
        gm_mn2c 150e-6 gmbs_mn2c 30e-6 gds_mn2c 2e-6 id_mn2c 15e-6]
}

test cascode-gain-hand {the hand calculation: Rup 12, Rdown 45 MOhm, 76.43 dB} -body {
    set result [sizing::cascode_gain [hand_op]]
    list [format %.3f [expr {[dict get $result r_up] / 1e6}]] [format %.3f [expr {[dict get $result r_down] / 1e6}]] \
        [format %.2f [dict get $result predicted_db]]
} -result {12.000 45.000 76.43}
test cascode-gain-lambda {lambda of MC2 is gds over Id, 1/15 per volt} -body {
    format %.5f [dict get [sizing::cascode_gain [hand_op]] lambda_mc2]
} -result 0.06667
test cascode-gain-double-gds {MC2's gds doubled halves Rup to 6 MOhm: 700 uS into 6 || 45 MOhm, 71.38 dB} -body {
    set op [dict replace [hand_op] gds_mc2 2e-6]
    format %.2f [dict get [sizing::cascode_gain $op] predicted_db]
} -result 71.38
test cascode-gain-missing {a device with no gmbs} -body {
    failure {sizing::cascode_gain [dict remove [hand_op] gmbs_mn2c]}
} -result {1 {no gmbs of mn2c}}
test cascode-gain-zero-gds {a device with no output conductance} -body {
    failure {sizing::cascode_gain [dict replace [hand_op] gds_mp2 0]}
} -result {1 {gds and Id of mp2 must be positive}}
test cascode-gain-negative-id {a device with a negative current} -body {
    failure {sizing::cascode_gain [dict replace [hand_op] id_m2 -1e-6]}
} -result {1 {gds and Id of m2 must be positive}}
test parallel-two {1 and 3 in parallel} -body {
    sizing::parallel 1.0 3.0
} -result 0.75
test parallel-zero {a zero resistance is refused} -body {
    failure {sizing::parallel 1.0 0}
} -result {1 {a resistance in parallel must be positive, got 0}}

# source fingers and bias length
test nearest-below {branch currents rising: 12.6 is nearer 15 than 22.2} -body {
    sizing::nearest_source {5 3.0 6 12.6 7 22.2} 15
} -result 6
test nearest-above {branch currents rising: 16.0 is nearer 15 than 12.6} -body {
    sizing::nearest_source {5 3.0 6 12.6 7 16.0} 15
} -result 7
test nearest-unordered {counts out of order are taken in count order} -body {
    sizing::nearest_source {7 22.2 5 3.0 6 12.6} 15
} -result 6
test nearest-tie {a tie goes to the fewer fingers} -body {
    sizing::nearest_source {6 13 7 17} 15
} -result 6
test nearest-empty {no candidates} -body {
    failure {sizing::nearest_source {} 15}
} -result {1 {no source candidates}}
test widest-first {the greater least margin first} -body {
    sizing::widest_headroom {3 {0.114 ff_cold} 3.5 {0.101 ff_hot}}
} -result 3
test widest-last {the greater least margin last} -body {
    sizing::widest_headroom {3 {0.101 ff_cold} 3.5 {0.114 ff_hot}}
} -result 3.5
test widest-negative {every candidate short of headroom: the least short} -body {
    sizing::widest_headroom {2 {-0.05 ss_hot} 4 {-0.01 ff_cold}}
} -result 4
test widest-tie {a tie goes to the first} -body {
    sizing::widest_headroom {3 {0.1 tt} 3.5 {0.1 sf}}
} -result 3
test widest-empty {no candidates} -body {
    failure {sizing::widest_headroom {}}
} -result {1 {no bias length candidates}}

# table
test gain-rows {pair, reference and tail rows from the gain cell's table} -body {
    lmap row [sizing::gain_cell_rows [file join $root sizing device_table.txt]] {lindex $row 0}
} -result {M1 M2 MB MT}
test gain-rows-missing {a gain cell table with no tail} -body {
    set path [file join $work no_tail.txt]
    sizing::spit $path "M1 pair nfet_01v8 4 1 8\nM2 pair nfet_01v8 4 1 8\nMB reference nfet_01v8 4 1 2\n"
    failure {sizing::gain_cell_rows $path}
} -match glob -result {1 {*no_tail.txt: device MT is missing}}
test cascode-rows {sources and bias diode take the counts given} -body {
    set rows [sizing::cascode_rows $cascode_targets {{M1 pair nfet_01v8 4 1 8}} $cascode_fixed_devices \
        $cascode_bias_diode $cascode_law_devices 6 3.5]
    list [lindex $rows 1] [lindex $rows 2] [lsearch -inline -index 0 $rows MNB]
} -result {{MP1 source pfet_01v8 4 1 6} {MP2 source pfet_01v8 4 1 6} {MNB bias nfet_01v8 1 3.5 1}}
test device-of-missing {a device that is not in the rows} -body {
    failure {sizing::device_of {{M1 pair nfet_01v8 4 1 8}} MP1}
} -result {1 {device MP1 is not in the table}}

cleanupTests
