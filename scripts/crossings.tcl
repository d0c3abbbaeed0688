#!/usr/bin/env tclsh
package require csv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root doc crossings_table.tcl]
source [file join $root scripts study_commit.tcl]
source [file join $root scripts sim_log.tcl]
set tool crossings

set config signoff/studies.toml
set cores 2
set corners {tt ss_cold ss_low_rc ff_cold ff_high_rc sf fs}
set temps {-40 27 125}
set vdds {1.62 1.8 1.98}
set sample_corners {sf fs}
set sample_temps {-40 125}
set sample_vdds {1.8}

# process and R and C of each corner, from the files that define the corners
proc corner_kinds {paths names} {
    set blocks {}
    foreach path $paths {
        foreach block [read_blocks $path corner] {
            dict set blocks [dict get $block name] $block
        }
    }
    set kinds {}
    foreach name $names {
        if {![dict exists $blocks $name]} {
            fail "no corner $name in [join $paths { or }]"
        }
        set block [dict get $blocks $name]
        set res [expr {[dict exists $block res] ? [dict get $block res] : "typical"}]
        set cap [expr {[dict exists $block cap] ? [dict get $block cap] : "typical"}]
        if {$res ne $cap} {
            fail "corner $name has $res resistance and $cap capacitance"
        }
        dict set kinds $name [list [dict get $block process] $res]
    }
    return $kinds
}

# one signoff sim call for the binding rows at the corners, one for those over mismatch samples
proc plans {rows} {
    global corners temps vdds sample_corners sample_temps sample_vdds
    set sampled [sampled $rows]
    set binding [binding $rows]
    set grid_rows [lmap name $binding {expr {$name in $sampled ? [continue] : $name}}]
    set grid_benches [lsort -unique [lmap name $grid_rows {dict get $rows $name bench}]]
    dict for {name row} $rows {
        if {[dict get $row stretch] && $name ni $sampled && [dict get $row bench] in $grid_benches} {
            lappend grid_rows $name
        }
    }
    set plans [list [dict create name grid benches $grid_benches rows $grid_rows samples 0 \
        corners $corners temps $temps vdds $vdds]]

    set sample_rows [lmap name $binding {expr {$name in $sampled ? $name : [continue]}}]
    if {[llength $sample_rows]} {
        set counts [lsort -unique [lmap name $sample_rows {dict get $rows $name samples}]]
        if {[llength $counts] != 1} {
            fail "the sampled rows [series $sample_rows] state different sample counts"
        }
        lappend plans [dict create name mismatch benches [lsort -unique [lmap name $sample_rows {dict get $rows $name bench}]] \
            rows $sample_rows samples $counts corners $sample_corners temps $sample_temps vdds $sample_vdds]
    }
    return $plans
}

proc simulate {dir plan} {
    global config cores
    set name [dict get $plan name]
    set command [list signoff sim $config {*}[dict get $plan benches] --corner [join [dict get $plan corners] ,] \
        --at temp=[join [dict get $plan temps] ,] --at vdd=[join [dict get $plan vdds] ,]]
    if {[dict get $plan samples]} {
        lappend command --samples [dict get $plan samples]
    }
    lappend command -j $cores --out [file join $dir $name]
    puts [join $command]
    set start [clock seconds]
    set status [run_logged $command [file join $dir $name.log] [file join $dir $name.status]]
    puts "$name: exit $status after [expr {[clock seconds] - $start}] s"
}

# a non-zero exit is due to missed rows alone
proc judge_log {dir name} {
    set status [read_status [file join $dir $name.status]]
    set lines [judge_sim [file join $dir $name.log] $status]
    if {[llength $lines]} {
        set missed [lsort -unique [lmap line $lines {regsub {^row (\w+),.*$} $line {\1}}]]
        puts "$name: signoff sim exited 1 because [series $missed] missed at some crossings"
    }
}

# the planned value that a printed one equals
proc planned {printed values} {
    if {![is_number $printed]} {
        return ""
    }
    foreach value $values {
        if {$printed == $value} {
            return $value
        }
    }
    return ""
}

