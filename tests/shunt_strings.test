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

set strings {-w 0.42 -l 4 -units {2 2 4 4 8 8 4}}

# bounds of every size and place
foreach {name low below high above} {
    w 0.42 0.415 2 2.005
    l 0.15 0.145 10 10.005
    x -10000 -10000.005 10000 10000.005
    y -10000 -10000.005 10000 10000.005
    ring_width 0.29 0.285 2 2.005
    ring_gap 0.3 0.295 2 2.005
} {
    test strings-$name-low "$name at its least" -body {
        accepted [list filpair::shunt_strings {*}[dict replace $strings -$name $low]]
    } -result drawn
    test strings-$name-below "$name one step under its least" -body {
        refused [list filpair::shunt_strings {*}[dict replace $strings -$name $below]] "*parameter $name must be at least $low*"
    } -result refused
    test strings-$name-high "$name at its largest" -body {
        accepted [list filpair::shunt_strings {*}[dict replace $strings -$name $high]]
    } -result drawn
    test strings-$name-above "$name one step past its largest" -body {
        refused [list filpair::shunt_strings {*}[dict replace $strings -$name $above]] "*parameter $name must be at most $high*"
    } -result refused
}

# off the grid and not numbers
foreach {name value} {w 0.4231 l 4.0025 x 0.0025 y -0.0025 ring_width 0.3425 ring_gap 0.4025} {
    test strings-$name-off-grid "$name off the grid" -body {
        refused [list filpair::shunt_strings {*}[dict replace $strings -$name $value]] "*parameter $name must be on the 0.005 um grid*"
    } -result refused
    test strings-$name-text "$name not a number" -body {
        refused [list filpair::shunt_strings {*}[dict replace $strings -$name wide]] "*parameter $name must be a number*"
    } -result refused
}
test strings-w-nan {W NaN} -body {
    refused {filpair::shunt_strings {*}[dict replace $strings -w NaN]} {*parameter w must be a finite number*}
} -result refused

# units
test strings-units-one {one group of one unit} -body {
    accepted {filpair::shunt_strings {*}[dict replace $strings -units 1]}
} -result drawn
test strings-units-empty {no group} -body {
    refused {filpair::shunt_strings {*}[dict replace $strings -units {}]} {*parameter units must be a list of 1 to 8 whole numbers*}
} -result refused
test strings-units-eight {eight groups} -body {
    accepted {filpair::shunt_strings {*}[dict replace $strings -units {1 2 3 4 5 6 7 8}]}
} -result drawn
test strings-units-nine {nine groups} -body {
    refused {filpair::shunt_strings {*}[dict replace $strings -units {1 2 3 4 5 6 7 8 9}]} {*parameter units must be a list of 1 to 8 whole numbers*}
} -result refused
test strings-units-sixteen {a group of sixteen units} -body {
    accepted {filpair::shunt_strings {*}[dict replace $strings -units {16 2} -row_units 16]}
} -result drawn
test strings-units-seventeen {a group of seventeen units} -body {
    refused {filpair::shunt_strings {*}[dict replace $strings -units {17 2} -row_units 17]} {*parameter units must be at most 16, got 17}
} -result refused
test strings-units-zero {a group of no unit} -body {
    refused {filpair::shunt_strings {*}[dict replace $strings -units {2 0}]} {*parameter units must be positive, got 0}
} -result refused
test strings-units-fraction {half a unit} -body {
    refused {filpair::shunt_strings {*}[dict replace $strings -units {2 2.5}]} {*parameter units must be a whole number, got "2.5"}
} -result refused
test strings-units-text {a group count in words} -body {
    refused {filpair::shunt_strings {*}[dict replace $strings -units {2 two}]} {*parameter units must be a whole number, got "two"}
} -result refused
test strings-units-octal {a count with a leading zero} -body {
    refused {filpair::shunt_strings {*}[dict replace $strings -units {2 010}]} {*parameter units must be a whole number, got "010"}
} -result refused
test strings-units-brace {a list that does not parse} -body {
    refused {filpair::shunt_strings {*}[dict replace $strings -units "2 \{4"]} {*parameter units must be a list of 1 to 8 whole numbers*}
} -result refused
test strings-units-form {counts come back in decimal form} -body {
    stub::reset
    dict get [filpair::shunt_strings {*}[dict replace $strings -units { 2  3 }]] units
} -result {2 3}

# row units
test strings-row-units-largest {a row as long as the largest group} -body {
    accepted {filpair::shunt_strings {*}[dict replace $strings -row_units 8]}
} -result drawn
test strings-row-units-short {a row shorter than the largest group} -body {
    refused {filpair::shunt_strings {*}[dict replace $strings -row_units 7]} {*parameter row_units must be at least the largest group, 8, got 7}
} -result refused
test strings-row-units-high {32 units a row} -body {
    accepted {filpair::shunt_strings {*}[dict replace $strings -row_units 32]}
} -result drawn
test strings-row-units-above {33 units a row} -body {
    refused {filpair::shunt_strings {*}[dict replace $strings -row_units 33]} {*parameter row_units must be at most 32, got 33}
} -result refused
test strings-row-units-zero {no unit a row} -body {
    refused {filpair::shunt_strings {*}[dict replace $strings -row_units 0]} {*parameter row_units must be positive*}
} -result refused
test strings-row-units-text {row units not a number} -body {
    refused {filpair::shunt_strings {*}[dict replace $strings -row_units twelve]} {*parameter row_units must be a whole number*}
} -result refused

