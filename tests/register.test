set argv {}
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests register]
file delete -force $work
file mkdir $work
cd $root

source [file join $root checks register_check.tcl]

set vectors [file join $root tests cases code_register.vec]
set check [file join $root checks register_check.tcl]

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

proc case_file {name text} {
    global work
    set path [file join $work $name]
    spit $path $text
    return $path
}

# the vector file with one line replaced
proc edited_vectors {name number line} {
    global vectors
    set lines [split [slurp $vectors] \n]
    lset lines [expr {$number - 1}] $line
    return [case_file $name.vec [join $lines \n]]
}

# the whole check: exit status and output
proc run_check {name args} {
    global check work
    set status [catch {exec tclsh $check -work [file join $work $name] {*}$args 2>@1} output]
    return [list $status $output]
}

proc run_icarus_alone {name path {rtl ""}} {
    global root work
    if {$rtl eq ""} {
        set rtl [file join $root rtl code_register.v]
    }
    set binary [file join $work $name.vvp]
    exec iverilog -g2012 -o $binary $rtl [file join $root rtl code_register_tb.v]
    set status [catch {exec vvp -n $binary +vectors=$path 2>@1} output]
    return [list $status [lindex [regexp -all -inline -line {^\d+ passed, \d+ failed$} $output] end] \
        [lindex [regexp -all -inline -line {^FATAL: .*: (.*)$} $output] end]]
}

# vector file reader
test vectors-committed {the committed file reads as 77 cycles, the first a reset} -body {
    set cycles [read_vectors $vectors]
    list [llength $cycles] [lindex $cycles 0 1]
} -result {77 1}
test vectors-comment-after {a comment after the fields is ignored} -body {
    read_vectors [case_file comment.vec "1 0 000 000 # reset\n0 1 101 101\n"]
} -result {{1 1 0 000 000} {2 0 1 101 101}}
test vectors-three-fields {a line of three fields is refused with its number} -body {
    read_vectors [case_file three.vec "1 0 000 000\n0 1 101\n"]
} -returnCodes error -match glob -result {*three.vec:2: a cycle has four fields*}
test vectors-five-fields {a line of five fields is refused} -body {
    read_vectors [case_file five.vec "1 0 000 000 1\n"]
} -returnCodes error -match glob -result {*five.vec:1: a cycle has four fields*}
test vectors-reset-two {a reset of 2 is refused} -body {
    read_vectors [case_file reset2.vec "2 0 000 000\n"]
} -returnCodes error -match glob -result {*reset2.vec:1: reset is not 0 or 1: 2}
test vectors-load-letter {a load of x is refused} -body {
    read_vectors [case_file loadx.vec "1 0 000 000\n0 x 000 000\n"]
} -returnCodes error -match glob -result {*loadx.vec:2: load is not 0 or 1: x}
test vectors-data-short {two data bits are refused} -body {
    read_vectors [case_file short.vec "1 0 00 000\n"]
} -returnCodes error -match glob -result {*short.vec:1: data is not three bits: 00}
test vectors-expected-long {four expected bits are refused} -body {
    read_vectors [case_file long.vec "1 0 000 0000\n"]
} -returnCodes error -match glob -result {*long.vec:1: expected is not three bits: 0000}
test vectors-data-letter {data with a letter in it is refused} -body {
    read_vectors [case_file letter.vec "1 0 1x1 000\n"]
} -returnCodes error -match glob -result {*letter.vec:1: data is not three bits: 1x1}
test vectors-no-reset-first {a file that does not start with a reset is refused} -body {
    read_vectors [case_file noreset.vec "# start\n0 1 101 101\n"]
} -returnCodes error -match glob -result {*noreset.vec:2: the first cycle must reset*}
test vectors-only-comments {a file of comments only has no cycles} -body {
    read_vectors [case_file empty.vec "# nothing\n\n"]
} -returnCodes error -match glob -result {*empty.vec: no cycles}
test vectors-missing {a missing file cannot be read} -body {
    read_vectors [file join $work absent.vec]
} -returnCodes error -match glob -result {*absent.vec: cannot be read}

