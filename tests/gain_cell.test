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

# the schematic generator on a table that it must refuse
proc generator_refused {path prefix} {
    global root out
    set netlist [file join $out [file rootname [file tail $path]].spice]
    file delete -force $netlist
    if {![catch {exec [info nameofexecutable] [file join $root cells gain_cell_schematic.tcl] $path $netlist 2>@1} message]} {
        return "exit status 0"
    }
    if {[string first "gain_cell_schematic: $prefix" $message] != 0} {
        return "wrong message: $message"
    }
    if {[file exists $netlist]} {
        return "wrote [file tail $netlist]"
    }
    return refused
}

# the layout under the stub and the schematic generator, on one altered table
proc both_refuse {name prefix args} {
    set path [write_table $name [altered {*}$args]]
    set prefix [string map [list FILE $path] $prefix]
    return [list [refused {filpair::gain_cell -table $path} $prefix] [generator_refused $path $prefix]]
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
    build_refused $width_text "$width_text:[line_of M1]: M1 w must be a decimal number of um"
} -result refused
test build-empty {a table with its header and no rows} -body {
    build_refused $header "$header: no device is listed"
} -result refused
test build-inverter-fingers {MN with 3 fingers, in the real build} -body {
    set path [write_table build_mn_three [altered MN fingers 3]]
    build_refused $path "$path:[line_of MN]: MN fingers must be 1"
} -result refused

test stub-missing-file {no device table} -body {
    refused {filpair::gain_cell -table $absent} "$absent: cannot be read"
} -result refused
test stub-missing-device {M2 left out} -body {
    refused {filpair::gain_cell -table $no_m2} "$no_m2: device M2 is missing"
} -result refused
test stub-width-text {M1's W not a number} -body {
    refused {filpair::gain_cell -table $width_text} "$width_text:[line_of M1]: M1 w must be a decimal number of um"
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
    both_refuse pair_wider "FILE:[line_of M2]: M2 w must equal that of M1 on line [line_of M1]," M2 w 5
} -result {refused refused}
test sizes-pair-narrower {M2 narrower than M1} -body {
    both_refuse pair_narrower "FILE:[line_of M2]: M2 w must equal that of M1 on line [line_of M1]," M2 w 3
} -result {refused refused}
test sizes-reference-fingers {MB with 4 fingers} -body {
    both_refuse reference_four "FILE:[line_of MB]: MB fingers must be 2," MB fingers 4
} -result {refused refused}
test sizes-switch-fingers {MS1 with 3 fingers} -body {
    both_refuse switch_three "FILE:[line_of MS1]: MS1 fingers must be 2," MS1 fingers 3
} -result {refused refused}
test sizes-tail-odd {MT with 21 fingers} -body {
    both_refuse tail_odd "FILE:[line_of MT]: MT fingers must be a multiple of 4," MT fingers 21
} -result {refused refused}
test sizes-tail-even {MT with 18 fingers, even but no multiple of 4} -body {
    both_refuse tail_even "FILE:[line_of MT]: MT fingers must be a multiple of 4," MT fingers 18
} -result {refused refused}
test sizes-tail-wider {MT with 24 fingers} -body {
    set path [write_table tail_wider [altered MT fingers 24]]
    accepted {filpair::gain_cell -table $path}
} -result drawn
test sizes-pair-fingers {M1 and M2 with 6 fingers} -body {
    both_refuse pair_six "FILE:[line_of M1]: M1 fingers must be a multiple of 4," M1 fingers 6 M2 fingers 6
} -result {refused refused}
test sizes-pair-odd {M1 and M2 with 5 fingers} -body {
    both_refuse pair_five "FILE:[line_of M1]: M1 fingers must be a multiple of 4," M1 fingers 5 M2 fingers 5
} -result {refused refused}
test sizes-role {M2 listed as a load} -body {
    both_refuse role "FILE:[line_of M2]: M2 role must be pair, got load" M2 role load
} -result {refused refused}
test sizes-unknown {a device the cell does not have} -body {
    set path [write_table unknown "$table\nMX      pair      nfet_01v8  1     1     1\n"]
    set prefix "$path:[expr {[llength [split $table \n]] + 1}]: name MX is no device of the gain cell"
    list [refused {filpair::gain_cell -table $path} $prefix] [generator_refused $path $prefix]
} -result {refused refused}
test sizes-narrow-inside {M1 and M2 at the smallest width} -body {
    set path [write_table narrow_inside [altered M1 w 0.42 M2 w 0.42]]
    accepted {filpair::gain_cell -table $path}
} -result drawn
test sizes-load-length {a load at another length, so its straps are not in line with the pair's} -body {
    set path [write_table load_length [altered M3 l 0.5 M4 l 0.5]]
    accepted {filpair::gain_cell -table $path}
} -result drawn
test sizes-inverter-width {MP at another width, same length as MN} -body {
    set path [write_table inverter_width [altered MP w 1]]
    accepted {filpair::gain_cell -table $path}
} -result drawn
test sizes-inverter-length {MP at another length than MN} -body {
    both_refuse inverter_length "FILE:[line_of MP]: MP l must equal that of MN on line [line_of MN]," MP l 0.5
} -result {refused refused}
test sizes-inverter-length-shorter {MP shorter than MN} -body {
    both_refuse inverter_shorter "FILE:[line_of MP]: MP l must equal that of MN on line [line_of MN]," MN l 0.5
} -result {refused refused}