# dummies
test strings-dummies-one {one dummy at each end} -body {
    accepted {filpair::shunt_strings {*}[dict replace $strings -dummies 1]}
} -result drawn
test strings-dummies-zero {no dummy} -body {
    refused {filpair::shunt_strings {*}[dict replace $strings -dummies 0]} {*parameter dummies must be positive*}
} -result refused
test strings-dummies-four {four dummies at each end} -body {
    accepted {filpair::shunt_strings {*}[dict replace $strings -dummies 4]}
} -result drawn
test strings-dummies-five {five dummies at each end} -body {
    refused {filpair::shunt_strings {*}[dict replace $strings -dummies 5]} {*parameter dummies must be at most 4*}
} -result refused
test strings-dummies-text {dummies not a number} -body {
    refused {filpair::shunt_strings {*}[dict replace $strings -dummies one]} {*parameter dummies must be a whole number*}
} -result refused

# options
test strings-unknown {an option the procedure does not have} -body {
    refused {filpair::shunt_strings {*}$strings -groups 7} {*unknown option -groups*}
} -result refused
test strings-units-missing {units left out} -body {
    refused {filpair::shunt_strings -w 0.42 -l 4} {*parameter units is missing*}
} -result refused
test strings-l-missing {L left out} -body {
    refused {filpair::shunt_strings -w 0.42 -units {2 2}} {*parameter l is missing*}
} -result refused
test strings-largest {every bound at once} -body {
    accepted {filpair::shunt_strings -w 2 -l 10 -units {16 16 16 16 16 16 16 16} -row_units 32 -dummies 4 -ring_width 2 -ring_gap 2}
} -result drawn
# The check alone is called, so that a lost bound fails at once instead of drawing millions of gates.
test strings-units-millions {a group of four million units} -body {
    list [catch {filpair::shunt_strings_check shunt_strings [dict replace $strings -units 4000000]} message] $message
} -result {1 {shunt_strings: parameter units must be at most 16, got 4000000}}

# rows
test strings-pack {groups packed in order, none split} -body {
    filpair::shunt_strings_pack {2 2 4 4 8 8 4} 12
} -result {{1 2 3 4} 5 {6 7}}
test strings-rows {the gain cell's rows and the nets at their ends} -body {
    stub::reset
    set drawn [filpair::shunt_strings {*}$strings]
    lmap row [dict get $drawn rows] {list [dict get $row pattern] [dict get $row ends]}
} -result {{dAABBCCCCDDDDd {x x}} {dEEEEEEEEd {x out}} {dFFFFFFFFGGGGd {x x}}}
test strings-levels {single short units side by side take their gate contacts on two levels} -body {
    stub::reset
    set drawn [filpair::shunt_strings -w 0.42 -l 0.15 -units {1 1 1 4}]
    lmap group {1 2 3 4} {dict get $drawn groups $group level}
} -result {0 1 0 0}

# pins
test strings-pins {the ports of three groups} -body {
    stub::reset
    lsort [dict keys [dict get [filpair::shunt_strings -w 0.42 -l 4 -units {2 4 8}] pins]]
} -result {g1 g2 g3 out vss x}
foreach {name options} {
    cell {-w 0.42 -l 4 -units {2 2 4 4 8 8 4}}
    moved {-w 1 -l 1 -units {3 5} -row_units 5 -x 12.345 -y -6.78}
} {
    test strings-mirror-$name "x and out mirror each other about the axis ($name)" -body {
        stub::reset
        set drawn [filpair::shunt_strings {*}$options]
        set axis [dict get $drawn axis]
        lassign [dict get $drawn pins x] x_layer x_rect
        lassign [dict get $drawn pins out] out_layer out_rect
        lassign $x_rect x0 y0 x1 y1
        lassign $out_rect o0 p0 o1 p1
        list $x_layer $out_layer [format %.3f [expr {$axis - $x1}]] [format %.3f [expr {$o0 - $axis}]] \
            [format %.3f [expr {$axis - $x0}]] [format %.3f [expr {$o1 - $axis}]] [expr {$y0 == $p0 && $y1 == $p1}] \
            [expr {$x1 < $axis}]
    } -match regexp -result {^m3 m3 (\S+) \1 (\S+) \2 1 1$}
    test strings-stubs-$name "gate stubs on metal 3 reach the bottom edge, in group order ($name)" -body {
        stub::reset
        set drawn [filpair::shunt_strings {*}$options]
        set bottom [lindex [dict get $drawn bbox] 1]
        set lefts [list [lindex [dict get $drawn pins x] 1 2]]
        set reach {}
        foreach group [lsort -integer [dict keys [dict get $drawn groups]]] {
            lassign [dict get $drawn pins g$group] layer rect
            lappend lefts [lindex $rect 0]
            lappend reach [expr {$layer eq "m3" && [lindex $rect 1] == $bottom}]
        }
        lappend lefts [lindex [dict get $drawn pins out] 1 0]
        list [expr {$lefts eq [lsort -real $lefts]}] [lsort -unique $reach]
    } -result {1 1}
}
test strings-vss {vss is the bottom side of the lowest ring on metal 1} -body {
    stub::reset
    set drawn [filpair::shunt_strings {*}$strings]
    lassign [dict get $drawn pins vss] layer rect
    list $layer [expr {$rect eq [lindex [dict get $drawn ring] end 0]}] [expr {[lindex $rect 1] == [lindex [dict get $drawn bbox] 1]}]
} -result {m1 1 1}

cleanupTests
