set argv {}
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root doc cascode_tables.tcl]
set table [file join $root sizing cascode_device_table.txt]
set work [file join $root build tests cascode_tables]
set corners {tt ss_cold ss_hot ff_cold ff_hot sf fs}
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

# the files the tables are made from
proc run_files {} {
    global corners
    set files {spec/values.csv}
    foreach kind {ac op} {
        foreach corner $corners {
            lappend files spec/$kind/$corner/run.log
        }
    }
    return $files
}

# device groups of the table with their roles, logic left out
proc groups {} {
    global table
    set groups {}
    foreach line [split [slurp $table] \n] {
        if {[string index $line 0] ne "#" && [llength $line] == 6 && [lindex $line 1] ne "logic"} {
            dict set groups [lindex $line 0] [lindex $line 1]
        }
    }
    return $groups
}

# a small run of made-up figures, for a checkout with no signoff run of the cascoded cell
proc fake_run {folder} {
    global corners
    set rows {gain_top dB gain_range dB gain_step_min dB gain_step_max dB noise_top nV/rtHz ugb_top MHz
        supply_current uA saturation V decoder_lines lines cmrr dB}
    set csv "row,where,value,unit,netlist\n"
    set index 0
    foreach corner $corners {
        foreach {row unit} $rows {
            append csv "$row,$corner,[expr {10 + $index % 7}].5,$unit,schematic\n"
        }
        incr index
    }
    append csv "offset_sigma,\"tt, sigma of 30 samples\",1.4,mV,schematic\n"
    file mkdir [file join $folder spec]
    spit [file join $folder spec values.csv] $csv
    set index 0
    foreach corner $corners {
        set text "made-up ngspice chatter\n"
        for {set code 0} {$code < 8} {incr code} {
            append text "gain_db_code$code = [expr {26 + 2.5 * $code + 0.1 * $index}]\n"
        }
        file mkdir [file join $folder spec ac $corner]
        spit [file join $folder spec ac $corner run.log] $text
        set text "made-up ngspice chatter\n"
        set number 0
        dict for {name role} [groups] {
            set group [string tolower $name]
            set vdsat [format %.4f [expr {0.1 + 0.01 * $number}]]
            set margin [format %.4f [expr {0.2 + 0.01 * $index}]]
            append text "vds_${group}_v = [format %.4f [expr {$vdsat + $margin}]]\nvdsat_${group}_v = $vdsat\nvds_margin_${group}_v = $margin\n"
            incr number
        }
        append text "vds_margin_least_v = [expr {0.2 + 0.01 * $index}]\nidd_ua = 144\n"
        file mkdir [file join $folder spec op $corner]
        spit [file join $folder spec op $corner run.log] $text
        incr index
    }
}

# the base run: the signoff run of the cascoded cell when it is all there, else a made-up one
set base [file join $work base]
set real [file join $root build signoff filpair_cascode]
if {[llength [lmap file [run_files] {if {![file exists [file join $real $file]]} continue; set file}]] == [llength [run_files]]} {
    foreach file [run_files] {
        file mkdir [file dirname [file join $base $file]]
        file copy [file join $real $file] [file join $base $file]
    }
} else {
    fake_run $base
}

# a copy of the base run
proc run_copy {name} {
    global base work
    set folder [file join $work $name]
    file copy $base $folder
    return $folder
}

proc replace_in {path from to} {
    set text [slurp $path]
    if {[string first $from $text] < 0} {
        error "\"$from\" is not in $path"
    }
    spit $path [string map [list $from $to] $text]
}

proc drop_line {path pattern} {
    set text [slurp $path]
    if {![regsub -all -line "^$pattern.*\n" $text "" text]} {
        error "no line $pattern in $path"
    }
    spit $path $text
}

proc set_figure {folder corner name value} {
    set path [file join $folder spec op $corner run.log]
    set text [slurp $path]
    if {[regsub -all -line "^$name = .*\$" $text "$name = $value" text] != 1} {
        error "no single $name in $path"
    }
    spit $path $text
}

