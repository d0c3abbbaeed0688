lassign $argv root pdk out

# finger counts
set devices {}
set channel [open [file join $root sizing device_table.txt]]
foreach line [split [read $channel] \n] {
    if {[llength $line] == 6 && [string index $line 0] ne "#"} {
        dict set devices [lindex $line 0] [lindex $line 5]
    }
}
close $channel

proc sum {name prefix model parameter count} {
    set terms [list $name]
    for {set i 1} {$i <= $count} {incr i} {
        lappend terms "@m.xdut.x${prefix}_$i.msky130_fd_pr__$model\[$parameter\]"
    }
    return "let $name = [join $terms { + }]"
}

# small-signal parameters and ac gain at every code
set lines [list \
    "gain cell small-signal parameters at each code" \
    ".lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice tt" \
    ".include $root/cells/gain_cell.spice" \
    ".param vdd=1.8 cload=1p acn=0" \
    ".include $root/benches/servo.inc" \
    ".include $root/benches/code_pins.inc" \
    "vinp inp 0 dc {vcm} ac 1" \
    ".control"]
for {set code 0} {$code < 8} {incr code} {
    lappend lines "alterparam c0 = [expr {$code & 1}]" "alterparam c1 = [expr {($code >> 1) & 1}]" \
        "alterparam c2 = [expr {($code >> 2) & 1}]" reset op \
        "let gm1 = 0" "let gds2 = 0" "let gds4 = 0" "let gsw = 0" \
        [sum gm1 m1 nfet_01v8 gm [dict get $devices M1]] \
        [sum gds2 m2 nfet_01v8 gds [dict get $devices M2]] \
        [sum gds4 m4 pfet_01v8 gds [dict get $devices M4]]
    for {set bit 0} {$bit < 3} {incr bit} {
        if {!(($code >> $bit) & 1)} {
            lappend lines [sum gsw ms$bit nfet_01v8 gds [dict get $devices MS$bit]]
        }
    }
    lappend lines "echo \"operating_point $code \$&gm1 \$&gds2 \$&gds4 \$&gsw\"" \
        "ac lin 1 1 1" "let gain = vdb(out)" "echo \"ac_gain $code \$&gain\""
}
lappend lines quit .endc .end

set channel [open $out w]
puts $channel [join $lines \n]
close $channel