# tables that the layout cannot draw as written
test table-mn-fingers {MN with 3 fingers, where the layout draws one} -body {
    both_refuse mn_three "FILE:[line_of MN]: MN fingers must be 1," MN fingers 3
} -result {refused refused}
test table-mp-fingers {MP with 2 fingers, where the layout draws one} -body {
    both_refuse mp_two "FILE:[line_of MP]: MP fingers must be 1," MP fingers 2
} -result {refused refused}
test table-mt-model {MT as a PMOS device} -body {
    both_refuse mt_pmos "FILE:[line_of MT]: MT model must be nfet_01v8, got pfet_01v8" MT model pfet_01v8
} -result {refused refused}
test table-switch-model {MS0 to MS2 as PMOS devices} -body {
    both_refuse switch_pmos "FILE:[line_of MS0]: MS0 model must be nfet_01v8, got pfet_01v8" \
        MS0 model pfet_01v8 MS1 model pfet_01v8 MS2 model pfet_01v8
} -result {refused refused}
test table-off-grid {L 0.1525 on M1 to M4} -body {
    both_refuse off_grid "FILE:[line_of M1]: M1 l must be on the 0.005 um grid, got 0.1525" \
        M1 l 0.1525 M2 l 0.1525 M3 l 0.1525 M4 l 0.1525
} -result {refused refused}
test table-width-off-grid {W 4.001 on MT and MB} -body {
    both_refuse width_off_grid "FILE:[line_of MB]: MB w must be on the 0.005 um grid, got 4.001" MB w 4.001 MT w 4.001
} -result {refused refused}
test table-nan {M1 at W NaN} -body {
    both_refuse nan "FILE:[line_of M1]: M1 w must be a decimal number of um, got \"NaN\"" M1 w NaN
} -result {refused refused}
test table-inf {M3 at L Inf} -body {
    both_refuse inf "FILE:[line_of M3]: M3 l must be a decimal number of um, got \"Inf\"" M3 l Inf M4 l Inf
} -result {refused refused}
test table-overflow {M3 at L 1e400, which Tcl reads as Inf} -body {
    both_refuse overflow "FILE:[line_of M3]: M3 l must be a decimal number of um, got \"1e400\"" M3 l 1e400 M4 l 1e400
} -result {refused refused}
test table-hex {MS0 at W 0x1, which Tcl reads as 1} -body {
    both_refuse hex "FILE:[line_of MS0]: MS0 w must be a decimal number of um, got \"0x1\"" MS0 w 0x1
} -result {refused refused}
test table-negative {M1 and M2 at W -4} -body {
    both_refuse negative "FILE:[line_of M1]: M1 w must be 0.42 to 8 um, got -4" M1 w -4 M2 w -4
} -result {refused refused}
test table-fingers-zero {MB with no fingers} -body {
    both_refuse zero "FILE:[line_of MB]: MB fingers must be a positive whole number, got \"0\"" MB fingers 0
} -result {refused refused}
test table-npc-length {M1 to M4 at L 0.355, where the gate contacts' nitride cuts are drawn as one} -body {
    set path [write_table npc_length [altered M1 l 0.355 M2 l 0.355 M3 l 0.355 M4 l 0.355]]
    accepted {filpair::gain_cell -table $path}
} -result drawn
test table-npc-inverter {MN and MP at L 0.355, one finger each} -body {
    set path [write_table npc_inverter [altered MN l 0.355 MP l 0.355]]
    accepted {filpair::gain_cell -table $path}
} -result drawn

