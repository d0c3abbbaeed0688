lassign $argv root pdk out

source [file join [file dirname [info script]] hand_decks.tcl]
set devices [finger_counts $root]

# small-signal parameters and ac gain at every code
set lines [deck_start $root $pdk "gain cell small-signal parameters at each code"]
for {set code 0} {$code < 8} {incr code} {
    lappend lines "alterparam c0 = [expr {$code & 1}]" "alterparam c1 = [expr {($code >> 1) & 1}]" \
        "alterparam c2 = [expr {($code >> 2) & 1}]" reset op \
        "let gm1 = 0" "let gds2 = 0" "let gds4 = 0" "let gsw = 0" \
        [finger_sum gm1 m1 nfet_01v8 gm [dict get $devices M1]] \
        [finger_sum gds2 m2 nfet_01v8 gds [dict get $devices M2]] \
        [finger_sum gds4 m4 pfet_01v8 gds [dict get $devices M4]]
    for {set bit 0} {$bit < 3} {incr bit} {
        if {!(($code >> $bit) & 1)} {
            lappend lines [finger_sum gsw ms$bit nfet_01v8 gds [dict get $devices MS$bit]]
        }
    }
    lappend lines "echo \"operating_point $code \$&gm1 \$&gds2 \$&gds4 \$&gsw\"" \
        "ac lin 1 1 1" "let gain = vdb(out)" "echo \"ac_gain $code \$&gain\""
}
lappend lines quit .endc .end

set channel [open $out w]
puts $channel [join $lines \n]
close $channel