proc read_runs {dir plan rows} {
    set path [file join $dir [dict get $plan name] spec values.csv]
    set lines [split [string trimright [slurp $path] \n] \n]
    set header {row where value unit netlist}
    if {[catch {csv_fields [lindex $lines 0]} fields] || $fields ne $header} {
        fail "$path:1: expected the header [join $header ,]"
    }
    set samples [dict get $plan samples]
    set values {}
    set count 1
    foreach line [lrange $lines 1 end] {
        incr count
        if {[catch {csv_fields $line} fields] || [llength $fields] != 5} {
            fail "$path:$count: expected five fields, got \"$line\""
        }
        lassign $fields row where value unit netlist
        if {$netlist ne "layout"} {
            fail "$path:$count: $row at $where was simulated on the $netlist netlist, not the layout"
        }
        if {![is_number $value]} {
            fail "$path:$count: $row at $where is not a number: \"$value\""
        }
        set form {^(\S+) temp=(\S+) vdd=(\S+)$}
        if {$samples} {
            set form {^(\S+) temp=(\S+) vdd=(\S+), sigma of (\d+) samples$}
        }
        if {![regexp $form $where -> corner temp vdd counted]} {
            fail "$path:$count: cannot read the crossing \"$where\""
        }
        set temp [planned $temp [dict get $plan temps]]
        set vdd [planned $vdd [dict get $plan vdds]]
        if {$corner ni [dict get $plan corners] || $temp eq "" || $vdd eq ""} {
            fail "$path:$count: \"$where\" is not a planned crossing"
        }
        if {$samples && $counted != $samples} {
            fail "$path:$count: $row at \"$where\", where the limits state $samples samples"
        }
        if {$row ni [dict get $plan rows]} {
            continue
        }
        if {$unit ne [dict get $rows $row unit]} {
            fail "$path:$count: $row is in $unit, its limit in [dict get $rows $row unit]"
        }
        if {[dict exists $values [list $corner $temp $vdd] $row]} {
            fail "$path:$count: $row at $where is given twice"
        }
        dict set values [list $corner $temp $vdd] $row $value
    }
    foreach corner [dict get $plan corners] {
        foreach temp [dict get $plan temps] {
            foreach vdd [dict get $plan vdds] {
                foreach row [dict get $plan rows] {
                    if {![dict exists $values [list $corner $temp $vdd] $row]} {
                        fail "$path: no $row at $corner temp=$temp vdd=$vdd"
                    }
                }
            }
        }
    }
    return $values
}

proc collect {dir out limits} {
    global root config crossings_stamp crossings_header
    set rows [limit_rows $limits]
    set plans [plans $rows]
    set kinds [corner_kinds [list $limits [file join $root $config]] \
        [lsort -unique [concat {*}[lmap plan $plans {dict get $plan corners}]]]]
    set commit [recorded_commit $dir]

    set lines [list $crossings_stamp "# command: make crossings" "# commit: $commit" [join $crossings_header ,]]
    foreach plan $plans {
        judge_log $dir [dict get $plan name]
        set values [read_runs $dir $plan $rows]
        foreach corner [dict get $plan corners] {
            lassign [dict get $kinds $corner] process rc
            foreach temp [dict get $plan temps] {
                foreach vdd [dict get $plan vdds] {
                    foreach row [dict get $plan rows] {
                        lappend lines [join [list $process $rc $temp $vdd $row \
                            [dict get $values [list $corner $temp $vdd] $row] [dict get $rows $row unit]] ,]
                    }
                }
            }
        }
    }
    set f [open $out w]
    puts $f [join $lines \n]
    close $f
    puts "wrote $out: [expr {[llength $lines] - 4}] values"
}

set usage "usage: crossings.tcl run|collect DIR CSV ?LIMITS?"
if {[llength $argv] < 3 || [llength $argv] > 4} {
    fail $usage
}
lassign $argv action dir out limits
if {$limits eq ""} {
    set limits [file join $root signoff filpair.limits.toml]
}
switch -- $action {
    run {
        set normal [file normalize $dir]
        if {$normal eq $root || [string first $normal/ $root/] == 0} {
            fail "$dir holds the project, so it is not emptied"
        }
        set plans [plans [limit_rows $limits]]
        set out [file normalize $out]
        set limits [file normalize $limits]
        file delete -force $dir
        file mkdir $dir
        cd $root
        record_commit $root $normal
        set start [clock seconds]
        foreach plan $plans {
            simulate $normal $plan
        }
        puts "simulated in [expr {[clock seconds] - $start}] s"
        collect $normal $out $limits
    }
    collect {
        collect $dir $out $limits
    }
    default {
        fail $usage
    }
}