# the documented range, a grid step past each limit and at it
set limits {
    M1 {M1 M2} w 0.42 8     M1 {M1 M2} l 0.15 2
    M3 {M3 M4} w 0.42 8     M3 {M3 M4} l 0.15 2
    MB {MB MT} w 0.42 6     MB {MB MT} l 0.15 2
    MS0 {MS0 MS1 MS2} w 0.42 2     MS0 {MS0 MS1 MS2} l 0.15 5
    MN {MN} w 0.42 2        MN {MN MP} l 0.15 1
    MP {MP} w 0.42 2
}
foreach {first devices field low high} $limits {
    foreach {case value verdict} [list \
            below [expr {$low - 0.005}] refused low $low drawn \
            high $high drawn above [expr {$high + 0.005}] refused] {
        set value [format %.3f $value]
        set changes [concat {*}[lmap device $devices {list $device $field $value}]]
        if {$verdict eq "drawn"} {
            test range-$first-$field-$case "$devices $field at $value" -body {
                set path [write_table range_${first}_${field}_$case [altered {*}$changes]]
                accepted {filpair::gain_cell -table $path}
            } -result drawn
        } else {
            test range-$first-$field-$case "$devices $field at $value" -body {
                both_refuse range_${first}_${field}_$case "FILE:[line_of $first]: $first $field must be $low to $high um, got $value" {*}$changes
            } -result {refused refused}
        }
    }
}
foreach {first devices low high step} {M1 {M1 M2} 4 16 4  M3 {M3 M4} 4 16 4  MT {MT} 8 32 4} {
    foreach {case value verdict} [list below [expr {$low - 1}] refused low $low drawn \
            high $high drawn above [expr {$high + 1}] refused] {
        set changes [concat {*}[lmap device $devices {list $device fingers $value}]]
        if {$verdict eq "drawn"} {
            test range-$first-fingers-$case "$devices with $value fingers" -body {
                set path [write_table range_${first}_fingers_$case [altered {*}$changes]]
                accepted {filpair::gain_cell -table $path}
            } -result drawn
        } else {
            test range-$first-fingers-$case "$devices with $value fingers" -body {
                both_refuse range_${first}_fingers_$case "FILE:[line_of $first]: $first fingers must be $low to $high, got $value" {*}$changes
            } -result {refused refused}
        }
    }
}

