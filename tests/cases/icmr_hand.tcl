lassign $argv root pdk out
source [file join [file dirname [info script]] hand_decks.tcl]

proc finger {prefix model parameter} {
    return "@m.xdut.x${prefix}_1.msky130_fd_pr__$model\[$parameter\]"
}

# tail and pair bias at the top code, vcm = 0.85 V
set lines [deck_start $root $pdk "gain cell common-mode headroom at the top code"]
lappend lines op \
    "let tail = v(xdut.tail)" \
    "let x = v(xdut.x)" \
    "let vdsat_mt = [finger mt nfet_01v8 vdsat]" \
    "let vth_m1 = [finger m1 nfet_01v8 vth]" \
    "echo \"operating_point \$&tail \$&x \$&vdsat_mt \$&vth_m1\""

# small-signal gain gm1 / (gds2 + gds4) and gm1 itself from operating points up to 1.1 V
set fingers [finger_counts $root]
for {set step 0} {$step <= 25} {incr step} {
    set vcm [format %.3f [expr {0.85 + 0.01 * $step}]]
    lappend lines "alterparam vcm = $vcm" reset op "let gm1 = 0" "let gds2 = 0" "let gds4 = 0" \
        [finger_sum gm1 m1 nfet_01v8 gm [dict get $fingers M1]] \
        [finger_sum gds2 m2 nfet_01v8 gds [dict get $fingers M2]] \
        [finger_sum gds4 m4 pfet_01v8 gds [dict get $fingers M4]] \
        "echo \"walk $vcm \$&gm1 \$&gds2 \$&gds4\""
}
lappend lines quit .endc .end

set channel [open $out w]
puts $channel [join $lines \n]
close $channel
