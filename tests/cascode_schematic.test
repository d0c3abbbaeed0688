set argv {}
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root cells gain_cell_cascode_schematic.tcl]
set table [file join $root sizing cascode_device_table.txt]
set work [file join $root build tests cascode_schematic]
lappend auto_path [file join $root lib]
package require filpair
file delete -force $work
file mkdir $work

proc slurp {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

proc spit {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# exit status and output of the script, without the note that exec adds on a non-zero exit
proc run_script {args} {
    global script
    set failed [catch {exec tclsh $script {*}$args 2>@1} output options]
    set status 0
    if {$failed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    list $status $output
}

# a copy of the committed table with rows replaced
proc table_copy {name edits} {
    global table work
    set text [slurp $table]
    foreach {from to} $edits {
        if {[string first $from $text] < 0} {
            error "case $name: \"$from\" is not in the table"
        }
        set text [string map [list $from $to] $text]
    }
    set path [file join $work $name.txt]
    spit $path $text
    return $path
}

# exit status, output and whether a netlist was written
proc refusal {name edits {cell gain_cell_cascode}} {
    global work
    set out [file join $work $name.spice]
    set result [run_script [table_copy $name $edits] $out $cell]
    lappend result [file exists $out]
}

# the netlist of a table, or an error with the script's message
proc netlist {path name} {
    global work
    set out [file join $work $name.spice]
    lassign [run_script $path $out] status output
    if {$status} {
        error "the schematic script gave $status: $output"
    }
    return [slurp $out]
}

# name -> {d g s b model w l} of every instance
proc instances {text} {
    set found {}
    foreach {- name d g s b model w l} [regexp -all -inline -line \
            {^(X\S+) (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__(\S+) w=(\S+) l=(\S+)$} $text] {
        dict set found $name [list $d $g $s $b $model $w $l]
    }
    return $found
}

test cascode-schematic-committed {the committed table gives exactly cells/gain_cell_cascode.spice} -body {
    file mkdir [file join $work cells]
    set out [file join $work cells gain_cell_cascode.spice]
    list [run_script $table $out] [expr {[slurp $out] eq [slurp [file join $root cells gain_cell_cascode.spice]]}]
} -result {{0 {}} 1}

# refusals
test cascode-schematic-missing-device {a table without MN2C} -body {
    refusal no_mn2c {"MN2C    cascode   nfet_01v8  1     1     4\n" ""}
} -result [list 1 "gain_cell_cascode_schematic: [file join $work no_mn2c.txt]: device MN2C is missing" 0]
test cascode-schematic-wrong-model {MC1 as nfet_01v8} -body {
    refusal mc1_nfet {"MC1     cascode   pfet_01v8" "MC1     cascode   nfet_01v8"}
} -result [list 1 "gain_cell_cascode_schematic: [file join $work mc1_nfet.txt]:11: MC1 must be pfet_01v8, got \"nfet_01v8\"" 0]
test cascode-schematic-unknown-device {a device MX1 that the cell does not have} -body {
    refusal unknown {"MDN     logic" "MX1     bias      nfet_01v8  4     1     1\nMDN     logic"}
} -result [list 1 "gain_cell_cascode_schematic: [file join $work unknown.txt]:28: name MX1 is no device of the cascoded gain cell" 0]
test cascode-schematic-logic-fingers {MDN with 2 fingers} -body {
    refusal mdn_two {"MDN     logic     nfet_01v8  0.42  0.15  1" "MDN     logic     nfet_01v8  0.42  0.15  2"}
} -result [list 1 "gain_cell_cascode_schematic: [file join $work mdn_two.txt]:28: MDN is one device of each gate and takes 1 finger" 0]
test cascode-schematic-off-grid {a shunt width of 0.421 um, off the 5 nm grid} -body {
    lreplace [refusal off_grid {"MS1     shunt     nfet_01v8  0.42" "MS1     shunt     nfet_01v8  0.421"}] 1 1
} -result {1 0}
test cascode-schematic-on-grid {a shunt width of 0.425 um, on the grid, is written as such} -body {
    set text [netlist [table_copy on_grid {"MS1     shunt     nfet_01v8  0.42" "MS1     shunt     nfet_01v8  0.425"}] on_grid]
    lsort -unique [lmap {name device} [instances $text] {
        if {![string match XMS1_* $name]} continue
        lindex $device 5
    }]
} -result 0.425
test cascode-schematic-zero-length {a tail length of 0} -body {
    refusal zero_length {"MT      tail      nfet_01v8  4     1 " "MT      tail      nfet_01v8  4     0 "}
} -result [list 1 "gain_cell_cascode_schematic: [file join $work zero_length.txt]:8: MT: parameter l must be at least 0.005 um, got 0" 0]
test cascode-schematic-upper-case {an upper-case cell name} -body {
    refusal upper {} Gain_Cell_Cascode
} -result {1 {gain_cell_cascode_schematic: the cell name must be lower-case letters, digits and underscores, got "Gain_Cell_Cascode"} 0}
test cascode-schematic-missing-table {a table that is not there} -body {
    set out [file join $work missing.spice]
    list {*}[run_script [file join $work none.txt] $out] [file exists $out]
} -result [list 1 "gain_cell_cascode_schematic: [file join $work none.txt]: cannot be read" 0]

# instances against the rows of a table
proc finger_problems {path name} {
    set devices [filpair::read_device_table $path]
    set found [instances [netlist $path $name]]
    set problems {}
    dict for {device row} $devices {
        lassign $row role model w l count
        if {$role eq "logic"} {
            continue
        }
        set names [lsort -dictionary [lsearch -all -inline -glob [dict keys $found] X${device}_*]]
        set expected {}
        for {set i 1} {$i <= $count} {incr i} {
            lappend expected X${device}_$i
        }
        if {$names ne $expected} {
            lappend problems "$device: [llength $names] instances against $count"
        }
        foreach instance $names {
            if {[lrange [dict get $found $instance] 4 6] ne [list $model $w $l]} {
                lappend problems "$instance: [lrange [dict get $found $instance] 4 6] against $model $w $l"
            }
        }
    }

    # decoder gates at the size of MDN or MDP
    foreach {instance device} $found {
        if {![regexp {^X\w+?_(NA|NB|PA|PB|N|P)$} $instance]} {
            continue
        }
        set row [dict get $devices [expr {[lindex $device 4] eq "nfet_01v8" ? "MDN" : "MDP"}]]
        if {[lrange $device 4 6] ne [lrange $row 1 3]} {
            lappend problems "$instance: [lrange $device 4 6] against [lrange $row 1 3]"
        }
    }
    return $problems
}

test cascode-schematic-fingers {every row of the committed table gives its count of instances at its size} -body {
    finger_problems $table fingers
} -result {}
test cascode-schematic-fingers-changed {MT at 12 fingers, MC2 at 3 and MS3 at 5 units give those counts} -body {
    finger_problems [table_copy fingers_changed {
        "MT      tail      nfet_01v8  4     1     20" "MT      tail      nfet_01v8  4     1     12"
        "MC2     cascode   pfet_01v8  2     1     4" "MC2     cascode   pfet_01v8  2     1     3"
        "MS3     shunt     nfet_01v8  0.42  4     4" "MS3     shunt     nfet_01v8  0.42  4     5"}] fingers_changed
} -result {}

# each shunt group walked from x as one string to out, every unit on its line's gate and on vss,
# with nothing else on the nets between units
proc shunt_problems {text} {
    set found [instances $text]
    set problems {}
    for {set group 1} {$group <= 7} {incr group} {
        set units [lsearch -all -inline -glob [dict keys $found] XMS${group}_*]
        set others [dict filter $found script {name -} {expr {$name ni $units}}]
        set net x
        set walked {}
        while {$net ne "out"} {
            set next [lmap unit $units {
                if {$unit in $walked} continue
                lassign [dict get $found $unit] d g s
                if {$d ne $net && $s ne $net} continue
                set unit
            }]
            if {[llength $next] != 1} {
                lappend problems "MS$group: [llength $next] units go on from $net"
                break
            }
            set unit [lindex $next 0]
            lassign [dict get $found $unit] d g s b
            if {$g ne "t$group" || $b ne "vss"} {
                lappend problems "$unit: gate $g, body $b"
            }
            if {$net ne "x" && [string first " $net " " [join [dict values $others]] "] >= 0} {
                lappend problems "MS$group: $net reaches another instance"
            }
            lappend walked $unit
            set net [expr {$d eq $net ? $s : $d}]
        }
        if {[llength $walked] != [llength $units] || ![llength $units]} {
            lappend problems "MS$group: [llength $walked] of [llength $units] units from x to out"
        }
    }
    return $problems
}

set committed [slurp [file join $root cells gain_cell_cascode.spice]]

test cascode-schematic-shunts {each shunt group is one string from x to out on its line} -body {
    shunt_problems [netlist $table shunts]
} -result {}
test cascode-schematic-shunt-branch {a copy with MS5's third unit hung from x is caught} -body {
    shunt_problems [string map {"XMS5_3 s5_3 t5 s5_2 " "XMS5_3 s5_3 t5 x "} $committed]
} -result {{MS5: 2 units go on from x} {MS5: 0 of 8 units from x to out}}

# switch-level logic: a net is 1 when conducting PMOS join it to vdd, 0 when conducting NMOS join
# it to vss, X when both, and stays unknown when neither; a device with an unknown gate does not
# conduct. Passes repeat until no net changes.
proc decoder_devices {text} {
    set devices {}
    foreach {- line part d g s b kind} [regexp -all -inline -line \
            {^X(\w+?)_(NA|NB|PA|PB|N|P) (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__([np])fet_01v8 } $text] {
        lappend devices [list $kind $d $g $s]
    }
    return $devices
}

proc root_of {parent net} {
    while {[dict exists $parent $net] && [dict get $parent $net] ne $net} {
        set net [dict get $parent $net]
    }
    return $net
}

# nets joined to a rail through conducting devices of one kind
proc joined {devices levels kind rail} {
    set parent {}
    foreach device $devices {
        lassign $device type d g s
        if {$type ne $kind || ![dict exists $levels $g]} {
            continue
        }
        set on [expr {$kind eq "n" ? [dict get $levels $g] eq "1" : [dict get $levels $g] eq "0"}]
        if {$on} {
            dict set parent [root_of $parent $d] [root_of $parent $s]
        }
    }
    set nets {}
    foreach device $devices {
        foreach net [lrange $device 1 3] {
            if {[root_of $parent $net] eq [root_of $parent $rail]} {
                dict set nets $net 1
            }
        }
    }
    return [dict keys $nets]
}

proc evaluate {devices code} {
    set levels [dict create vdd 1 vss 0 code0 [expr {$code & 1}] code1 [expr {($code >> 1) & 1}] code2 [expr {($code >> 2) & 1}]]
    for {set pass 0} {$pass < 50} {incr pass} {
        set next [dict filter $levels key vdd vss code0 code1 code2]
        set high [joined $devices $levels p vdd]
        set low [joined $devices $levels n vss]
        foreach net [lsort -unique [concat $high $low]] {
            if {$net in {vdd vss code0 code1 code2}} {
                continue
            }
            dict set next $net [expr {$net in $high && $net in $low ? "X" : ($net in $high ? 1 : 0)}]
        }
        if {$next eq $levels} {
            return $levels
        }
        set levels $next
    }
    error "the decoder did not settle at code $code"
}

# lines against "t<n> high while the code is below n"
proc decoder_problems {text} {
    set devices [decoder_devices $text]
    if {![llength $devices]} {
        return {{no decoder gates}}
    }
    set problems {}
    for {set code 0} {$code < 8} {incr code} {
        set levels [evaluate $devices $code]
        for {set line 1} {$line <= 7} {incr line} {
            set level [expr {[dict exists $levels t$line] ? [dict get $levels t$line] : "undriven"}]
            set expected [expr {$code < $line ? 1 : 0}]
            if {$level ne $expected} {
                lappend problems "code $code t$line $level"
            }
        }
    }
    return $problems
}

# the output net of two gates exchanged, as if their lines were swapped
proc swap_lines {text first second} {
    set rows {}
    foreach row [split $text \n] {
        if {[regexp {^X\w+?_(NA|NB|PA|PB|N|P) } $row]} {
            set row [join [lmap word $row {
                expr {$word eq $first ? $second : ($word eq $second ? $first : $word)}
            }]]
        }
        lappend rows $row
    }
    return [join $rows \n]
}

test cascode-schematic-decoder {every line of the generated netlist as the thermometer code asks at all eight codes} -body {
    set text [netlist $table decoder]
    list [llength [decoder_devices $text]] [decoder_problems $text]
} -result {38 {}}
test cascode-schematic-decoder-swapped {t2 and t5 exchanged at the decoder gates are caught} -body {
    decoder_problems [swap_lines $committed t2 t5]
} -result {{code 2 t2 1} {code 2 t5 0} {code 3 t2 1} {code 3 t5 0} {code 4 t2 1} {code 4 t5 0}}
test cascode-schematic-decoder-neighbours {t3 and t4 exchanged differ only at code 3} -body {
    decoder_problems [swap_lines $committed t3 t4]
} -result {{code 3 t3 1} {code 3 t4 0}}
test cascode-schematic-decoder-pull-up-gone {t4 without its PMOS is caught where it should be high} -body {
    decoder_problems [regsub -line {^Xt4_P .*$} $committed ""]
} -result {{code 0 t4 undriven} {code 1 t4 undriven} {code 2 t4 undriven} {code 3 t4 undriven}}
test cascode-schematic-decoder-none {a netlist with no decoder gates is refused} -body {
    decoder_problems [regsub -all -line {^X\w+?_(NA|NB|PA|PB|N|P) .*$} $committed ""]
} -result {{no decoder gates}}

cleanupTests
