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

# a rectangle in grid units, mirrored about an axis in um
proc mirrored {rect axis} {
    lassign [filpair::rect_units $rect] x0 y0 x1 y1
    set twice [expr {2 * [filpair::grid_units $axis]}]
    return [list [expr {$twice - $x1}] $y0 [expr {$twice - $x0}] $y1]
}

set pair {-type p -w 2 -l 1 -fingers 4}

# bounds of every parameter
foreach {name inside past message} {
    w           0.42    0.415       {must be at least 0.42}
    w           10      10.005      {must be at most 10}
    l           0.15    0.145       {must be at least 0.15}
    l           10      10.005      {must be at most 10}
    fingers     4       0           {must be positive}
    fingers     64      68          {must be at most 64}
    dummies     1       0           {must be positive}
    dummies     4       5           {must be at most 4}
    x           -10000  -10000.005  {must be at least -10000}
    x           10000   10000.005   {must be at most 10000}
    y           -10000  -10000.005  {must be at least -10000}
    y           10000   10000.005   {must be at most 10000}
    ring_width  0.29    0.285       {must be at least 0.29}
    ring_width  2       2.005       {must be at most 2}
    ring_gap    0.3     0.295       {must be at least 0.3}
    ring_gap    2       2.005       {must be at most 2}
} {
    test pair-$name-at-$inside "$name at its bound" -body {
        accepted [list filpair::cascode_pair {*}[dict replace $pair -$name $inside]]
    } -result drawn
    test pair-$name-past-$inside "$name one step past its bound" -body {
        refused [list filpair::cascode_pair {*}[dict replace $pair -$name $past]] "*parameter $name $message*"
    } -result refused
}

# sizes off the 5 nm grid
foreach {name value} {w 0.4231 l 0.1525 x 0.0025 y -0.0025 ring_width 0.3425 ring_gap 0.4025} {
    test pair-$name-off-grid "$name off the grid" -body {
        refused [list filpair::cascode_pair {*}[dict replace $pair -$name $value]] "*parameter $name must be on the 0.005 um grid*"
    } -result refused
}

# values that are not numbers
foreach {name value message} {
    w           wide    {must be a number}
    l           NaN     {must be a finite number}
    x           left    {must be a number}
    y           Inf     {must be a finite number}
    ring_width  thin    {must be a number}
    ring_gap    wide    {must be a number}
    fingers     four    {must be a whole number}
    fingers     4.5     {must be a whole number}
    dummies     0x2     {must be a whole number}
} {
    test pair-$name-$value "$name given as $value" -body {
        refused [list filpair::cascode_pair {*}[dict replace $pair -$name $value]] "*parameter $name $message*"
    } -result refused
}

# type and finger count
test pair-type-n {an NMOS pair} -body {
    accepted {filpair::cascode_pair {*}[dict replace $pair -type n]}
} -result drawn
test pair-type-other {a type that is neither n nor p} -body {
    refused {filpair::cascode_pair {*}[dict replace $pair -type q]} {*parameter type must be one of n, p*}
} -result refused
test pair-fingers-two {two fingers leave one in each island} -body {
    refused {filpair::cascode_pair {*}[dict replace $pair -fingers 2]} {*parameter fingers must be a multiple of 4*}
} -result refused
test pair-fingers-six {six fingers leave an odd run in each island} -body {
    refused {filpair::cascode_pair {*}[dict replace $pair -fingers 6]} {*parameter fingers must be a multiple of 4*}
} -result refused
test pair-fingers-odd {odd fingers} -body {
    refused {filpair::cascode_pair {*}[dict replace $pair -fingers 3]} {*parameter fingers must be even*}
} -result refused
# The check alone is called, so that a lost bound fails at once instead of drawing millions of fingers.
test pair-fingers-millions {four million fingers} -body {
    list [catch {filpair::cascode_pair_check cascode_pair [dict replace $pair -fingers 4000000]} message] $message
} -result {1 {cascode_pair: parameter fingers must be at most 64, got 4000000}}

# options
test pair-unknown {an option the procedure does not have} -body {
    refused {filpair::cascode_pair {*}$pair -gate vss} {*unknown option -gate*}
} -result refused
foreach name {type w l fingers} {
    test pair-$name-missing "$name left out" -body {
        refused [list filpair::cascode_pair {*}[dict remove $pair -$name]] "*parameter $name is missing*"
    } -result refused
}
test pair-largest {every bound at once} -body {
    accepted {filpair::cascode_pair -type p -w 10 -l 10 -fingers 64 -dummies 4 -ring_width 2 -ring_gap 2}
} -result drawn

# islands and pins
test pair-islands {four islands in A B B A order} -body {
    stub::reset
    set drawn [filpair::cascode_pair {*}$pair]
    list [dict get $drawn rows] [lmap island [dict get $drawn islands] {dict keys [dict get $island gate_li]}]
} -result {{dAAd dBBd dBBd dAAd} {g g g g}}
test pair-pins-p {ports of a PMOS pair} -body {
    stub::reset
    set pins [dict get [filpair::cascode_pair {*}$pair] pins]
    lmap net [lsort [dict keys $pins]] {list $net [lindex [dict get $pins $net] 0]}
} -result {{da m3} {db m3} {g m2} {sa m3} {sb m3} {vdd m1}}
test pair-pins-n {an NMOS pair has a vss ring} -body {
    stub::reset
    lsort [dict keys [dict get [filpair::cascode_pair {*}[dict replace $pair -type n]] pins]]
} -result {da db g sa sb vss}
foreach type {n p} size {{-w 0.42 -l 0.15 -fingers 4} {-w 2 -l 1 -fingers 4 -dummies 2 -x 3.005 -y -1.2}} {
    test pair-mirrored-$type "right straps mirror the left ones about the axis, $type pair" -body {
        stub::reset
        set drawn [filpair::cascode_pair -type $type {*}$size]
        set axis [dict get $drawn axis]
        lmap {left right} {sa sb da db} {
            expr {[mirrored [lindex [dict get $drawn pins $left] 1] $axis] eq [filpair::rect_units [lindex [dict get $drawn pins $right] 1]]}
        }
    } -result {1 1}
}
test pair-straps-left {sa and da lie left of every island, sb and db right of them} -body {
    stub::reset
    set drawn [filpair::cascode_pair {*}$pair]
    set islands [dict get $drawn islands]
    lassign [dict get [lindex $islands 0] bbox] first_x0
    lassign [dict get [lindex $islands end] bbox] - - last_x1
    lmap net {sa da sb db} side {left left right right} {
        lassign [lindex [dict get $drawn pins $net] 1] x0 - x1
        expr {$side eq "left" ? $x1 < $first_x0 : $x0 > $last_x1}
    }
} -result {1 1 1 1}
test pair-gate-edge {the gate pin starts at the ring's outer edge} -body {
    stub::reset
    set drawn [filpair::cascode_pair {*}$pair]
    expr {[lindex [dict get $drawn pins g] 1 0] == [lindex [dict get $drawn bbox] 0]}
} -result 1
test pair-axis-moves {x moves the axis by as much} -body {
    stub::reset
    set at [dict get [filpair::cascode_pair {*}$pair] axis]
    set moved [dict get [filpair::cascode_pair {*}$pair -x 2.5] axis]
    expr {[filpair::grid_units $moved] - [filpair::grid_units $at]}
} -result 500

cleanupTests
