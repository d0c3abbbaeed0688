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

proc units {values} {
    return [lmap value $values {filpair::grid_units $value}]
}

proc mirrored {left right axis} {
    lassign [units $left] x0 y0 x1 y1
    set twice [expr {2 * [filpair::grid_units $axis]}]
    return [expr {[list [expr {$twice - $x1}] $y0 [expr {$twice - $x0}] $y1] eq [units $right]}]
}

# mean gate centre of each device over both rows, in grid units
proc centroids {drawn} {
    set sums {}
    foreach row {row_upper row_lower} {
        foreach gate [dict get $drawn $row gates] {
            lassign $gate letter rect
            if {$letter eq "d"} {
                continue
            }
            lassign [units $rect] x0 y0 x1 y1
            dict lappend sums $letter [expr {$x0 + $x1}] [expr {$y0 + $y1}]
        }
    }
    set result {}
    foreach letter {A B} {
        set x 0
        set y 0
        set count 0
        foreach {twice_x twice_y} [dict get $sums $letter] {
            incr x $twice_x
            incr y $twice_y
            incr count
        }
        lappend result $letter $count [expr {$x / (2.0 * $count)}] [expr {$y / (2.0 * $count)}]
    }
    return $result
}

set pair {-w 4 -l 1 -fingers 6}

# finger order
test rows-six {six fingers a device} -body {
    filpair::source_pair_rows 6 1
} -result {dAABBAAd dBBAABBd}
test rows-ten {ten fingers a device, two dummies} -body {
    filpair::source_pair_rows 10 2
} -result {ddAABBBBBBAAdd ddBBAAAAAABBdd}
test rows-eight {a multiple of 4 takes the pair's order} -body {
    expr {[filpair::source_pair_rows 8 1] eq [filpair::cc_pair_rows 8 1]}
} -result 1

# sizes at and past their bounds
foreach {name at past bound} {
    w 0.42 0.415 {at least 0.42}
    w 10 10.005 {at most 10}
    l 0.15 0.145 {at least 0.15}
    l 10 10.005 {at most 10}
    dummies 4 5 {at most 4}
    x 10000 10000.005 {at most 10000}
    x -10000 -10000.005 {at least -10000}
    y 10000 10000.005 {at most 10000}
    y -10000 -10000.005 {at least -10000}
    ring_width 0.29 0.285 {at least 0.29}
    ring_width 2 2.005 {at most 2}
    ring_gap 0.3 0.295 {at least 0.3}
    ring_gap 2 2.005 {at most 2}
} {
    test $name-at-$at "$name at its bound" -body {
        accepted [list filpair::source_pair {*}[dict replace $pair -$name $at]]
    } -result drawn
    test $name-past-$at "$name one step past its bound" -body {
        refused [list filpair::source_pair {*}[dict replace $pair -$name $past]] "*parameter $name must be $bound*"
    } -result refused
}

# finger counts
test fingers-least {four fingers a device} -body {
    accepted {filpair::source_pair {*}[dict replace $pair -fingers 4]}
} -result drawn
test fingers-two {two fingers a device} -body {
    refused {filpair::source_pair {*}[dict replace $pair -fingers 2]} {*parameter fingers must be at least 4, got 2*}
} -result refused
test fingers-most {64 fingers a device} -body {
    accepted {filpair::source_pair {*}[dict replace $pair -fingers 64]}
} -result drawn
test fingers-over {66 fingers a device} -body {
    refused {filpair::source_pair {*}[dict replace $pair -fingers 66]} {*parameter fingers must be at most 64*}
} -result refused
test fingers-odd {odd fingers} -body {
    refused {filpair::source_pair {*}[dict replace $pair -fingers 5]} {*parameter fingers must be even*}
} -result refused
test fingers-zero {no fingers} -body {
    refused {filpair::source_pair {*}[dict replace $pair -fingers 0]} {*parameter fingers must be positive*}
} -result refused
test fingers-millions {four million fingers, judged by the check alone} -body {
    list [catch {filpair::source_pair_check source_pair [dict replace $pair -fingers 4000000]} message] $message
} -result {1 {source_pair: parameter fingers must be at most 64, got 4000000}}
test dummies-zero {no dummies} -body {
    refused {filpair::source_pair {*}[dict replace $pair -dummies 0]} {*parameter dummies must be positive*}
} -result refused
test largest {every bound at once} -body {
    accepted {filpair::source_pair -w 10 -l 10 -fingers 64 -dummies 4 -ring_width 2 -ring_gap 2}
} -result drawn

