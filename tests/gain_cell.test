set argv {}
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests stub_magic.tcl]
lappend auto_path [file join $root lib]
package require filpair

set out [file join $root build tests gain_cell]
file delete -force $out
file mkdir $out
set committed [file join $root sizing device_table.txt]
set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

proc slurp {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}
set table [slurp $committed]

# altered copies of the device table
proc write_table {name text} {
    global out
    set path [file join $out $name.txt]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

proc line_of {device} {
    global table
    set number 0
    foreach line [split $table \n] {
        incr number
        if {[lindex [regexp -inline {^\S*} $line] 0] eq $device} {
            return $number
        }
    }
    error "device $device is not in the device table"
}

# each triple names a device, a field and its new value
proc altered {args} {
    global table
    set lines [split $table \n]
    foreach {device field value} $args {
        set number [line_of $device]
        set words [regexp -all -inline {\S+} [lindex $lines $number-1]]
        lset words [lsearch -exact {name role model w l fingers} $field] $value
        lset lines $number-1 [join $words "  "]
    }
    return [join $lines \n]
}

proc without {device} {
    global table
    return [join [lreplace [split $table \n] [line_of $device]-1 [line_of $device]-1] \n]
}

proc header_only {} {
    global table
    return [join [lsearch -all -inline -glob [split $table \n] #*] \n]\n
}

# call helpers
proc refused {call prefix} {
    stub::reset
    set failed [catch {uplevel 1 $call} message]
    set painted [stub::painted]
    if {!$failed} {
        return accepted
    }
    if {[string first $prefix $message] != 0} {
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

# the real build, on a table that it must refuse
proc build_refused {path prefix} {
    global root out magicrc
    set gds [file join $out gain_cell.gds]
    set errors [file join $out stderr.txt]
    file delete -force $gds $errors
    set status 0
    if {[catch {exec env GDS=$gds TABLE=$path magic -dnull -noconsole -rcfile $magicrc \
            [file join $root cells gain_cell_layout.tcl] < /dev/null > /dev/null 2> $errors} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return "magic did not run: $message"
        }
        set status [lindex $code 2]
    }
    set lines [split [string trimright [slurp $errors] \n] \n]
    if {$status == 0} {
        return "exit status 0"
    }
    if {[llength $lines] != 1 || [string first "gain_cell_layout: $prefix" [lindex $lines 0]] != 0} {
        return "stderr: [join $lines { | }]"
    }
    if {[file exists $gds]} {
        return "wrote [file tail $gds]"
    }
    return refused
}

# device-table errors, in the real build and under the stub
set absent [file join $out absent.txt]
set no_m2 [write_table no_m2 [without M2]]
set width_text [write_table width_text [altered M1 w four]]
set header [write_table header_only [header_only]]
set empty [write_table empty ""]

test build-missing-file {no device table} -body {
    build_refused $absent "$absent: cannot be read"
} -result refused
test build-missing-device {M2 left out} -body {
    build_refused $no_m2 "$no_m2: device M2 is missing"
} -result refused
test build-width-text {M1's W not a number} -body {
    build_refused $width_text "$width_text:[line_of M1]: w and l must be numbers"
} -result refused
test build-empty {a table with its header and no rows} -body {
    build_refused $header "$header: no device is listed"
} -result refused

test stub-missing-file {no device table} -body {
    refused {filpair::gain_cell -table $absent} "$absent: cannot be read"
} -result refused
test stub-missing-device {M2 left out} -body {
    refused {filpair::gain_cell -table $no_m2} "$no_m2: device M2 is missing"
} -result refused
test stub-width-text {M1's W not a number} -body {
    refused {filpair::gain_cell -table $width_text} "$width_text:[line_of M1]: w and l must be numbers"
} -result refused
test stub-empty {a table with its header and no rows} -body {
    refused {filpair::gain_cell -table $header} "$header: no device is listed"
} -result refused
test stub-empty-file {a file with nothing in it} -body {
    refused {filpair::gain_cell -table $empty} "$empty: no device is listed"
} -result refused

# sizes the primitives cannot draw
test sizes-committed {the committed table, with MB at 2, MT at 20 and MS1 at 2 fingers} -body {
    accepted {filpair::gain_cell -table $committed}
} -result drawn
test sizes-pair-narrow {M1 and M2 both at W 2} -body {
    set path [write_table pair_narrow [altered M1 w 2 M2 w 2]]
    accepted {filpair::gain_cell -table $path}
} -result drawn
test sizes-pair-wider {M2 wider than M1} -body {
    set path [write_table pair_wider [altered M2 w 5]]
    refused {filpair::gain_cell -table $path} "$path:[line_of M2]: M2 must match M1 on line [line_of M1],"
} -result refused
test sizes-reference-fingers {MB with 4 fingers} -body {
    set path [write_table reference_four [altered MB fingers 4]]
    refused {filpair::gain_cell -table $path} "$path:[line_of MB]: MB must have 2 fingers"
} -result refused
test sizes-switch-fingers {MS1 with 3 fingers} -body {
    set path [write_table switch_three [altered MS1 fingers 3]]
    refused {filpair::gain_cell -table $path} "$path:[line_of MS1]: MS1 must have 2 fingers"
} -result refused
test sizes-tail-odd {MT with 21 fingers} -body {
    set path [write_table tail_odd [altered MT fingers 21]]
    refused {filpair::gain_cell -table $path} "$path:[line_of MT]: MT must have a multiple of 4 fingers"
} -result refused
test sizes-tail-even {MT with 18 fingers, even but no multiple of 4} -body {
    set path [write_table tail_even [altered MT fingers 18]]
    refused {filpair::gain_cell -table $path} "$path:[line_of MT]: MT must have a multiple of 4 fingers"
} -result refused
test sizes-tail-wider {MT with 24 fingers} -body {
    set path [write_table tail_wider [altered MT fingers 24]]
    accepted {filpair::gain_cell -table $path}
} -result drawn
test sizes-pair-fingers {M1 and M2 with 6 fingers} -body {
    set path [write_table pair_six [altered M1 fingers 6 M2 fingers 6]]
    refused {filpair::gain_cell -table $path} "$path:[line_of M1]: M1 must have a multiple of 4 fingers"
} -result refused
test sizes-role {M2 listed as a load} -body {
    set path [write_table role [altered M2 role load]]
    refused {filpair::gain_cell -table $path} "$path:[line_of M2]: M2 must have the role pair, got load"
} -result refused
test sizes-unknown {a device the cell does not have} -body {
    set path [write_table unknown "$table\nMX      pair      nfet_01v8  1     1     1\n"]
    refused {filpair::gain_cell -table $path} "$path:[expr {[llength [split $table \n]] + 1}]: the gain cell has no device MX"
} -result refused
test sizes-narrow {M1 and M2 one grid step under the smallest width} -body {
    set path [write_table narrow [altered M1 w 0.415 M2 w 0.415]]
    refused {filpair::gain_cell -table $path} "$path:[line_of M1]: M1 must be at least 0.42 um wide"
} -result refused
test sizes-narrow-inside {M1 and M2 at the smallest width} -body {
    set path [write_table narrow_inside [altered M1 w 0.42 M2 w 0.42]]
    accepted {filpair::gain_cell -table $path}
} -result drawn

test sizes-load-length {a load at another length, so its straps are not in line with the pair's} -body {
    set path [write_table load_length [altered M3 l 0.5 M4 l 0.5]]
    accepted {filpair::gain_cell -table $path}
} -result drawn

# tables the primitives draw but the floorplan cannot place stop before the first shape
test place-short-tail {MT with 8 fingers, a tail row shorter than the axis} -body {
    set path [write_table short_tail [altered MT fingers 8]]
    refused {filpair::gain_cell -table $path} "$path: the cell cannot be drawn with these sizes: filpair::gain_cell: the axis misses"
} -result refused
test place-narrow-tail {MB and MT at 2 um, so x would cross the tail row's buses} -body {
    set path [write_table narrow_tail [altered MB w 2 MT w 2]]
    refused {filpair::gain_cell -table $path} "$path: the cell cannot be drawn with these sizes: filpair::gain_cell: x would cross"
} -result refused
test build-unwritable {a GDS path in a folder that does not exist} -body {
    set gds [file join $out no_such_folder gain_cell.gds]
    set status [catch {exec env GDS=$gds magic -dnull -noconsole -rcfile $magicrc \
        [file join $root cells gain_cell_layout.tcl] < /dev/null 2>@1} message]
    list $status [string match "*gain_cell_layout: $gds was not written*" $message] [file exists $gds]
} -result {1 1 0}
test build-place {the real build on the short tail} -body {
    build_refused [file join $out short_tail.txt] "[file join $out short_tail.txt]: the cell cannot be drawn"
} -result refused
test sizes-inverter-width {MP at another width, same length as MN} -body {
    set path [write_table inverter_width [altered MP w 1]]
    accepted {filpair::gain_cell -table $path}
} -result drawn
test sizes-inverter-length {MP at another length than MN} -body {
    set path [write_table inverter_length [altered MP l 0.5]]
    refused {filpair::gain_cell -table $path} "$path:[line_of MP]: MP must have the length of MN on line [line_of MN],"
} -result refused


proc painted_rects {layer} {
    set rects {}
    foreach call $stub::calls {
        switch [lindex $call 0] {
            box {
                set last [lrange $call 2 end]
            }
            paint {
                if {[lindex $call 1] eq $layer} {
                    lappend rects [filpair::rect_um $last]
                }
            }
        }
    }
    return $rects
}

proc units {values} {
    return [lmap value $values {filpair::grid_units $value}]
}

proc mirrored {left right axis} {
    lassign [units $left] x0 y0 x1 y1
    set twice [expr {2 * [filpair::grid_units $axis]}]
    return [expr {[list [expr {$twice - $x1}] $y0 [expr {$twice - $x0}] $y1] eq [units $right]}]
}

# name got want, in um; the mismatches on the 5 nm grid
proc differences {checks} {
    set wrong {}
    foreach {name got want} $checks {
        if {[filpair::grid_units $got] != [filpair::grid_units $want]} {
            lappend wrong "$name [filpair::um [filpair::grid_units $got]], expected [filpair::um [filpair::grid_units $want]]"
        }
    }
    return $wrong
}

proc centre {rect} {
    lassign $rect x0 - x1
    return [expr {($x0 + $x1) / 2.0}]
}

# the committed cell, as painted
stub::reset
testConstraint drawn [expr {![catch {filpair::gain_cell -table $committed} drawn]}]
if {[testConstraint drawn]} {
    set m3 [painted_rects m3]
    set x_riser [dict get $drawn wires x]
    set out_riser [dict get $drawn wires out]
    set axis [dict get $drawn axis]
}

# hand calculation at the committed size, um
# 8 fingers of each device over two rows, and a dummy at each end
set gates 10
# L + 2 licon.11 + licon.1
set pitch [expr {1 + 2 * 0.055 + 0.17}]
# source bus past a contact column (via.1a / 2 + via.4a), m1.2, half a strap
set overhang [expr {0.15 / 2 + 0.055}]
set strap_half [expr {(0.15 + 2 * 0.055) / 2}]
set spacing [expr {$overhang + 0.14 + $strap_half}]
set risers_apart [expr {2 * ($gates * $pitch / 2 + $spacing)}]

# source channel 2 licon.14 + li.1, bus 0.28 at m2.2, half a via2 and m3.4
set n_channel [expr {2 * 0.19 + 0.17}]
set bus_pitch [expr {0.28 + 0.14}]
set strap_end [expr {0.2 / 2 + 0.065}]
set below_pair [expr {$n_channel + 4 + 0.19 + $bus_pitch + 0.28 / 2 + $strap_end}]

# p contact gap licon.9 + psdm.5a
set p_gap [expr {0.11 + 0.125}]
set above_load [expr {8 + $p_gap + $bus_pitch + 0.28 / 2 + $strap_end}]

# ring gap and width, then row gap
set ring [expr {0.4 + 0.34}]
set pair_top [expr {4 + 0.19 + $bus_pitch + 0.28 / 2 + $strap_end + $ring}]
set load_depth [expr {2 * $p_gap + 0.17 + 8 + $p_gap + $bus_pitch + 0.28 / 2 + $strap_end + $ring}]
set load_offset [expr {$pair_top + 1.5 + $load_depth}]
set riser_length [expr {$below_pair + $load_offset + $above_load}]

test hand-values {the hand calculation itself} -body {
    differences [list \
        apart $risers_apart 13.6 below $below_pair 5.465 above $above_load 8.96 \
        pair_top $pair_top 5.655 load_depth $load_depth 10.34 offset $load_offset 17.495 \
        length $riser_length 31.92]
} -result {}

proc height {rect} {
    return [expr {[lindex $rect 3] - [lindex $rect 1]}]
}

test riser-painted {x and out are each painted once, as the two tallest metal-3 rectangles} \
        -constraints drawn -body {
    set rects [lmap rect $m3 {units $rect}]
    set tallest [lsort -decreasing -command {apply {{a b} {expr {[height $a] - [height $b]}}}} $rects]
    list [lmap net {x out} {llength [lsearch -all -exact $rects [units [dict get $drawn wires $net]]]}] \
        [expr {[lsort [lrange $tallest 0 1]] eq [lsort [list [units $x_riser] [units $out_riser]]]}] \
        [expr {[height [lindex $tallest 2]] < [height [lindex $tallest 1]]}]
} -result {{1 1} 1 1}

test riser-axis {the axis is half the cell's width} -constraints drawn -body {
    differences [list axis $axis [expr {[lindex [dict get $drawn bbox] 2] / 2.0}]]
} -result {}
test riser-mirror {x and out are mirror images about the axis} -constraints drawn -body {
    mirrored $x_riser $out_riser $axis
} -result 1

test riser-spacing {x and out centres, against N p / 2 + s each side} -constraints drawn -body {
    set row [dict get $drawn pair row_upper]
    set row_gates [lmap gate [dict get $row gates] {lindex $gate 1}]
    set first [lindex $row_gates 0]
    set last [lindex $row_gates end]
    set column [expr {[lindex $first 0] - 0.055 - 0.17 / 2}]
    set end_column [expr {$column + [llength $row_gates] * $pitch}]
    lassign [dict get $row source_m1] source_left - source_right
    set ga [lindex [dict get $drawn pair pins ga] 1]
    set gb [lindex [dict get $drawn pair pins gb] 1]
    set checks [list \
        gates_upper [llength $row_gates] $gates \
        gates_lower [llength [dict get $drawn pair row_lower gates]] $gates \
        fingers_a [regexp -all A [join [dict get $drawn pair rows] ""]] 8 \
        fingers_b [regexp -all B [join [dict get $drawn pair rows] ""]] 8 \
        pitch [dict get $row pitch] $pitch \
        row_centre [expr {([lindex $first 0] + [lindex $last 2]) / 2}] $axis \
        overhang_left [expr {$column - $source_left}] $overhang \
        overhang_right [expr {$source_right - $end_column}] $overhang \
        m1_space_left [expr {$source_left - [lindex $ga 2]}] 0.14 \
        m1_space_right [expr {[lindex $gb 0] - $source_right}] 0.14 \
        strap_half [expr {([lindex $ga 2] - [lindex $ga 0]) / 2}] $strap_half \
        x_on_ga [centre $x_riser] [centre $ga] \
        out_on_gb [centre $out_riser] [centre $gb] \
        x_offset [expr {$axis - [centre $x_riser]}] [expr {$gates * $pitch / 2 + $spacing}] \
        out_offset [expr {[centre $out_riser] - $axis}] [expr {$gates * $pitch / 2 + $spacing}] \
        apart [expr {[centre $out_riser] - [centre $x_riser]}] $risers_apart]
    differences $checks
} -result {}

test riser-length {x and out run from the pair's lowest drain strap to the load's highest} -constraints drawn -body {
    set pair_origin [lindex [dict get $drawn pair row_upper diff] 1]
    set load_origin [lindex [dict get $drawn load row_upper diff] 1]
    lassign [dict get $drawn pair row_lower diff] - lower_bottom - lower_top
    lassign [dict get $drawn pair row_lower drain_m2 A] - a_bottom - a_top
    lassign [dict get $drawn pair row_lower drain_m2 B] - - - b_top
    lassign [dict get $drawn load row_upper diff] - - - load_diff_top
    lassign [dict get $drawn load row_upper drain_m2 B] - out_bottom - out_top
    lassign [dict get $drawn load row_upper drain_m2 A] - - - x_top
    lassign [lindex [dict get $drawn pair pins da] 1] - da_bottom
    lassign [lindex [dict get $drawn pair pins db] 1] - db_bottom - db_top
    lassign [lindex [dict get $drawn load pins out] 1] - - - load_out_top
    lassign [lindex [dict get $drawn load pins x] 1] - load_x_bottom
    lassign [dict get $drawn pair bbox] - - - pair_box_top
    lassign [dict get $drawn load bbox] - load_box_bottom
    set checks {}
    foreach riser [list $x_riser $out_riser] name {x out} {
        lassign $riser - bottom - top
        lappend checks \
            ${name}_length [expr {$top - $bottom}] $riser_length \
            ${name}_bottom [expr {$pair_origin - $bottom}] $below_pair \
            ${name}_top [expr {$top - $load_origin}] $above_load
    }
    lappend checks \
        n_channel [expr {$pair_origin - $lower_top}] $n_channel \
        pair_w [expr {$lower_top - $lower_bottom}] 4 \
        n_gap [expr {$lower_bottom - $b_top}] 0.19 \
        pair_bus_pitch [expr {$b_top - $a_top}] $bus_pitch \
        pair_bus [expr {$a_top - $a_bottom}] 0.28 \
        da_end [expr {($a_bottom + $a_top) / 2 - $da_bottom}] $strap_end \
        lowest_strap [expr {min($da_bottom, $db_bottom)}] [lindex $x_riser 1] \
        load_w [expr {$load_diff_top - $load_origin}] 8 \
        load_bus_pitch [expr {$out_bottom - ($x_top - 0.28)}] $bus_pitch \
        load_first_bus [expr {$x_top - 0.28 - $load_diff_top}] $p_gap \
        out_end [expr {$load_out_top - ($out_bottom + $out_top) / 2}] $strap_end \
        highest_strap $load_out_top [lindex $x_riser 3] \
        pair_top [expr {$pair_box_top - $pair_origin}] $pair_top \
        pair_ring [expr {$pair_box_top - $db_top}] $ring \
        row_gap [expr {$load_box_bottom - $pair_box_top}] 1.5 \
        load_depth [expr {$load_origin - $load_box_bottom}] $load_depth \
        load_ring [expr {$load_x_bottom - $load_box_bottom}] $ring \
        load_offset [expr {$load_origin - $pair_origin}] $load_offset
    differences $checks
} -result {}

test inputs-mirror {inp and inn wires are mirror images about the axis} -constraints drawn -body {
    mirrored [dict get $drawn wires inp] [dict get $drawn wires inn] $axis
} -result 1
test inputs-pins {the inp and inn pins are mirror images at the cell's edges} -constraints drawn -body {
    lassign [dict get $drawn pins inp] inp_layer inp
    lassign [dict get $drawn pins inn] inn_layer inn
    list $inp_layer $inn_layer [mirrored $inp $inn $axis] \
        [expr {[lindex $inp 0] == 0}] [expr {[lindex $inn 2] == [lindex [dict get $drawn bbox] 2]}]
} -result {m2 m2 1 1 1}
test inputs-painted {inp and inn are each painted as one metal-2 rectangle} -constraints drawn -body {
    set m2 [lmap rect [painted_rects m2] {units $rect}]
    lmap net {inp inn} {llength [lsearch -all -exact $m2 [units [dict get $drawn wires $net]]]}
} -result {1 1}

cleanupTests
