set argv {}
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests stub_magic.tcl]
lappend auto_path [file join $root lib]
package require filpair

set temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set out [file join $temporary gain_cell_cascode_test.[pid]]
file delete -force $out
file mkdir $out
set committed [file join $root sizing cascode_device_table.txt]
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

proc field_of {device field} {
    global table
    set words [regexp -all -inline {\S+} [lindex [split $table \n] [line_of $device]-1]]
    return [lindex $words [lsearch -exact {name role model w l fingers} $field]]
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

# an altered table under the stub, FILE standing for its path in the prefix
proc table_refused {name prefix args} {
    set path [write_table $name [altered {*}$args]]
    set prefix [string map [list FILE $path] $prefix]
    return [refused {filpair::gain_cell_cascode -table $path} $prefix]
}

# the committed table
test cascode-cell-committed {the committed table draws under the stub} -body {
    accepted {filpair::gain_cell_cascode -table $committed}
} -result drawn

test cascode-cell-sizes {primitive options from the committed table} -body {
    set sizes [filpair::cascode_sizes $committed [filpair::read_device_table $committed]]
    set logic [dict get $sizes logic_row]
    list [dict get $sizes cc_pair] [dict get $sizes tail_mirror] [dict get $sizes source_pair] \
        [dict get $sizes cascode_pair] [dict get $sizes cascode_mirror] [dict get $sizes shunt_strings] \
        [dict get $logic -wn] [dict get $logic -wp] [dict get $logic -l]
} -result [list {-w 4 -l 1 -fingers 8 -dummies 1} {-w 4 -l 1 -ratio 10 -dummies 1} \
    {-w 4 -l 1 -fingers 6 -dummies 1} {-type p -w 2 -l 1 -fingers 4 -dummies 1} \
    {-w 1 -l 1 -fingers 4 -cw 1 -cl 1 -cfingers 4 -dummies 1} {-w 0.42 -l 4 -units {2 2 4 4 8 8 4}} \
    0.42 0.84 0.15]

test cascode-cell-row-gap-wider {a row gap of 3 um} -body {
    accepted {filpair::gain_cell_cascode -table $committed -row_gap 3}
} -result drawn

# tables that cannot be read
set absent [file join $out absent.txt]
set empty [write_table empty ""]
set header [write_table header [join [lsearch -all -inline -glob [split $table \n] #*] \n]\n]
set no_cascode [write_table no_mn2c [without MN2C]]

test cascode-cell-table-missing {no device table} -body {
    refused {filpair::gain_cell_cascode -table $absent} "$absent: cannot be read"
} -result refused
test cascode-cell-table-empty {a file with nothing in it} -body {
    refused {filpair::gain_cell_cascode -table $empty} "$empty: no device is listed"
} -result refused
test cascode-cell-table-header {a table with its header and no rows} -body {
    refused {filpair::gain_cell_cascode -table $header} "$header: no device is listed"
} -result refused
test cascode-cell-device-missing {MN2C left out} -body {
    refused {filpair::gain_cell_cascode -table $no_cascode} "$no_cascode: device MN2C is missing"
} -result refused
test cascode-cell-device-unknown {a device the cell does not have} -body {
    set path [write_table unknown "$table\nMX      pair      nfet_01v8  1     1     1\n"]
    refused {filpair::gain_cell_cascode -table $path} \
        "$path:[expr {[llength [split $table \n]] + 1}]: name MX is no device of the cascoded gain cell"
} -result refused
test cascode-cell-model-source {MP1 as an NMOS device} -body {
    table_refused model_source "FILE:[line_of MP1]: MP1 model must be pfet_01v8, got nfet_01v8" MP1 model nfet_01v8
} -result refused
test cascode-cell-model-mirror {MN1C and MN2C as PMOS devices} -body {
    table_refused model_mirror "FILE:[line_of MN1C]: MN1C model must be nfet_01v8, got pfet_01v8" \
        MN1C model pfet_01v8 MN2C model pfet_01v8
} -result refused

# ties, each broken both ways on the tied device
set ties {
    M2 M1 {w l fingers}  MP2 MP1 {w l fingers}  MC2 MC1 {w l fingers}  MN2 MN1 {w l fingers}
    MN2C MN1C {w l fingers}  MB MT {w l}  MS3 MS1 {w l}  MDP MDN {l}
}
foreach {device reference fields} $ties {
    foreach field $fields {
        set value [field_of $device $field]
        foreach case {up down} change {2.0 0.5} {
            set moved [format %g [expr {$value * $change}]]
            test cascode-cell-tie-$device-$field-$case "$device $field at $moved against $value on $reference" -body {
                table_refused tie_${device}_${field}_$case \
                    "FILE:[line_of $device]: $device $field must equal that of $reference on line [line_of $reference]," \
                    $device $field $moved
            } -result refused
        }
    }
}
foreach device {MS2 MS4 MS5 MS6 MS7} {
    test cascode-cell-tie-$device-l "$device at another length than MS1" -body {
        table_refused tie_${device}_l "FILE:[line_of $device]: $device l must equal that of MS1 on line [line_of MS1]," \
            $device l [expr {[field_of MS1 l] + 1}]
    } -result refused
}
test cascode-cell-tie-reference {M1 wider, reported on M2's line} -body {
    table_refused tie_reference "FILE:[line_of M2]: M2 w must equal that of M1 on line [line_of M1]," M1 w 5
} -result refused

# finger counts the floorplan fixes
test cascode-cell-reference-fingers {MB with 4 fingers} -body {
    table_refused mb_four "FILE:[line_of MB]: MB fingers must be 2," MB fingers 4
} -result refused
test cascode-cell-decoder-fingers {MDP with 2 fingers} -body {
    table_refused mdp_two "FILE:[line_of MDP]: MDP fingers must be 1," MDP fingers 2
} -result refused
test cascode-cell-tail-odd {MT with 21 fingers} -body {
    table_refused mt_odd "FILE:[line_of MT]: MT fingers must be a multiple of 4," MT fingers 21
} -result refused
test cascode-cell-tail-even {MT with 22 fingers, even but no multiple of 4} -body {
    table_refused mt_even "FILE:[line_of MT]: MT fingers must be a multiple of 4," MT fingers 22
} -result refused
test cascode-cell-role {M1 and M2 listed as loads} -body {
    table_refused pair_load "FILE:[line_of M1]: M1 role must be pair, got load" M1 role load M2 role load
} -result refused

# size words and sizes
test cascode-cell-off-grid {M1 and M2 at W 4.001} -body {
    table_refused off_grid "FILE: the cell cannot be drawn with these sizes: filpair::cc_pair: parameter w must be on the 0.005 um grid, got 4.001" \
        M1 w 4.001 M2 w 4.001
} -result refused
test cascode-cell-nan {M1 at W NaN} -body {
    table_refused nan "FILE:[line_of M1]: M1 w must be a decimal number of um, got \"NaN\"" M1 w NaN
} -result refused
test cascode-cell-inf {MC1 at L Inf} -body {
    table_refused inf "FILE:[line_of MC1]: MC1 l must be a decimal number of um, got \"Inf\"" MC1 l Inf MC2 l Inf
} -result refused
test cascode-cell-hex {MS1 at W 0x1} -body {
    table_refused hex "FILE:[line_of MS1]: MS1 w must be a decimal number of um, got \"0x1\"" MS1 w 0x1
} -result refused
test cascode-cell-past-range {MC1 and MC2 at W 12, past the cascode pair's limit} -body {
    table_refused cascode_wide "FILE: the cell cannot be drawn with these sizes: filpair::cascode_pair: parameter w must be at most" \
        MC1 w 12 MC2 w 12
} -result refused

# options
test cascode-cell-row-gap-under {a row gap of 1.995 um} -body {
    refused {filpair::gain_cell_cascode -table $committed -row_gap 1.995} \
        "filpair::gain_cell_cascode: parameter row_gap must be at least 2 um"
} -result refused
test cascode-cell-row-gap-text {a row gap that is no number} -body {
    refused {filpair::gain_cell_cascode -table $committed -row_gap wide} \
        "filpair::gain_cell_cascode: parameter row_gap must be a number"
} -result refused
test cascode-cell-option-unknown {an option the cell does not have} -body {
    refused {filpair::gain_cell_cascode -table $committed -gap 2} "filpair::gain_cell_cascode: unknown option -gap"
} -result refused

# geometry of the committed cell
proc painted_rects {{layers *}} {
    set rects {}
    foreach call $stub::calls {
        switch [lindex $call 0] {
            box {
                set last [lrange $call 2 end]
            }
            paint {
                if {[string match $layers [lindex $call 1]]} {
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

proc mirror_of {rect axis} {
    lassign [units $rect] x0 y0 x1 y1
    set twice [expr {2 * [filpair::grid_units $axis]}]
    return [list [expr {$twice - $x1}] $y0 [expr {$twice - $x0}] $y1]
}

# the mismatch of two rectangles as mirror images, or nothing
proc unmirrored {name left right axis} {
    if {[mirror_of $left $axis] eq [units $right]} {
        return {}
    }
    return [list "$name: [filpair::rect_um [mirror_of $left $axis]] mirrored, against $right"]
}

# the tallest metal-3 rectangle centred on x, in grid units
proc riser_at {x} {
    set tallest {}
    foreach rect [painted_rects m3] {
        lassign [units $rect] x0 y0 x1 y1
        if {$x0 + $x1 == 2 * $x && ($tallest eq "" || $y1 - $y0 > [lindex $tallest 3] - [lindex $tallest 1])} {
            set tallest [list $x0 $y0 $x1 $y1]
        }
    }
    return $tallest
}

stub::reset
testConstraint drawn [expr {![catch {filpair::gain_cell_cascode -table $committed} drawn]}]
if {[testConstraint drawn]} {
    set axis [dict get $drawn axis]
    set bbox [dict get $drawn bbox]
}

test cascode-cell-pins {each port on its edge of the cell} -constraints drawn -body {
    lassign [units $bbox] left bottom right top
    set wrong {}
    foreach {net edge} {inp left vdd left inn right out right
            code0 bottom code1 bottom code2 bottom ibias bottom vss bottom} {
        lassign [units [lindex [dict get $drawn pins $net] 1]] x0 y0 x1 y1
        set inside [expr {$x0 >= $left && $y0 >= $bottom && $x1 <= $right && $y1 <= $top}]
        set touching [dict get [dict create left [expr {$x0 == $left}] right [expr {$x1 == $right}] \
            bottom [expr {$y0 == $bottom}]] $edge]
        if {!($inside && $touching)} {
            lappend wrong "$net [lindex [dict get $drawn pins $net] 1] off the $edge edge"
        }
    }
    list [lsort [dict keys [dict get $drawn pins]]] $wrong
} -result {{code0 code1 code2 ibias inn inp out vdd vss} {}}

test cascode-cell-metal-inside {every metal and via shape lies inside the rings' box} -constraints drawn -body {
    lassign [units $bbox] left bottom right top
    set outside {}
    foreach rect [lsort -unique [concat {*}[lmap layer {li m1 m2 m3 mcon via1 via2} {painted_rects $layer}]]] {
        lassign [units $rect] x0 y0 x1 y1
        if {$x0 < $left || $y0 < $bottom || $x1 > $right || $y1 > $top} {
            lappend outside $rect
        }
    }
    set outside
} -result {}

test cascode-cell-folded-mirror {the f1 and f2 risers from the pair are mirror images} -constraints drawn -body {
    unmirrored f1 [lindex [dict get $drawn labels f1] 1] [lindex [dict get $drawn labels f2] 1] $axis
} -result {}

test cascode-cell-outputs-mirror {x and out risers are mirror images, beside the mirror and from the cascodes} \
        -constraints drawn -body {
    lassign [units [dict get $drawn mir bbox]] mirror_left - mirror_right
    set step [filpair::grid_units 0.6]
    set x_outside [riser_at [expr {$mirror_left - $step}]]
    set out_outside [riser_at [expr {$mirror_right + $step}]]
    if {$x_outside eq "" || $out_outside eq ""} {
        return "no riser beside the mirror"
    }
    set x_first [lindex [dict get $drawn labels x] 1]
    set out_first [mirror_of $x_first $axis]
    set found [expr {$out_first in [lmap rect [painted_rects m3] {units $rect}]}]
    list [unmirrored outside [filpair::rect_um $x_outside] [filpair::rect_um $out_outside] $axis] \
        [expr {$found ? "" : "no out riser at [filpair::rect_um $out_first] from the cascodes"}]
} -result {{} {}}

test cascode-cell-blocks-apart {no two blocks' boxes overlap} -constraints drawn -body {
    set boxes {}
    foreach block {nbias pbias tail pair src mc mir dec strings} {
        dict set boxes $block [units [dict get $drawn $block bbox]]
    }
    set overlaps {}
    set names [dict keys $boxes]
    foreach first $names {
        lassign [dict get $boxes $first] a0 b0 a1 b1
        foreach second [lrange $names [lsearch $names $first]+1 end] {
            lassign [dict get $boxes $second] c0 d0 c1 d1
            if {$a0 < $c1 && $c0 < $a1 && $b0 < $d1 && $d0 < $b1} {
                lappend overlaps "$first $second"
            }
        }
    }
    set overlaps
} -result {}

# real builds
proc build {path} {
    global root out magicrc
    set gds [file join $out gain_cell_cascode.gds]
    set errors [file join $out stderr.txt]
    file delete -force $gds $errors
    set status 0
    if {[catch {exec env DRAW=gain_cell_cascode GDS=$gds TABLE=$path magic -dnull -noconsole -rcfile $magicrc \
            [file join $root cells gain_cell_layout.tcl] < /dev/null > /dev/null 2> $errors} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return "magic did not run: $message"
        }
        set status [lindex $code 2]
    }
    set written [expr {[file exists $gds] && [file size $gds] > 0}]
    return [list [expr {$status != 0}] [string trimright [slurp $errors] \n] $written]
}

test cascode-cell-build {the committed table, built in Magic} -body {
    build $committed
} -result {0 {} 1}
test cascode-cell-build-missing {MN2C left out, built in Magic} -body {
    build $no_cascode
} -result [list 1 "gain_cell_layout: $no_cascode: device MN2C is missing" 0]

cleanupTests
file delete -force $out
