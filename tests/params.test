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

set pair {-w 4 -l 1 -fingers 8}

test cc_pair-w-inside {W at the smallest binned width} -body {
    accepted {filpair::cc_pair {*}[dict replace $pair -w 0.42]}
} -result drawn
test cc_pair-w-past {W one grid step under the smallest width} -body {
    refused {filpair::cc_pair {*}[dict replace $pair -w 0.415]} {*parameter w must be at least 0.42*}
} -result refused
test cc_pair-l-inside {L at the smallest length} -body {
    accepted {filpair::cc_pair {*}[dict replace $pair -l 0.15]}
} -result drawn
test cc_pair-l-past {L one grid step under the smallest length} -body {
    refused {filpair::cc_pair {*}[dict replace $pair -l 0.145]} {*parameter l must be at least 0.15*}
} -result refused
test cc_pair-fingers-inside {four fingers a device, two a row} -body {
    accepted {filpair::cc_pair {*}[dict replace $pair -fingers 4]}
} -result drawn
test cc_pair-fingers-two {two fingers a device leave one a row, which cannot end on the source} -body {
    refused {filpair::cc_pair {*}[dict replace $pair -fingers 2]} {*parameter fingers must be a multiple of 4*}
} -result refused
test cc_pair-fingers-zero {no fingers} -body {
    refused {filpair::cc_pair {*}[dict replace $pair -fingers 0]} {*parameter fingers must be positive*}
} -result refused
test cc_pair-fingers-odd {odd finger count} -body {
    refused {filpair::cc_pair {*}[dict replace $pair -fingers 3]} {*parameter fingers must be even*}
} -result refused
test cc_pair-fingers-fraction {fingers not a whole number} -body {
    refused {filpair::cc_pair {*}[dict replace $pair -fingers 4.5]} {*parameter fingers must be a whole number*}
} -result refused
test cc_pair-w-text {W not a number} -body {
    refused {filpair::cc_pair {*}[dict replace $pair -w four]} {*parameter w must be a number*}
} -result refused
test cc_pair-w-nan {W not a number in floating point} -body {
    refused {filpair::cc_pair {*}[dict replace $pair -w NaN]} {*parameter w must be a finite number*}
} -result refused
test cc_pair-l-missing {L left out} -body {
    refused {filpair::cc_pair -w 4 -fingers 8} {*parameter l is missing*}
} -result refused
test cc_pair-dummies-zero {a row with no dummy} -body {
    refused {filpair::cc_pair {*}$pair -dummies 0} {*parameter dummies must be positive*}
} -result refused
test cc_pair-unknown {an option the procedure does not have} -body {
    refused {filpair::cc_pair {*}$pair -width 4} {*unknown option -width*}
} -result refused
test cc_pair-option-twice {the same option given twice} -body {
    refused {filpair::cc_pair {*}$pair -w 2} {filpair::cc_pair: option -w is given twice}
} -result refused
test cc_pair-double-dash {an option spelled with two dashes} -body {
    refused {filpair::cc_pair -w 4 -l 1 --fingers 8} {filpair::cc_pair: unknown option --fingers}
} -result refused
test cc_pair-odd-options {the last option without its value} -body {
    refused {filpair::cc_pair {*}$pair -dummies} {filpair::cc_pair: option -dummies has no value}
} -result refused
test cc_pair-fingers-no-value {fingers given last without its value} -body {
    refused {filpair::cc_pair -w 4 -l 1 -fingers} {filpair::cc_pair: option -fingers has no value}
} -result refused
test cc_pair-l-no-value {an option followed by another option} -body {
    refused {filpair::cc_pair -w 4 -l -fingers 8} {filpair::cc_pair: option -l has no value}
} -result refused
test cc_pair-lone-value {a value without an option name in front of it} -body {
    refused {filpair::cc_pair {*}$pair 2} {filpair::cc_pair: value "2" has no option name in front of it}
} -result refused
test cc_pair-stray-value {a second value after an option's own} -body {
    refused {filpair::cc_pair -w 4 1 -l 1 -fingers 8} {filpair::cc_pair: value "1" has no option name in front of it}
} -result refused
test cc_pair-negative-values {negative x and y are values, not options} -body {
    accepted {filpair::cc_pair {*}$pair -x -5 -y -2.5}
} -result drawn

