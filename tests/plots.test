set argv {}
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests plots]
file delete -force $work
file mkdir $work
set script [file join $root doc figures plots.py]
set python [auto_execok python3]
set plots {gain_phase.png noise.png offset_histogram.png gain_top_crossings.png}

proc spit {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

proc slurp {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

proc rewrite {path from to} {
    set text [slurp $path]
    if {[string first $from $text] < 0} {
        error "\"$from\" is not in $path"
    }
    spit $path [string map [list $from $to] $text]
}

proc sigma_of {samples} {
    set mean [expr {[tcl::mathop::+ {*}$samples] / double([llength $samples])}]
    set squares 0.0
    foreach sample $samples {
        set squares [expr {$squares + ($sample - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($squares / ([llength $samples] - 1))}]]
}

# committed figures
test png-files {every PNG under doc/figures is a PNG under 200 kB} -body {
    set bad {}
    foreach png [glob -directory [file join $root doc figures] *.png] {
        set f [open $png rb]
        set magic [read $f 8]
        close $f
        if {$magic ne "\x89PNG\r\n\x1a\n"} {
            lappend bad "[file tail $png] is not a PNG"
        }
        if {[file size $png] >= 200 * 1024} {
            lappend bad "[file tail $png] is [file size $png] bytes"
        }
    }
    set bad
} -result {}
test png-plots-present {the four plots of make plots are in doc/figures} -body {
    lmap name $plots {
        if {[file exists [file join $root doc figures $name]]} continue
        set name
    }
} -result {}

# the plot benches at tt on the schematic
proc bench {name} {
    global root ran
    if {[info exists ran($name)]} {
        return $ran($name)
    }
    set status [catch {exec make -C $root -s bench-$name 2>@1} output]
    if {$status} {
        error "make bench-$name failed: $output"
    }
    set found {}
    foreach {- key value} [regexp -all -inline -line {^([a-z_0-9]+) = (\S+)$} $output] {
        dict set found $key $value
    }
    set ran($name) $found
    return $found
}

proc data_rows {path} {
    set lines [split [string trim [slurp $path]] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set rows [lrange $lines 1 end]
    foreach row $rows {
        if {[llength $row] != [llength $header] || ![string is double -strict [lindex $row 1]]} {
            error "$path: garbled row \"$row\""
        }
    }
    return [list $header [llength $rows]]
}

test bench-ac-curves {ac_curves prints a gain for every code and writes a sweep a code} -body {
    set found [bench ac_curves]
    set missing {}
    for {set code 0} {$code < 8} {incr code} {
        if {![dict exists $found gain_db_code$code] || ![string is double -strict [dict get $found gain_db_code$code]]} {
            lappend missing gain_db_code$code
        }
        set path [file join $root build bench ac_curves ac_code$code.dat]
        if {![file exists $path] || [data_rows $path] ne {{frequency gain_db phase_deg} 181}} {
            lappend missing ac_code$code.dat
        }
    }
    set missing
} -result {}
test bench-ac-curves-against-ac {ac_curves' gains at 1 Hz are the ac bench's} -body {
    set curves [bench ac_curves]
    set ac [bench ac]
    set apart {}
    for {set code 0} {$code < 8} {incr code} {
        set difference [expr {abs([dict get $curves gain_db_code$code] - [dict get $ac gain_db_code$code])}]
        if {$difference > 0.01} {
            lappend apart "code $code by $difference dB"
        }
    }
    set apart
} -result {}
test bench-noise-curve {noise_curve prints the density at 1 MHz and writes its spectrum} -body {
    set found [bench noise_curve]
    list [string is double -strict [dict get $found vn_1meg_nv]] \
        [data_rows [file join $root build bench noise_curve noise_top.dat]]
} -result {1 {{frequency vn_nv} 181}}
test bench-noise-curve-against-noise {noise_curve's density at 1 MHz is within 1 percent of noise's} -body {
    set curve [dict get [bench noise_curve] vn_1meg_nv]
    set spot [dict get [bench noise] vn_1meg_nv]
    expr {abs($curve / $spot - 1) < 0.01}
} -result 1

# plots.py on made-up runs and studies; --check reads everything and draws nothing, so
# these cases need no matplotlib
proc fake_inputs {name} {
    global work
    set folder [file join $work $name]
    set frequencies {}
    for {set point 0} {$point <= 180} {incr point} {
        lappend frequencies [format %.8e [expr {10 ** ($point / 20.0)}]]
    }
    foreach bench {ac_curves noise_curve} {
        set run [file join $folder run spec $bench tt]
        spit [file join $run run.sp] "* run at tt, 1.8 V, 27 C\n.option seed=1\n"
        spit [file join $run cells.spice] "* The cells of bench $bench\n* gain_cell, extracted by Magic\n"
    }
    set log "ngspice chatter\n"
    for {set code 0} {$code < 8} {incr code} {
        set text " frequency       gain_db         phase_deg\n"
        foreach frequency $frequencies {
            append text [format " %s  %.8e  %.8e\n" $frequency [expr {10.0 + $code}] [expr {-$code * 1.0}]]
        }
        spit [file join $folder run spec ac_curves tt ac_code$code.dat] $text
        append log "gain_db_code$code = [expr {10.0 + $code}]\n"
    }
    spit [file join $folder run spec ac_curves tt run.log] $log
    set text " frequency       vn_nv\n"
    foreach frequency $frequencies {
        append text [format " %s  %.8e\n" $frequency [expr {$frequency == 1e6 ? 17.0 : 20.0}]]
    }
    spit [file join $folder run spec noise_curve tt noise_top.dat] $text
    spit [file join $folder run spec noise_curve tt run.log] "vn_1meg_nv = 17.0\n"

    set text "# generated by scripts/monte_carlo.tcl from signoff sim runs, not edited by hand\n"
    append text "# command: make monte-carlo\n# commit: 1234567\n# run: signoff sim signoff/studies.toml offset\nbench,figure,corner,seed,value\n"
    for {set seed 1} {$seed <= 500} {incr seed} {
        append text "offset,vos_mv,tt,$seed,[expr {($seed % 7) - 3}]\n"
    }
    append text "offset,vos_mv,ss_cold,1,0.5\ngm,gm_us_code7,tt,1,150\n"
    spit [file join $folder monte_carlo.csv] $text

    set text "# generated by scripts/crossings.tcl from signoff sim runs, not edited by hand\n"
    append text "# command: make crossings\n# commit: 89abcde-dirty\nprocess,rc,temp,vdd,row,value,unit\n"
    foreach {process rc} {tt typical ss high ss low ff high ff low sf typical fs typical} {
        foreach temp {-40 27 125} {
            foreach vdd {1.62 1.8 1.98} {
                append text "$process,$rc,$temp,$vdd,gain_top,40.5,dB\n$process,$rc,$temp,$vdd,ugb_top,90,MHz\n"
            }
        }
    }
    spit [file join $folder crossings.csv] $text
    return $folder
}

proc plots {folder args} {
    global python script
    set status [catch {exec {*}$python $script --check {*}$args [file join $folder run] [file join $folder crossings.csv] \
        [file join $folder monte_carlo.csv] [file join $folder out] 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

test plots-python {python3 is there for the cases below} -body {
    expr {$python ne ""}
} -result 1
test plots-good {made-up inputs pass and give a caption a figure} -body {
    set folder [fake_inputs good]
    lassign [plots $folder] status output
    list $status [llength [split $output \n]] [file exists [file join $folder out]]
} -result {0 4 0}
test plots-captions {the captions name each study's command and commit} -body {
    set output [lindex [plots [fake_inputs captions]] 1]
    list [regexp -line {^offset_histogram.png: make monte-carlo, commit 1234567, 500 samples} $output] \
        [regexp -line {^gain_top_crossings.png: make crossings, commit 89abcde-dirty, 7 process and RC pairs$} $output] \
        [regexp -line {^gain_phase.png: signoff sim signoff/studies.toml ac_curves noise_curve --corner tt -j 2 --out \S+ \(make plots\), commit [0-9a-f]+(-dirty)?$} $output] \
        [regexp -line {^noise.png: .*, density at 1 MHz 17 nV/rtHz$} $output]
} -result {1 1 1 1}
test plots-statistics {mean and sigma of the offset samples} -body {
    set samples {}
    for {set seed 1} {$seed <= 500} {incr seed} {
        lappend samples [expr {($seed % 7) - 3}]
    }
    lassign [sigma_of $samples] mean sigma
    set output [lindex [plots [fake_inputs statistics]] 1]
    regexp -line {mean (\S+) mV, sigma (\S+) mV$} $output -> printed_mean printed_sigma
    list [expr {abs($printed_mean - $mean) < 1e-4}] [expr {abs($printed_sigma - $sigma) < 1e-4}]
} -result {1 1}
test plots-extra-pair {a complete process and RC pair beyond the needed ones is drawn too} -body {
    set folder [fake_inputs extra_pair]
    set text ""
    foreach temp {-40 27 125} {
        foreach vdd {1.62 1.8 1.98} {
            append text "tt,high,$temp,$vdd,gain_top,39,dB\n"
        }
    }
    spit [file join $folder crossings.csv] "[slurp [file join $folder crossings.csv]]$text"
    lindex [plots $folder] 1
} -match glob -result {*8 process and RC pairs}

# inputs that must fail, each naming its file
proc failing {name edit} {
    set folder [fake_inputs $name]
    uplevel 1 [list set folder $folder]
    uplevel 1 $edit
    lassign [plots $folder] status output
    return [list $status [string map [list $folder/ {}] $output]]
}

test plots-no-run-file {a code's sweep is missing} -body {
    failing no_run_file {file delete [file join $folder run spec ac_curves tt ac_code3.dat]}
} -result {1 {plots: run/spec/ac_curves/tt/ac_code3.dat: cannot read}}
test plots-no-run-log {the noise run has no log} -body {
    failing no_run_log {file delete [file join $folder run spec noise_curve tt run.log]}
} -result {1 {plots: run/spec/noise_curve/tt/run.log: cannot read}}
test plots-garbled-sweep {a sweep line with a word for a number} -body {
    failing garbled_sweep {rewrite [file join $folder run spec ac_curves tt ac_code5.dat] " 1.50000000e+01" " x1.5000000e+01"}
} -result {1 {plots: run/spec/ac_curves/tt/ac_code5.dat: line 2: "x1.5000000e+01" is not a number}}
test plots-short-sweep {a sweep line with a field missing} -body {
    failing short_sweep {rewrite [file join $folder run spec noise_curve tt noise_top.dat] "1.00000000e+00  2.00000000e+01" "1.00000000e+00"}
} -result {1 {plots: run/spec/noise_curve/tt/noise_top.dat: line 2: 1 fields, expected 2}}
test plots-nan-noise {a density that ngspice gave as nan} -body {
    failing nan_noise {rewrite [file join $folder run spec noise_curve tt noise_top.dat] "1.00000000e+06  1.70000000e+01" "1.00000000e+06  nan"}
} -result {1 {plots: run/spec/noise_curve/tt/noise_top.dat: line 122: "nan" is not a finite number}}
test plots-short-band {a sweep that stops short of 1 GHz} -body {
    failing short_band {
        set path [file join $folder run spec ac_curves tt ac_code0.dat]
        spit $path [join [lrange [split [slurp $path] \n] 0 end-2] \n]\n
    }
} -result {1 {plots: run/spec/ac_curves/tt/ac_code0.dat: sweep ends at 8.91251e+08 Hz, not 1 GHz}}
test plots-schematic-run {a run on the schematic, not the extracted cell} -body {
    failing schematic_run {rewrite [file join $folder run spec ac_curves tt cells.spice] "extracted by Magic" "schematic"}
} -result {1 {plots: run/spec/ac_curves/tt/cells.spice: line 2 is not "* gain_cell, extracted by Magic"}}
test plots-other-corner {a run at another corner} -body {
    failing other_corner {rewrite [file join $folder run spec noise_curve tt run.sp] "at tt, 1.8 V" "at ss, 1.8 V"}
} -result {1 {plots: run/spec/noise_curve/tt/run.sp: line 1 is not "* run at tt, 1.8 V, 27 C"}}
test plots-run-error {a run whose log holds an error} -body {
    failing run_error {spit [file join $folder run spec ac_curves tt run.log] "error: code 3: servo did not balance the output\n"}
} -result {1 {plots: run/spec/ac_curves/tt/run.log: error: code 3: servo did not balance the output}}
test plots-gain-unprinted {a code's gain is not in the log} -body {
    failing gain_unprinted {rewrite [file join $folder run spec ac_curves tt run.log] "gain_db_code7 = 17.0\n" ""}
} -result {1 {plots: run/spec/ac_curves/tt/run.log: no gain_db_code7}}

# the log and the sweep agree to 1e-3 dB and to 1e-4 of the density
test plots-gain-just-within {a printed gain 0.0009 dB off the sweep} -body {
    lindex [failing gain_within {rewrite [file join $folder run spec ac_curves tt run.log] "gain_db_code2 = 12.0" "gain_db_code2 = 12.0009"}] 0
} -result 0
test plots-gain-just-past {a printed gain 0.0011 dB off the sweep} -body {
    failing gain_past {rewrite [file join $folder run spec ac_curves tt run.log] "gain_db_code2 = 12.0" "gain_db_code2 = 11.9989"}
} -result {1 {plots: run/spec/ac_curves/tt/ac_code2.dat: gain at 1 Hz is 12 dB, run.log prints 11.9989}}
test plots-noise-just-within {a printed density 0.94e-4 off the sweep} -body {
    lindex [failing noise_within {rewrite [file join $folder run spec noise_curve tt run.log] "17.0" "17.0016"}] 0
} -result 0
test plots-noise-just-past {a printed density 1.06e-4 off the sweep} -body {
    failing noise_past {rewrite [file join $folder run spec noise_curve tt run.log] "17.0" "17.0018"}
} -result {1 {plots: run/spec/noise_curve/tt/noise_top.dat: density at 1 MHz is 17 nV/rtHz, run.log prints 17.0018}}

# sample count: exactly 500 tt samples of offset.vos_mv
test plots-samples-499 {one tt sample short} -body {
    failing samples_499 {rewrite [file join $folder monte_carlo.csv] "offset,vos_mv,tt,500," "offset,vos_mv,ff_hot,500,"}
} -result {1 {plots: monte_carlo.csv: 499 tt samples of offset.vos_mv, expected 500}}
test plots-samples-501 {one tt sample over} -body {
    failing samples_501 {rewrite [file join $folder monte_carlo.csv] "offset,vos_mv,ss_cold,1," "offset,vos_mv,tt,501,"}
} -result {1 {plots: monte_carlo.csv: 501 tt samples of offset.vos_mv, expected 500}}
test plots-seed-twice {a seed given twice} -body {
    failing seed_twice {rewrite [file join $folder monte_carlo.csv] "offset,vos_mv,tt,500," "offset,vos_mv,tt,499,"}
} -result {1 {plots: monte_carlo.csv: line 505: seed 499 is given twice}}
test plots-garbled-sample {a sample that is not a number} -body {
    failing garbled_sample {rewrite [file join $folder monte_carlo.csv] "offset,vos_mv,tt,10,0" "offset,vos_mv,tt,10,0..1"}
} -result {1 {plots: monte_carlo.csv: line 15: "0..1" is not a number}}
test plots-no-commit {a study table without its commit} -body {
    failing no_commit {rewrite [file join $folder monte_carlo.csv] "# commit: 1234567\n" ""}
} -result {1 {plots: monte_carlo.csv: no "# commit:" line}}
test plots-commit-twice {a study table with two commits} -body {
    failing commit_twice {rewrite [file join $folder crossings.csv] "# commit: 89abcde-dirty\n" "# commit: 89abcde-dirty\n# commit: 0123456\n"}
} -result {1 {plots: crossings.csv: line 4: a second "# commit:" line}}
test plots-no-monte-carlo {the Monte Carlo table is missing} -body {
    failing no_monte_carlo {file delete [file join $folder monte_carlo.csv]}
} -result {1 {plots: monte_carlo.csv: cannot read}}
test plots-empty-crossings {an empty crossing table} -body {
    failing empty_crossings {spit [file join $folder crossings.csv] ""}
} -result {1 {plots: crossings.csv: no "# command:" line}}
test plots-crossings-header {a crossing table with a column missing} -body {
    failing crossings_header {rewrite [file join $folder crossings.csv] "process,rc,temp,vdd,row,value,unit" "process,temp,vdd,row,value,unit"}
} -result {1 {plots: crossings.csv: header is not "process,rc,temp,vdd,row,value,unit"}}

# crossing grid: every needed process and RC pair at every temperature and supply
test plots-grid-hole {one point of the grid missing} -body {
    failing grid_hole {rewrite [file join $folder crossings.csv] "ss,low,-40,1.62,gain_top,40.5,dB\n" ""}
} -result {1 {plots: crossings.csv: no gain_top at ss low RC -40 C 1.62 V}}
test plots-grid-pair {a needed pair missing whole} -body {
    failing grid_pair {
        set path [file join $folder crossings.csv]
        spit $path [join [lsearch -all -inline -not -glob [split [slurp $path] \n] ff,high,*] \n]
    }
} -result {1 {plots: crossings.csv: no gain_top at ff high RC -40 C 1.62 V}}
test plots-grid-extra-hole {a pair beyond the needed ones, with a point missing} -body {
    failing grid_extra_hole {spit [file join $folder crossings.csv] "[slurp [file join $folder crossings.csv]]tt,high,27,1.8,gain_top,39,dB\n"}
} -result {1 {plots: crossings.csv: no gain_top at tt high RC -40 C 1.62 V}}
test plots-grid-twice {a point given twice} -body {
    failing grid_twice {spit [file join $folder crossings.csv] "[slurp [file join $folder crossings.csv]]fs,typical,125,1.98,gain_top,39,dB\n"}
} -result {1 {plots: crossings.csv: line 131: gain_top at fs typical RC 125 C 1.98 V is given twice}}
test plots-grid-off {a temperature off the grid} -body {
    failing grid_off {rewrite [file join $folder crossings.csv] "tt,typical,27,1.8,gain_top" "tt,typical,25,1.8,gain_top"}
} -result {1 {plots: crossings.csv: line 13: temperature 25 is off the grid}}
test plots-grid-process {a process the kit does not have} -body {
    failing grid_process {rewrite [file join $folder crossings.csv] "sf,typical,27,1.8,gain_top" "nokit,typical,27,1.8,gain_top"}
} -result {1 {plots: crossings.csv: line 103: unknown process "nokit"}}
test plots-grid-unit {a top gain in the wrong unit} -body {
    failing grid_unit {rewrite [file join $folder crossings.csv] "ff,low,125,1.62,gain_top,40.5,dB" "ff,low,125,1.62,gain_top,40.5,V"}
} -result {1 {plots: crossings.csv: line 89: gain_top in "V", not dB}}

# limits
test plots-no-limit {a limits file without the noise row} -body {
    set folder [fake_inputs no_limit]
    spit [file join $folder limits.toml] "\[\[spec\]\]\nname = \"gain_top\"\nmin = 30\n"
    lassign [plots $folder --limits [file join $folder limits.toml]] status output
    list $status [string map [list $folder/ {}] $output]
} -result {1 {plots: limits.toml: no max for row noise_top}}
test plots-fails-before-drawing {without --check, a bad input fails before matplotlib is loaded and leaves no figure} -body {
    set folder [fake_inputs draw_nothing]
    file delete [file join $folder run spec ac_curves tt ac_code0.dat]
    set status [catch {exec {*}$python $script [file join $folder run] [file join $folder crossings.csv] \
        [file join $folder monte_carlo.csv] [file join $folder out] 2>@1} output]
    list $status [file exists [file join $folder out]]
} -result {1 0}

cleanupTests
