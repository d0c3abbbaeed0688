lassign $argv root pdk out
source [file join [file dirname [info script]] hand_decks.tcl]
set fingers [finger_counts $root]

proc finger {prefix model parameter} {
    return "@m.xdut.x${prefix}_1.msky130_fd_pr__$model\[$parameter\]"
}

# output swing edges and small-signal gain at the top code, vcm = 0.85 V
set lines [deck_start $root $pdk "gain cell output swing at the top code"]
lappend lines op \
    "let out = v(out)" \
    "let tail = v(xdut.tail)" \
    "let gate = v(inn)" \
    "let supply = v(vdd)" \
    "let vth_m2 = [finger m2 nfet_01v8 vth]" \
    "let vdsat_m2 = [finger m2 nfet_01v8 vdsat]" \
    "let vdsat_m4 = abs([finger m4 pfet_01v8 vdsat])" \
    "let gm1 = 0" "let gds2 = 0" "let gds4 = 0" \
    [finger_sum gm1 m1 nfet_01v8 gm [dict get $fingers M1]] \
    [finger_sum gds2 m2 nfet_01v8 gds [dict get $fingers M2]] \
    [finger_sum gds4 m4 pfet_01v8 gds [dict get $fingers M4]] \
    "echo \"operating_point \$&out \$&tail \$&gate \$&supply \$&vth_m2 \$&vdsat_m2 \$&vdsat_m4\"" \
    "echo \"small_signal \$&gm1 \$&gds2 \$&gds4\"" \
    quit .endc .end

set channel [open $out w]
puts $channel [join $lines \n]
close $channel