test check-fingers-two {the shared finger check takes two} -body {
    filpair::require_count test fingers 2 1
} -result {}
test check-fingers-zero {the shared finger check refuses zero} -body {
    list [catch {filpair::require_count test fingers 0 1} message] $message
} -result {1 {test: parameter fingers must be positive, got 0}}
test check-fingers-three {the shared finger check refuses three} -body {
    list [catch {filpair::require_count test fingers 3 1} message] $message
} -result {1 {test: parameter fingers must be even, got 3}}

set row {-type n -w 1 -l 0.15 -pattern dAABBd}
test fet_row-inside {plain row} -body {
    accepted {filpair::fet_row {*}$row}
} -result drawn
test fet_row-w-past {W under the smallest width} -body {
    refused {filpair::fet_row {*}[dict replace $row -w 0.415]} {*parameter w must be at least 0.42*}
} -result refused
test fet_row-l-past {L under the smallest length} -body {
    refused {filpair::fet_row {*}[dict replace $row -l 0.145]} {*parameter l must be at least 0.15*}
} -result refused
test fet_row-type {neither n nor p} -body {
    refused {filpair::fet_row {*}[dict replace $row -type x]} {*parameter type must be one of n, p*}
} -result refused
test fet_row-odd-run {a run of one finger ends on a drain} -body {
    refused {filpair::fet_row {*}[dict replace $row -pattern dABBAd]} {*run of 1 A fingers*}
} -result refused
test fet_row-inner-dummy {a dummy inside the row} -body {
    refused {filpair::fet_row {*}[dict replace $row -pattern AAdBB]} {*parameter pattern*}
} -result refused
test fet_row-empty-pattern {no pattern} -body {
    refused {filpair::fet_row {*}[dict replace $row -pattern {}]} {*parameter pattern*}
} -result refused
test fet_row-missing {pattern left out} -body {
    refused {filpair::fet_row -type n -w 1 -l 0.15} {*parameter pattern is missing*}
} -result refused

set ring {-box {0 0 5 5} -type p}
test guard_ring-inside {ring at its smallest width} -body {
    accepted {filpair::guard_ring {*}$ring -width 0.29}
} -result drawn
test guard_ring-width-past {ring one grid step too narrow for its contacts} -body {
    refused {filpair::guard_ring {*}$ring -width 0.285} {*parameter width must be at least 0.29*}
} -result refused
test guard_ring-box-short {box with three numbers} -body {
    refused {filpair::guard_ring -box {0 0 5} -type p} {*parameter box must be four numbers*}
} -result refused
test guard_ring-box-text {box with a word in it} -body {
    refused {filpair::guard_ring -box {0 0 five 5} -type p} {*parameter box must be a number*}
} -result refused
test guard_ring-box-inverted {box with its corners swapped} -body {
    refused {filpair::guard_ring -box {5 5 0 0} -type p} {*x1 > x0*}
} -result refused
test guard_ring-type {ring type missing} -body {
    refused {filpair::guard_ring -box {0 0 5 5}} {*parameter type is missing*}
} -result refused
test guard_ring-type-no-value {ring type given without its value} -body {
    refused {filpair::guard_ring -box {0 0 5 5} -type} {filpair::guard_ring: option -type has no value}
} -result refused
test guard_ring-net {the ring's net follows its type} -body {
    stub::reset
    list [dict get [filpair::guard_ring {*}$ring] net] [dict get [filpair::guard_ring -box {0 0 5 5} -type n] net]
} -result {vss vdd}

test rows-eight {rows of the eight-finger pair} -body {
    filpair::cc_pair_rows 8 1
} -result {dAABBBBAAd dBBAAAABBd}
test rows-four {rows of the smallest pair} -body {
    filpair::cc_pair_rows 4 2
} -result {ddAABBdd ddBBAAdd}

test grid-units {um to grid and back} -body {
    list [filpair::grid_units 0.42] [filpair::um 84] [filpair::grid_units 1.005] [filpair::um -29]
} -result {84 0.42 201 -0.145}