# values off the grid or not numbers
foreach {name value} {w 0.4231 l 1.0025 x 0.0025 y -0.0025 ring_width 0.3425 ring_gap 0.4025} {
    test $name-off-grid "$name off the grid" -body {
        refused [list filpair::source_pair {*}[dict replace $pair -$name $value]] "*parameter $name must be on the 0.005 um grid*"
    } -result refused
}
foreach name {w l x y ring_width ring_gap} {
    test $name-text "$name not a number" -body {
        refused [list filpair::source_pair {*}[dict replace $pair -$name wide]] "*parameter $name must be a number*"
    } -result refused
}
foreach name {fingers dummies} {
    test $name-text "$name not a number" -body {
        refused [list filpair::source_pair {*}[dict replace $pair -$name six]] "*parameter $name must be a whole number*"
    } -result refused
}

# options
test option-unknown {an option the pair does not have} -body {
    refused {filpair::source_pair {*}$pair -gates top} {*unknown option -gates*}
} -result refused
foreach name {w l fingers} {
    test $name-missing "$name left out" -body {
        refused [list filpair::source_pair {*}[dict remove $pair -$name]] "*parameter $name is missing*"
    } -result refused
}

# returned pins
stub::reset
set drawn [filpair::source_pair {*}$pair -x 3 -y 7]
set pins [dict get $drawn pins]
test pins-names {one pin a port} -body {
    lsort [dict keys $pins]
} -result {da db g vdd}
test pins-layers {gate and ring on metal 1, drains on metal 3} -body {
    lmap net {g da db vdd} {lindex [dict get $pins $net] 0}
} -result {m1 m3 m3 m1}
test pins-mirrored {da and db are mirror images about the axis} -body {
    mirrored [lindex [dict get $pins da] 1] [lindex [dict get $pins db] 1] [dict get $drawn axis]
} -result 1
test pins-sides {gate and da left of the axis, db right of it} -body {
    set axis [dict get $drawn axis]
    list [expr {[lindex [dict get $pins g] 1 2] < $axis}] [expr {[lindex [dict get $pins da] 1 2] < $axis}] \
        [expr {[lindex [dict get $pins db] 1 0] > $axis}]
} -result {1 1 1}
test pins-inside {every pin within the box} -body {
    lassign [units [dict get $drawn bbox]] X0 Y0 X1 Y1
    set outside {}
    dict for {net pin} $pins {
        lassign [units [lindex $pin 1]] x0 y0 x1 y1
        if {$x0 < $X0 || $y0 < $Y0 || $x1 > $X1 || $y1 > $Y1} {
            lappend outside $net
        }
    }
    set outside
} -result {}
test axis-row-centre {the axis is the centre of the rows} -body {
    lassign [units [dict get $drawn row_upper diff]] x0 - x1
    expr {2 * [filpair::grid_units [dict get $drawn axis]] == $x0 + $x1}
} -result 1

# Both centroids lie on the axis. Only a multiple of 4 also puts them halfway between the rows,
# since with 6 or 10 the upper row holds more A fingers than B.
foreach {fingers dummies} {4 1 6 1 8 1 10 2 12 1} {
    test centroids-$fingers "centroids of $fingers fingers a device" -body {
        stub::reset
        set drawn [filpair::source_pair -w 1 -l 0.5 -fingers $fingers -dummies $dummies]
        set axis [filpair::grid_units [dict get $drawn axis]]
        lassign [units [dict get $drawn row_upper diff]] - - - top
        lassign [units [dict get $drawn row_lower diff]] - bottom
        set middle [expr {($top + $bottom) / 2.0}]
        set wrong {}
        foreach {letter count x y} [centroids $drawn] {
            if {$count != $fingers || $x != $axis || ($fingers % 4 == 0 && $y != $middle)} {
                lappend wrong "$letter: $count fingers at ($x, $y)"
            }
        }
        set wrong
    } -result {}
}

cleanupTests
