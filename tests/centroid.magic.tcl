# run by tests/all.tcl inside magic -dnull -noconsole
set argv {}
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require filpair

units internal
snap internal
set work [file join $root build tests centroid]
file mkdir $work
cd $work

# draw a pair, extract it and return each gate net's finger centroid in um
proc centroids {cell parameters} {
    cellname rename (UNNAMED) $cell
    load $cell
    set drawn [filpair::cc_pair {*}$parameters]
    dict for {net pin} [dict get $drawn pins] {
        filpair::pin $net {*}$pin
    }
    select top cell
    extract all
    set f [open $cell.ext]
    set lines [split [read $f] \n]
    close $f
    set sums {}
    foreach line $lines {
        if {![string match "device msubckt sky130_fd_pr__nfet_01v8 *" $line]} {
            continue
        }
        # device TYPE MODEL llx lly urx ury l=.. w=.. "substrate" "gate" ...
        set fields [regexp -all -inline {"[^"]*"|\S+} $line]
        lassign [lrange $fields 3 6] x0 y0
        set length [string range [lindex $fields 7] 2 end]
        set width [string range [lindex $fields 8] 2 end]
        set gate [string trim [lindex $fields 10] \"]
        dict lappend sums $gate [list [expr {$x0 + $length / 2.0}] [expr {$y0 + $width / 2.0}]]
    }
    set result {}
    foreach gate [lsort [dict keys $sums]] {
        set points [dict get $sums $gate]
        set sx 0.0
        set sy 0.0
        foreach point $points {
            lassign $point px py
            set sx [expr {$sx + $px}]
            set sy [expr {$sy + $py}]
        }
        set n [llength $points]
        dict set result $gate [list $n [filpair::um [expr {round($sx / $n)}]] [filpair::um [expr {round($sy / $n)}]]]
    }
    return $result
}

# the plan's pair: pitch 1 + 0.28 um, A on gates 1 2 7 8 and B on 3 to 6 of the upper row,
# so both average gate 4.5: x = 4.5 * 1.28 + 0.14 + 1 / 2 = 6.4 um. The rows' centres lie
# at 4 / 2 = 2 um and -0.55 - 4 / 2 = -2.55 um, so both devices sit at y = -0.275 um.
# The dummies (gate on s) are extracted as well and sit at the same centre by symmetry.
test centroid-plan {plan's pair against the hand calculation} -body {
    centroids cc_w4 {-w 4 -l 1 -fingers 8}
} -result {ga {8 6.4 -0.275} gb {8 6.4 -0.275} s {4 6.4 -0.275}}

test centroid-smallest {smallest pair: A and B centroids coincide} -body {
    set c [centroids cc_small {-w 0.42 -l 0.15 -fingers 4}]
    list [expr {[lrange [dict get $c ga] 1 2] eq [lrange [dict get $c gb] 1 2]}] [lindex [dict get $c ga] 0] [lindex [dict get $c gb] 0]
} -result {1 4 4}

test centroid-wide {twelve fingers and two dummies an end: centroids coincide} -body {
    set c [centroids cc_wide {-w 1 -l 0.5 -fingers 12 -dummies 2}]
    list [expr {[lrange [dict get $c ga] 1 2] eq [lrange [dict get $c gb] 1 2]}] [lindex [dict get $c ga] 0] [lindex [dict get $c s] 0]
} -result {1 12 8}

cleanupTests
quit -noprompt