# ring options named as the caller gave them
foreach {primitive call} {
    cc_pair {filpair::cc_pair -w 4 -l 1 -fingers 8}
    mirror_load {filpair::mirror_load -w 4 -l 1 -fingers 8}
    tail_mirror {filpair::tail_mirror -w 4 -l 1 -ratio 4}
    switch_bank {filpair::switch_bank}
} {
    test $primitive-ring-width-past "ring width one grid step under the least" -body {
        refused [list {*}$call -ring_width 0.285] {*parameter ring_width must be at least 0.29*}
    } -result refused
    test $primitive-ring-width-under "ring width of 0.2 um is refused by its own name" -body {
        refused [list {*}$call -ring_width 0.2] {*parameter ring_width must*}
    } -result refused
    test $primitive-ring-gap-past "ring gap one grid step under the least" -body {
        refused [list {*}$call -ring_gap 0.295] {*parameter ring_gap must be at least 0.3*}
    } -result refused
}
test gain_cell-ring-width-under {gain cell ring width of 0.2 um is refused by its own name} -body {
    refused {filpair::gain_cell -table nofile -ring_width 0.2} {*parameter ring_width must be at least 0.29*}
} -result refused
test gain_cell-ring-gap-under {gain cell ring gap under the least} -body {
    refused {filpair::gain_cell -table nofile -ring_gap 0.295} {*parameter ring_gap must be at least 0.3*}
} -result refused

# sizes off the 5 nm grid, which the layout would snap and the schematic copy as given
test cc_pair-lvs-off-grid {the pair that failed LVS, W 1.7 and L 0.155 drawn against 1.6924 and 0.1525 in the schematic} -body {
    refused {filpair::cc_pair -w 0.4231 -l 0.1525 -fingers 4} {*parameter w must be on the 0.005 um grid, got 0.4231}
} -result refused
foreach {name value} {w 0.4231 l 0.1525 x 0.0025 y -0.0025 ring_width 0.3425 ring_gap 0.4025} {
    test cc_pair-$name-off-grid "$name off the grid" -body {
        refused [list filpair::cc_pair {*}[dict replace $pair -$name $value]] "*parameter $name must be on the 0.005 um grid*"
    } -result refused
}
foreach {name value} {w 1.0031 l 0.1525 x 0.0025 y 1.0001} {
    test fet_row-$name-off-grid "$name off the grid" -body {
        refused [list filpair::fet_row {*}[dict replace $row -$name $value]] "*parameter $name must be on the 0.005 um grid*"
    } -result refused
}
test guard_ring-width-off-grid {ring width off the grid} -body {
    refused {filpair::guard_ring {*}$ring -width 0.3425} {*parameter width must be on the 0.005 um grid*}
} -result refused
test guard_ring-box-off-grid {box corner off the grid} -body {
    refused {filpair::guard_ring -box {0 0 5.0025 5} -type p} {*parameter box must be on the 0.005 um grid*}
} -result refused

# each size in one form, whatever the primitive
test returned-form {sizes written with trailing zeros come back in the layout's own form} -body {
    stub::reset
    set drawn [list \
        [filpair::cc_pair -w 4.0 -l 1.00 -fingers 8] \
        [filpair::mirror_load -w 4.0 -l 1.00 -fingers 8] \
        [filpair::tail_mirror -w 4.0 -l 1.00 -ratio 4] \
        [filpair::fet_row -type n -w 4.0 -l 1.00 -pattern AA] \
        [filpair::switch_bank -w 0.420 -l 4.0 -wn 0.50 -wp 1.0 -linv 0.150] \
        [filpair::mim_cap -w 4.0 -l 1.00]]
    lmap result $drawn {dict filter $result key w l wn wp linv}
} -result {{w 4 l 1} {w 4 l 1} {w 4 l 1} {w 4 l 1} {w 0.42 l 4 wn 0.5 wp 1 linv 0.15} {w 4 l 1}}

