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
        return "accepted"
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

# painted layers and boxes
proc shapes {} {
    set result {}
    set last {}
    foreach call $stub::calls {
        switch [lindex $call 0] {
            box { set last [lrange $call 2 end] }
            paint { lappend result [list [lindex $call 1] $last] }
        }
    }
    return $result
}

set cap {-w 2 -l 2}

# smallest plate
test mim_cap-w-inside {W at capm.1} -body {
    accepted {filpair::mim_cap {*}[dict replace $cap -w 1]}
} -result drawn
test mim_cap-w-past {W one grid step under capm.1} -body {
    refused {filpair::mim_cap {*}[dict replace $cap -w 0.995]} {*parameter w must be at least 1 um*}
} -result refused
test mim_cap-l-inside {L at capm.1} -body {
    accepted {filpair::mim_cap {*}[dict replace $cap -l 1]}
} -result drawn
test mim_cap-l-past {L one grid step under capm.1} -body {
    refused {filpair::mim_cap {*}[dict replace $cap -l 0.995]} {*parameter l must be at least 1 um*}
} -result refused
test mim_cap-both-smallest {W and L both at capm.1} -body {
    accepted {filpair::mim_cap -w 1 -l 1}
} -result drawn
test mim_cap-w-zero {W of zero} -body {
    refused {filpair::mim_cap {*}[dict replace $cap -w 0]} {*parameter w must be at least 1 um*}
} -result refused
test mim_cap-l-negative {negative L} -body {
    refused {filpair::mim_cap {*}[dict replace $cap -l -2]} {*parameter l must be at least 1 um*}
} -result refused

# side ratio both ways
test mim_cap-l-ratio-inside {L at 20 times W} -body {
    accepted {filpair::mim_cap -w 1 -l 20}
} -result drawn
test mim_cap-l-ratio-past {L one grid step over 20 times W} -body {
    refused {filpair::mim_cap -w 1 -l 20.005} {*parameter l must be at most 20 times w (capm.6)*}
} -result refused
test mim_cap-w-ratio-inside {W at 20 times L} -body {
    accepted {filpair::mim_cap -w 20 -l 1}
} -result drawn
test mim_cap-w-ratio-past {W one grid step over 20 times L} -body {
    refused {filpair::mim_cap -w 20.005 -l 1} {*parameter w must be at most 20 times l (capm.6)*}
} -result refused
test mim_cap-ratio-wider {a wider plate at the ratio, W 2.5} -body {
    list [accepted {filpair::mim_cap -w 2.5 -l 50}] \
        [refused {filpair::mim_cap -w 2.5 -l 50.005} {*parameter l must be at most 20 times w*}]
} -result {drawn refused}

# garbled and missing values
test mim_cap-w-text {W not a number} -body {
    refused {filpair::mim_cap {*}[dict replace $cap -w two]} {*parameter w must be a number*}
} -result refused
test mim_cap-l-text {L not a number} -body {
    refused {filpair::mim_cap {*}[dict replace $cap -l 2um]} {*parameter l must be a number*}
} -result refused
test mim_cap-w-empty {W given as an empty string} -body {
    refused {filpair::mim_cap {*}[dict replace $cap -w {}]} {*parameter w must be a number*}
} -result refused
test mim_cap-l-list {L given as two numbers} -body {
    refused {filpair::mim_cap {*}[dict replace $cap -l {2 3}]} {*parameter l must be a number*}
} -result refused
test mim_cap-w-nan {W not a number in floating point} -body {
    refused {filpair::mim_cap {*}[dict replace $cap -w NaN]} {*parameter w must be a finite number*}
} -result refused
test mim_cap-l-inf {L infinite} -body {
    refused {filpair::mim_cap {*}[dict replace $cap -l Inf]} {*parameter l must be a finite number*}
} -result refused
test mim_cap-w-missing {W left out} -body {
    refused {filpair::mim_cap -l 2} {*parameter w is missing*}
} -result refused
test mim_cap-l-missing {L left out} -body {
    refused {filpair::mim_cap -w 2} {*parameter l is missing*}
} -result refused
test mim_cap-nothing {no options at all} -body {
    refused {filpair::mim_cap} {*parameter w is missing*}
} -result refused
test mim_cap-x-text {x not a number} -body {
    refused {filpair::mim_cap {*}$cap -x left} {*parameter x must be a number*}
} -result refused
test mim_cap-unknown {an option the procedure does not have} -body {
    refused {filpair::mim_cap {*}$cap -fingers 2} {*unknown option -fingers*}
} -result refused
test mim_cap-odd-options {the last option without its value} -body {
    refused {filpair::mim_cap {*}$cap -x} {filpair::mim_cap: option -x has no value}
} -result refused

