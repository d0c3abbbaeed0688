set argv {}
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests cosim]
file delete -force $work
file mkdir $work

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

# altered copies of the bench, each in its own folder
proc cosim_case {name edits} {
    global root work
    set deck [slurp [file join $root benches cosim.sp]]
    foreach {from to} $edits {
        if {[string first $from $deck] < 0} {
            error "case $name: \"$from\" is not in the cosim bench"
        }
        set deck [string map [list $from $to] $deck]
    }
    set deck [string map [list \
        ../cells/gain_cell.spice [file join $root cells gain_cell.spice] \
        "include servo.inc" "include [file join $root benches servo.inc]" \
        "include code_register.inc" "include [file join $root benches code_register.inc]"] $deck]
    set folder [file join $work $name]
    file mkdir $folder
    spit [file join $folder .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nsetcs ROOT=$root\n"
    spit [file join $folder cosim.sp] $deck
    set failed [catch {exec sh -c "cd $folder && ngspice -b cosim.sp" 2>@1} output]
    spit [file join $folder cosim.log] $output
    return [list $failed $output]
}

proc forward {} {
    global forward_output
    if {![info exists forward_output]} {
        set forward_output [lindex [cosim_case forward {}] 1]
    }
    return $forward_output
}

proc reverse {} {
    global reverse_output
    if {![info exists reverse_output]} {
        set reverse_output [lindex [cosim_case reverse {"settle=5u reverse=0" "settle=5u reverse=1"}] 1]
    }
    return $reverse_output
}

# code, out_mv and in_mv of each window, in window order
proc windows {output} {
    set rows {}
    foreach {- code out in} [regexp -all -inline -line {^window \d code (\d) out_mv (\S+) in_mv (\S+)$} $output] {
        lappend rows [list $code $out $in]
    }
    return $rows
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no $name in the run"
    }
    return $value
}

proc outcome {result} {
    lassign $result failed output
    set message "no error"
    regexp -line {^error: .*$} $output message
    list $failed $message [regexp -line {^gain_error_db = } $output]
}

# hand check at tt
test cosim-hand-top {code 7 output amplitude is 0.1 mV times its ac gain within 1 percent, input 0.1 mV in every window} -body {
    set output [forward]
    set problems {}
    set rows [windows $output]
    if {[llength $rows] != 8} {
        lappend problems "expected 8 windows, got [llength $rows]"
    }
    set expected [expr {0.1 * 10 ** ([figure $output gain_ac_db_code7] / 20.0)}]
    set top [lsearch -inline -index 0 $rows 7]
    if {$top eq "" || abs([lindex $top 1] / $expected - 1) > 0.01} {
        lappend problems "code 7: out_mv [lindex $top 1], expected [format %.4f $expected]"
    }
    foreach row $rows {
        lassign $row code out in
        if {abs($in / 0.1 - 1) > 0.01} {
            lappend problems "code $code: in_mv $in"
        }
    }
    set problems
} -result {}

# order of the codes
test cosim-reverse {reverse=1 loads 7 down to 0 and gives the forward amplitudes within 0.1 dB, forward loads 0 to 7 with rising amplitude} -body {
    set ahead [windows [forward]]
    set behind [lreverse [windows [reverse]]]
    set problems {}
    if {[lsearch -all -inline -index 0 -subindices $ahead *] ne {0 1 2 3 4 5 6 7}} {
        lappend problems "forward codes: [lsearch -all -inline -index 0 -subindices $ahead *]"
    }
    if {[lsearch -all -inline -index 0 -subindices $behind *] ne {0 1 2 3 4 5 6 7}} {
        lappend problems "reverse codes, last window first: [lsearch -all -inline -index 0 -subindices $behind *]"
    }
    set previous 0
    foreach row $ahead {
        lassign $row code out
        if {$out <= $previous} {
            lappend problems "code $code: out_mv $out does not rise from $previous"
        }
        set previous $out
    }
    foreach one $ahead other $behind {
        if {$one eq "" || $other eq ""} {
            lappend problems "window counts differ"
            break
        }
        set apart [expr {20 * log10([lindex $other 1] / [lindex $one 1])}]
        if {abs($apart) > 0.1} {
            lappend problems "code [lindex $one 0]: reverse is [format %.3f $apart] dB off forward"
        }
    }
    set problems
} -result {}

