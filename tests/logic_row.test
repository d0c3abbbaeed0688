set argv {}
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests stub_magic.tcl]
lappend auto_path [file join $root lib]
package require filpair

# call helpers
proc refused {call pattern} {
    stub::reset
    set failed [catch {uplevel 1 $call} message]
    set painted [stub::painted]
    if {!$failed} {
        return accepted
    }
    if {![string match $pattern $message]} {
        return "wrong message: $message"
    }
    if {$painted} {
        return "painted $painted shapes before failing"
    }
    return refused
}

proc accepted {call} {
    stub::reset
    if {[catch {uplevel 1 $call} message]} {
        return "refused: $message"
    }
    return [expr {[stub::painted] > 0 ? "drawn" : "nothing drawn"}]
}

# the cascoded gain cell's decoder
set decoder {
    -gates {{nor2 nor10 code1 code0} {inv or10 nor10} {nand2 nand10 code1 code0} {inv and10 nand10}
        {nor2 t1 code2 or10} {nor2 t2 code2 code1} {nor2 t3 code2 and10} {inv t4 code2}
        {nand2 t5 code2 or10} {nand2 t6 code2 code1} {nand2 t7 code2 and10}}
    -inputs {code0 code1 code2} -outputs {t1 t2 t3 t4 t5 t6 t7}
    -wn 0.42 -wp 0.84 -l 0.15
}
set small {-gates {{nand2 x a b} {nor2 y x c} {inv z y}} -inputs {a b c} -outputs {z y}}

# a chain of inverters
proc chain {count} {
    set gates [list {inv n1 a}]
    for {set k 2} {$k <= $count} {incr k} {
        lappend gates [list inv n$k n[expr {$k - 1}]]
    }
    return [list -gates $gates -inputs a -outputs n$count]
}

test decoder-drawn {the decoder at the cascoded cell's sizes} -body {
    accepted {filpair::logic_row {*}$decoder}
} -result drawn
test single-inverter {one inverter at the least sizes} -body {
    accepted {filpair::logic_row -gates {{inv y a}} -inputs a -outputs y -wn 0.42 -wp 0.42 -l 0.15}
} -result drawn

# sizes at and past their bounds
foreach {name at past} {
    wn 0.42 0.415 wn 10 10.005 wp 0.42 0.415 wp 10 10.005 l 0.15 0.145 l 2 2.005
    ring_width 0.29 0.285 ring_width 2 2.005 ring_gap 0.3 0.295 ring_gap 2 2.005
    x 10000 10000.005 x -10000 -10000.005 y 10000 10000.005 y -10000 -10000.005
} {
    set bound [expr {abs($past) > abs($at) ? "at most $at" : "at least $at"}]
    if {$at < 0} {
        set bound "at least $at"
    }
    test $name-at-$at "$name at its bound" -body {
        accepted [list filpair::logic_row {*}[dict replace $small -$name $at]]
    } -result drawn
    test $name-past-$at "$name one step past its bound" -body {
        refused [list filpair::logic_row {*}[dict replace $small -$name $past]] "*parameter $name must be $bound*"
    } -result refused
}
foreach {name value} {wn 0.4231 wp 0.8425 l 0.1525 x 0.0025 y -0.0025 ring_width 0.3425 ring_gap 0.4025} {
    test $name-off-grid "$name off the grid" -body {
        refused [list filpair::logic_row {*}[dict replace $small -$name $value]] "*parameter $name must be on the 0.005 um grid*"
    } -result refused
    test $name-text "$name not a number" -body {
        refused [list filpair::logic_row {*}[dict replace $small -$name wide]] "*parameter $name must be a number*"
    } -result refused
}
test l-nan {a length that is not finite} -body {
    refused {filpair::logic_row {*}[dict replace $small -l NaN]} {*parameter l must be a finite number*}
} -result refused

# gate count
test gates-at {32 gates} -body {
    accepted {filpair::logic_row {*}[chain 32]}
} -result drawn
test gates-past {33 gates} -body {
    refused {filpair::logic_row {*}[chain 33]} {*parameter gates must hold at most 32 gates, got 33}
} -result refused
test gates-millions {the check alone refuses a million gates at once} -body {
    set gates [lrepeat 1000000 {inv y a}]
    list [catch {filpair::logic_row_check logic_row [list -gates $gates -inputs a -outputs y]} message] $message
} -result {1 {logic_row: parameter gates must hold at most 32 gates, got 1000000}}
test gates-empty {no gate} -body {
    refused {filpair::logic_row -gates {} -inputs a -outputs y} {*parameter gates must hold at least one gate}
} -result refused