# what the committed file must exercise
proc code_changes {cycles} {
    set pairs [dict create]
    set previous ""
    foreach cycle $cycles {
        lassign $cycle number reset load data expected
        if {!$reset && $load && $previous ne "" && $previous ne $expected} {
            dict set pairs $previous,$expected 1
        }
        set previous $expected
    }
    return [dict size $pairs]
}
test vectors-every-change {every code is loaded from every other code} -body {
    code_changes [read_vectors $vectors]
} -result 56
test vectors-hold {a cycle with the load low and other data keeps the code} -body {
    set holds 0
    set previous ""
    foreach cycle [read_vectors $vectors] {
        lassign $cycle number reset load data expected
        if {!$reset && !$load && $data ne $previous && $expected eq $previous} {
            incr holds
        }
        set previous $expected
    }
    expr {$holds >= 3}
} -result 1
test vectors-reset-in-loads {a reset is asserted with the load high between two loads, over a nonzero code} -body {
    set cycles [read_vectors $vectors]
    set found 0
    for {set i 1} {$i < [llength $cycles] - 1} {incr i} {
        lassign [lindex $cycles $i] number reset load data expected
        if {$reset && $load && $data ne "000" && $expected eq "000"
            && [lindex $cycles $i-1 2] && [lindex $cycles $i-1 4] ne "000" && [lindex $cycles $i+1 2]} {
            incr found
        }
    }
    expr {$found >= 2}
} -result 1
test vectors-generated {the committed file is what its generator writes} -body {
    set fresh [file join $work fresh.vec]
    exec tclsh [file join $root tests cases code_register_vectors.tcl] $fresh
    expr {[slurp $fresh] eq [slurp $vectors]}
} -result 1

# logic levels of the ngspice code pins
test bit-low-edge {0.17 V is a 0} -body {bit_of 0.17} -result 0
test bit-low-over {0.19 V is undefined} -body {bit_of 0.19} -result x
test bit-high-under {1.61 V is undefined} -body {bit_of 1.61} -result x
test bit-high-edge {1.63 V is a 1} -body {bit_of 1.63} -result 1

# ngspice table reader
proc table {rows} {
    set text ""
    foreach row $rows {
        append text "[join $row { }]\n"
    }
    return [case_file table.txt $text]
}
test table-two-cycles {codes are read at 1/4 and 3/4 of each period} -body {
    ngspice_codes [table {
        {0 0 0 0} {25e-9 0 0 0} {50e-9 0 0 0} {75e-9 1.8 0 1.8} {100e-9 1.8 0 1.8}
        {125e-9 1.8 0 1.8} {150e-9 0 0 0} {175e-9 0 1.8 0}}] 2
} -result {{000 101} {101 010}}
test table-short {a table that ends early is refused} -body {
    ngspice_codes [table {{0 0 0 0} {25e-9 0 0 0} {50e-9 0 0 0}}] 1
} -returnCodes error -match glob -result {*no sample at 7.5e-08 s (row 3)}
test table-off-grid {a row at the wrong time is refused} -body {
    ngspice_codes [table {{0 0 0 0} {26e-9 0 0 0} {50e-9 0 0 0} {75e-9 0 0 0}}] 1
} -returnCodes error -match glob -result {*no sample at 2.5e-08 s (row 1)}
test table-garbled {a row with a word in it is refused} -body {
    ngspice_codes [table {{0 0 0 0} {25e-9 0 0 0} {50e-9 0 0 0} {75e-9 0 oops 0}}] 1
} -returnCodes error -match glob -result {*row 3: oops is not a voltage}
test table-missing {no table from ngspice} -body {
    ngspice_codes [file join $work absent.txt] 1
} -returnCodes error -match glob -result {*no table from ngspice}

