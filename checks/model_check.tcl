#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root models gain_cell_model.tcl]

namespace eval check {
    # figure, absolute or relative, allowed difference
    variable tolerances {
        gain_db_code0 {absolute 0.5}
        gain_db_code1 {absolute 0.5}
        gain_db_code2 {absolute 0.5}
        gain_db_code3 {absolute 0.5}
        gain_db_code4 {absolute 0.5}
        gain_db_code5 {absolute 0.5}
        gain_db_code6 {absolute 0.5}
        gain_db_code7 {absolute 0.5}
        ugb_top_mhz {relative 0.10}
        gm_us_code0 {relative 0.05}
        gm_us_code1 {relative 0.05}
        gm_us_code2 {relative 0.05}
        gm_us_code3 {relative 0.05}
        gm_us_code4 {relative 0.05}
        gm_us_code5 {relative 0.05}
        gm_us_code6 {relative 0.05}
        gm_us_code7 {relative 0.05}
        vn_1meg_nv {relative 0.10}
        vn_1k_nv {relative 0.10}
        idd_ua {relative 0.05}
        vcm_min_v {absolute 0.02}
        vcm_max_v {absolute 0.02}
    }
    variable benches {op ac gm noise icmr}
}
set tool model_check
source [file join $root doc tables.tcl]
source [file join $root scripts options.tcl]

# a table line a figure, for the datasheet
proc check::label {name} {
    if {[regexp {^gain_db_code(\d)$} $name -> code]} {
        return "gain at code $code (dB)"
    }
    if {[regexp {^gm_us_code(\d)$} $name -> code]} {
        return "transconductance at code $code (uS)"
    }
    return [dict get {
        ugb_top_mhz "unity-gain frequency, code 7 (MHz)"
        vn_1meg_nv "input noise at 1 MHz (nV/rtHz)"
        vn_1k_nv "input noise at 1 kHz (nV/rtHz)"
        idd_ua "supply current (uA)"
        vcm_min_v "lowest input common mode (V)"
        vcm_max_v "highest input common mode (V)"
    } $name]
}

proc check::table_text {rows} {
    variable tolerances
    set lines {}
    foreach {name model extracted} $rows {
        lassign [dict get $tolerances $name] kind allowed
        set bound [expr {$kind eq "relative" ? "[format %g [expr {100 * $allowed}]] %" : $allowed}]
        lappend lines [list [label $name] $extracted [model::plain $model] $bound]
    }
    return "[table {figure {extracted cell} model {allowed difference}} $lines]\n"
}

# one figure against its tolerance: pass or fail, and the line to print
proc check::compare {name model extracted} {
    variable tolerances
    if {![dict exists $tolerances $name]} {
        error "no tolerance for $name"
    }
    foreach value [list $model $extracted] {
        if {![model::is_number $value]} {
            error "$name: not a number: \"$value\""
        }
    }
    lassign [dict get $tolerances $name] kind allowed
    if {$kind eq "relative"} {
        if {$extracted == 0} {
            error "$name: the extracted figure is 0, so no relative difference can be taken"
        }
        set difference [expr {abs($model - $extracted) / abs($extracted)}]
        set said "[format %.1f [expr {100 * $difference}]] percent apart, at most [format %g [expr {100 * $allowed}]]"
    } else {
        set difference [expr {abs($model - $extracted)}]
        set said "[format %.3f $difference] apart, at most $allowed"
    }
    set verdict [expr {$difference <= $allowed ? "pass" : "FAIL"}]
    return [list $verdict "$verdict $name: model $model, extracted $extracted, $said"]
}

# a bench deck with the model in place of the extracted cell, at the reference's conditions
proc check::model_deck {bench figures wrapper} {
    global root
    set deck [model::slurp [file join $root benches $bench.sp]]
    set edits [list \
        {^\.lib \S+ tt\n} "" \
        {^\.param vdd=\S+ cload=\S+\n} ".param vdd=[dict get $figures vdd_v] cload=[dict get $figures cload_pf]p\n.temp [dict get $figures temp_c]\n" \
        {^\.include \.\./cells/gain_cell\.spice\n} ".include $wrapper\n" \
        {^\.include servo\.inc\n} ".include [file join $root benches servo.inc]\n" \
        {^\.include code_pins\.inc\n} ".include [file join $root benches code_pins.inc]\n"]
    foreach {pattern replacement} $edits {
        if {[regsub -line -all $pattern $deck [string map {\\ \\\\ & \\&} $replacement] deck] != 1} {
            error "benches/$bench.sp: expected one line matching $pattern"
        }
    }
    return $deck
}

