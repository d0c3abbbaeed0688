# finger counts from the device table
proc finger_counts {root} {
    set counts {}
    set channel [open [file join $root sizing device_table.txt]]
    foreach line [split [read $channel] \n] {
        if {[llength $line] == 6 && [string index $line 0] ne "#"} {
            dict set counts [lindex $line 0] [lindex $line 5]
        }
    }
    close $channel
    return $counts
}

# an ngspice line adding a device parameter over every finger of a group to a vector
proc finger_sum {name prefix model parameter count} {
    set terms [list $name]
    for {set i 1} {$i <= $count} {incr i} {
        lappend terms "@m.xdut.x${prefix}_$i.msky130_fd_pr__$model\[$parameter\]"
    }
    return "let $name = [join $terms { + }]"
}

# the schematic at tt with the benches' servo and code pins, up to the control block
proc deck_start {root pdk title} {
    return [list $title \
        ".lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice tt" \
        ".include $root/cells/gain_cell.spice" \
        ".param vdd=1.8 cload=1p acn=0" \
        ".include $root/benches/servo.inc" \
        ".include $root/benches/code_pins.inc" \
        "vinp inp 0 dc {vcm} ac 1" \
        ".control"]
}
