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

cleanupTests
