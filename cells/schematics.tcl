#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require filpair
set out [expr {[llength $argv] > 0 ? [lindex $argv 0] : $here}]

# another list of test cells, as the tests give
if {[llength $argv] > 1} {
    set list_path [lindex $argv 1]
    set list_name $list_path
} else {
    set list_path [file join $here test_cells.tcl]
    set list_name cells/test_cells.tcl
}
source $list_path

# one instance a finger without the shorted dummies, as Magic extracts them
proc fingers {prefix count d g s b model w l} {
    set lines {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend lines "X$prefix$i $d $g $s $b $model w=$w l=$l"
    }
    return $lines
}

proc cc_pair {p} {
    dict with p {}
    set model sky130_fd_pr__nfet_01v8
    return [list {ga gb da db s vss} \
        [concat [fingers A $fingers da ga s vss $model $w $l] [fingers B $fingers db gb s vss $model $w $l]]]
}

proc mirror_load {p} {
    dict with p {}
    set model sky130_fd_pr__pfet_01v8
    return [list {x out vdd} \
        [concat [fingers A $fingers x x vdd vdd $model $w $l] [fingers B $fingers out x vdd vdd $model $w $l]]]
}

proc source_pair {p} {
    dict with p {}
    set model sky130_fd_pr__pfet_01v8
    return [list {g da db vdd} \
        [concat [fingers A $fingers da g vdd vdd $model $w $l] [fingers B $fingers db g vdd vdd $model $w $l]]]
}

proc bias_rows {p} {
    dict with p {}
    set model [expr {$type eq "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]
    set ring_net [filpair::bias_rows_ring_net $type]
    set lines {}
    foreach device $devices {
        lassign $device name w l count drain gate
        lappend lines {*}[fingers ${name}_ $count $drain $gate $ring_net $ring_net $model $w $l]
    }
    return [list [concat [filpair::bias_rows_nets $devices] $ring_net] $lines]
}

proc tail_mirror {p} {
    dict with p {}
    set model sky130_fd_pr__nfet_01v8
    return [list {bias tail vss} \
        [concat [fingers B 2 bias bias vss vss $model $w $l] [fingers T [expr {2 * $ratio}] tail bias vss vss $model $w $l]]]
}

proc switch_bank {p} {
    dict with p {}
    set ports {a b}
    set devices {}
    for {set k 0} {$k < $bits} {incr k} {
        lappend ports code$k
        lappend devices {*}[fingers S${k}_ [expr {1 << $k}] b g$k a vss sky130_fd_pr__nfet_01v8 $w $l]
        lappend devices "XN$k g$k code$k vss vss sky130_fd_pr__nfet_01v8 w=$wn l=$linv"
        lappend devices "XP$k g$k code$k vdd vdd sky130_fd_pr__pfet_01v8 w=$wp l=$linv"
    }
    return [list [concat $ports vdd vss] $devices]
}

proc cascode_pair {p} {
    dict with p {}
    if {$type eq "n"} {
        set model sky130_fd_pr__nfet_01v8
        set body vss
    } else {
        set model sky130_fd_pr__pfet_01v8
        set body vdd
    }
    return [list [list sa da sb db g $body] \
        [concat [fingers A $fingers da g sa $body $model $w $l] [fingers B $fingers db g sb $body $model $w $l]]]
}

proc cascode_mirror {p} {
    dict with p {}
    set model sky130_fd_pr__nfet_01v8
    return [list {x out vbn vss} [concat \
        [fingers MN1_ $fingers n1 x vss vss $model $w $l] [fingers MN2_ $fingers n2 x vss vss $model $w $l] \
        [fingers MN1C_ $cfingers x vbn n1 vss $model $cw $cl] [fingers MN2C_ $cfingers out vbn n2 vss $model $cw $cl]]]
}

# each group a string from x to out, its inner nets named as in the cascoded gain cell
proc shunt_strings {p} {
    dict with p {}
    set ports {x out}
    set devices {}
    set group 0
    foreach count $units {
        incr group
        lappend ports g$group
        for {set i 1} {$i <= $count} {incr i} {
            set from [expr {$i == 1 ? "x" : "s${group}_[expr {$i - 1}]"}]
            set to [expr {$i == $count ? "out" : "s${group}_$i"}]
            lappend devices "XMS${group}_$i $to g$group $from vss sky130_fd_pr__nfet_01v8 w=$w l=$l"
        }
    }
    return [list [concat $ports vss] $devices]
}

# Magic extracts the capacitor with its top plate first, w across and l up
proc mim_cap {p} {
    dict with p {}
    return [list {top bot} [list "XC1 top bot sky130_fd_pr__cap_mim_m3_1 w=$w l=$l"]]
}

# inner nodes of a series pair are named after the gate's output
proc logic_row {p} {
    dict with p {}
    set n "sky130_fd_pr__nfet_01v8 w=$wn l=$l"
    set p "sky130_fd_pr__pfet_01v8 w=$wp l=$l"
    set devices {}
    foreach gate $gates {
        lassign $gate kind y a b
        switch $kind {
            inv {
                lappend devices "X${y}_N $y $a vss vss $n" "X${y}_P $y $a vdd vdd $p"
            }
            nand2 {
                lappend devices "X${y}_NA $y $a ${y}_n vss $n" "X${y}_NB ${y}_n $b vss vss $n" \
                    "X${y}_PA $y $a vdd vdd $p" "X${y}_PB $y $b vdd vdd $p"
            }
            nor2 {
                lappend devices "X${y}_NA $y $a vss vss $n" "X${y}_NB $y $b vss vss $n" \
                    "X${y}_PA ${y}_p $a vdd vdd $p" "X${y}_PB $y $b ${y}_p vdd $p"
            }
        }
    }
    return [list [concat $inputs $outputs vdd vss] $devices]
}

# Every cell goes through its primitive's own check first, so that a size the layout refuses
# writes no schematic and the sizes written are the ones drawn.
set checked {}
dict for {cell entry} $test_cells {
    lassign $entry procedure parameters
    if {[catch {filpair::${procedure}_check "schematics: $cell" $parameters} p]} {
        puts stderr $p
        exit 1
    }
    dict set checked $cell [list $procedure $p]
}

dict for {cell entry} $checked {
    lassign $entry procedure p
    lassign [$procedure $p] ports devices
    set f [open [file join $out $cell.spice] w]
    puts $f "* $cell: generated by cells/schematics.tcl from $list_name, not edited by hand"
    puts $f ".subckt $cell $ports"
    puts $f [join $devices \n]
    puts $f ".ends"
    close $f
}