# drawn geometry
test mim_cap-layers {plate, contact and both metals at their rule offsets} -body {
    stub::reset
    filpair::mim_cap -w 2 -l 3
    shapes
} -result {{m3 {-28 -28 428 628}} {mimcap {0 0 400 600}} {mimcc {16 16 384 584}} {m4 {15 15 385 585}}}
test mim_cap-result {pins and bounding box in um} -body {
    stub::reset
    set drawn [filpair::mim_cap -w 2 -l 3]
    list [dict get $drawn bbox] [dict get $drawn pins top] [dict get $drawn pins bot] [dict get $drawn capm]
} -result {{-0.14 -0.14 2.14 3.14} {m4 {0.075 0.075 1.925 2.925}} {m3 {-0.14 -0.14 2.14 3.14}} {0 0 2 3}}
test mim_cap-placed {x and y move the plate's lower-left corner} -body {
    stub::reset
    set drawn [filpair::mim_cap -w 1 -l 1 -x 5 -y -2.5]
    list [dict get $drawn capm] [dict get $drawn pins top] [lindex [shapes] 1]
} -result {{5 -2.5 6 -1.5} {m4 {5.075 -2.425 5.925 -1.575}} {mimcap {1000 -500 1200 -300}}}

# sizes off the 5 nm grid, refused rather than snapped
foreach {name value} {w 1.0024 l 2.0026 x 0.0025 y -0.0025} {
    test mim_cap-$name-off-grid "$name off the grid" -body {
        refused [list filpair::mim_cap {*}[dict replace $cap -$name $value]] "*parameter $name must be on the 0.005 um grid*"
    } -result refused
}
test mim_cap-both-off-grid {both sides off the grid, W named first} -body {
    refused {filpair::mim_cap -w 1.0024 -l 2.0026} {*parameter w must be on the 0.005 um grid, got 1.0024}
} -result refused

# upper bounds
test mim_cap-largest {a 100 um square plate} -body {
    accepted {filpair::mim_cap -w 100 -l 100}
} -result drawn
test mim_cap-plate-huge {a 100,000 um plate} -body {
    refused {filpair::mim_cap -w 100000 -l 100000} {*parameter w must be at most 100 um, got 100000}
} -result refused
foreach {name at past other} {
    w 100 100.005 {-l 50} l 100 100.005 {-w 50}
    x 10000 10000.005 {-w 2 -l 2} x -10000 -10000.005 {-w 2 -l 2}
    y 10000 10000.005 {-w 2 -l 2} y -10000 -10000.005 {-w 2 -l 2}
} {
    set bound [expr {$past < 0 ? "at least $at" : "at most $at"}]
    test mim_cap-$name-at-$at "$name at its bound" -body {
        accepted [list filpair::mim_cap {*}$other -$name $at]
    } -result drawn
    test mim_cap-$name-past-$at "$name one step past its bound" -body {
        refused [list filpair::mim_cap {*}$other -$name $past] "*parameter $name must be $bound*"
    } -result refused
}

cleanupTests
