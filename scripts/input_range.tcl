#!/usr/bin/env tclsh
package require csv

set root [file dirname [file dirname [file normalize [info script]]]]
set tool input_range
source [file join $root doc tables.tcl]
source [file join $root scripts study_commit.tcl]
source [file join $root scripts sim_log.tcl]
set config signoff/studies.toml

# run folder, bench, supply and corners of each signoff sim call
set groups {
    icmr_1v62   icmr   1.62 {ss_cold ff_hot sf fs}
    linear_1v8  linear 1.8  {tt ss_cold ss_hot ff_cold ff_hot sf fs}
    linear_1v62 linear 1.62 {ss_cold ff_hot sf fs}
}
set figures {
    icmr   {icmr_gain_db icmr_gain_10meg_db vcm_min_v vcm_max_v}
    linear {gain_ref_db vid_1db_mv vout_1db_mv}
}

proc usage {} {
    fail "usage: input_range.tcl run DIR CSV | collect DIR CSV"
}

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc run {dir csv} {
    global root config groups
    cd $root
    file delete -force $dir
    file mkdir $dir
    record_commit $root $dir

    foreach {group bench supply corners} $groups {
        set log [file join $dir $group.log]
        set command [list signoff sim $config $bench --corner [join $corners ,] --at vdd=$supply -j 2 \
            --out [file join $dir $group]]
        puts [join $command]
        set start [clock seconds]
        set status [run_logged $command $log [file join $dir $group.status]]

        # exit 1 is taken for a missed row alone, as in the crossings study
        if {$status != 0 && ![regexp -line {^row \w+, missed: } [slurp $log]]} {
            set lines [lrange [split [string trimright [slurp $log] \n] \n] end-9 end]
            fail "$log: signoff sim $bench at vdd=$supply failed\n[join $lines \n]"
        }
        if {$status != 0} {
            foreach line [judge_sim $log $status] {
                puts "  $line"
            }
        }
        puts "  [expr {[clock seconds] - $start}] s, exit $status"
    }
    collect $dir $csv
}

# the one stdout line of a run, as name value pairs
proc reported {text log bench corner supply} {
    set lines [regexp -all -inline -line "^$bench $corner vdd=[string map {. \\.} $supply]: .*\$" $text]
    if {[llength $lines] == 0} {
        fail "$log: no line for $bench at $corner, vdd=$supply"
    }
    if {[llength $lines] > 1} {
        fail "$log: $bench at $corner, vdd=$supply is reported [llength $lines] times"
    }
    set pairs {}
    set body [string range [lindex $lines 0] [string first ": " [lindex $lines 0]]+2 end]
    foreach item [split $body ,] {
        if {![regexp {^\s*([a-z_0-9]+)=(\S+)$} $item -> name value] || ![is_number $value]} {
            fail "$log: garbled line for $bench at $corner, vdd=$supply: \"[lindex $lines 0]\""
        }
        if {[dict exists $pairs $name]} {
            fail "$log: $name is given twice for $bench at $corner, vdd=$supply"
        }
        dict set pairs $name $value
    }
    return $pairs
}

proc layout_only {path} {
    set lines [split [string trimright [slurp $path] \n] \n]
    if {[catch {csv_fields [lindex $lines 0]} header] || $header ne {row where value unit netlist}} {
        fail "$path:1: expected the header row,where,value,unit,netlist"
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {csv_fields $line} fields] || [llength $fields] != 5} {
            fail "$path:$number: expected five fields, got \"$line\""
        }
        if {[lindex $fields 4] ne "layout"} {
            fail "$path:$number: [lindex $fields 0] at [lindex $fields 1] was simulated on the [lindex $fields 4] netlist, not the layout"
        }
    }
}

proc collect {dir csv} {
    global groups figures
    set commit [recorded_commit $dir]

    set records {}
    foreach {group bench supply corners} $groups {
        set log [file join $dir $group.log]
        set text [slurp $log]
        if {![regexp -line {^Not a sign-off\. Extracted netlists; } $text]} {
            fail "$log: signoff sim does not say that it ran the extracted netlists"
        }
        set spec [file join $dir $group spec]
        layout_only [file join $spec values.csv]

        set expected [lmap corner $corners {file join $spec $bench ${corner}_vdd_$supply}]
        set found [glob -nocomplain -type d -directory [file join $spec $bench] *]
        foreach folder [lsort $found] {
            if {$folder ni $expected} {
                fail "$folder: a run that the study does not make"
            }
        }

        foreach corner $corners folder $expected {
            set path [file join $folder run.log]
            set output [slurp $path]
            if {[regexp -line {^error: .*$} $output message]} {
                fail "$path: $message"
            }
            set cells [file join $folder cells.spice]
            if {![regexp -line {^\* gain_cell, extracted by } [slurp $cells]]} {
                fail "$cells: gain_cell is not the extracted netlist"
            }
            set pairs [reported $text $log $bench $corner $supply]
            foreach name [dict get $figures $bench] {
                set value [figure $output $name $path]
                if {![dict exists $pairs $name]} {
                    fail "$log: no $name for $bench at $corner, vdd=$supply"
                }
                set shown [dict get $pairs $name]
                if {abs($shown - $value) > 1e-4 * abs($value) + 1e-9} {
                    fail "$path: $name = $value, but $log reports $shown"
                }
                lappend records [join [list $bench $corner $supply $name $value] ,]
            }
        }
    }

    set lines [list \
        "# generated by scripts/input_range.tcl from signoff sim runs, not edited by hand" \
        "# command: make input-range" \
        "# commit: $commit" \
        bench,corner,vdd,figure,value]
    spit $csv [join [concat $lines $records] \n]\n
}

lassign $argv action dir csv
if {[llength $argv] != 3 || $action ni {run collect}} {
    usage
}
set dir [file normalize $dir]
set csv [file normalize $csv]
$action $dir $csv