proc tables {folder} {
    global table
    run_script $folder $folder.rst $table
}

# status, message and whether the tables were written
proc refusal {folder} {
    list {*}[tables $folder] [file exists $folder.rst]
}

# the rows of the table under a heading, by their first cell
proc section_rows {text heading} {
    set lines [split $text \n]
    set start [lsearch -exact $lines $heading]
    if {$start < 0} {
        error "no heading \"$heading\""
    }
    set rows {}
    set rules 0
    foreach line [lrange $lines $start+2 end] {
        if {[regexp {^=+( =+)*$} $line]} {
            if {[incr rules] == 3} {
                break
            }
            continue
        }
        if {$rules == 2} {
            lappend rows [lindex $line 0]
        }
    }
    return $rows
}

test cascode-tables-written {the tables of the run are written under their five headings} -body {
    set folder [run_copy written]
    set result [tables $folder]
    lappend result [regexp -all -inline -line {^(?:Rows at each corner|Gain at every code \(dB\)|Step between codes \(dB\)|Vds less Vdsat at the top code \(V\)|Operating point at \S+)$} [slurp $folder.rst]]
    lreplace $result end end [lmap heading [lindex $result end] {regsub { at \S+$} $heading { at}}]
} -result {0 {} {{Rows at each corner} {Gain at every code (dB)} {Step between codes (dB)} {Vds less Vdsat at the top code (V)} {Operating point at}}}

# input that is missing or cannot be read
test cascode-tables-no-values {values.csv is not there} -body {
    set folder [run_copy no_values]
    file delete [file join $folder spec values.csv]
    refusal $folder
} -result [list 1 "cascode_tables: cannot read [file join $work no_values spec values.csv]" 0]
test cascode-tables-no-op-log {the op log of sf is not there} -body {
    set folder [run_copy no_op_log]
    file delete [file join $folder spec op sf run.log]
    refusal $folder
} -result [list 1 "cascode_tables: cannot read [file join $work no_op_log spec op sf run.log]" 0]
test cascode-tables-no-group-margin {the op log of ff_hot without MN1C's margin} -body {
    set folder [run_copy no_group_margin]
    drop_line [file join $folder spec op ff_hot run.log] "vds_margin_mn1c_v = "
    refusal $folder
} -result [list 1 "cascode_tables: no vds_margin_mn1c_v in [file join $work no_group_margin spec op ff_hot run.log]" 0]
test cascode-tables-garbled-figure {MT's margin at ss_cold is not a number} -body {
    set folder [run_copy garbled_figure]
    set path [file join $folder spec op ss_cold run.log]
    regexp -line {^vds_margin_mt_v = (\S+)$} [slurp $path] -> value
    set_figure $folder ss_cold vds_margin_mt_v ${value}x
    refusal $folder
} -result [list 1 "cascode_tables: no vds_margin_mt_v in [file join $work garbled_figure spec op ss_cold run.log]" 0]
test cascode-tables-garbled-least {the least margin at tt is not a number} -body {
    set folder [run_copy garbled_least]
    set_figure $folder tt vds_margin_least_v nan
    refusal $folder
} -result [list 1 "cascode_tables: no vds_margin_least_v in [file join $work garbled_least spec op tt run.log]" 0]
test cascode-tables-row-missing {values.csv without cmrr at fs} -body {
    set folder [run_copy row_missing]
    drop_line [file join $folder spec values.csv] "cmrr,fs,"
    refusal $folder
} -result [list 1 "cascode_tables: [file join $work row_missing spec values.csv]: no cmrr at fs" 0]
test cascode-tables-unit-later {noise_top in uV/rtHz at ss_hot only} -body {
    set folder [run_copy unit_later]
    set path [file join $folder spec values.csv]
    regexp -line {^noise_top,ss_hot,[^,]*,nV/rtHz,} [slurp $path] line
    replace_in $path $line [string map {nV/rtHz uV/rtHz} $line]
    refusal $folder
} -result [list 1 "cascode_tables: [file join $work unit_later spec values.csv]: noise_top at ss_hot is in uV/rtHz, at tt in nV/rtHz" 0]
test cascode-tables-unit-at-tt {noise_top in uV/rtHz at tt only} -body {
    set folder [run_copy unit_at_tt]
    set path [file join $folder spec values.csv]
    regexp -line {^noise_top,tt,[^,]*,nV/rtHz,} [slurp $path] line
    replace_in $path $line [string map {nV/rtHz uV/rtHz} $line]
    refusal $folder
} -result [list 1 "cascode_tables: [file join $work unit_at_tt spec values.csv]: noise_top at ss_cold is in nV/rtHz, at tt in uV/rtHz" 0]