proc check::servo_reference {} {
    global root
    set servo [model::slurp [file join $root benches servo.inc]]
    if {![regexp -line {^iref\s+vdd\s+ibias\s+(\S+)\s*$} $servo -> iref]} {
        error "benches/servo.inc: no iref line"
    }
    return [expr {[model::spice_number $iref] * 1e6}]
}

proc check::simulate {bench deck osdi work} {
    global root
    set folder [file join $work $bench]
    file delete -force $folder
    file mkdir $folder
    model::spit [file join $folder .spiceinit] \
        "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nsetcs ROOT=$root\nosdi $osdi\n"
    model::spit [file join $folder run.sp] $deck
    set failed [catch {exec sh -c "cd '$folder' && ngspice -b run.sp > run.log 2>&1"} message]
    set log [model::slurp [file join $folder run.log]]
    if {$failed} {
        set said [regexp -all -inline -line {^(?:error|Error).*$} $log]
        error "$bench bench on the model failed: [join [lrange $said 0 2] {; }] (see $folder/run.log)"
    }
    foreach line [regexp -all -inline -line {^(?:error|Error).*$} $log] {
        error "$bench bench on the model: $line (see $folder/run.log)"
    }
    return [file join $folder run.log]
}

proc check::run {model wrapper reference work} {
    variable benches
    variable tolerances
    set figures [model::read_reference $reference]
    if {abs([servo_reference] - [dict get $figures iref_ua]) > 1e-9 * [dict get $figures iref_ua]} {
        error "$reference was made with [dict get $figures iref_ua] uA of bias, benches/servo.inc gives [format %g [servo_reference]] uA"
    }
    if {![file isfile $model]} {
        error "$model does not exist"
    }
    if {![file isfile $wrapper]} {
        error "$wrapper does not exist"
    }

    file mkdir $work
    set osdi [file join [file normalize $work] gain_cell.osdi]
    file delete -force $osdi
    if {[catch {exec openvaf $model -o $osdi 2>@1} message] || ![file isfile $osdi]} {
        error "openvaf could not compile $model: $message"
    }

    set wanted [dict create {*}$model::wanted]
    set modelled {}
    foreach bench $benches {
        set log [simulate $bench [model_deck $bench $figures [file normalize $wrapper]] $osdi $work]
        set modelled [dict merge $modelled [model::log_figures $log [dict get $wanted $bench]]]
    }

    set failures 0
    set lines {}
    set rows {}
    foreach name [dict keys $tolerances] {
        lappend rows $name [dict get $modelled $name] [dict get $figures $name]
        lassign [compare $name [dict get $modelled $name] [dict get $figures $name]] verdict line
        lappend lines "model_check: $line"
        if {$verdict ne "pass"} {
            incr failures
        }
    }
    return [list $failures $lines [table_text $rows]]
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    set options [dict create \
        -model [file join $root models gain_cell.va] \
        -wrapper [file join $root models gain_cell.spice] \
        -reference [file join $root models gain_cell_extracted.txt] \
        -work [file join $root build model_check] \
        -table ""]
    if {[catch {parse_options $options $argv} options]} {
        puts stderr "model_check: $options"
        exit 2
    }
    if {[catch {check::run {*}[lrange [dict values $options] 0 3]} result]} {
        puts stderr "model_check: $result"
        exit 1
    }
    lassign $result failures lines text
    if {[dict get $options -table] ne ""} {
        model::spit [dict get $options -table] $text
    }
    puts [join $lines \n]
    set count [llength $lines]
    if {$failures} {
        puts "model_check: $failures of $count figures of [dict get $options -model] out of tolerance"
        exit 1
    }
    puts "model_check: [dict get $options -model] within tolerance of the extracted cell at tt, $count figures"
}
