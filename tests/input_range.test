set argv {}
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set pdk $::env(PDK_ROOT)
set work [file join $root build tests input_range]
file delete -force $work
file mkdir $work
set f [open [file join $work .spiceinit] w]
puts $f "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nsetcs ROOT=$root"
close $f

proc slurp {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

proc spit {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

proc rewrite {path from to} {
    set text [slurp $path]
    if {[string first $from $text] < 0} {
        error "\"$from\" is not in $path"
    }
    spit $path [string map [list $from $to] $text]
}

proc tool_result {failed message} {
    regsub {\nchild process exited abnormally$} $message "" message
    return [list $failed $message]
}

# altered copies of the linear bench and of the servo it includes
proc linear_case {name edits} {
    global root work
    set servo [slurp [file join $root benches servo.inc]]
    set deck [slurp [file join $root benches linear.sp]]
    foreach {from to} $edits {
        if {[string first $from $servo$deck] < 0} {
            error "case $name: \"$from\" is not in the linear bench"
        }
        foreach var {servo deck} {
            set $var [string map [list $from $to] [set $var]]
        }
    }
    spit [file join $work $name.inc] $servo
    set deck [string map [list \
        ../cells/gain_cell.spice [file join $root cells gain_cell.spice] \
        "servo.inc" [file join $work $name.inc] \
        "code_pins.inc" [file join $root benches code_pins.inc]] $deck]
    spit [file join $work $name.sp] $deck
    set failed [catch {exec sh -c "cd $work && ngspice -b $name.sp" 2>@1} output]
    spit [file join $work $name.log] $output
    set figure [regexp -line {^vid_1db_mv = [0-9.eE+-]+$} $output]
    set said [regexp -line {^error: .*$} $output message]
    return [list $failed $figure [expr {$said ? [lindex [split $message :] 0] : "no error"}]]
}

proc nominal {} {
    global work nominal
    if {![info exists nominal]} {
        set nominal [dict create run [linear_case nominal {}]]
        set log [slurp [file join $work nominal.log]]
        foreach name {gain_ref_db vid_1db_mv vout_1db_mv} {
            if {[regexp -line "^$name = (\\S+)\$" $log -> value]} {
                dict set nominal $name $value
            }
        }
        dict set nominal steps [llength [regexp -all -inline -line {^step \d+: } $log]]
    }
    return $nominal
}

# the bench's refusals
set stuck {"binn innservo 0 v = {vcm} + 0.1*tanh(v(int))" "vstuck innservo 0 400"}
test linear-nominal {the bench as it is finds the 1 dB point and prints its figure} -body {
    dict get [nominal] run
} -result {0 1 {no error}}
test linear-step-limit {the bench refuses a walk that reaches its step limit} -body {
    linear_case step_limit {"set limit = 32" "set limit = 3"}
} -result {1 0 error}
test linear-last-step {a limit that ends on the step that finds the point} -body {
    set last [expr {[dict get [nominal] steps] - 1}]
    linear_case last_step [list "set limit = 32" "set limit = $last"]
} -result {0 1 {no error}}
test linear-one-step-short {a limit one step short of the point} -body {
    set last [expr {[dict get [nominal] steps] - 2}]
    linear_case one_short [list "set limit = 32" "set limit = $last"]
} -result {1 0 error}
test linear-first-step {the bench refuses a first step already compressed, having no point to start from} -body {
    linear_case first_step {"set amplitude = 1e-3" "set amplitude = 30e-3"}
} -result {1 0 error}
test linear-stuck {the bench with its servo output stuck at 400 V} -body {
    linear_case stuck $stuck
} -result {1 0 error}
test linear-output-over {the bench with its output held 1.1 mV off x} -body {
    linear_case out_over {"gservo 0 int out xdut.x 1u" "gservo 0 int out xsense 1u\nvsense xsense xdut.x 1.1m"}
} -result {1 0 error}

# a sine clipped on one side at sin(theta) of its peak keeps 1/2 + (2 theta + sin 2 theta) / (2 pi) of
# its fundamental, so the 1 dB point lies at 1 / sin(theta) times the clip for the theta that keeps 0.891
proc clip_factor {} {
    set target [expr {10 ** (-1 / 20.0)}]
    set low 0.0
    set high [expr {acos(0)}]
    for {set i 0} {$i < 60} {incr i} {
        set theta [expr {($low + $high) / 2}]
        if {0.5 + (2 * $theta + sin(2 * $theta)) / (2 * acos(-1)) < $target} {
            set low $theta
        } else {
            set high $theta
        }
    }
    return [expr {1 / sin($theta)}]
}

# fundamental of a unit sine clipped from above at level, sampled
proc clipped_fundamental {level} {
    set count 4000
    set sum 0.0
    for {set i 0} {$i < $count} {incr i} {
        set phase [expr {2 * acos(-1) * $i / $count}]
        set sum [expr {$sum + min(sin($phase), $level) * sin($phase)}]
    }
    return [expr {2 * $sum / $count}]
}

test clip-factor {a sine 1.496 times the clip level is 1 dB down, checked against a sampled sine} -body {
    set factor [clip_factor]
    set loss [expr {20 * log10([clipped_fundamental [expr {1 / $factor}]])}]
    list [format %.3f $factor] [expr {abs($loss + 1) < 0.01}]
} -result {1.496 1}

# the nearer of the two edges, and which one it is
proc nearer_headroom {out lower upper} {
    set down [expr {$out - $lower}]
    set up [expr {$upper - $out}]
    return [expr {$down <= $up ? [list $down lower] : [list $up upper]}]
}

test nearer-lower {the lower edge nearer} -body {
    nearer_headroom 0.75 0.25 1.5
} -result {0.5 lower}
test nearer-upper {the upper edge nearer} -body {
    nearer_headroom 0.75 0.25 1.0
} -result {0.25 upper}

proc hand_figures {} {
    global root pdk work hand
    if {![info exists hand]} {
        exec tclsh [file join $root tests cases linear_hand.tcl] $root $pdk [file join $work linear_hand.sp]
        set output [exec sh -c "cd $work && ngspice -b linear_hand.sp" 2>@1]
        if {![regexp -line {^operating_point (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$} $output -> \
                out tail gate supply vth_m2 vdsat_m2 vdsat_m4]
                || ![regexp -line {^small_signal (\S+) (\S+) (\S+)$} $output -> gm1 gds2 gds4]} {
            error "the hand deck printed no operating point"
        }

        # M2 leaves saturation at the higher of gate - vth and tail + vdsat, M4 at vdd - |vdsat|
        set lower [expr {max($gate - $vth_m2, $tail + $vdsat_m2)}]
        set upper [expr {$supply - $vdsat_m4}]
        lassign [nearer_headroom $out $lower $upper] headroom edge
        set gain [expr {$gm1 / ($gds2 + $gds4)}]
        set hand [dict create out $out lower $lower upper $upper edge $edge gain_db [expr {20 * log10($gain)}] \
            clip_mv [expr {$headroom / $gain * 1e3}] vid_mv [expr {$headroom / $gain * [clip_factor] * 1e3}]]
    }
    return $hand
}

# the hand figure takes a hard clip, while the gain already softens as M2 nears its edge, so the
# bench is expected somewhat under it
test linear-hand {vid_1db_mv within 35 percent of the one-sided clip at the nearer saturation edge, tt} -body {
    set bench [nominal]
    set hand [hand_figures]
    if {[dict get $bench run] ne {0 1 {no error}}} {
        return "linear bench gave [dict get $bench run]"
    }
    set ratio [expr {[dict get $bench vid_1db_mv] / [dict get $hand vid_mv]}]
    if {abs($ratio - 1) > 0.35} {
        return [format "bench %.2f mV, hand %.2f mV (clip at %.2f mV, %s edge %.3f V from %.3f V)" \
            [dict get $bench vid_1db_mv] [dict get $hand vid_mv] [dict get $hand clip_mv] [dict get $hand edge] \
            [dict get $hand [dict get $hand edge]] [dict get $hand out]]
    }
    return {}
} -result {}
test linear-hand-edge {at tt the output meets M2's edge before M4's} -body {
    dict get [hand_figures] edge
} -result lower
test linear-reference {the bench's gain at 0.1 mV within 0.1 dB of gm1 / (gds2 + gds4), tt} -body {
    set difference [expr {[dict get [nominal] gain_ref_db] - [dict get [hand_figures] gain_db]}]
    expr {abs($difference) < 0.1 ? "" : [format "bench %.3f dB, hand %.3f dB" [dict get [nominal] gain_ref_db] [dict get [hand_figures] gain_db]]}
} -result {}

# made-up study runs, in the groups that input_range.tcl makes
set groups {
    icmr_1v62   icmr   1.62 {ss_cold ff_hot sf fs}
    linear_1v8  linear 1.8  {tt ss_cold ss_hot ff_cold ff_hot sf fs}
    linear_1v62 linear 1.62 {ss_cold ff_hot sf fs}
}
set names {icmr {icmr_gain_db icmr_gain_10meg_db vcm_min_v vcm_max_v} linear {gain_ref_db vid_1db_mv vout_1db_mv}}

# each value names its place, as gc.n5 for group g, corner c and figure n
proc made_up {g c n} {
    return "$g$c.${n}5"
}

proc fake_study {name} {
    global work groups names
    set dir [file join $work $name]
    file delete -force $dir
    spit [file join $dir commit] "abc1234-dirty\n"
    set g 0
    foreach {group bench supply corners} $groups {
        incr g
        set log ""
        set c 0
        foreach corner $corners {
            incr c
            set folder [file join $dir $group spec $bench ${corner}_vdd_$supply]
            set run "ngspice chatter\n"
            set pairs {}
            set n 0
            foreach figure [dict get $names $bench] {
                incr n
                append run "$figure = [made_up $g $c $n]\n"
                lappend pairs "$figure=[made_up $g $c $n]"
            }
            spit [file join $folder run.log] $run
            spit [file join $folder cells.spice] "* The cells of bench $bench\n* gain_cell, extracted by Magic\n.subckt gain_cell\n"
            append log "$bench $corner vdd=$supply: [join $pairs {, }]\n"
        }
        append log "Not a sign-off. Extracted netlists; runs in $dir/$group/spec\n"
        spit [file join $dir $group.log] $log
        spit [file join $dir $group spec values.csv] "row,where,value,unit,netlist\n"
    }
    return $dir
}

proc expected_csv {} {
    global groups names
    set text "# generated by scripts/input_range.tcl from signoff sim runs, not edited by hand\n"
    append text "# command: make input-range\n# commit: abc1234-dirty\nbench,corner,vdd,figure,value\n"
    set g 0
    foreach {group bench supply corners} $groups {
        incr g
        set c 0
        foreach corner $corners {
            incr c
            set n 0
            foreach figure [dict get $names $bench] {
                incr n
                append text "$bench,$corner,$supply,$figure,[made_up $g $c $n]\n"
            }
        }
    }
    return $text
}

proc collect {dir} {
    global root
    set csv $dir.csv
    file delete -force $csv
    set failed [catch {exec tclsh [file join $root scripts input_range.tcl] collect $dir $csv 2>@1} message]
    if {$failed} {
        return [concat [tool_result $failed $message] [file exists $csv]]
    }
    return [list 0 [slurp $csv]]
}

test collect-good {the made-up runs give every figure once, in run order} -body {
    set dir [fake_study good]
    expr {[collect $dir] eq [list 0 [expected_csv]]}
} -result 1
test collect-missing-log {a run without its run.log} -body {
    set dir [fake_study missing_log]
    file delete [file join $dir linear_1v8 spec linear ff_cold_vdd_1.8 run.log]
    collect $dir
} -match glob -result {1 {input_range: cannot read */linear_1v8/spec/linear/ff_cold_vdd_1.8/run.log} 0}
test collect-garbled-figure {a figure that is not a number} -body {
    set dir [fake_study garbled_figure]
    rewrite [file join $dir linear_1v62 spec linear sf_vdd_1.62 run.log] "vid_1db_mv = 33.25" "vid_1db_mv = 33.2x5"
    collect $dir
} -match glob -result {1 {input_range: no vid_1db_mv in */linear_1v62/spec/linear/sf_vdd_1.62/run.log} 0}
test collect-missing-figure {a run.log without one of its figures} -body {
    set dir [fake_study missing_figure]
    rewrite [file join $dir icmr_1v62 spec icmr fs_vdd_1.62 run.log] "vcm_max_v = 14.45\n" ""
    collect $dir
} -match glob -result {1 {input_range: no vcm_max_v in */icmr_1v62/spec/icmr/fs_vdd_1.62/run.log} 0}
test collect-figure-twice {a figure printed twice in one run.log} -body {
    set dir [fake_study figure_twice]
    rewrite [file join $dir linear_1v8 spec linear tt_vdd_1.8 run.log] "gain_ref_db = 21.15\n" "gain_ref_db = 21.15\ngain_ref_db = 21.15\n"
    collect $dir
} -match glob -result {1 {input_range: gain_ref_db is given 2 times in */linear_1v8/spec/linear/tt_vdd_1.8/run.log} 0}
test collect-error-line {a run.log that ends in the bench's error} -body {
    set dir [fake_study error_line]
    rewrite [file join $dir linear_1v8 spec linear ss_hot_vdd_1.8 run.log] "ngspice chatter\n" "error: vcm 0.85 V: servo did not balance the output\n"
    collect $dir
} -match glob -result {1 {input_range: */linear_1v8/spec/linear/ss_hot_vdd_1.8/run.log: error: vcm 0.85 V: servo did not balance the output} 0}
test collect-no-line {signoff reported no line for a run} -body {
    set dir [fake_study no_line]
    rewrite [file join $dir icmr_1v62.log] "icmr sf vdd=1.62: " "icmr sf vdd=1.8: "
    collect $dir
} -match glob -result {1 {input_range: */icmr_1v62.log: no line for icmr at sf, vdd=1.62} 0}
test collect-line-twice {signoff reported a run twice} -body {
    set dir [fake_study line_twice]
    set log [file join $dir linear_1v62.log]
    spit $log "linear fs vdd=1.62: gain_ref_db=34.15, vid_1db_mv=34.25, vout_1db_mv=34.35\n[slurp $log]"
    collect $dir
} -match glob -result {1 {input_range: */linear_1v62.log: linear at fs, vdd=1.62 is reported 2 times} 0}
test collect-garbled-line {a reported line that is not name=number pairs} -body {
    set dir [fake_study garbled_line]
    rewrite [file join $dir linear_1v8.log] "vid_1db_mv=25.25" "vid_1db_mv=oops"
    collect $dir
} -match glob -result {1 {input_range: */linear_1v8.log: garbled line for linear at ff_hot, vdd=1.8: *} 0}
test collect-line-inside {a reported figure 0.99e-4 of its value off the run.log} -body {
    set dir [fake_study line_inside]
    rewrite [file join $dir linear_1v8.log] "vid_1db_mv=23.25" "vid_1db_mv=23.2523"
    lindex [collect $dir] 0
} -result 0
test collect-line-outside {a reported figure 1.03e-4 of its value off the run.log} -body {
    set dir [fake_study line_outside]
    rewrite [file join $dir linear_1v8.log] "vid_1db_mv=23.25" "vid_1db_mv=23.2524"
    collect $dir
} -match glob -result {1 {input_range: */linear_1v8/spec/linear/ss_hot_vdd_1.8/run.log: vid_1db_mv = 23.25, but */linear_1v8.log reports 23.2524} 0}
test collect-line-outside-under {a reported figure 1.03e-4 of its value under the run.log} -body {
    set dir [fake_study line_under]
    rewrite [file join $dir linear_1v8.log] "vid_1db_mv=23.25" "vid_1db_mv=23.2476"
    lindex [collect $dir] 0
} -result 1
test collect-schematic-cells {a run on the schematic} -body {
    set dir [fake_study schematic_cells]
    rewrite [file join $dir linear_1v62 spec linear ff_hot_vdd_1.62 cells.spice] "gain_cell, extracted by Magic" "gain_cell"
    collect $dir
} -match glob -result {1 {input_range: */linear_1v62/spec/linear/ff_hot_vdd_1.62/cells.spice: gain_cell is not the extracted netlist} 0}
test collect-schematic-values {a values.csv record from the schematic} -body {
    set dir [fake_study schematic_values]
    spit [file join $dir icmr_1v62 spec values.csv] "row,where,value,unit,netlist\ninput_low,sf vdd=1.62,0.74,V,schematic\n"
    collect $dir
} -match glob -result {1 {input_range: */icmr_1v62/spec/values.csv:2: input_low at sf vdd=1.62 was simulated on the schematic netlist, not the layout} 0}
test collect-values-layout {a values.csv record from the layout is taken} -body {
    set dir [fake_study layout_values]
    spit [file join $dir icmr_1v62 spec values.csv] "row,where,value,unit,netlist\ninput_low,sf vdd=1.62,0.74,V,layout\n"
    lindex [collect $dir] 0
} -result 0
test collect-not-extracted {signoff sim says it ran the schematic} -body {
    set dir [fake_study not_extracted]
    rewrite [file join $dir linear_1v8.log] "Not a sign-off. Extracted netlists;" "Not a sign-off. Schematic of gain_cell;"
    collect $dir
} -match glob -result {1 {input_range: */linear_1v8.log: signoff sim does not say that it ran the extracted netlists} 0}
test collect-extra-run {a run folder that the study does not make} -body {
    set dir [fake_study extra_run]
    file copy [file join $dir linear_1v62 spec linear sf_vdd_1.62] [file join $dir linear_1v62 spec linear tt_vdd_1.62]
    collect $dir
} -match glob -result {1 {input_range: */linear_1v62/spec/linear/tt_vdd_1.62: a run that the study does not make} 0}
test collect-garbled-commit {a commit record that names no commit} -body {
    set dir [fake_study garbled_commit]
    spit [file join $dir commit] "fatal: not a git repository\n"
    collect $dir
} -match glob -result {1 {input_range: */garbled_commit/commit: expected one line naming the commit, got "fatal: not a git repository"} 0}
test collect-no-commit {runs without the commit they were made at} -body {
    set dir [fake_study no_commit]
    file delete [file join $dir commit]
    collect $dir
} -match glob -result {1 {input_range: */no_commit/commit: no record of the commit the runs were made at} 0}
test collect-usage {an action that the script does not have} -body {
    tool_result [catch {exec tclsh [file join $root scripts input_range.tcl] gather a b 2>@1} message] $message
} -result {1 {input_range: usage: input_range.tcl run DIR CSV | collect DIR CSV}}

# run with a stand-in signoff first on the path
proc fake_run {name script} {
    global root work
    set bin [file join $work $name.bin]
    spit [file join $bin signoff] "#!/bin/sh\n$script\n"
    file attributes [file join $bin signoff] -permissions 0755
    set dir [file join $work $name]
    set failed [catch {exec env PATH=$bin:$::env(PATH) tclsh [file join $root scripts input_range.tcl] run $dir $dir.csv 2>@1} message]
    concat [tool_result $failed $message] [file exists $dir.csv]
}

test run-signoff-fails {signoff sim exits non-zero} -body {
    fake_run run_fails {echo "linear tt vdd=1.8: ngspice: error: something"; exit 1}
} -match glob -result {1 {*input_range: */run_fails/icmr_1v62.log: signoff sim icmr at vdd=1.62 failed*} 0}
test run-signoff-silent {signoff sim exits zero and runs nothing} -body {
    fake_run run_silent {exit 0}
} -match glob -result {1 {*input_range: */run_silent/icmr_1v62.log: signoff sim does not say that it ran the extracted netlists} 0}

# a stand-in signoff that replays a made-up study, with the icmr group's output and exit changed
proc replay {name extra status} {
    global work
    set template [fake_study ${name}_template]
    set path [file join $template icmr_1v62.log]
    spit $path [string map [list "Not a sign-off." "${extra}Not a sign-off."] [slurp $path]]
    set script "out=\nprevious=\nfor word in \"\$@\"; do \[ \"\$previous\" = --out \] && out=\$word; previous=\$word; done\n"
    append script "group=\$(basename \"\$out\")\ncp -r $template/\$group \"\$out\"\ncat $template/\$group.log\n"
    append script "\[ \"\$group\" = icmr_1v62 \] && exit $status\nexit 0"
    fake_run $name $script
}

test run-missed-row {exit 1 with a row reported missed is taken, and the study is written} -body {
    lassign [replay run_missed "row input_low, missed: 0.81 V (at most 0.8) at ss_cold vdd=1.62\n" 1] failed message written
    list $failed [string match "*\n  row input_low, missed: 0.81 V (at most 0.8) at ss_cold vdd=1.62\n*" $message] $written
} -result {0 1 1}
test run-exit-without-miss {exit 1 with every row met is refused} -body {
    replay run_exit_met "row input_low, met: 0.79 V (at most 0.8) at ss_cold vdd=1.62\n" 1
} -match glob -result {1 {*input_range: */run_exit_met/icmr_1v62.log: signoff sim icmr at vdd=1.62 failed*} 0}
test run-exit-two {exit 2 with a row reported missed is refused} -body {
    replay run_exit_two "row input_low, missed: 0.81 V (at most 0.8) at ss_cold vdd=1.62\n" 2
} -match glob -result {1 {*input_range: */run_exit_two/icmr_1v62.log: signoff sim exited 2} 0}

# the table from made-up CSV: corner c of the range runs from 0.7c to 0.9cc V, and run r of the
# linear range gives r.5 mV at a gain of 40.r dB
set range_corners {ss_cold ff_hot sf fs}
set linear_runs {tt 1.8 ss_cold 1.8 ss_hot 1.8 ff_cold 1.8 ff_hot 1.8 sf 1.8 fs 1.8 ss_cold 1.62 ff_hot 1.62 sf 1.62 fs 1.62}

proc study_csv {args} {
    global range_corners linear_runs
    set changes [dict merge {low {} high {} vid {} header bench,corner,vdd,figure,value extra {} drop {}} $args]
    set lines [list \
        "# generated by scripts/input_range.tcl from signoff sim runs, not edited by hand" \
        "# command: make input-range" "# commit: abc1234" [dict get $changes header]]
    set c 0
    foreach corner $range_corners {
        incr c
        set low [expr {[dict exists $changes low $corner] ? [dict get $changes low $corner] : "0.7$c"}]
        set high [expr {[dict exists $changes high $corner] ? [dict get $changes high $corner] : "0.9$c$c"}]
        lappend lines "icmr,$corner,1.62,icmr_gain_db,3$c.5" "icmr,$corner,1.62,icmr_gain_10meg_db,1$c.5" \
            "icmr,$corner,1.62,vcm_min_v,$low" "icmr,$corner,1.62,vcm_max_v,$high"
    }
    set r 0
    foreach {corner vdd} $linear_runs {
        incr r
        set vid [expr {[dict exists $changes vid "$corner $vdd"] ? [dict get $changes vid "$corner $vdd"] : "$r.5"}]
        lappend lines "linear,$corner,$vdd,gain_ref_db,40.$r" "linear,$corner,$vdd,vid_1db_mv,$vid" \
            "linear,$corner,$vdd,vout_1db_mv,5$r.5"
    }
    set lines [lsearch -all -inline -not -regexp $lines [expr {[dict get $changes drop] eq "" ? "^\$" : [dict get $changes drop]}]]
    return [join [concat $lines [dict get $changes extra]] \n]\n
}

proc table_run {name text} {
    global root work
    set csv [file join $work $name.csv]
    set rst [file join $work $name.rst]
    spit $csv $text
    file delete -force $rst
    set failed [catch {exec tclsh [file join $root doc input_range_table.tcl] $csv $rst 2>@1} message]
    if {$failed} {
        return [concat [tool_result $failed $message] [file exists $rst]]
    }
    return [list 0 [slurp $rst]]
}

proc table_line {text args} {
    if {![regexp -line "^[join $args {\s+}](\\s.*)?\$" $text line]} {
        return "no line starting $args"
    }
    return [regsub -all {\s+} $line " "]
}

test table-good {the made-up study gives both tables, widths and supplies in fixed decimals} -body {
    lassign [table_run good [study_csv]] failed text
    list $failed [lindex [split $text \n] 0] [table_line $text ss_cold 0.710] [table_line $text ff_cold 1.80] \
        [table_line $text ss_cold 1.62]
} -result {0 {.. generated by doc/input_range_table.tcl from doc/input_range.csv, not edited by hand} {ss_cold 0.710 0.911 201 (narrowest) 31.50} {ff_cold 1.80 4.50 40.40} {ss_cold 1.62 8.50 40.80}}
test table-names-run {the text names the command and the commit} -body {
    regexp {``make input-range`` at commit abc1234,} [lindex [table_run names [study_csv]] 1]
} -result 1
test table-repeatable {two runs on one CSV write the same file} -body {
    set first [table_run first [study_csv]]
    expr {$first eq [table_run second [study_csv]]}
} -result 1

test table-narrowest-first {the first corner narrowest} -body {
    set text [lindex [table_run narrow_first [study_csv high {ss_cold 0.85 fs 0.95}]] 1]
    list [table_line $text ss_cold 0.710] [table_line $text fs 0.740]
} -result {{ss_cold 0.710 0.850 140 (narrowest) 31.50} {fs 0.740 0.950 210 34.50}}
test table-narrowest-last {the last corner narrowest} -body {
    set text [lindex [table_run narrow_last [study_csv high {ss_cold 0.95 fs 0.85}]] 1]
    list [table_line $text ss_cold 0.710] [table_line $text fs 0.740]
} -result {{ss_cold 0.710 0.950 240 31.50} {fs 0.740 0.850 110 (narrowest) 34.50}}
test table-least-first {the first run least} -body {
    set text [lindex [table_run least_first [study_csv vid {{tt 1.8} 0.5 {fs 1.62} 0.6}]] 1]
    list [table_line $text tt 1.80] [table_line $text fs 1.62]
} -result {{tt 1.80 0.50 (least) 40.10} {fs 1.62 0.60 40.11}}
test table-least-last {the last run least} -body {
    set text [lindex [table_run least_last [study_csv vid {{tt 1.8} 0.6 {fs 1.62} 0.5}]] 1]
    list [table_line $text tt 1.80] [table_line $text fs 1.62]
} -result {{tt 1.80 0.60 40.10} {fs 1.62 0.50 (least) 40.11}}

test table-missing-file {no CSV} -body {
    file delete -force [file join $work absent.csv]
    tool_result [catch {exec tclsh [file join $root doc input_range_table.tcl] [file join $work absent.csv] [file join $work absent.rst] 2>@1} message] $message
} -match glob -result {1 {input_range_table: cannot read */absent.csv}}
test table-garbled-line {a record with an unclosed quote} -body {
    table_run garbled [study_csv extra {{linear,tt,1.8,"gain_ref_db,40}}]
} -match glob -result {1 {input_range_table: */garbled.csv:54: expected five fields, got *} 0}
test table-field-count {a record with four fields} -body {
    table_run four_fields [string map {linear,sf,1.62,vid_1db_mv,10.5 linear,sf,1.62,10.5} [study_csv]]
} -match glob -result {1 {input_range_table: */four_fields.csv:*: expected five fields, got "linear,sf,1.62,10.5"} 0}
test table-not-number {a value that is not a number} -body {
    table_run not_number [study_csv vid {{sf 1.62} 10.5x}]
} -match glob -result {1 {input_range_table: */not_number.csv:*: expected numbers for the supply and value, got "1.62" and "10.5x"} 0}
test table-duplicate {a figure given twice} -body {
    table_run duplicate [study_csv extra {linear,ff_hot,1.62,vid_1db_mv,9.5}]
} -match glob -result {1 {input_range_table: */duplicate.csv:54: linear.vid_1db_mv at ff_hot, 1.62 V is given twice} 0}
test table-missing-corner {a corner of the range missing} -body {
    table_run missing_corner [study_csv drop {^icmr,sf,}]
} -match glob -result {1 {input_range_table: */missing_corner.csv: no icmr.vcm_min_v at sf, 1.62 V} 0}
test table-missing-run {a run of the linear range missing} -body {
    table_run missing_run [study_csv drop {^linear,ff_cold,1.8,}]
} -match glob -result {1 {input_range_table: */missing_run.csv: no linear.vid_1db_mv at ff_cold, 1.8 V} 0}
test table-extra-condition {a condition that the study does not run} -body {
    table_run extra_condition [study_csv extra {linear,tt,1.62,vid_1db_mv,9.5}]
} -match glob -result {1 {input_range_table: */extra_condition.csv: linear.vid_1db_mv at tt, 1.62 V is not a condition of the study} 0}
test table-unknown-figure {a figure that the study does not have} -body {
    table_run unknown_figure [study_csv extra {linear,tt,1.8,vid_3db_mv,9.5}]
} -match glob -result {1 {input_range_table: */unknown_figure.csv:54: linear.vid_3db_mv is not a figure of the study} 0}
test table-header {a header with the columns in another order} -body {
    table_run header [study_csv header bench,corner,figure,vdd,value]
} -match glob -result {1 {input_range_table: */header.csv:4: expected the header bench,corner,vdd,figure,value} 0}
test table-no-commit {no commit line} -body {
    table_run no_commit [string map {"# commit: abc1234\n" ""} [study_csv]]
} -match glob -result {1 {input_range_table: */no_commit.csv:3: expected the commit line, got "bench,corner,vdd,figure,value"} 0}
test table-empty {an empty CSV} -body {
    table_run empty ""
} -match glob -result {1 {input_range_table: */empty.csv:1: expected the generated line, got ""} 0}
test table-range-closed {lower limit equal to the upper} -body {
    table_run closed [study_csv low {sf 0.8} high {sf 0.8}]
} -match glob -result {1 {input_range_table: */closed.csv: the common-mode range at sf, 1.62 V is empty, from 0.8 V to 0.8 V} 0}
test table-range-narrow {lower limit 1 mV under the upper} -body {
    lindex [table_run narrow [study_csv low {sf 0.799} high {sf 0.8}]] 0
} -result 0

cleanupTests
