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

# mirror load
set load {-w 8 -l 1 -fingers 8}
test load-w-inside {W at the smallest width} -body {
    accepted {filpair::mirror_load {*}[dict replace $load -w 0.42]}
} -result drawn
test load-w-past {W one grid step under} -body {
    refused {filpair::mirror_load {*}[dict replace $load -w 0.415]} {*parameter w must be at least 0.42*}
} -result refused
test load-l-inside {L at the smallest length} -body {
    accepted {filpair::mirror_load {*}[dict replace $load -l 0.15]}
} -result drawn
test load-l-past {L one grid step under} -body {
    refused {filpair::mirror_load {*}[dict replace $load -l 0.145]} {*parameter l must be at least 0.15*}
} -result refused
test load-fingers-inside {four fingers a device} -body {
    accepted {filpair::mirror_load {*}[dict replace $load -fingers 4]}
} -result drawn
test load-fingers-two {two fingers a device} -body {
    refused {filpair::mirror_load {*}[dict replace $load -fingers 2]} {*parameter fingers must be a multiple of 4*}
} -result refused
test load-fingers-zero {no fingers} -body {
    refused {filpair::mirror_load {*}[dict replace $load -fingers 0]} {*parameter fingers must be positive*}
} -result refused
test load-fingers-odd {odd fingers} -body {
    refused {filpair::mirror_load {*}[dict replace $load -fingers 3]} {*parameter fingers must be even*}
} -result refused
test load-w-text {W not a number} -body {
    refused {filpair::mirror_load {*}[dict replace $load -w wide]} {*parameter w must be a number*}
} -result refused
test load-fingers-missing {fingers left out} -body {
    refused {filpair::mirror_load -w 8 -l 1} {*parameter fingers is missing*}
} -result refused
test load-rows {the load's rows and its shared gate} -body {
    stub::reset
    set drawn [filpair::mirror_load {*}$load]
    list [dict get $drawn rows] [dict keys [dict get $drawn row_upper gate_li]] [lsort [dict keys [dict get $drawn pins]]]
} -result {{dAABBBBAAd dBBAAAABBd} g {out vdd x}}

# tail mirror
set tail {-w 4 -l 1 -ratio 10}
test tail-w-inside {W at the smallest width} -body {
    accepted {filpair::tail_mirror {*}[dict replace $tail -w 0.42]}
} -result drawn
test tail-w-past {W one grid step under} -body {
    refused {filpair::tail_mirror {*}[dict replace $tail -w 0.415]} {*parameter w must be at least 0.42*}
} -result refused
test tail-l-past {L one grid step under} -body {
    refused {filpair::tail_mirror {*}[dict replace $tail -l 0.145]} {*parameter l must be at least 0.15*}
} -result refused
test tail-ratio-inside {ratio two} -body {
    accepted {filpair::tail_mirror {*}[dict replace $tail -ratio 2]}
} -result drawn
test tail-ratio-odd {ratio three leaves odd runs of tail fingers} -body {
    refused {filpair::tail_mirror {*}[dict replace $tail -ratio 3]} {*parameter ratio must be even*}
} -result refused
test tail-ratio-zero {ratio zero} -body {
    refused {filpair::tail_mirror {*}[dict replace $tail -ratio 0]} {*parameter ratio must be positive*}
} -result refused
test tail-ratio-text {ratio not a number} -body {
    refused {filpair::tail_mirror {*}[dict replace $tail -ratio ten]} {*parameter ratio must be a whole number*}
} -result refused
test tail-l-missing {L left out} -body {
    refused {filpair::tail_mirror -w 4 -ratio 10} {*parameter l is missing*}
} -result refused
test tail-pattern {reference in the middle of the tail fingers} -body {
    filpair::tail_mirror_pattern 4 1
} -result dTTTTBBTTTTd

# switch bank
test bank-defaults {the default bank} -body {
    accepted {filpair::switch_bank}
} -result drawn
test bank-w-past {switch W one grid step under} -body {
    refused {filpair::switch_bank -w 0.415} {*parameter w must be at least 0.42*}
} -result refused
test bank-l-inside {switch L at the smallest length} -body {
    accepted {filpair::switch_bank -l 0.15}
} -result drawn
test bank-l-past {switch L one grid step under} -body {
    refused {filpair::switch_bank -l 0.145} {*parameter l must be at least 0.15*}
} -result refused
test bank-bits-inside {one bit} -body {
    accepted {filpair::switch_bank -bits 1}
} -result drawn
test bank-bits-zero {no bits} -body {
    refused {filpair::switch_bank -bits 0} {*parameter bits must be positive*}
} -result refused
test bank-bits-top {four bits} -body {
    accepted {filpair::switch_bank -bits 4}
} -result drawn
test bank-bits-over {five bits} -body {
    refused {filpair::switch_bank -bits 5} {*parameter bits must be at most 4*}
} -result refused
test bank-wp-past {inverter pmos one grid step under} -body {
    refused {filpair::switch_bank -wp 0.415} {*parameter wp must be at least 0.42*}
} -result refused
test bank-wn-text {inverter nmos width not a number} -body {
    refused {filpair::switch_bank -wn narrow} {*parameter wn must be a number*}
} -result refused
test bank-linv-past {inverter length one grid step under} -body {
    refused {filpair::switch_bank -linv 0.145} {*parameter linv must be at least 0.15*}
} -result refused
test bank-pins {pins of a two-bit bank} -body {
    stub::reset
    lsort [dict keys [dict get [filpair::switch_bank -bits 2] pins]]
} -result {a b code0 code1 vdd vss}

