#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts options.tcl]
set options [parse_options {-count 200 -seed 18 -work build/gain_cell_score -library lib} $argv]
set count [dict get $options -count]
set work [file join $root [dict get $options -work]]
source [file join $root tests stub_magic.tcl]
lappend auto_path [file join $root [dict get $options -library]]
package require filpair

# a size on the 5 nm grid between two bounds
proc pick {low high {step 0.005}} {
    set steps [expr {int(round(($high - $low) / $step))}]
    set value [expr {$low + $step * int(rand() * ($steps + 1))}]
    return [format %.3f $value]
}

proc pick_count {low high multiple} {
    return [expr {$multiple * int($low / $multiple + rand() * (($high - $low) / $multiple + 1))}]
}

proc random_table {} {
    set pair [list [pick 0.42 8] [pick 0.15 2] [pick_count 4 16 4]]
    set load [list [pick 0.42 8] [pick 0.15 2] [pick_count 4 16 4]]
    set tail [list [pick 0.42 6] [pick 0.15 2]]
    set switch [list [pick 0.42 2] [pick 0.15 5]]
    set inverter_l [pick 0.15 1]
    set rows [list \
        [list M1 pair nfet_01v8 {*}$pair] [list M2 pair nfet_01v8 {*}$pair] \
        [list M3 load pfet_01v8 {*}$load] [list M4 load pfet_01v8 {*}$load] \
        [list MB reference nfet_01v8 {*}$tail 2] [list MT tail nfet_01v8 {*}$tail [pick_count 8 32 4]] \
        [list MS0 switch nfet_01v8 {*}$switch 1] [list MS1 switch nfet_01v8 {*}$switch 2] \
        [list MS2 switch nfet_01v8 {*}$switch 4] \
        [list MN inverter nfet_01v8 [pick 0.42 2] $inverter_l 1] \
        [list MP inverter pfet_01v8 [pick 0.42 2] $inverter_l 1]]
    return "# name  role  model  w  l  fingers\n[join [lmap row $rows {join $row {  }}] \n]\n"
}

file delete -force $work
file mkdir $work
expr {srand([dict get $options -seed])}
set placed 0
set reasons {}
for {set i 1} {$i <= $count} {incr i} {
    set path [file join $work table_$i.txt]
    set f [open $path w]
    puts -nonewline $f [random_table]
    close $f
    stub::reset
    if {[catch {filpair::gain_cell -table $path} message]} {
        regsub {^.*: } $message {} reason
        dict incr reasons $reason
        puts "refused: $message"
    } else {
        incr placed
    }
}
dict for {reason times} $reasons {
    puts [format "%5d  %s" $times $reason]
}
puts "gain cell score: $placed of $count tables placed (seed [dict get $options -seed])"