# tables that place only with the blocks moved from their sizes
test place-short-tail {MT with 8 fingers, a tail row shorter than the axis} -body {
    set path [write_table short_tail [altered MT fingers 8]]
    accepted {filpair::gain_cell -table $path}
} -result drawn
test place-narrow-tail {MB and MT at 2 um, so x would cross the tail row's buses} -body {
    set path [write_table narrow_tail [altered MB w 2 MT w 2]]
    accepted {filpair::gain_cell -table $path}
} -result drawn
test place-wide-pair {a pair wider than the bottom band} -body {
    set path [write_table wide_pair [altered M1 l 2 M2 l 2 M1 fingers 16 M2 fingers 16 MT w 0.42 MB w 0.42 MT fingers 8]]
    accepted {filpair::gain_cell -table $path}
} -result drawn
test place-over-inverters {a pair that reaches over the inverters' n-well} -body {
    set path [write_table over_inverters [altered M1 l 1.5 M2 l 1.5 M1 fingers 16 M2 fingers 16 MS0 l 0.15 MS1 l 0.15 MS2 l 0.15]]
    accepted {filpair::gain_cell -table $path}
} -result drawn
test generator-cell-name {a subcircuit name that is no SPICE word} -body {
    set netlist [file join $out named.spice]
    set failed [catch {exec [info nameofexecutable] [file join $root cells gain_cell_schematic.tcl] $committed $netlist "gain cell" 2>@1} message]
    list $failed [string match {gain_cell_schematic: the cell name must be *, got "gain cell"*} $message] [file exists $netlist]
} -result {1 1 0}
test generator-named {a fixed table's subcircuit is named as its cell, its header names its table} -body {
    set netlist [file join $out named.spice]
    exec [info nameofexecutable] [file join $root cells gain_cell_schematic.tcl] \
        [file join $root tests cases gain_cell_table_straps_near.txt] $netlist gain_cell_straps_near
    lrange [split [slurp $netlist] \n] 0 1
} -result {{* gain_cell_straps_near: generated by cells/gain_cell_schematic.tcl from tests/cases/gain_cell_table_straps_near.txt, not edited by hand} {.subckt gain_cell_straps_near inp inn out ibias code0 code1 code2 vdd vss}}
test score-prints {the random draw prints its count, whatever the count} -body {
    set output [exec [info nameofexecutable] [file join $root tests gain_cell_score.tcl] -count 4 \
        -work [file join build tests gain_cell score]]
    regexp {gain cell score: [0-4] of 4 tables placed \(seed 18\)} $output
} -result 1
test build-unwritable {a GDS path in a folder that does not exist} -body {
    set gds [file join $out no_such_folder gain_cell.gds]
    set status [catch {exec env GDS=$gds magic -dnull -noconsole -rcfile $magicrc \
        [file join $root cells gain_cell_layout.tcl] < /dev/null 2>@1} message]
    list $status [string match "*gain_cell_layout: $gds was not written*" $message] [file exists $gds]
} -result {1 1 0}

# one verdict and one message from the layout and the schematic, over sizes in and out of range
proc random_size {low high} {
    return [format %.3f [expr {$low + 0.005 * int(rand() * (($high - $low) / 0.005 + 1))}]]
}
expr {srand(7)}
for {set i 1} {$i <= 12} {incr i} {
    set changes {}
    foreach devices {{M1 M2} {M3 M4} {MB MT} {MS0 MS1 MS2} {MN MP}} high {{8 2} {8 2} {6 2} {2 5} {2 1}} {
        lassign $high w_high l_high
        set w [random_size 0.4 [expr {$w_high + 0.1}]]
        set l [random_size 0.14 [expr {$l_high + 0.05}]]
        foreach device $devices {
            lappend changes $device w $w $device l $l
        }
    }
    set path [write_table agree_$i [altered {*}$changes]]
    test agree-$i "layout and schematic on random table $i" -body {
        stub::reset
        set layout [expr {[catch {filpair::gain_cell -table $path} message] ? $message : "drawn"}]
        set netlist [file join $out agree.spice]
        file delete -force $netlist
        if {[catch {exec [info nameofexecutable] [file join $root cells gain_cell_schematic.tcl] $path $netlist 2>@1} schematic]} {
            regsub {^gain_cell_schematic: } [lindex [split $schematic \n] 0] {} schematic
        } else {
            set schematic drawn
        }
        expr {$layout eq $schematic ? "same" : "layout: $layout | schematic: $schematic"}
    } -result same
}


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