# one side held against the vector file
set three {{1 1 0 000 000} {2 0 1 101 101} {3 1 1 110 000}}
test judge-agrees {codes that match give no problem} -body {
    judge icarus $three {{000 000} {000 101} {000 000}} v.vec
} -result {}
test judge-wrong-code {a wrong code after the edge names the line} -body {
    judge ngspice $three {{000 000} {000 100} {000 000}} v.vec
} -result {{ngspice: v.vec:2: code 100 after the edge, expected 101}}
test judge-slow-reset {a code not cleared before the edge under reset names the line} -body {
    judge icarus $three {{000 000} {000 101} {101 000}} v.vec
} -result {{icarus: v.vec:3: code 101 before the edge under reset, expected 000}}
test judge-undefined {an undefined bit never matches} -body {
    judge ngspice $three {{000 000} {000 1x1} {000 000}} v.vec
} -result {{ngspice: v.vec:2: code 1x1 after the edge, expected 101}}
test judge-early-change {a code that moves before the edge without a reset names the line} -body {
    judge icarus $three {{000 000} {101 101} {000 000}} v.vec
} -result {{icarus: v.vec:2: code 101 before the edge, expected 000 from the line before}}
test judge-early-hold {a code that moves before the edge on a hold names the line} -body {
    judge ngspice {{1 1 0 000 000} {2 0 1 101 101} {3 0 0 110 101}} {{000 000} {000 101} {110 101}} v.vec
} -result {{ngspice: v.vec:3: code 110 before the edge, expected 101 from the line before}}
test judge-too-few {fewer recorded cycles than lines is a problem} -body {
    judge icarus $three {{000 000} {000 101}} v.vec
} -result {{icarus: 2 cycles recorded for 3 in v.vec}}
test icarus-lines {the Icarus log is read in order} -body {
    icarus_codes "cycle 0 line 1 before 000 after 000 expected 000\nnoise\ncycle 1 line 2 before 000 after 101 expected 101\n"
} -result {{000 000} {000 101}}

# the Icarus testbench on its own
test icarus-passes {the committed file passes and the count is printed} -body {
    run_icarus_alone pass $vectors
} -result {0 {77 passed, 0 failed} {}}
# a wrong expected code also fails the next line, whose code before the edge is held to it
test icarus-mismatch {one wrong expected code exits non-zero after the count} -body {
    run_icarus_alone wrong [edited_vectors wrong_icarus 5 "0 1 001 011"]
} -result {1 {75 passed, 2 failed} {code mismatch}}
test icarus-missing {a missing file exits non-zero} -body {
    run_icarus_alone missing [file join $work absent.vec]
} -result {1 {} {missing vector file}}
test icarus-garbled {a garbled line exits non-zero} -body {
    run_icarus_alone garbled [edited_vectors garbled_icarus 5 "0 1 0z1 001"]
} -result {1 {} {garbled vector file}}
test icarus-five-fields {a line of five fields exits non-zero} -body {
    run_icarus_alone five [edited_vectors five_icarus 5 "0 1 001 001 1"]
} -result {1 {} {garbled vector file}}
test icarus-no-reset-first {a file that does not start with a reset exits non-zero} -body {
    run_icarus_alone noreset [case_file noreset_icarus.vec "0 1 101 101\n"]
} -result {1 {} {garbled vector file}}

