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

source [file join $root benches saturation.tcl]
set groups [lmap {name model gate channel} $saturation::roles {set name}]

# bench of each row, as the script takes them
set benches {
    gain_top ac gain_range ac gain_step_min ac gain_step_max ac noise_top noise ugb_top ac
    supply_current op saturation saturation decoder_lines decoder cmrr cmrr offset_sigma offset
}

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

# the files of a run that the tables are made from, for the given benches
proc run_files {kinds} {
    global corners
    set files {spec/values.csv}
    foreach kind $kinds {
        set log [dict get {ac run.log saturation command.log} $kind]
        foreach corner $corners {
            lappend files spec/$kind/$corner/$log
        }
    }
    return $files
}

proc copy_files {from to files} {
    foreach file $files {
        file mkdir [file dirname [file join $to $file]]
        file copy [file join $from $file] [file join $to $file]
    }
}

proc all_there {folder files} {
    foreach file $files {
        if {![file exists [file join $folder $file]]} {
            return 0
        }
    }
    return 1
}

proc rows_of {bench} {
    global benches
    dict keys [dict filter $benches value $bench]
}

# the records of the given rows, each marked with the netlist given
proc records_of {text rows netlist} {
    set lines [lrange [split [string trimright $text \n] \n] 1 end]
    set kept [lmap line $lines {
        if {[lindex [split $line ,] 0] ni $rows} continue
        regsub {,[^,]*$} $line ,$netlist
    }]
    return "row,where,value,unit,netlist\n[join $kept \n]\n"
}