# upper bounds
test cc_pair-largest {every bound of the pair at once} -body {
    accepted {filpair::cc_pair -w 10 -l 10 -fingers 64 -dummies 4 -ring_width 2 -ring_gap 2}
} -result drawn
# The check alone is called, so that a lost bound fails at once instead of drawing millions of fingers.
test cc_pair-fingers-millions {four million fingers} -body {
    list [catch {filpair::cc_pair_check cc_pair [dict replace $pair -fingers 4000000]} message] $message
} -result {1 {cc_pair: parameter fingers must be at most 64, got 4000000}}
foreach {name at past} {
    w 10 10.005 l 10 10.005 fingers 64 68 dummies 4 5 ring_width 2 2.005 ring_gap 2 2.005
    x 10000 10000.005 y 10000 10000.005 x -10000 -10000.005 y -10000 -10000.005
} {
    set bound [expr {$past < 0 ? "at least $at" : "at most $at"}]
    test cc_pair-$name-at-$at "$name at its bound" -body {
        accepted [list filpair::cc_pair {*}[dict replace $pair -$name $at]]
    } -result drawn
    test cc_pair-$name-past-$at "$name one step past its bound" -body {
        refused [list filpair::cc_pair {*}[dict replace $pair -$name $past]] "*parameter $name must be $bound*"
    } -result refused
}
foreach {name at past} {w 10 10.005 l 10 10.005 x 10000 10000.005 y -10000 -10000.005} {
    set bound [expr {$past < 0 ? "at least $at" : "at most $at"}]
    test fet_row-$name-at-$at "$name at its bound" -body {
        accepted [list filpair::fet_row {*}[dict replace $row -$name $at]]
    } -result drawn
    test fet_row-$name-past-$at "$name one step past its bound" -body {
        refused [list filpair::fet_row {*}[dict replace $row -$name $past]] "*parameter $name must be $bound*"
    } -result refused
}
test fet_row-gates-at {a row of 100 gates} -body {
    accepted {filpair::fet_row {*}[dict replace $row -pattern d[string repeat A 98]d]}
} -result drawn
test fet_row-gates-past {a row of 101 gates} -body {
    refused {filpair::fet_row {*}[dict replace $row -pattern dd[string repeat A 98]d]} {*parameter pattern must have at most 100 gates, got 101}
} -result refused
test guard_ring-width-at {ring at its widest} -body {
    accepted {filpair::guard_ring {*}$ring -width 2}
} -result drawn
test guard_ring-width-over {ring one grid step past its widest} -body {
    refused {filpair::guard_ring {*}$ring -width 2.005} {*parameter width must be at most 2 um*}
} -result refused
test guard_ring-box-at {box corners at the bounds of a place} -body {
    accepted {filpair::guard_ring -box {-10000 -10000 10000 10000} -type p}
} -result drawn
test guard_ring-box-past {box corner one grid step past} -body {
    list [refused {filpair::guard_ring -box {-10000.005 0 5 5} -type p} {*parameter box must be at least -10000 um*}] \
        [refused {filpair::guard_ring -box {0 0 5 10000.005} -type p} {*parameter box must be at most 10000 um*}]
} -result {refused refused}
foreach {primitive call} {
    cc_pair {filpair::cc_pair -w 4 -l 1 -fingers 8}
    mirror_load {filpair::mirror_load -w 4 -l 1 -fingers 8}
    tail_mirror {filpair::tail_mirror -w 4 -l 1 -ratio 4}
    switch_bank {filpair::switch_bank}
} {
    test $primitive-ring-past-largest "ring width and gap one step past their largest" -body {
        list [refused [list {*}$call -ring_width 2.005] {*parameter ring_width must be at most 2 um*}] \
            [refused [list {*}$call -ring_gap 2.005] {*parameter ring_gap must be at most 2 um*}]
    } -result {refused refused}
}

foreach {gap least} {band_gap 0.5 row_gap 1} {
    test gain_cell-$gap-off-grid "gain cell $gap off the grid" -body {
        refused [list filpair::gain_cell -table nofile -$gap [expr {$least + 0.0025}]] "*parameter $gap must be on the 0.005 um grid*"
    } -result refused
    test gain_cell-$gap-past "gain cell $gap one grid step past its bound" -body {
        refused [list filpair::gain_cell -table nofile -$gap 10.005] "*parameter $gap must be at most 10 um*"
    } -result refused
    test gain_cell-$gap-under "gain cell $gap one grid step under its least" -body {
        refused [list filpair::gain_cell -table nofile -$gap [expr {$least - 0.005}]] "*parameter $gap must be at least $least*"
    } -result refused
    test gain_cell-$gap-at-bound "gain cell $gap at its bound reaches the table" -body {
        refused [list filpair::gain_cell -table nofile -$gap 10] "*nofile*"
    } -result refused
}

# poly contacts of a bar: one along it where the nitride cuts would be closer than npc.2
proc poly_contacts {l} {
    stub::reset
    filpair::fet_row -type n -w 1 -l $l -pattern dAAAAd
    return [llength [lsearch -all -exact $stub::calls {paint pc}]]
}
# each dummy has a poly contact of its own as well
test fet_row-npc-merged {at L 0.355 the three contacts of a four-finger bar are drawn as one} -body {
    poly_contacts 0.355
} -result 3
test fet_row-npc-apart {at L 0.36 the nitride cuts keep npc.2, and each contact is drawn alone} -body {
    poly_contacts 0.36
} -result 5

cleanupTests