# options
test option-unknown {an option the row does not have} -body {
    refused {filpair::logic_row {*}$small -fingers 4} {*unknown option -fingers}
} -result refused
foreach name {gates inputs outputs} {
    test $name-missing "$name left out" -body {
        refused [list filpair::logic_row {*}[dict remove $small -$name]] "*parameter $name is missing"
    } -result refused
}

# gates that cannot be drawn
foreach {case gates inputs outputs pattern} {
    kind-unknown  {{nand3 x a b c} {inv y x}}  {a b c}  y       {*parameter gates holds {nand3 x a b c} of unknown kind "nand3"*}
    kind-capital  {{INV y a}}                  a        y       {*parameter gates holds {INV y a} of unknown kind "INV"*}
    inputs-few    {{nand2 y a}}                a        y       {*parameter gates holds {nand2 y a} with 1 inputs; nand2 takes 2}
    inputs-many   {{inv y a b}}                {a b}    y       {*parameter gates holds {inv y a b} with 2 inputs; inv takes 1}
    gate-empty    {{} {inv y a}}               a        y       {*parameter gates holds {} of unknown kind ""*}
    driven-twice  {{inv y a} {inv y b}}        {a b}    y       {*parameter gates drives y twice, from {inv y a} and {inv y b}}
    undriven      {{nand2 y a q}}              a        y       {*parameter gates has {nand2 y a q} read q, which is neither an input nor driven by a gate}
    dead-gate     {{inv y a} {inv w a}}        a        y       {*parameter gates has {inv w a} drive w, which is neither an output nor read by a gate}
    supply-input  {{nand2 y a vdd}}            a        y       {*parameter gates uses vdd as a signal*}
    supply-output {{inv vss a}}                a        y       {*parameter gates uses vss as a signal*}
    name-capital  {{inv Y a}}                  a        y       {*parameter gates has the net name "Y"*}
    name-digit    {{inv 1y a}}                 a        y       {*parameter gates has the net name "1y"*}
    name-dash     {{inv y-1 a}}                a        y       {*parameter gates has the net name "y-1"*}
    inner-node    {{nand2 y a b} {inv y_n a}}  {a b}    {y y_n} {*parameter gates uses y_n as a net, which is the inner node of {nand2 y a b}}
    inner-input   {{nor2 y a y_p}}             {a y_p}  y       {*parameter gates uses y_p as a net, which is the inner node of {nor2 y a y_p}}
} {
    test gates-$case "gates: $case" -body {
        refused [list filpair::logic_row -gates $gates -inputs $inputs -outputs $outputs] $pattern
    } -result refused
}
set garbled "\{inv y a"
test gates-garbled {an open brace in the gate list} -body {
    refused [list filpair::logic_row -gates $garbled -inputs a -outputs y] "*parameter gates must be a list of gates, got \"$garbled\""
} -result refused
set garbled [list "inv y \"a"]
test gates-garbled-gate {an open quote in one gate} -body {
    refused [list filpair::logic_row -gates $garbled -inputs a -outputs y] {*parameter gates holds "inv y "a", which is not a list}
} -result refused
test input-driven {an input that a gate drives as well} -body {
    refused {filpair::logic_row -gates {{inv y a} {inv b y}} -inputs {a b} -outputs y} \
        {*parameter inputs names b, which {inv b y} drives as well}
} -result refused
test input-unread {an input that no gate reads} -body {
    refused {filpair::logic_row -gates {{inv y a}} -inputs {a b} -outputs y} {*parameter inputs names b, which no gate reads}
} -result refused
test input-twice {an input named twice} -body {
    refused {filpair::logic_row -gates {{inv y a}} -inputs {a a} -outputs y} {*parameter inputs names a twice}
} -result refused
test input-supply {vss as an input} -body {
    refused {filpair::logic_row -gates {{inv y a}} -inputs {a vss} -outputs y} {*parameter inputs uses vss as a signal*}
} -result refused
test input-garbled {a garbled input list} -body {
    refused {filpair::logic_row -gates {{inv y a}} -inputs "\{a" -outputs y} {*parameter inputs must be a list of net names*}
} -result refused
test input-none {no input} -body {
    refused {filpair::logic_row -gates {{inv y a}} -inputs {} -outputs y} {*parameter inputs must name at least one net}
} -result refused
test output-undriven {an output that no gate drives} -body {
    refused {filpair::logic_row -gates {{inv y a}} -inputs a -outputs {y w}} {*parameter outputs names w, which no gate drives}
} -result refused
test output-input {a net that is both an input and an output} -body {
    refused {filpair::logic_row -gates {{inv y a}} -inputs a -outputs {y a}} {*parameter outputs names a, which is also an input}
} -result refused
test output-supply {vdd as an output} -body {
    refused {filpair::logic_row -gates {{inv y a}} -inputs a -outputs {y vdd}} {*parameter outputs uses vdd as a signal*}
} -result refused
test output-garbled {a garbled output list} -body {
    refused {filpair::logic_row -gates {{inv y a}} -inputs a -outputs "y \{"} {*parameter outputs must be a list of net names*}
} -result refused
test output-none {no output} -body {
    refused {filpair::logic_row -gates {{inv y a}} -inputs a -outputs {}} {*parameter outputs must name at least one net}
} -result refused

# returned form
test form {sizes come back in the layout's own form} -body {
    stub::reset
    dict filter [filpair::logic_row {*}$small -wn 1.0 -wp 2.00 -l 0.50] key wn wp l
} -result {wn 1 wp 2 l 0.5}
test order {output gates placed in the order of the outputs, the others in place} -body {
    filpair::logic_row_order {{nand2 x a b} {nor2 y x c} {inv z y}} {z y}
} -result {{nand2 x a b} {inv z y} {nor2 y x c}}
test rows-named {one row a device, named as in the cascoded cell's schematic} -body {
    stub::reset
    set names [lsort [dict keys [dict get [filpair::logic_row {*}$decoder] rows]]]
    set f [open [file join $root cells gain_cell_cascode.spice]]
    set schematic [lsort [regexp -all -inline -line {(?:nor10|or10|nand10|and10|t[1-7])_[NP][AB]?(?= )} [read $f]]]
    close $f
    list [llength $names] [expr {$names eq $schematic}]
} -result {38 1}

# pins
proc pin_sides {drawn} {
    lassign [dict get $drawn bbox] x0 y0 x1 y1
    set sides {}
    dict for {net pin} [dict get $drawn pins] {
        lassign $pin layer rect
        lassign $rect a b c d
        lappend sides $net $layer [expr {$b == $y0 ? "bottom" : ($d == $y1 ? "top" : "inside")}]
    }
    return $sides
}
test pins-sides {inputs reach the bottom edge and outputs the top edge on metal 3} -body {
    stub::reset
    pin_sides [filpair::logic_row {*}$small]
} -result {a m3 bottom b m3 bottom c m3 bottom z m3 top y m3 top vdd m1 inside vss m1 bottom}
proc left_to_right {drawn nets} {
    set xs [lmap net $nets {lindex [dict get $drawn pins $net] 1 0}]
    return [expr {$xs eq [lsort -real $xs]}]
}
test pins-order {input and output pins left to right in the order given} -body {
    stub::reset
    set drawn [filpair::logic_row {*}$decoder]
    set reversed [filpair::logic_row {*}[dict replace $decoder -outputs {t7 t6 t5 t4 t3 t2 t1} -inputs {code2 code1 code0}]]
    list [left_to_right $drawn {code0 code1 code2}] [left_to_right $drawn {t1 t2 t3 t4 t5 t6 t7}] \
        [left_to_right $reversed {code2 code1 code0}] [left_to_right $reversed {t7 t6 t5 t4 t3 t2 t1}]
} -result {1 1 1 1}
test pins-rings {vss on the p+ ring's metal 1 below and vdd on the n+ ring's above it} -body {
    stub::reset
    set drawn [filpair::logic_row {*}$small]
    lassign [dict get $drawn p_ring] - p_y0 - p_y1
    lassign [dict get $drawn n_ring] - n_y0
    lassign [dict get $drawn pins vss] - vss
    lassign [dict get $drawn pins vdd] - vdd
    list [expr {[lindex $vss 1] == $p_y0}] [expr {[lindex $vdd 1] == $n_y0}] [expr {$n_y0 > $p_y1}]
} -result {1 1 1}
test pins-moved {x and y move every pin and the box by exactly as much} -body {
    stub::reset
    set here [filpair::logic_row {*}$small]
    set there [filpair::logic_row {*}$small -x 10 -y -5]
    set rects [list [list [dict get $here bbox] [dict get $there bbox]]]
    foreach net [dict keys [dict get $here pins]] {
        lappend rects [list [lindex [dict get $here pins $net] 1] [lindex [dict get $there pins $net] 1]]
    }
    lsort -unique [lmap pair $rects {
        lassign [lmap rect $pair {filpair::rect_units $rect}] a b
        lmap p $a q $b {expr {$q - $p}}
    }]
} -result {{2000 -1000 2000 -1000}}

cleanupTests