# every corner's least margin set to 0.5 V but for those given; the corner the heading names, as
# long as each row of its table is that corner's op log
proc worst_case {name leasts} {
    global corners
    set folder [run_copy $name]
    foreach corner $corners {
        set_figure $folder $corner vds_margin_least_v [expr {[dict exists $leasts $corner] ? [dict get $leasts $corner] : 0.5}]
    }
    lassign [tables $folder] status output
    if {$status} {
        return "the tables were refused: $output"
    }
    set text [slurp $folder.rst]
    if {![regexp -line {^Operating point at (\S+)$} $text -> worst]} {
        return "no operating point heading"
    }
    set log [slurp [file join $folder spec op $worst run.log]]
    set problems {}
    set rows 0
    foreach line [split $text \n] {
        if {![regexp {^(M\S*) +(\S+) +(\S+) +(\S+) +(\S+)$} $line -> name role vds vdsat margin]} {
            continue
        }
        incr rows
        set group [string tolower $name]
        foreach key {vds vdsat vds_margin} shown [list $vds $vdsat $margin] {
            if {![regexp -line "^${key}_${group}_v = (\\S+)\$" $log -> value]} {
                lappend problems "no ${key}_${group}_v at $worst"
            } elseif {$shown ne [format %.3f $value]} {
                lappend problems "$name $key $shown against $value at $worst"
            }
        }
    }
    if {!$rows} {
        lappend problems "no rows under the operating point heading"
    }
    if {[llength $problems]} {
        return $problems
    }
    return $worst
}

test cascode-tables-worst-earlier {ss_hot at 10 mV under ff_cold at 20 mV} -body {
    worst_case worst_earlier {ss_hot 0.010 ff_cold 0.020}
} -result ss_hot
test cascode-tables-worst-later {ff_cold at 10 mV under ss_hot at 20 mV} -body {
    worst_case worst_later {ss_hot 0.020 ff_cold 0.010}
} -result ff_cold
test cascode-tables-worst-negative-last {fs at -3 mV under tt at 3 mV} -body {
    worst_case worst_negative_last {tt 0.003 fs -0.003}
} -result fs
test cascode-tables-worst-negative-first {tt at -3 mV under fs at 3 mV} -body {
    worst_case worst_negative_first {tt -0.003 fs 0.003}
} -result tt
test cascode-tables-worst-tie {ss_hot and ff_cold both at 10 mV, written 0.010 and 0.01: the first} -body {
    worst_case worst_tie {ss_hot 0.010 ff_cold 0.01}
} -result ss_hot

test cascode-tables-shunts {the shunt groups are in the margin table and not in the operating point table} -body {
    set folder [run_copy shunts]
    tables $folder
    set text [slurp $folder.rst]
    regexp -line {^Operating point at \S+$} $text heading
    set margin [section_rows $text "Vds less Vdsat at the top code (V)"]
    set operating [section_rows $text $heading]
    set shunts [dict keys [dict filter [groups] value shunt]]
    set saturated [dict keys [dict filter [groups] script {name role} {expr {$role ne "shunt"}}]]
    list [expr {$margin eq [dict keys [groups]]}] [expr {$operating eq $saturated}] \
        [lmap name $shunts {expr {$name in $margin}}] [lmap name $shunts {expr {$name in $operating}}]
} -result {1 1 {1 1 1 1 1 1 1} {0 0 0 0 0 0 0}}

cleanupTests