# every row of the bench at every corner, or the offset sigma at tt
proc rows_complete {path bench} {
    global corners
    if {![file exists $path]} {
        return 0
    }
    set text [slurp $path]
    foreach row [rows_of $bench] {
        set places [expr {$row eq "offset_sigma" ? [list {"tt, sigma of}] : $corners}]
        foreach place $places {
            if {[string first "\n$row,$place" $text] < 0} {
                return 0
            }
        }
    }
    return 1
}

# a made-up sign-off run on the extracted netlist, for a checkout with no run of the cascoded cell
proc fake_run {folder} {
    global corners groups
    set rows {gain_top dB gain_range dB gain_step_min dB gain_step_max dB noise_top nV/rtHz ugb_top MHz
        supply_current uA saturation V decoder_lines lines cmrr dB}
    set csv "row,where,value,unit,netlist\n"
    set index 0
    foreach corner $corners {
        foreach {row unit} $rows {
            append csv "$row,$corner,[expr {10 + $index % 7}].5,$unit,layout\n"
        }
        incr index
    }
    append csv "offset_sigma,\"tt, sigma of 30 samples\",1.4,mV,layout\n"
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
        set text ""
        set number 0
        foreach name $groups {
            set group [string tolower $name]
            set vdsat [format %.4f [expr {0.1 + 0.01 * $number}]]
            set margin [format %.4f [expr {0.2 + 0.01 * $index + 0.001 * $number}]]
            append text "vds_${group}_v = [format %.4f [expr {$vdsat + $margin}]]\nvdsat_${group}_v = $vdsat\n"
            append text "vds_margin_${group}_v = $margin\n"
            incr number
        }
        append text "vds_margin_least_v = [format %.4f [expr {0.2 + 0.01 * $index}]]\n"
        file mkdir [file join $folder spec saturation $corner]
        spit [file join $folder spec saturation $corner command.log] $text
        incr index
    }
}

# the base: a copy of the cascoded cell's sign-off run, on the extracted netlist even where the run
# was on the schematic, and the schematic run of each bench, copied when it covers every corner and
# otherwise made from the sign-off run's own files
set base [file join $work base]
set real [file join $root build signoff filpair_cascode]
set main [file join $base filpair_cascode]
if {[all_there $real [run_files {ac saturation}]]} {
    copy_files $real $main [run_files {ac saturation}]
    set path [file join $main spec values.csv]
    spit $path [records_of [slurp $path] [dict keys $benches] layout]
} else {
    fake_run $main
}
foreach bench [lsort -unique [dict values $benches]] {
    set kinds [lsearch -all -inline {ac saturation} $bench]
    set from $real.sim.$bench
    set to $main.sim.$bench
    if {[all_there $from [run_files $kinds]] && [rows_complete [file join $from spec values.csv] $bench]} {
        copy_files $from $to [run_files $kinds]
        continue
    }
    file mkdir [file join $to spec]
    copy_files $main $to [lrange [run_files $kinds] 1 end]
    spit [file join $to spec values.csv] [records_of [slurp [file join $main spec values.csv]] [rows_of $bench] schematic]
}

# a copy of the base, whose sign-off run is name/filpair_cascode
proc run_copy {name} {
    global base work
    set folder [file join $work $name]
    file copy $base $folder
    return $folder
}

# the base with its sign-off run on the schematic and no schematic runs beside it
proc schematic_copy {name} {
    set folder [run_copy $name]
    set path [file join $folder filpair_cascode spec values.csv]
    set text [slurp $path]
    regsub -all -line {,layout$} $text ,schematic text
    spit $path $text
    foreach other [glob -directory $folder filpair_cascode.sim.*] {
        file delete -force $other
    }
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

proc set_line {path name value} {
    set text [slurp $path]
    if {[regsub -all -line "^$name = .*\$" $text "$name = $value" text] != 1} {
        error "no single $name in $path"
    }
    spit $path $text
}

# a figure in a saturation log of the sign-off run, or of the run named
proc set_figure {folder corner name value {run filpair_cascode}} {
    set_line [file join $folder $run spec saturation $corner command.log] $name $value
}

proc set_record {path row where value} {
    set text [slurp $path]
    if {[regsub -all -line "^$row,$where,\[^,\]*," $text "$row,$where,$value," text] != 1} {
        error "no single $row at $where in $path"
    }
    spit $path $text
}

proc tables {folder args} {
    global table
    run_script {*}$args [file join $folder filpair_cascode] [file join $folder tables.rst] $table
}

# status, message and whether the tables were written
proc refusal {folder args} {
    list {*}[tables $folder {*}$args] [file exists [file join $folder tables.rst]]
}

# the lines of the table under a heading, each as its words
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
            lappend rows [regexp -all -inline {\S+} $line]
        }
    }
    return $rows
}

# the cells of the line that begins with the given words
proc row_of {text heading first} {
    foreach row [section_rows $text $heading] {
        if {[lrange $row 0 [llength $first]-1] eq $first} {
            return [lrange $row [llength $first] end]
        }
    }
    error "no line $first under \"$heading\""
}

set headings [list "Rows at each corner" "Offset at tt" "Gain at every code (dB)" "Step between codes (dB)" \
    "Vds less Vdsat at the top code (V)" "Operating point at"]
proc headings {path} {
    set found [regexp -all -inline -line {^(?:Rows at each corner|Offset at tt|Gain at every code \(dB\)|Step between codes \(dB\)|Vds less Vdsat at the top code \(V\)|Operating point at \S+)$} [slurp $path]]
    lmap heading $found {regsub {^Operating point at \S+$} $heading {Operating point at}}
}

test cascode-tables-written {the tables of the run are written under their six headings, one line a netlist} -body {
    set folder [run_copy written]
    set result [tables $folder]
    set text [slurp [file join $folder tables.rst]]
    lappend result [expr {[headings [file join $folder tables.rst]] eq $headings}] [lindex [split $text \n] 0] \
        [lmap row [section_rows $text "Offset at tt"] {lindex $row 0}]
} -result {0 {} 1 {.. generated by doc/cascode_tables.tcl from signoff run signoff/filpair_cascode.toml on the extracted netlist and its schematic runs, not edited by hand} {extracted schematic}}

test cascode-tables-schematic-run {-schematic takes a run on the schematic, with no schematic runs beside it} -body {
    set folder [schematic_copy schematic_run]
    set result [tables $folder -schematic]
    set path [file join $folder tables.rst]
    set text [slurp $path]
    set marked 0
    foreach heading [lrange $headings 0 end-1] {
        foreach row [section_rows $text $heading] {
            incr marked [expr {"extracted" in $row || "schematic" in $row}]
        }
    }
    lappend result [expr {[headings $path] eq $headings}] [lindex [split $text \n] 0] $marked \
        [llength [lindex [section_rows $text "Rows at each corner"] 0]]
} -result {0 {} 1 {.. generated by doc/cascode_tables.tcl from signoff run signoff/filpair_cascode.toml on the schematic, not edited by hand} 0 9}

test cascode-tables-schematic-run-figures {with -schematic the lines are the run's own figures} -body {
    set folder [schematic_copy schematic_figures]
    set path [file join $folder filpair_cascode spec values.csv]
    set_record $path gain_top sf 71.234
    set_record $path offset_sigma {"tt, sigma of 30 samples"} 2.5
    set_figure $folder ff_hot vds_margin_mt_v 0.7771
    set result [tables $folder -schematic]
    set text [slurp [file join $folder tables.rst]]
    lappend result [lindex [row_of $text "Rows at each corner" gain_top] 6] [row_of $text "Offset at tt" 30] \
        [lindex [row_of $text "Vds less Vdsat at the top code (V)" {MT tail}] 4] \
        [regexp -line {^MT +tail +\S+ +\S+ +\S+$} $text]
} -result {0 {} 71.23 2.500 0.777 1}

test cascode-tables-unknown-option {an option other than -schematic} -body {
    set folder [run_copy unknown_option]
    refusal $folder -schematc
} -result {2 {cascode_tables: unknown option -schematc} 0}

# each figure on its own netlist's line
test cascode-tables-sides {a figure changed in one run shows on that run's line only} -body {
    set folder [run_copy sides]
    set_record [file join $folder filpair_cascode spec values.csv] gain_top sf 71.234
    set_record [file join $folder filpair_cascode.sim.ac spec values.csv] gain_top sf 62.346
    set_record [file join $folder filpair_cascode.sim.offset spec values.csv] offset_sigma {"tt, sigma of 30 samples"} 2.5
    set_line [file join $folder filpair_cascode.sim.ac spec ac fs run.log] gain_db_code3 41.5
    set_figure $folder tt vds_margin_mt_v 0.7771 filpair_cascode.sim.saturation
    set result [tables $folder]
    set text [slurp [file join $folder tables.rst]]
    set extracted [slurp [file join $folder filpair_cascode spec ac fs run.log]]
    regexp -line {^gain_db_code3 = (\S+)$} $extracted -> code3
    lappend result [lindex [row_of $text "Rows at each corner" {gain_top dB extracted}] 5] \
        [lindex [row_of $text "Rows at each corner" {gain_top dB schematic}] 5] \
        [lindex [row_of $text "Offset at tt" schematic] 1] \
        [expr {[lindex [row_of $text "Gain at every code (dB)" {3 extracted}] 6] eq [format %.2f $code3]}] \
        [lindex [row_of $text "Gain at every code (dB)" {3 schematic}] 6] \
        [lindex [row_of $text "Vds less Vdsat at the top code (V)" {MT tail schematic}] 0] \
        [expr {[lindex [row_of $text "Vds less Vdsat at the top code (V)" {MT tail extracted}] 0] ne "0.777"}]
} -result {0 {} 71.23 62.35 2.500 1 41.50 0.777 1}

test cascode-tables-groups {the margin tables hold the bench's groups in its order, two lines each, and no shunt} -body {
    set folder [run_copy groups]
    tables $folder
    set text [slurp [file join $folder tables.rst]]
    regexp -line {^Operating point at \S+$} $text heading
    set expected {}
    foreach name $groups {
        lappend expected [list $name extracted] [list $name schematic]
    }
    set margin [lmap row [section_rows $text "Vds less Vdsat at the top code (V)"] {list [lindex $row 0] [lindex $row 2]}]
    set operating [lmap row [section_rows $text $heading] {list [lindex $row 0] [lindex $row 2]}]
    list [llength $groups] [expr {$margin eq $expected}] [expr {$operating eq $expected}] [regexp -line {^MS\d} $text]
} -result {16 1 1 0}

# files that are not there
test cascode-tables-no-values {values.csv of the sign-off run is not there} -body {
    set folder [run_copy no_values]
    file delete [file join $folder filpair_cascode spec values.csv]
    refusal $folder
} -result [list 1 "cascode_tables: cannot read [file join $work no_values filpair_cascode spec values.csv]" 0]
test cascode-tables-no-ac-log {the ac log of ss_hot is not there} -body {
    set folder [run_copy no_ac_log]
    file delete [file join $folder filpair_cascode spec ac ss_hot run.log]
    refusal $folder
} -result [list 1 "cascode_tables: cannot read [file join $work no_ac_log filpair_cascode spec ac ss_hot run.log]" 0]
test cascode-tables-no-saturation-log {the saturation log of sf is not there} -body {
    set folder [run_copy no_saturation_log]
    file delete [file join $folder filpair_cascode spec saturation sf command.log]
    refusal $folder
} -result [list 1 "cascode_tables: cannot read [file join $work no_saturation_log filpair_cascode spec saturation sf command.log]" 0]
test cascode-tables-no-schematic-run {the schematic run of noise is not there} -body {
    set folder [run_copy no_schematic_run]
    file delete -force [file join $folder filpair_cascode.sim.noise]
    refusal $folder
} -result [list 1 "cascode_tables: no [file join $work no_schematic_run filpair_cascode.sim.noise], which signoff sim signoff/filpair_cascode.toml noise --schematic writes" 0]
test cascode-tables-no-schematic-values {values.csv of the schematic offset run is not there} -body {
    set folder [run_copy no_schematic_values]
    file delete [file join $folder filpair_cascode.sim.offset spec values.csv]
    refusal $folder
} -result [list 1 "cascode_tables: cannot read [file join $work no_schematic_values filpair_cascode.sim.offset spec values.csv]" 0]
test cascode-tables-no-schematic-saturation-log {the schematic saturation log of ff_cold is not there} -body {
    set folder [run_copy no_schematic_saturation_log]
    file delete [file join $folder filpair_cascode.sim.saturation spec saturation ff_cold command.log]
    refusal $folder
} -result [list 1 "cascode_tables: cannot read [file join $work no_schematic_saturation_log filpair_cascode.sim.saturation spec saturation ff_cold command.log]" 0]
test cascode-tables-row-missing {values.csv without cmrr at fs} -body {
    set folder [run_copy row_missing]
    drop_line [file join $folder filpair_cascode spec values.csv] "cmrr,fs,"
    refusal $folder
} -result [list 1 "cascode_tables: [file join $work row_missing filpair_cascode spec values.csv]: no cmrr at fs" 0]
test cascode-tables-schematic-row-missing {the schematic decoder run without decoder_lines at sf} -body {
    set folder [run_copy schematic_row_missing]
    drop_line [file join $folder filpair_cascode.sim.decoder spec values.csv] "decoder_lines,sf,"
    refusal $folder
} -result [list 1 "cascode_tables: [file join $work schematic_row_missing filpair_cascode.sim.decoder spec values.csv]: no decoder_lines at sf" 0]

# records on the wrong netlist
test cascode-tables-run-on-schematic {a sign-off run on the schematic without -schematic} -body {
    set folder [schematic_copy run_on_schematic]
    refusal $folder
} -result [list 1 "cascode_tables: [file join $work run_on_schematic filpair_cascode spec values.csv]: gain_top at tt was simulated on the schematic netlist, not the layout" 0]
test cascode-tables-one-record-on-schematic {the extracted noise_top at ff_hot on the schematic} -body {
    set folder [run_copy one_record_on_schematic]
    set path [file join $folder filpair_cascode spec values.csv]
    regexp -line {^noise_top,ff_hot,.*$} [slurp $path] line
    replace_in $path $line [regsub {,layout$} $line ,schematic]
    refusal $folder
} -result [list 1 "cascode_tables: [file join $work one_record_on_schematic filpair_cascode spec values.csv]: noise_top at ff_hot was simulated on the schematic netlist, not the layout" 0]
test cascode-tables-offset-on-schematic {the extracted offset sigma on the schematic} -body {
    set folder [run_copy offset_on_schematic]
    set path [file join $folder filpair_cascode spec values.csv]
    regexp -line {^offset_sigma,.*$} [slurp $path] line
    replace_in $path $line [regsub {,layout$} $line ,schematic]
    refusal $folder
} -result [list 1 "cascode_tables: [file join $work offset_on_schematic filpair_cascode spec values.csv]: offset_sigma at tt, sigma of 30 samples was simulated on the schematic netlist, not the layout" 0]
test cascode-tables-schematic-on-layout {the schematic cmrr at ff_hot on the layout} -body {
    set folder [run_copy schematic_on_layout]
    set path [file join $folder filpair_cascode.sim.cmrr spec values.csv]
    regexp -line {^cmrr,ff_hot,.*$} [slurp $path] line
    replace_in $path $line [regsub {,schematic$} $line ,layout]
    refusal $folder
} -result [list 1 "cascode_tables: [file join $work schematic_on_layout filpair_cascode.sim.cmrr spec values.csv]: cmrr at ff_hot was simulated on the layout netlist, not the schematic" 0]
test cascode-tables-option-on-layout {-schematic with a run on the extracted netlist} -body {
    set folder [run_copy option_on_layout]
    refusal $folder -schematic
} -result [list 1 "cascode_tables: [file join $work option_on_layout filpair_cascode spec values.csv]: gain_top at tt was simulated on the layout netlist, not the schematic" 0]

# figures that cannot be read
test cascode-tables-garbled-figure {MT's margin at ss_cold is not a number} -body {
    set folder [run_copy garbled_figure]
    set path [file join $folder filpair_cascode spec saturation ss_cold command.log]
    regexp -line {^vds_margin_mt_v = (\S+)$} [slurp $path] -> value
    set_figure $folder ss_cold vds_margin_mt_v ${value}x
    refusal $folder
} -result [list 1 "cascode_tables: no vds_margin_mt_v in [file join $work garbled_figure filpair_cascode spec saturation ss_cold command.log]" 0]
test cascode-tables-garbled-least {the least margin at tt is not a number} -body {
    set folder [run_copy garbled_least]
    set_figure $folder tt vds_margin_least_v nan
    refusal $folder
} -result [list 1 "cascode_tables: no vds_margin_least_v in [file join $work garbled_least filpair_cascode spec saturation tt command.log]" 0]
test cascode-tables-garbled-schematic-figure {MN1's schematic Vds at fs is not a number} -body {
    set folder [run_copy garbled_schematic_figure]
    set_figure $folder fs vds_mn1_v -- filpair_cascode.sim.saturation
    refusal $folder
} -result [list 1 "cascode_tables: no vds_mn1_v in [file join $work garbled_schematic_figure filpair_cascode.sim.saturation spec saturation fs command.log]" 0]
test cascode-tables-twice {MP1's Vdsat printed twice at ff_hot} -body {
    set folder [run_copy twice]
    set path [file join $folder filpair_cascode spec saturation ff_hot command.log]
    set text [slurp $path]
    regexp -line {^vdsat_mp1_v = .*$} $text line
    spit $path "$text$line\n"
    refusal $folder
} -result [list 1 "cascode_tables: vdsat_mp1_v is given 2 times in [file join $work twice filpair_cascode spec saturation ff_hot command.log]" 0]
test cascode-tables-garbled-gain {the schematic gain at code 3 at tt is not a number} -body {
    set folder [run_copy garbled_gain]
    set_line [file join $folder filpair_cascode.sim.ac spec ac tt run.log] gain_db_code3 3.5.1
    refusal $folder
} -result [list 1 "cascode_tables: [file join $work garbled_gain filpair_cascode.sim.ac spec ac tt run.log]: gain at code 3 is not a number: \"3.5.1\"" 0]
test cascode-tables-garbled-record {the schematic ugb_top at ss_cold is not a number} -body {
    set folder [run_copy garbled_record]
    set path [file join $folder filpair_cascode.sim.ac spec values.csv]
    set_record $path ugb_top ss_cold fast
    set number [expr {[lsearch [split [slurp $path] \n] ugb_top,ss_cold,*] + 1}]
    string map [list $path:$number: values.csv:LINE:] [refusal $folder]
} -result {1 {cascode_tables: values.csv:LINE: value of ugb_top at ss_cold is not a number: "fast"} 0}

# groups missing from the saturation logs
test cascode-tables-no-group-margin {the saturation log of ff_hot without MN1C's margin} -body {
    set folder [run_copy no_group_margin]
    drop_line [file join $folder filpair_cascode spec saturation ff_hot command.log] "vds_margin_mn1c_v = "
    refusal $folder
} -result [list 1 "cascode_tables: no vds_margin_mn1c_v in [file join $work no_group_margin filpair_cascode spec saturation ff_hot command.log]" 0]
test cascode-tables-no-schematic-group {the schematic saturation log of tt without MPB} -body {
    set folder [run_copy no_schematic_group]
    set path [file join $folder filpair_cascode.sim.saturation spec saturation tt command.log]
    foreach key {vds vdsat vds_margin} {
        drop_line $path "${key}_mpb_v = "
    }
    refusal $folder
} -result [list 1 "cascode_tables: no vds_mpb_v in [file join $work no_schematic_group filpair_cascode.sim.saturation spec saturation tt command.log]" 0]
test cascode-tables-table-without-group {a device table without MNB, which the bench measures} -body {
    set folder [run_copy table_without_group]
    set path [file join $folder device_table.txt]
    spit $path [regsub -line {^MNB .*\n} [slurp $table] ""]
    list {*}[run_script [file join $folder filpair_cascode] [file join $folder tables.rst] $path] \
        [file exists [file join $folder tables.rst]]
} -result [list 1 "cascode_tables: $work/table_without_group/device_table.txt: no MNB, which the saturation bench measures" 0]

# units
test cascode-tables-unit-later {noise_top in uV/rtHz at ss_hot only} -body {
    set folder [run_copy unit_later]
    set path [file join $folder filpair_cascode spec values.csv]
    regexp -line {^noise_top,ss_hot,[^,]*,nV/rtHz,} [slurp $path] line
    replace_in $path $line [string map {nV/rtHz uV/rtHz} $line]
    refusal $folder
} -result [list 1 "cascode_tables: [file join $work unit_later filpair_cascode spec values.csv]: noise_top at ss_hot is in uV/rtHz, at tt in nV/rtHz" 0]
test cascode-tables-unit-at-tt {noise_top in uV/rtHz at tt only} -body {
    set folder [run_copy unit_at_tt]
    set path [file join $folder filpair_cascode spec values.csv]
    regexp -line {^noise_top,tt,[^,]*,nV/rtHz,} [slurp $path] line
    replace_in $path $line [string map {nV/rtHz uV/rtHz} $line]
    refusal $folder
} -result [list 1 "cascode_tables: [file join $work unit_at_tt filpair_cascode spec values.csv]: noise_top at ss_cold is in nV/rtHz, at tt in uV/rtHz" 0]
test cascode-tables-unit-schematic {the schematic supply_current in mA at sf} -body {
    set folder [run_copy unit_schematic]
    set path [file join $folder filpair_cascode.sim.op spec values.csv]
    regexp -line {^supply_current,sf,[^,]*,uA,} [slurp $path] line
    replace_in $path $line [string map {uA mA} $line]
    refusal $folder
} -result [list 1 "cascode_tables: [file join $work unit_schematic filpair_cascode.sim.op spec values.csv]: supply_current at sf is in mA, [file join $work unit_schematic filpair_cascode spec values.csv] has it in uA at tt" 0]

# every corner's least margin set to 0.5 V but for those given; the corner the heading names, as
# long as each line of its table is that corner's figure in the saturation log of its netlist
proc worst_case {name leasts args} {
    global corners
    set folder [expr {"-schematic" in $args ? [schematic_copy $name] : [run_copy $name]}]
    foreach corner $corners {
        set_figure $folder $corner vds_margin_least_v [expr {[dict exists $leasts $corner] ? [dict get $leasts $corner] : 0.5}]
    }
    lassign [tables $folder {*}$args] status output
    if {$status} {
        return "the tables were refused: $output"
    }
    set text [slurp [file join $folder tables.rst]]
    if {![regexp -line {^Operating point at (\S+)$} $text heading worst]} {
        return "no operating point heading"
    }
    set problems {}
    set rows 0
    foreach row [section_rows $text $heading] {
        incr rows
        if {"-schematic" in $args} {
            lassign $row name role vds vdsat margin
            set run filpair_cascode
        } else {
            lassign $row name role netlist vds vdsat margin
            set run [dict get {extracted filpair_cascode schematic filpair_cascode.sim.saturation} $netlist]
        }
        set log [slurp [file join $folder $run spec saturation $worst command.log]]
        set group [string tolower $name]
        foreach key {vds vdsat vds_margin} shown [list $vds $vdsat $margin] {
            if {![regexp -line "^${key}_${group}_v = (\\S+)\$" $log -> value]} {
                lappend problems "no ${key}_${group}_v at $worst"
            } elseif {$shown ne [format %.3f $value]} {
                lappend problems "$name $key $shown against $value at $worst in $run"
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
test cascode-tables-worst-schematic-run {with -schematic, sf at 5 mV under ss_cold at 8 mV} -body {
    worst_case worst_schematic_run {ss_cold 0.008 sf 0.005} -schematic
} -result sf

test cascode-tables-worst-apart {the schematic's least margin at another corner is named, and the heading is the extracted one's} -body {
    set folder [run_copy worst_apart]
    foreach corner $corners {
        set_figure $folder $corner vds_margin_least_v [expr {$corner eq "ss_cold" ? 0.01 : 0.5}]
        set_figure $folder $corner vds_margin_least_v [expr {$corner eq "ff_hot" ? 0.01 : 0.5}] filpair_cascode.sim.saturation
    }
    set result [tables $folder]
    set text [slurp [file join $folder tables.rst]]
    regexp -line {^Operating point at (\S+)$} $text -> worst
    lappend result $worst [regexp {and ff_hot on the schematic\.} $text]
} -result {0 {} ss_cold 1}

cleanupTests
