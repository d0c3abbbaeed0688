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

set mirror {-w 1 -l 1 -fingers 4 -cw 1 -cl 1 -cfingers 4}

# bounds of every parameter
foreach {name inside past message} {
    w           0.42    0.415       {must be at least 0.42}
    w           10      10.005      {must be at most 10}
    l           0.15    0.145       {must be at least 0.15}
    l           10      10.005      {must be at most 10}
    fingers     4       0           {must be positive}
    fingers     64      68          {must be at most 64}
    cw          0.42    0.415       {must be at least 0.42}
    cw          10      10.005      {must be at most 10}
    cl          0.15    0.145       {must be at least 0.15}
    cl          10      10.005      {must be at most 10}
    cfingers    4       0           {must be positive}
    cfingers    64      68          {must be at most 64}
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
    test mirror-$name-at-$inside "$name at its bound" -body {
        accepted [list filpair::cascode_mirror {*}[dict replace $mirror -$name $inside]]
    } -result drawn
    test mirror-$name-past-$inside "$name one step past its bound" -body {
        refused [list filpair::cascode_mirror {*}[dict replace $mirror -$name $past]] "*parameter $name $message*"
    } -result refused
}

# sizes off the 5 nm grid
foreach {name value} {w 0.4231 l 0.1525 cw 1.0025 cl 0.1525 x 0.0025 y -0.0025 ring_width 0.3425 ring_gap 0.4025} {
    test mirror-$name-off-grid "$name off the grid" -body {
        refused [list filpair::cascode_mirror {*}[dict replace $mirror -$name $value]] "*parameter $name must be on the 0.005 um grid*"
    } -result refused
}

# values that are not numbers
foreach {name value message} {
    w           wide    {must be a number}
    l           NaN     {must be a finite number}
    cw          wide    {must be a number}
    cl          Inf     {must be a finite number}
    x           left    {must be a number}
    y           up      {must be a number}
    ring_width  thin    {must be a number}
    ring_gap    wide    {must be a number}
    fingers     four    {must be a whole number}
    cfingers    4.5     {must be a whole number}
    dummies     010     {must be a whole number}
} {
    test mirror-$name-$value "$name given as $value" -body {
        refused [list filpair::cascode_mirror {*}[dict replace $mirror -$name $value]] "*parameter $name $message*"
    } -result refused
}

# finger counts
foreach name {fingers cfingers} {
    test mirror-$name-two "two $name" -body {
        refused [list filpair::cascode_mirror {*}[dict replace $mirror -$name 2]] "*parameter $name must be a multiple of 4*"
    } -result refused
    test mirror-$name-odd "odd $name" -body {
        refused [list filpair::cascode_mirror {*}[dict replace $mirror -$name 5]] "*parameter $name must be even*"
    } -result refused
    # The check alone is called, so that a lost bound fails at once instead of drawing millions of fingers.
    test mirror-$name-millions "four million $name" -body {
        list [catch {filpair::cascode_mirror_check cascode_mirror [dict replace $mirror -$name 4000000]} message] $message
    } -result [list 1 "cascode_mirror: parameter $name must be at most 64, got 4000000"]
}

# options
test mirror-unknown {an option the procedure does not have} -body {
    refused {filpair::cascode_mirror {*}$mirror -type n} {*unknown option -type*}
} -result refused
foreach name {w l fingers cw cl cfingers} {
    test mirror-$name-missing "$name left out" -body {
        refused [list filpair::cascode_mirror {*}[dict remove $mirror -$name]] "*parameter $name is missing*"
    } -result refused
}
test mirror-largest {every bound at once} -body {
    accepted {filpair::cascode_mirror -w 10 -l 10 -fingers 64 -cw 10 -cl 10 -cfingers 64 -dummies 4 -ring_width 2 -ring_gap 2}
} -result drawn

# rows, pins and labels
test mirror-rows {the mirror rows and the cascode islands} -body {
    stub::reset
    set drawn [filpair::cascode_mirror {*}$mirror]
    list [dict get $drawn rows] [dict keys [dict get $drawn row_upper gate_li]] [dict get $drawn cascode rows] \
        [dict get $drawn cascode type]
} -result {{dAABBd dBBAAd} g {dAAd dBBd dBBd dAAd} n}
test mirror-pins {ports and inner nets} -body {
    stub::reset
    set drawn [filpair::cascode_mirror {*}$mirror]
    list [lmap net [lsort [dict keys [dict get $drawn pins]]] {list $net [lindex [dict get $drawn pins $net] 0]}] \
        [lmap net [lsort [dict keys [dict get $drawn labels]]] {list $net [lindex [dict get $drawn labels $net] 0]}]
} -result {{{out m3} {vbn m2} {vss m1} {x m3}} {{n1 m3} {n2 m3}}}
# the wide mirror under a narrow cascode takes the other order of the two metal-3 tracks
foreach {case size} {
    cell    {-w 1 -l 1 -fingers 4 -cw 1 -cl 1 -cfingers 4}
    smallest {-w 0.42 -l 0.15 -fingers 4 -cw 0.42 -cl 0.15 -cfingers 4 -x -2.1 -y 7.005}
    wide    {-w 2 -l 0.5 -fingers 32 -cw 1 -cl 0.5 -cfingers 4 -dummies 2}
} {
    test mirror-mirrored-$case "out mirrors x and n2 mirrors n1 in x about the axis, $case" -body {
        stub::reset
        set drawn [filpair::cascode_mirror {*}$size]
        set axis [dict get $drawn axis]
        set x [mirrored [lindex [dict get $drawn pins x] 1] $axis]
        set n1 [mirrored [lindex [dict get $drawn labels n1] 1] $axis]
        set n2 [filpair::rect_units [lindex [dict get $drawn labels n2] 1]]
        list [expr {$x eq [filpair::rect_units [lindex [dict get $drawn pins out] 1]]}] \
            [expr {[lmap i {0 2} {lindex $n1 $i}] eq [lmap i {0 2} {lindex $n2 $i}]}] \
            [expr {$axis == [dict get $drawn cascode axis]}]
    } -result {1 1 1}
}
test mirror-vbn-edge {vbn starts at the cascode ring's outer edge} -body {
    stub::reset
    set drawn [filpair::cascode_mirror {*}$mirror]
    expr {[lindex [dict get $drawn pins vbn] 1 0] == [lindex [dict get $drawn cascode bbox] 0]}
} -result 1
test mirror-cascode-above {the cascode ring lies above the mirror ring, inside the box} -body {
    stub::reset
    set drawn [filpair::cascode_mirror {*}$mirror]
    lassign [dict get $drawn bbox] x0 y0 x1 y1
    lassign [dict get $drawn cascode bbox] c0 d0 c1 d1
    lassign [lindex [dict get $drawn pins vss] 1] - v0 - v1
    list [expr {$d0 > $v1}] [expr {$d1 == $y1 && $v0 == $y0}]
} -result {1 1}

cleanupTests