# the fixed tables of the sign-off, each drawn with no gap under the spacing rule between two shapes
proc subtract {piece rect} {
    lassign $piece x0 y0 x1 y1
    lassign $rect a0 b0 a1 b1
    if {$a0 >= $x1 || $a1 <= $x0 || $b0 >= $y1 || $b1 <= $y0} {
        return [list $piece]
    }
    set pieces {}
    if {$a0 > $x0} {
        lappend pieces [list $x0 $y0 $a0 $y1]
    }
    if {$a1 < $x1} {
        lappend pieces [list $a1 $y0 $x1 $y1]
    }
    set left [expr {max($x0, $a0)}]
    set right [expr {min($x1, $a1)}]
    if {$b0 > $y0} {
        lappend pieces [list $left $y0 $right $b0]
    }
    if {$b1 < $y1} {
        lappend pieces [list $left $b1 $right $y1]
    }
    return $pieces
}

proc covered {box rects} {
    set pieces [list $box]
    foreach rect $rects {
        set pieces [concat {*}[lmap piece $pieces {subtract $piece $rect}]]
        if {![llength $pieces]} {
            return 1
        }
    }
    return 0
}

# shapes closer than the rule, where the gap between them is not filled by other shapes
proc spacing_errors {layer space} {
    set rects [lsort -unique [lmap rect [painted_rects $layer] {units $rect}]]
    set errors {}
    foreach a $rects {
        lassign $a a0 b0 a1 b1
        foreach c $rects {
            lassign $c c0 d0 c1 d1
            if {$c0 < $a0 || ($c0 == $a0 && $d0 <= $b0)} {
                continue
            }
            set dx [expr {max(0, $c0 - $a1, $a0 - $c1)}]
            set dy [expr {max(0, $d0 - $b1, $b0 - $d1)}]
            if {($dx == 0 && $dy == 0) || $dx * $dx + $dy * $dy >= $space * $space} {
                continue
            }
            set gap [list [expr {$dx ? min($a1, $c1) : max($a0, $c0)}] [expr {$dy ? min($b1, $d1) : max($b0, $d0)}] \
                [expr {$dx ? max($a0, $c0) : min($a1, $c1)}] [expr {$dy ? max($b0, $d0) : min($b1, $d1)}]]
            lassign $gap g0 h0 g1 h1
            if {$g1 > $g0 && $h1 > $h0 && ![covered $gap $rects]} {
                lappend errors "[filpair::rect_um $a] and [filpair::rect_um $c]"
            }
        }
    }
    return $errors
}

set cases [lsort [glob -directory [file join $root tests cases] gain_cell_table_*.txt]]
test fixed-count {at least six fixed tables} -body {
    expr {[llength $cases] >= 6}
} -result 1
test fixed-signed-off {every fixed table is a cell of the sign-off's library list} -body {
    regexp {\[library\]\s*cells\s*=\s*\[([^]]*)\]} [slurp [file join $root signoff filpair.toml]] -> listed
    set listed [regexp -all -inline {gain_cell_\w+} $listed]
    set tables [exec [info nameofexecutable] [file join $root scripts cell_names.tcl] tables]
    expr {[lsort $listed] eq [lsort $tables] ? "same" : "listed $listed, tables $tables"}
} -result same
foreach path [concat [list $committed] $cases] {
    set name [file rootname [file tail $path]]
    test spacing-$name "metal 2 and metal 3 of $name, drawn with the stub" -body {
        stub::reset
        filpair::gain_cell -table $path
        list [spacing_errors m2 [filpair::rule_units m2.2]] [spacing_errors m3 [filpair::rule_units m3.2]]
    } -result {{} {}}
}

cleanupTests
