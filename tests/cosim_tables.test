set argv {}
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests cosim_tables]
set corners {tt ss_cold ss_hot ff_cold ff_hot sf fs}
file delete -force $work

proc spit {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

proc slurp {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

proc rewrite {path pattern to} {
    spit $path [regsub -line $pattern [slurp $path] $to]
}

# Corner c (tt is 1) has an ac gain of 20 c - 7 + k dB at code k, so 20 c dB at the top code,
# and its transient gain is higher by 0.001 c (k + 1) / 8 dB. The window holding code k
# gives 100 c + k + 0.25 mV out for 0.1 mV in at code 7 and 0.3 mV in elsewhere, so every
# cell names its own corner and code, and the last column is 10 to the power c - 1.
proc differences {c} {
    lmap k {0 1 2 3 4 5 6 7} {expr {0.001 * $c * ($k + 1) / 8}}
}

proc log_text {c args} {
    set options [dict merge [list differences [differences $c] error {} codes {0 1 2 3 4 5 6 7} order 0] $args]
    set error [dict get $options error]
    if {$error eq ""} {
        set error [tcl::mathfunc::max {*}[dict get $options differences]]
    }
    set text "Note: Compatibility modes selected: hs a\n\nNo. of Data Rows : 1\n"
    set window 0
    foreach code [dict get $options codes] {
        set input [expr {$code == 7 ? 0.1 : 0.3}]
        append text "window $window code $code out_mv [expr {100 * $c + $code + 0.25}] in_mv $input\n"
        incr window
    }
    set code 0
    foreach difference [dict get $options differences] {
        set ac [expr {20 * $c - 7 + $code}]
        append text "gain_tran_db_code$code = [expr {$ac + $difference}]\n"
        append text "gain_ac_db_code$code = $ac\n"
        incr code
    }
    append text "codes_out_of_order = [dict get $options order]\n"
    append text "gain_error_db = $error\n"
    return $text
}

proc log_path {folder corner} {
    return [file join $folder spec cosim $corner run.log]
}

proc csv_path {folder} {
    return [file join $folder spec values.csv]
}

proc fake_run {name} {
    global work corners
    set folder [file join $work $name]
    file delete -force $folder
    set csv "row,where,value,unit,netlist\n"
    append csv "gain_top,tt,40.45,dB,layout\n"
    set c 0
    foreach corner $corners {
        incr c
        append csv "cosim_match,$corner,[tcl::mathfunc::max {*}[differences $c]],dB,layout\n"
        spit [log_path $folder $corner] [log_text $c]
    }
    foreach corner $corners {
        append csv "cosim_order,$corner,0,codes,layout\n"
    }
    spit [csv_path $folder] $csv
    return $folder
}

# one corner's log written afresh, and its values.csv record set to match
proc relog {folder corner args} {
    global corners
    set c [expr {[lsearch -exact $corners $corner] + 1}]
    spit [log_path $folder $corner] [log_text $c {*}$args]
    if {[dict exists $args error]} {
        set_record $folder $corner [dict get $args error]
    }
    if {[dict exists $args order]} {
        rewrite [csv_path $folder] "^cosim_order,$corner,\[^,\]*," "cosim_order,$corner,[dict get $args order],"
    }
}

proc set_record {folder corner value} {
    rewrite [csv_path $folder] "^cosim_match,$corner,\[^,\]*," "cosim_match,$corner,$value,"
}

proc run {folder} {
    set out [file join $folder out.rst]
    file delete -force $out
    set failed [catch {exec tclsh [file join $::root doc cosim_tables.tcl] $folder $out 2>@1} message]
    if {$failed} {
        regsub {\nchild process exited abnormally$} $message "" message
        return [list 1 $message [file exists $out]]
    }
    return [list 0 [slurp $out]]
}

# the fields of the table line for one corner
proc table_line {text corner} {
    if {![regexp -line "^$corner\\s.*\$" $text line]} {
        return "no $corner line"
    }
    return [list {*}$line]
}

proc corner_lines {text} {
    global corners
    set lines {}
    foreach line [split $text \n] {
        if {[lsearch -exact $corners [lindex $line 0]] >= 0} {
            lappend lines [list {*}$line]
        }
    }
    return $lines
}

proc accepted {folder corner} {
    lassign [run $folder] failed text
    if {$failed} {
        return "refused: $text"
    }
    return [table_line $text $corner]
}

proc refused {folder pattern} {
    lassign [run $folder] failed message written
    if {!$failed} {
        return accepted
    }
    if {$written} {
        return "wrote output"
    }
    if {![string match "cosim_tables: $pattern" $message]} {
        return "wrong message: [lindex [split $message \n] 0]"
    }
    return refused
}

# good run
test good-every-corner {every corner's line in order, each cell from its own corner and code} -body {
    lassign [run [fake_run good]] failed text
    list $failed [join [corner_lines $text] \n]
} -result [list 0 [join {
    {tt 0.0010 20.001 20.000 107.250 1.000 0}
    {ss_cold 0.0020 40.002 40.000 207.250 10.000 0}
    {ss_hot 0.0030 60.003 60.000 307.250 100.000 0}
    {ff_cold 0.0040 80.004 80.000 407.250 1000.000 0}
    {ff_hot 0.0050 100.005 100.000 507.250 10000.000 0}
    {sf 0.0060 120.006 120.000 607.250 100000.000 0}
    {fs 0.0070 140.007 140.000 707.250 1000000.000 0}
} \n]]
test good-written {the output file is written with its header} -body {
    set folder [fake_run written]
    lassign [run $folder] failed text
    list $failed [file exists [file join $folder out.rst]] \
        [string match "*corner *largest difference (dB)*ac gain times input (mV) codes out of order\n*" $text]
} -result {0 1 1}

# 0.1 mV in times 40 dB is 0.1 x 100 = 10 mV
test good-hand-product {the last column against a hand calculation} -body {
    lindex [accepted [fake_run hand] ss_cold] 5
} -result 10.000

# largest difference in either order
test largest-first {the largest difference at code 0} -body {
    set folder [fake_run first]
    relog $folder tt differences {0.05 0.01 0.02 0.03 0.04 0.035 0.025 0.015} error 0.05
    lrange [accepted $folder tt] 0 1
} -result {tt 0.0500}
test largest-last {the largest difference at code 7} -body {
    set folder [fake_run last]
    relog $folder tt differences {0.015 0.025 0.035 0.04 0.03 0.02 0.01 0.05} error 0.05
    lrange [accepted $folder tt] 0 2
} -result {tt 0.0500 20.050}
test largest-first-second {code 0 largest, the second largest printed} -body {
    set folder [fake_run first_second]
    relog $folder tt differences {0.05 0.01 0.02 0.03 0.04 0.035 0.025 0.015} error 0.04
    refused $folder {*tt/run.log: the gains differ by at most 0.05000 dB, not the 0.04 dB printed}
} -result refused
test largest-last-second {code 7 largest, the second largest printed} -body {
    set folder [fake_run last_second]
    relog $folder tt differences {0.015 0.025 0.035 0.04 0.03 0.02 0.01 0.05} error 0.04
    refused $folder {*tt/run.log: the gains differ by at most 0.05000 dB, not the 0.04 dB printed}
} -result refused

# printed largest difference against the gains, tt recomputes to 0.001 dB
test printed-over-inside {printed 1.9e-4 dB over the recomputed largest} -body {
    set folder [fake_run over_inside]
    relog $folder tt error 0.00119
    lrange [accepted $folder tt] 0 1
} -result {tt 0.0012}
test printed-over-past {printed 2.1e-4 dB over the recomputed largest} -body {
    set folder [fake_run over_past]
    relog $folder tt error 0.00121
    refused $folder {*tt/run.log: the gains differ by at most 0.00100 dB, not the 0.00121 dB printed}
} -result refused
test printed-under-inside {printed 1.9e-4 dB under the recomputed largest} -body {
    set folder [fake_run under_inside]
    relog $folder tt error 0.00081
    lrange [accepted $folder tt] 0 1
} -result {tt 0.0008}
test printed-under-past {printed 2.1e-4 dB under the recomputed largest} -body {
    set folder [fake_run under_past]
    relog $folder tt error 0.00079
    refused $folder {*tt/run.log: the gains differ by at most 0.00100 dB, not the 0.00079 dB printed}
} -result refused

# values.csv against the log's gain_error_db of 0.001 dB
test record-over-inside {values.csv 5e-6 over the log} -body {
    set folder [fake_run record_over_inside]
    set_record $folder tt [expr {0.001 * (1 + 5e-6)}]
    lrange [accepted $folder tt] 0 1
} -result {tt 0.0010}
test record-over-past {values.csv 2e-5 over the log} -body {
    set folder [fake_run record_over_past]
    set_record $folder tt [expr {0.001 * (1 + 2e-5)}]
    refused $folder {*tt/run.log: gain_error_db is 0.001, values.csv gives 0.00100002*}
} -result refused
test record-under-inside {values.csv 5e-6 under the log} -body {
    set folder [fake_run record_under_inside]
    set_record $folder tt [expr {0.001 * (1 - 5e-6)}]
    lrange [accepted $folder tt] 0 1
} -result {tt 0.0010}
test record-under-past {values.csv 2e-5 under the log} -body {
    set folder [fake_run record_under_past]
    set_record $folder tt [expr {0.001 * (1 - 2e-5)}]
    refused $folder {*tt/run.log: gain_error_db is 0.001, values.csv gives 0.00099998*}
} -result refused

# values.csv refusals
test missing-values {no values.csv} -body {
    set folder [fake_run novalues]
    file delete [csv_path $folder]
    refused $folder {cannot read */novalues/spec/values.csv}
} -result refused
test missing-record {no cosim_match record at sf} -body {
    set folder [fake_run norecord]
    rewrite [csv_path $folder] {^cosim_match,sf,.*\n} ""
    refused $folder {*values.csv: no cosim_match at sf}
} -result refused
test schematic-record {the ff_hot record on the schematic netlist} -body {
    set folder [fake_run schematic]
    rewrite [csv_path $folder] {^(cosim_match,ff_hot,.*),layout$} {\1,schematic}
    refused $folder {*cosim_match at ff_hot was simulated on the schematic netlist, not the layout}
} -result refused
test record-word {a record whose value is a word} -body {
    set folder [fake_run record_word]
    set_record $folder ss_hot small
    refused $folder {*values.csv:5: value of cosim_match at ss_hot is not a number: "small"}
} -result refused
test record-nan {a record whose value is nan} -body {
    set folder [fake_run record_nan]
    set_record $folder ss_hot nan
    refused $folder {*values.csv*cosim_match at ss_hot*}
} -result refused

# log refusals
test missing-log {no log at ss_hot} -body {
    set folder [fake_run nolog]
    file delete [log_path $folder ss_hot]
    refused $folder {cannot read */nolog/spec/cosim/ss_hot/run.log}
} -result refused
test gain-missing {a log without one ac gain} -body {
    set folder [fake_run nogain]
    rewrite [log_path $folder ss_cold] {^gain_ac_db_code3 = .*\n} ""
    refused $folder {*ss_cold/run.log: expected one gain_ac_db_code3}
} -result refused
test gain-twice {a transient gain given twice} -body {
    set folder [fake_run twice]
    set path [log_path $folder ss_cold]
    spit $path "[slurp $path]gain_tran_db_code2 = 35.0005\n"
    refused $folder {*ss_cold/run.log: expected one gain_tran_db_code2}
} -result refused
test gain-word {a transient gain that is a word} -body {
    set folder [fake_run gain_word]
    rewrite [log_path $folder ff_cold] {^(gain_tran_db_code5 = ).*$} {\1high}
    refused $folder {*ff_cold/run.log: expected one gain_tran_db_code5}
} -result refused
test gain-nan {a transient gain that is nan} -body {
    set folder [fake_run gain_nan]
    rewrite [log_path $folder ff_cold] {^(gain_tran_db_code5 = ).*$} {\1nan}
    refused $folder {*ff_cold/run.log: expected one gain_tran_db_code5}
} -result refused
test window-missing {a log without window 3} -body {
    set folder [fake_run nowindow]
    rewrite [log_path $folder sf] {^window 3 .*\n} ""
    refused $folder {*sf/run.log: expected windows 0 to 7, got 7}
} -result refused
test window-same-code {windows 6 and 7 both at code 7} -body {
    set folder [fake_run samecode]
    rewrite [log_path $folder sf] {^window 6 code 6 } {window 6 code 7 }
    refused $folder {*sf/run.log: the windows do not hold each code once}
} -result refused
test window-word {a window whose output is a word} -body {
    set folder [fake_run window_word]
    rewrite [log_path $folder fs] {^(window 4 code 4 out_mv )\S+} {\1high}
    refused $folder {*fs/run.log: garbled window line*high*}
} -result refused
test window-nan {a window whose output is nan} -body {
    set folder [fake_run window_nan]
    rewrite [log_path $folder fs] {^(window 4 code 4 out_mv )\S+} {\1nan}
    refused $folder {*fs/run.log: garbled window line*nan*}
} -result refused
test window-code-fraction {a window whose code is 7.0} -body {
    set folder [fake_run window_fraction]
    rewrite [log_path $folder fs] {^window 7 code 7 } {window 7 code 7.0 }
    refused $folder {*fs/run.log: *}
} -result refused
test error-missing {a log without gain_error_db} -body {
    set folder [fake_run noerror]
    rewrite [log_path $folder ff_hot] {^gain_error_db = .*\n} ""
    refused $folder {no gain_error_db in */ff_hot/run.log}
} -result refused
test error-twice {a log with a second, different gain_error_db} -body {
    set folder [fake_run error_twice]
    set path [log_path $folder ff_hot]
    spit $path "[slurp $path]gain_error_db = 0.5\n"
    refused $folder {*gain_error_db is given 2 times in *ff_hot/run.log}
} -result refused

# codes out of order
test order-shown {three windows out of order at ss_hot, in the log and in values.csv} -body {
    set folder [fake_run order_shown]
    relog $folder ss_hot order 3
    lindex [accepted $folder ss_hot] end
} -result 3
test order-missing {a log without codes_out_of_order} -body {
    set folder [fake_run order_missing]
    rewrite [log_path $folder ff_cold] {^codes_out_of_order = .*\n} ""
    refused $folder {no codes_out_of_order in */ff_cold/run.log}
} -result refused
test order-fraction {a count of 1.5 windows} -body {
    set folder [fake_run order_fraction]
    relog $folder sf order 1.5
    refused $folder {*sf/run.log: codes_out_of_order is 1.5, not a count of windows}
} -result refused
test order-record-differs {values.csv gives 0 where the log gives 2} -body {
    set folder [fake_run order_record]
    spit [log_path $folder fs] [log_text 7 order 2]
    refused $folder {*fs/run.log: codes_out_of_order is 2, values.csv gives 0}
} -result refused
test order-record-missing {no cosim_order record at tt} -body {
    set folder [fake_run order_norecord]
    rewrite [csv_path $folder] {^cosim_order,tt,.*\n} ""
    refused $folder {*values.csv: no cosim_order at tt}
} -result refused

# top code found by its code, not its place
test reversed-windows {codes 7 down to 0, the top code in window 0} -body {
    set folder [fake_run reversed]
    relog $folder tt codes {7 6 5 4 3 2 1 0}
    list [regexp -line {^window 0 code 7 } [slurp [log_path $folder tt]]] [accepted $folder tt]
} -result {1 {tt 0.0010 20.001 20.000 107.250 1.000 0}}

cleanupTests