test cosim-order-forward {codes loaded 0 to 7 reach the cell in that order} -body {
    figure [forward] codes_out_of_order
} -result 0
test cosim-order-reverse {codes loaded 7 down to 0 reach the cell in that order} -body {
    figure [reverse] codes_out_of_order
} -result 0
test cosim-outputs-swapped {register outputs 0 and 1 swapped at the cell put codes 1, 2, 5 and 6 out of order} -body {
    set from "xregister clk rst_n load data0 data1 data2 loaded0 loaded1 loaded2 code_register"
    set to "xregister clk rst_n load data0 data1 data2 loaded1 loaded0 loaded2 code_register"
    set result [cosim_case outputs_swapped [list $from $to]]
    list {*}[outcome $result] [figure [lindex $result 1] codes_out_of_order]
} -result {0 {no error} 1 4}

# output floor of 100 uV
# Code 0 has a gain of about 4.78 at tt, so these amplitudes put its output about 1 percent
# either side of the floor.
test cosim-floor-under {input 20.7 uV puts code 0 about 99 uV out, under the floor} -body {
    outcome [cosim_case floor_under {amplitude=100u amplitude=20.7u}]
} -result {1 {error: window 0: no output swing to measure at code 0} 0}
test cosim-floor-over {input 21.2 uV puts code 0 between 100 and 110 uV out, over the floor} -body {
    set result [cosim_case floor_over {amplitude=100u amplitude=21.2u}]
    set out [lindex [windows [lindex $result 1]] 0 1]
    list {*}[outcome $result] [expr {$out ne "" && $out > 0.100 && $out < 0.110}]
} -result {0 {no error} 1 1}

# register and measure failures
test cosim-code-twice {data2 held low, so codes 0 to 3 are loaded twice} -body {
    outcome [cosim_case data2_low {"vdata2 data2 0 pulse({reverse*vdd} {(1-reverse)*vdd} {4*window} 1n 1n {4*window-1n} {8*window})" "vdata2 data2 0 0"}]
} -result {1 {error: the register did not load each code once} 0}
test cosim-short-run {eight windows taken as 190 us, so the last window's sample is past the run} -body {
    outcome [cosim_case short_run {"let stop = 8 * window" "let stop = 7.6 * window"}]
} -result {1 {error: window 7: a code bit, a data bit or an amplitude could not be measured} 0}
test cosim-no-data-bit {a data bit that cannot be read ends the run} -body {
    outcome [cosim_case no_data_bit {"find v(data1) at" "find v(nowhere) at"}]
} -result {1 {error: window 0: a code bit, a data bit or an amplitude could not be measured} 0}
test cosim-run-ends-early {transient stopped at 199.5 us, inside the last window} -body {
    outcome [cosim_case ends_early {"tran 100n $stop 0 100n" "tran 100n 199.5u 0 100n"}]
} -result {1 {error: the transient ended at 0.0001995 s, inside the last window} 0}
test cosim-no-ac-gain {an ac gain that cannot be read ends the run} -body {
    outcome [cosim_case no_ac_gain {"let ac_gain = vdb(out)" "let ac_gain = vdb(nowhere)"}]
} -result {1 {error: code 0: no ac gain to compare} 0}

# largest difference, with made-up differences that are all unequal
foreach {name made_up where} {
    rising "(\$code + 6) / 2" "the last code"
    falling "(13 - \$code) / 2" "the first code"
} {
    test cosim-largest-$name "difference $made_up, largest at $where: gain_error_db is 6.5" -body {
        set output [lindex [cosim_case largest_$name [list "let error = abs((\$tran_gain) - ac_gain)" "let error = $made_up"]] 1]
        expr {abs([figure $output gain_error_db] - 6.5) < 1e-6}
    } -result 1
}

# the figure itself
test cosim-error-figure {gain_error_db is under 0.05 dB and is the largest difference of the printed gains} -body {
    set output [forward]
    set largest 0
    for {set code 0} {$code < 8} {incr code} {
        set apart [expr {abs([figure $output gain_tran_db_code$code] - [figure $output gain_ac_db_code$code])}]
        set largest [expr {max($largest, $apart)}]
    }
    set printed [figure $output gain_error_db]
    list [expr {$printed < 0.05}] [expr {abs($printed - $largest) < 1e-4}]
} -result {1 1}

cleanupTests
