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

# one device of the list with one field replaced
proc device {field value {base {MA 1 0.5 2 a b}}} {
    set index [lsearch {name w l fingers drain gate} $field]
    return [list [lreplace $base $index $index $value]]
}

set bias {-type n -devices {{MBP 4 1 2 vbp ibias} {MNB 1 3.5 1 vbn vbn}}}

# device sizes at and past their bounds
foreach {field at past bound} {
    w 0.42 0.415 {at least 0.42}
    w 10 10.005 {at most 10}
    l 0.15 0.145 {at least 0.15}
    l 10 10.005 {at most 10}
    fingers 64 66 {at most 64}
} {
    test $field-at-$at "device $field at its bound" -body {
        accepted [list filpair::bias_rows -type n -devices [device $field $at]]
    } -result drawn
    test $field-past-$at "device $field one step past its bound" -body {
        refused [list filpair::bias_rows -type n -devices [device $field $past]] "*parameter devices (MA $field) must be $bound*"
    } -result refused
}
foreach {field value message} {
    w 0.4231 {must be on the 0.005 um grid}
    l 0.5025 {must be on the 0.005 um grid}
    w wide {must be a number}
    l long {must be a number}
    fingers two {must be a whole number}
    fingers 0 {must be positive}
    fingers 3 {must be 1 or even}
} {
    test $field-$value "device $field $value" -body {
        refused [list filpair::bias_rows -type p -devices [device $field $value]] "*parameter devices (MA $field) $message*"
    } -result refused
}
test fingers-one {one finger, drawn without dummies} -body {
    stub::reset
    dict get [lindex [dict get [filpair::bias_rows -type n -devices [device fingers 1]] rows] 0] pattern
} -result A
test fingers-two {two fingers, one run between two dummies} -body {
    stub::reset
    dict get [lindex [dict get [filpair::bias_rows -type n -devices [device fingers 2]] rows] 0] pattern
} -result dAAd

# device list
test devices-most {eight devices} -body {
    set devices {}
    for {set k 1} {$k <= 8} {incr k} {
        lappend devices [list M$k 0.42 0.15 1 d$k g]
    }
    accepted [list filpair::bias_rows -type n -devices $devices]
} -result drawn
test devices-over {nine devices} -body {
    set devices {}
    for {set k 1} {$k <= 9} {incr k} {
        lappend devices [list M$k 0.42 0.15 1 d$k g]
    }
    refused [list filpair::bias_rows -type n -devices $devices] {*parameter devices must hold at most 8 devices, got 9*}
} -result refused
test devices-empty {no device} -body {
    refused {filpair::bias_rows -type n -devices {}} {*parameter devices must be a list of*}
} -result refused
test devices-short {a device of five fields} -body {
    refused {filpair::bias_rows -type n -devices {{MA 1 0.5 2 a}}} {*parameter devices must be a list of*}
} -result refused
test devices-not-list {a device that is not a list} -body {
    refused [list filpair::bias_rows -type n -devices "\{MA 1 0.5 2 a b"] {*parameter devices must be a list of*}
} -result refused
test devices-twice {one name twice} -body {
    refused {filpair::bias_rows -type n -devices {{MA 1 0.5 2 a b} {MA 1 0.5 2 c b}}} {*parameter devices names MA twice*}
} -result refused
test devices-name {a name that is not a word} -body {
    refused [list filpair::bias_rows -type n -devices [device name M.A]] {*parameter devices must name each device*}
} -result refused
test devices-net {a net name with a space in it} -body {
    refused [list filpair::bias_rows -type n -devices [list {MA 1 0.5 2 {a b} c}]] {*parameter devices (MA drain) must be a net name*}
} -result refused
test devices-ring-net-n {a gate on vss in a p+ ring} -body {
    refused [list filpair::bias_rows -type n -devices [device gate vss]] {*parameter devices (MA gate) must not be the ring's net vss*}
} -result refused
test devices-ring-net-p {a drain on vdd in an n+ ring} -body {
    refused [list filpair::bias_rows -type p -devices [device drain vdd]] {*parameter devices (MA drain) must not be the ring's net vdd*}
} -result refused

# Three long rows 10 um wide leave the middle one past the 15 um of lu.2, which only the dry run shows.
test latchup-two {two long rows 10 um wide} -body {
    accepted {filpair::bias_rows -type n -devices {{MA 10 1 64 a b} {MB 10 1 64 b b}}}
} -result drawn
test latchup-three {three long rows 10 um wide} -body {
    refused {filpair::bias_rows -type n -devices {{MA 10 1 64 a b} {MB 10 1 64 b b} {MC 10 1 64 c b}}} \
        {*parameter devices places MB * um from the ring's contacts, more than 15 um*}
} -result refused

# other options at and past their bounds
foreach {name at past bound} {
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
        accepted [list filpair::bias_rows {*}[dict replace $bias -$name $at]]
    } -result drawn
    test $name-past-$at "$name one step past its bound" -body {
        refused [list filpair::bias_rows {*}[dict replace $bias -$name $past]] "*parameter $name must be $bound*"
    } -result refused
}
foreach {name value} {x 0.0025 y -0.0025 ring_width 0.3425 ring_gap 0.4025} {
    test $name-off-grid "$name off the grid" -body {
        refused [list filpair::bias_rows {*}[dict replace $bias -$name $value]] "*parameter $name must be on the 0.005 um grid*"
    } -result refused
    test $name-text "$name not a number" -body {
        refused [list filpair::bias_rows {*}[dict replace $bias -$name wide]] "*parameter $name must be a number*"
    } -result refused
}
test type-other {a type other than n and p} -body {
    refused {filpair::bias_rows {*}[dict replace $bias -type m]} {*parameter type must be one of n, p*}
} -result refused
test option-unknown {an option the rows do not have} -body {
    refused {filpair::bias_rows {*}$bias -dummies 1} {*unknown option -dummies*}
} -result refused
foreach name {type devices} {
    test $name-missing "$name left out" -body {
        refused [list filpair::bias_rows {*}[dict remove $bias -$name]] "*parameter $name is missing*"
    } -result refused
}

# returned pins
foreach {case options nets} {
    n {-type n -devices {{MBP 4 1 2 vbp ibias} {MNB 1 3.5 1 vbn vbn}}} {vbp ibias vbn vss}
    p {-type p -devices {{MPB 4 1 1 vbp vbp} {MPN 4 1 1 vbn vbp}}} {vbp vbn vdd}
} {
    stub::reset
    set drawn [filpair::bias_rows {*}$options -x 2 -y -3]
    set pins [dict get $drawn pins]
    test pins-$case-names "nets in order of first appearance, then the ring's" -body {
        dict keys $pins
    } -result $nets
    test pins-$case-top "every net on metal 3 up to the top edge, left to right" -body {
        lassign [units [dict get $drawn bbox]] - - - top
        set wrong {}
        set last {}
        foreach net [lrange $nets 0 end-1] {
            lassign [dict get $pins $net] layer rect
            lassign [units $rect] x0 - x1 y1
            if {$layer ne "m3" || $y1 != $top || ($last ne "" && $x0 <= $last)} {
                lappend wrong $net
            }
            set last $x1
        }
        set wrong
    } -result {}
    test pins-$case-ring "the ring's net on its metal 1" -body {
        lindex [dict get $pins [lindex $nets end]] 0
    } -result m1
}

cleanupTests