# sizes off the 5 nm grid
foreach {name value} {w 0.4231 l 0.1525 x 0.0025 y -0.0025 ring_width 0.3425 ring_gap 0.4025} {
    test load-$name-off-grid "$name off the grid" -body {
        refused [list filpair::mirror_load {*}[dict replace $load -$name $value]] "*parameter $name must be on the 0.005 um grid*"
    } -result refused
    test tail-$name-off-grid "$name off the grid" -body {
        refused [list filpair::tail_mirror {*}[dict replace $tail -$name $value]] "*parameter $name must be on the 0.005 um grid*"
    } -result refused
}
foreach {name value} {w 0.4231 l 4.0025 wn 0.4231 wp 0.8425 linv 0.1525 x 0.0025 y -0.0025 ring_width 0.3425 ring_gap 0.4025} {
    test bank-$name-off-grid "$name off the grid" -body {
        refused [list filpair::switch_bank -$name $value] "*parameter $name must be on the 0.005 um grid*"
    } -result refused
}

# upper bounds
test load-largest {every bound of the load at once} -body {
    accepted {filpair::mirror_load -w 10 -l 10 -fingers 64 -dummies 4 -ring_width 2 -ring_gap 2}
} -result drawn
test tail-largest {every bound of the tail at once} -body {
    accepted {filpair::tail_mirror -w 10 -l 10 -ratio 32 -dummies 4 -ring_width 2 -ring_gap 2}
} -result drawn
test bank-largest {every bound of the bank at once} -body {
    accepted {filpair::switch_bank -w 2 -l 10 -bits 4 -wn 10 -wp 10 -linv 2 -ring_width 2 -ring_gap 2}
} -result drawn
# The check alone is called, so that a lost bound fails at once instead of drawing millions of fingers.
test tail-ratio-millions {a ratio of four million} -body {
    list [catch {filpair::tail_mirror_check tail_mirror [dict replace $tail -ratio 4000000]} message] $message
} -result {1 {tail_mirror: parameter ratio must be at most 32, got 4000000}}
test load-fingers-millions {four million fingers} -body {
    list [catch {filpair::mirror_load_check mirror_load [dict replace $load -fingers 4000000]} message] $message
} -result {1 {mirror_load: parameter fingers must be at most 64, got 4000000}}
foreach {name at past} {
    w 10 10.005 l 10 10.005 dummies 4 5 x 10000 10000.005 y -10000 -10000.005
} {
    set bound [expr {$past < 0 ? "at least $at" : "at most $at"}]
    test load-$name-at-$at "$name at its bound" -body {
        accepted [list filpair::mirror_load {*}[dict replace $load -$name $at]]
    } -result drawn
    test load-$name-past-$at "$name one step past its bound" -body {
        refused [list filpair::mirror_load {*}[dict replace $load -$name $past]] "*parameter $name must be $bound*"
    } -result refused
    test tail-$name-at-$at "$name at its bound" -body {
        accepted [list filpair::tail_mirror {*}[dict replace $tail -$name $at]]
    } -result drawn
    test tail-$name-past-$at "$name one step past its bound" -body {
        refused [list filpair::tail_mirror {*}[dict replace $tail -$name $past]] "*parameter $name must be $bound*"
    } -result refused
}
test load-fingers-at {64 fingers a device} -body {
    accepted {filpair::mirror_load {*}[dict replace $load -fingers 64]}
} -result drawn
test load-fingers-past {68 fingers a device} -body {
    refused {filpair::mirror_load {*}[dict replace $load -fingers 68]} {*parameter fingers must be at most 64*}
} -result refused
test tail-ratio-at {ratio 32} -body {
    accepted {filpair::tail_mirror {*}[dict replace $tail -ratio 32]}
} -result drawn
test tail-ratio-past {ratio 34} -body {
    refused {filpair::tail_mirror {*}[dict replace $tail -ratio 34]} {*parameter ratio must be at most 32*}
} -result refused
foreach {name at past} {
    w 2 2.005 l 10 10.005 wn 10 10.005 wp 10 10.005 linv 2 2.005 x 10000 10000.005 y -10000 -10000.005
} {
    set bound [expr {$past < 0 ? "at least $at" : "at most $at"}]
    test bank-$name-at-$at "$name at its bound" -body {
        accepted [list filpair::switch_bank -$name $at]
    } -result drawn
    test bank-$name-past-$at "$name one step past its bound" -body {
        refused [list filpair::switch_bank -$name $past] "*parameter $name must be $bound*"
    } -result refused
}

cleanupTests