# timing of the XSPICE model
test timing-figures {delays, set-up times, recovery and start state within 2 ps of the register's manual} -body {
    set folder [file join $work timing]
    file mkdir $folder
    spit [file join $folder .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    set output [exec sh -c "cd $folder && ngspice -b [file join $root benches code_register_timing.sp]" 2>@1]
    set problems {}
    foreach {name manual} {start_code 0 clock_to_rise_ns 2.25 clock_to_fall_ns 2.25 reset_to_pin_ns 2.35
            setup_data_rise_ns 0.2 setup_data_fall_ns 0.2 setup_load_rise_one_ns 0.2 setup_load_rise_zero_ns 0.3
            setup_load_fall_ns 0.2 recovery_reset_ns 0.105} {
        set value missing
        if {![regexp -line "^$name = (\\S+)\$" $output -> value] || ![string is double -strict $value]
                || abs($value - $manual) > 0.002} {
            lappend problems "$name $value"
        }
    }
    set problems
} -result {}

# the whole check
test check-passes {the committed register, model and file pass} -body {
    lassign [run_check pass] status output
    list $status [regexp {icarus: 77 passed, 0 failed} $output] [regexp {ngspice: 77 passed, 0 failed} $output]
} -result {0 1 1}
test check-wrong-expected {one wrong expected code fails on both sides at that line} -body {
    lassign [run_check wrong -vectors [edited_vectors wrong 5 "0 1 001 011"]] status output
    list $status [regexp {icarus: \S+wrong.vec:5: code 001 after the edge, expected 011} $output] \
        [regexp {ngspice: \S+wrong.vec:5: code 001 after the edge, expected 011} $output]
} -result {1 1 1}
test check-missing {a missing vector file fails on both sides} -body {
    lassign [run_check missing -vectors [file join $work absent.vec]] status output
    list $status [regexp {icarus: no count printed} $output] [regexp {vectors: \S+absent.vec: cannot be read} $output]
} -result {1 1 1}
test check-garbled {a garbled line fails on both sides} -body {
    lassign [run_check garbled -vectors [edited_vectors garbled 5 "0 1 0z1 001"]] status output
    list $status [regexp {icarus: the testbench exited with an error} $output] \
        [regexp {vectors: \S+garbled.vec:5: data is not three bits: 0z1} $output]
} -result {1 1 1}
test check-latch {a register that infers a latch fails in synthesis} -body {
    lassign [run_check latch -rtl [file join $root tests cases code_register_latch.v]] status output
    list $status [regexp {yosys: a latch is inferred} $output]
} -result {1 1}
test check-synchronous-reset {a reset that waits for the clock fails before the edge} -body {
    lassign [run_check sync -rtl [file join $root tests cases code_register_sync_reset.v]] status output
    list $status [regexp {icarus: \S+code_register.vec:\d+: code \d+ before the edge under reset, expected 000} $output]
} -result {1 1}
test check-silent-testbench {a testbench that prints its count but no cycle lines fails} -body {
    set bench [slurp [file join $root rtl code_register_tb.v]]
    set line {            $display("cycle %0d line %0d before %b after %b expected %b", cycles, number, held, loaded, expected);}
    if {[string first $line $bench] < 0} {
        error "the cycle line is not in the testbench"
    }
    set silent [case_file silent_tb.v [string map [list $line ""] $bench]]
    lassign [run_check silent -bench $silent] status output
    list $status [regexp {icarus: 77 passed, 0 failed} $output] [regexp {icarus: 0 cycles recorded for 77} $output]
} -result {1 1 1}
test testbench-pass-through {the testbench alone counts the pass-through register's early codes as failures} -body {
    lassign [run_icarus_alone pass_through_tb $vectors [file join $root tests cases code_register_pass_through.v]] status count why
    list $status [regexp {^\d+ passed, [1-9]\d* failed$} $count] $why
} -result {1 1 {code mismatch}}
test check-pass-through {a register that passes data through while load is high fails on both sides} -body {
    set model [slurp [file join $root benches code_register.inc]]
    set line {adac [dcode0 dcode1 dcode2] [code0 code1 code2] register_dac}
    if {[string first $line $model] < 0} {
        error "the output bridge is not in the model"
    }
    set through [list {apass [dload drst_n] dpass register_and} {ablock dpass dblock register_inverter}]
    foreach bit {0 1 2} {
        lappend through "athru$bit \[dpass ddata$bit\] dthru$bit register_and" \
            "astay$bit \[dblock dcode$bit\] dstay$bit register_and" \
            "aout$bit \[dthru$bit dstay$bit\] dout$bit register_or"
    }
    lappend through {adac [dout0 dout1 dout2] [code0 code1 code2] register_dac}
    set model [case_file pass_through.inc [string map [list $line [join $through \n]] $model]]
    lassign [run_check pass_through -rtl [file join $root tests cases code_register_pass_through.v] -model $model] status output
    list $status \
        [regexp -line {^check-register: icarus: \S+code_register.vec:5: code 001 before the edge, expected 000 from the line before$} $output] \
        [regexp -line {^check-register: ngspice: \S+code_register.vec:5: code 001 before the edge, expected 000 from the line before$} $output]
} -result {1 1 1}
test check-empty-rtl {an empty RTL file fails with each message on one line} -body {
    lassign [run_check empty_rtl -rtl [case_file empty.v ""]] status output
    list $status \
        [regexp -line {^check-register: icarus: \S+code_register_tb.v does not compile: \S+: error: Unknown module type: code_register$} $output] \
        [llength [regexp -all -inline -line {^check-register: .*$} $output]]
} -result {1 1 3}
test check-model-not-deck {a model include that is not a deck fails with its message on one line} -body {
    lassign [run_check not_deck -model [file join $root rtl code_register.v]] status output
    list $status \
        [regexp -line {^check-register: ngspice: the register deck failed \(Error .*\), see \S+run.log$} $output] \
        [llength [regexp -all -inline -line {^check-register: .*$} $output]]
} -result {1 1 1}
test check-model-missing {a missing ngspice model fails} -body {
    lassign [run_check nomodel -model [file join $work absent.inc]] status output
    list $status [regexp {the model \S+absent.inc cannot be read} $output]
} -result {1 1}
test check-bad-option {an unknown option fails} -body {
    lassign [run_check option -vector $vectors] status output
    list $status [regexp {unknown option -vector} $output]
} -result {1 1}

cleanupTests
