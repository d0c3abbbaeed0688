if {[info commands extract] eq ""} {
    puts stderr "centroid.magic.tcl: run it in magic -dnull -noconsole with the sky130A rc file"
    exit 1
}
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

# gate net centroids in um
proc centroids {cell parameters} {
    cellname rename (UNNAMED) $cell
    load $cell
    set drawn [filpair::cc_pair {*}$parameters]
    dict for {net pin} [dict get $drawn pins] {
        filpair::pin $net {*}$pin
    }
    select top cell
    extract all
    set channel [open $cell.ext]
    set lines [split [read $channel] \n]
    close $channel

    # device line: corners in fields 3 to 6, then l=, w=, substrate and gate
    set sums {}
    foreach line $lines {
        if {![string match "device msubckt sky130_fd_pr__nfet_01v8 *" $line]} {
            continue
        }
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
        set sum_x 0.0
        set sum_y 0.0
        foreach point $points {
            lassign $point x y
            set sum_x [expr {$sum_x + $x}]
            set sum_y [expr {$sum_y + $y}]
        }
        set count [llength $points]
        dict set result $gate [list $count [filpair::um [expr {round($sum_x / $count)}]] [filpair::um [expr {round($sum_y / $count)}]]]
    }
    return $result
}

# hand calculation: at a pitch of 1.28 um, A holds gates 1, 2, 7 and 8 of the upper row and B
# gates 3 to 6, so both average gate 4.5 at x = 4.5 * 1.28 + 0.14 + 0.5 = 6.4 um; rows centred
# at y = 2 um and -2.55 um put both devices and the dummies at y = -0.275 um
test centroid-eight {eight-finger pair against the hand calculation} -body {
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
