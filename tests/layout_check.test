set argv {}
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root cells test_cells.tcl]

set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
set checker [file join $root checks layout_check.py]
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set work [file join $root build tests layout_check]
file delete -force $work
file mkdir $work

# draw a case into GDS
proc draw {script name args} {
    global root magicrc work
    set gds [file join $work $name.gds]
    set log [file join $work $name.log]
    set failed [catch {
        exec env CASE=$name GDS=$gds {*}$args magic -dnull -noconsole -rcfile $magicrc \
            [file join $root tests cases $script.tcl] < /dev/null >& $log
    } message]
    if {$failed || ![file exists $gds]} {
        error "magic did not write $name.gds ($message), see $log"
    }
    return $gds
}

# check status and output lines
proc check {args} {
    global python checker
    if {[catch {exec $python $checker {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return [list error $output]
        }
        # exec's own line on a non-zero exit
        regsub {\nchild process exited abnormally$} $output {} output
        return [list [lindex $code 2] {*}[split $output \n]]
    }
    return [list 0 {*}[split $output \n]]
}

proc write_file {path text} {
    set f [open $path wb]
    puts -nonewline $f $text
    close $f
}

# smallest pair: lower row 0.55 um of channel and 0.42 um of width below the upper one
set upper "NMOS row at (-0.145, 0) um, 6 devices"
set lower "NMOS row at (-0.145, -0.97) um, 6 devices"

set clean [draw layout_pair_clean pair_clean]
test pair-clean {the pair as drawn passes} -body {
    check $clean
} -result {0 {layout check: pair_clean: pass (2 rows, 2 matched)}}
test pair-clean-named {the cell named on the command line} -body {
    check $clean pair_clean
} -result {0 {layout check: pair_clean: pass (2 rows, 2 matched)}}

foreach side {bottom top left right} {
    test ring-open-$side "ring with its $side side erased" -body {
        check [draw layout_ring_open_side ring_open_$side SIDE=$side]
    } -result [list 1 \
        "layout check: ring_open_$side: $upper: no closed p+ guard ring around it" \
        "layout check: ring_open_$side: $lower: no closed p+ guard ring around it"]
    test ring-gap-$side "ring with a 5 nm cut in the tap of its $side side, li and metal 1 closed" -body {
        check [draw layout_ring_gap ring_gap_$side SIDE=$side]
    } -result [list 1 \
        "layout check: ring_gap_$side: $upper: no closed p+ guard ring around it" \
        "layout check: ring_gap_$side: $lower: no closed p+ guard ring around it"]
}

foreach corner {lower_left lower_right upper_left upper_right} {
    test ring-corner-$corner "ring whose $corner corner is erased, two sides meeting at a point" -body {
        check [draw layout_ring_corner ring_corner_$corner CORNER=$corner]
    } -result [list 1 \
        "layout check: ring_corner_$corner: $upper: no closed p+ guard ring around it" \
        "layout check: ring_corner_$corner: $lower: no closed p+ guard ring around it"]
}

foreach row {upper lower} {
    set where [expr {$row eq "upper" ? "(-0.145, 0)" : "(-0.145, -0.97)"}]
    foreach end {left right} {
        test dummy-$row-$end "the $row row without its $end dummy" -body {
            check [draw layout_dummy_removed dummy_${row}_$end ROW=$row END=$end TURN=0]
        } -result [list 1 "layout check: dummy_${row}_$end: NMOS row at $where um, 5 devices: matched row has no dummy at its $end end"]
    }
}

# left end turned to top
foreach end {left right} turned {top bottom} {
    test dummy-turned-$end "the upper row without its $end dummy, turned to run upward" -body {
        set result [check [draw layout_dummy_removed dummy_turned_$end ROW=upper END=$end TURN=90]]
        list [lindex $result 0] [llength $result] \
            [string match "layout check: dummy_turned_$end: NMOS row at * um, 5 devices: matched row has no dummy at its $turned end" [lindex $result 1]]
    } -result {1 2 1}
}

set single "NMOS row at (-0.145, 0) um, 6 devices"
test ring-type-n-in-p {NMOS row in a p+ ring} -body {
    check [draw layout_ring_type type_n_p ROW=n RING=p WELL=keep]
} -result {0 {layout check: type_n_p: pass (1 rows, 1 matched)}}
test ring-type-p-in-n {PMOS row in an n+ ring} -body {
    check [draw layout_ring_type type_p_n ROW=p RING=n WELL=keep]
} -result {0 {layout check: type_p_n: pass (1 rows, 1 matched)}}
test ring-type-n-in-n {NMOS row in an n+ ring whose well is cut back to the ring} -body {
    check [draw layout_ring_type type_n_n ROW=n RING=n WELL=cut]
} -result [list 1 "layout check: type_n_n: $single: no closed p+ guard ring around it (only a closed n+ ring)"]
test ring-type-p-in-p {PMOS row in its own well inside a p+ ring} -body {
    check [draw layout_ring_type type_p_p ROW=p RING=p WELL=keep]
} -result [list 1 "layout check: type_p_p: [string map {NMOS PMOS} $single]: no closed n+ guard ring around it (only a closed p+ ring)"]
test ring-type-n-in-well {n+ row inside the n+ ring's well} -body {
    check [draw layout_ring_type type_n_well ROW=n RING=n WELL=keep]
} -result [list 1 "layout check: type_n_well: [string map {NMOS PMOS} $single]: diffusion is not all under psdm"]

test row-single {one device, no dummies: not matched} -body {
    check [draw layout_row row_single PATTERN=AAAA TIE=0 PLACE=inside WELL=none]
} -result {0 {layout check: row_single: pass (1 rows, 0 matched)}}
test row-mirror {one gate, two drains, dummies at both ends} -body {
    check [draw layout_row row_mirror PATTERN=dAABBd TIE=1 PLACE=inside WELL=none]
} -result {0 {layout check: row_mirror: pass (1 rows, 1 matched)}}
test row-mirror-bare {one gate, two drains, no dummies} -body {
    check [draw layout_row row_mirror_bare PATTERN=AABB TIE=1 PLACE=inside WELL=none]
} -result [list 1 \
    "layout check: row_mirror_bare: NMOS row at (-0.145, 0) um, 4 devices: matched row has no dummy at its left end" \
    "layout check: row_mirror_bare: NMOS row at (-0.145, 0) um, 4 devices: matched row has no dummy at its right end"]
test row-pair-bare {two gates, no dummies} -body {
    check [draw layout_row row_pair_bare PATTERN=AABB TIE=0 PLACE=inside WELL=none]
} -result [list 1 \
    "layout check: row_pair_bare: NMOS row at (-0.145, 0) um, 4 devices: matched row has no dummy at its left end" \
    "layout check: row_pair_bare: NMOS row at (-0.145, 0) um, 4 devices: matched row has no dummy at its right end"]
test row-beside-ring {closed ring next to the row, not around it} -body {
    check [draw layout_row row_beside PATTERN=dAAAAd TIE=0 PLACE=beside WELL=none]
} -result [list 1 "layout check: row_beside: $single: no closed p+ guard ring around it"]
test row-half-well {row with an n-well over half of it} -body {
    check [draw layout_row row_half_well PATTERN=dAAAAd TIE=0 PLACE=inside WELL=half]
} -result [list 1 "layout check: row_half_well: mixed row at (-0.145, 0) um, 6 devices: diffusion crosses the n-well edge"]
test gate-cut {a gate that stops halfway across its diffusion} -body {
    check [draw layout_gate_cut gate_cut]
} -result [list 1 "layout check: gate_cut: $upper: gate at (0.645, 0.315) um does not split its diffusion in two (source/drain pieces touching it: 1)"]

test no-transistor {a ring with nothing in it} -body {
    check [draw layout_ring_only ring_only]
} -result {2 {layout check: ring_only: no transistor (poly over diffusion)}}

test file-missing {no file} -body {
    check [file join $work missing.gds]
} -result [list 2 "layout check: [file join $work missing.gds]: no such file"]
test file-text {a text file named .gds} -body {
    set path [file join $work text.gds]
    write_file $path "this is not a layout\n"
    check $path
} -result [list 2 "layout check: [file join $work text.gds]: not a GDS file"]
test file-empty {an empty file} -body {
    set path [file join $work empty.gds]
    write_file $path ""
    check $path
} -result [list 2 "layout check: [file join $work empty.gds]: not a GDS file"]
test file-truncated {the clean pair cut short} -body {
    set f [open $clean rb]
    set data [read $f 3000]
    close $f
    set path [file join $work truncated.gds]
    write_file $path $data
    set result [check $path]
    list [lindex $result 0] [string match "layout check: $path: cannot be read: *" [lindex $result 1]]
} -result {2 1}
test cell-missing {a cell name the GDS does not hold} -body {
    check $clean nocell
} -result [list 2 "layout check: $clean: no cell named nocell"]
test cell-two-tops {two top cells and none named} -body {
    set path [file join $work two_tops.gds]
    exec $python [file join $root tests cases layout_two_tops.py] $path
    check $path
} -result [list 2 "layout check: [file join $work two_tops.gds]: 2 top cells (second first), name the one to check"]
test usage-none {no arguments} -body {
    check
} -result {2 {layout check: usage: layout_check.py [--rows] GDS [CELL]}}
test usage-extra {three arguments} -body {
    check $clean pair_clean more
} -result {2 {layout check: usage: layout_check.py [--rows] GDS [CELL]}}
test no-klayout {a python without the klayout module} -body {
    # -S leaves out the site packages, which hold the klayout module
    set result [catch {exec $python -S $checker $clean 2>@1} output options]
    list $result [lindex [dict get $options -errorcode] 2] [string match "layout check: the klayout module cannot be loaded*" $output]
} -result {1 2 1}

# test cells from make
set built [catch {exec make -C $root layouts 2>@1} message]
test cells-built {make layouts builds every test cell} -body {
    list $built [lmap cell [dict keys $test_cells] {file exists [file join $root build gds $cell.gds]}]
} -result [list 0 [lrepeat [dict size $test_cells] 1]]

# capacitor cells are refused
foreach cell [dict keys $test_cells] {
    if {[lindex [dict get $test_cells $cell] 0] eq "mim_cap"} {
        test cell-$cell "capacitor cell $cell is refused for having no transistor" -body {
            set result [check [file join $root build gds $cell.gds]]
            list [lindex $result 0] [string match "*no transistor*" [join [lrange $result 1 end]]]
        } -result {2 1}
        continue
    }
    test cell-$cell "test cell $cell passes" -body {
        set result [check [file join $root build gds $cell.gds]]
        list [lindex $result 0] [llength $result] [string match "layout check: $cell: pass (*)" [lindex $result 1]]
    } -result {0 2 1}
}

# hand count: eight fingers give the rows dAABBBBAAd and dBBAAAABBd, ten gates and two gate nets
# each; diffusion from 0.085 + 0.06 um left of the first contact column, lower row 0.55 um of
# channel and 4 um of width below the upper one
test hand-cc_pair_w4_l1_f8 {rows of the eight-finger pair against the hand count} -body {
    check --rows [file join $root build gds cc_pair_w4_l1_f8.gds]
} -result [list 0 \
    "layout check: cc_pair_w4_l1_f8: NMOS row at (-0.145, 0) um, 10 devices, matched, gates dAABBBBAAd" \
    "layout check: cc_pair_w4_l1_f8: NMOS row at (-0.145, -4.55) um, 10 devices, matched, gates dBBAAAABBd" \
    "layout check: cc_pair_w4_l1_f8: pass (2 rows, 2 matched)"]

cleanupTests
