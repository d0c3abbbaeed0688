#!/usr/bin/env tclsh
package require csv
package require json

set root [file dirname [file dirname [file normalize [info script]]]]
set run [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $root build signoff filpair]}]
set out [expr {[llength $argv] > 1 ? [lindex $argv 1] : [file join $root doc summary_table.rst]}]
set crossings [expr {[llength $argv] > 2 ? [lindex $argv 2] : [file join $root doc crossings.csv]}]
set configs [expr {[llength $argv] > 3 ? [lrange $argv 3 end] : [list \
    [file join $root signoff filpair.limits.toml] [file join $root signoff filpair.toml]]}]
set config signoff/filpair.toml

set tool summary_table
source [file join $root doc tables.tcl]

# the [[spec]] blocks of the limits file, then the project's own in the configuration
proc spec_rows {paths} {
    set rows {}
    set kind specification
    foreach path $paths {
        foreach row [read_blocks $path spec] {
            set row [dict merge {stretch false} $row]
            foreach key {name figure unit} {
                if {![dict exists $row $key]} {
                    fail "$path: a spec block without $key"
                }
            }
            if {[dict exists $row min] == [dict exists $row max]} {
                fail "$path: row [dict get $row name] needs exactly one of min and max"
            }
            if {[dict exists $rows [dict get $row name]]} {
                fail "$path: row [dict get $row name] is given twice"
            }
            dict set row kind $kind
            dict set rows [dict get $row name] $row
        }
        set kind project
    }
    if {![dict size $rows]} {
        fail "no spec rows in [join $paths {, }]"
    }
    return $rows
}

# the worst of a row's records and where it is, less being worse for a min row
proc worst {records sense} {
    set best_where ""
    foreach {where value} $records {
        if {$best_where eq "" || ($sense eq "min" ? $value < $best : $value > $best)} {
            set best $value
            set best_where $where
        }
    }
    return [list $best $best_where]
}

proc limit_of {row} {
    if {[dict exists $row min]} {
        return [list min [dict get $row min]]
    }
    return [list max [dict get $row max]]
}

proc margin {value sense limit} {
    return [expr {$sense eq "min" ? $value - $limit : $limit - $value}]
}

# the crossings study, a record a crossing and row
proc crossing_records {path} {
    set lines [split [string trimright [slurp $path] \n] \n]
    set number 0
    set records {}
    foreach line $lines {
        incr number
        if {[string index $line 0] eq "#"} {
            continue
        }
        if {[catch {csv_fields $line} fields]} {
            fail "$path:$number: not a CSV record: \"$line\""
        }
        if {$fields eq {process rc temp vdd row value unit}} {
            set header 1
            continue
        }
        if {![info exists header]} {
            fail "$path:$number: expected the header process,rc,temp,vdd,row,value,unit"
        }
        if {[llength $fields] != 7} {
            fail "$path:$number: expected seven fields, got \"$line\""
        }
        lassign $fields process rc temp vdd row value unit
        if {![is_number $value]} {
            fail "$path:$number: $row is not a number: \"$value\""
        }
        set where "$process"
        if {$rc ne "typical"} {
            append where " $rc RC"
        }
        append where ", $temp C, $vdd V"
        dict lappend records $row $where $value
    }
    if {![info exists header]} {
        fail "$path: no header"
    }
    return $records
}

# sign-off run
set values [read_values [file join $run spec values.csv]]
if {[catch {json::json2dict [slurp [file join $run report.json]]} report]} {
    fail "[file join $run report.json] is not JSON"
}
set crossed [crossing_records $crossings]
set rows [spec_rows $configs]

set cells {}
foreach name [dict keys $rows] {
    set row [dict get $rows $name]
    set unit [dict get $row unit]
    lassign [limit_of $row] sense limit
    set kind [dict get $row kind]
    if {[dict get $row stretch] eq "true"} {
        set kind "$kind, stretch"
    }

    # the sign-off's figure is the worst of the row; values.csv says where it was found
    set key spec.$name
    if {![dict exists $report figures $key] || ![is_number [dict get $report figures $key]]} {
        fail "[file join $run report.json]: no figure $key"
    }
    set figure [dict get $report figures $key]
    if {[dict exists $values $name]} {
        set records {}
        dict for {where record} [dict get $values $name] {
            if {[dict get $record netlist] ne "layout"} {
                fail "[file join $run spec values.csv]: $name at $where was simulated on the [dict get $record netlist] netlist"
            }
            if {[dict get $record unit] ne $unit} {
                fail "[file join $run spec values.csv]: $name at $where is in [dict get $record unit], the row in $unit"
            }
            lappend records $where [dict get $record value]
        }
        lassign [worst $records $sense] value where
        if {abs($value - $figure) > 1e-6 * max(1.0, abs($figure))} {
            fail "$name: the worst of values.csv is $value at $where, report.json gives $figure"
        }
    } elseif {[regexp {^(\w+)\.area_um2$} [dict get $row figure] -> cell]} {
        set where "bounding box of $cell"
    } else {
        fail "[file join $run spec values.csv]: no $name row"
    }
    set line [list $name $kind "[expr {$sense eq "min" ? "at least" : "at most"}] $limit" $unit \
        [number $figure $unit] $where [number [margin $figure $sense $limit] $unit]]

    if {[dict exists $crossed $name]} {
        lassign [worst [dict get $crossed $name] $sense] value where
        lappend line [number $value $unit] $where [number [margin $value $sense $limit] $unit]
    } else {
        lappend line "" "" ""
    }
    lappend cells $line
}

set commit ""
regexp -line {^# commit: (\S+)$} [slurp $crossings] -> commit
set text ".. generated by doc/summary_table.tcl from the sign-off run and doc/crossings.csv, not edited by hand\n\n"
append text "The sign-off columns are from ``signoff run $config`` on the extracted cell at the seven corners\n"
append text "of the specification (or at the conditions of a row's own ``at``). The crossing columns are from\n"
append text "``make crossings`` at commit $commit, over five processes, -40 to 125 C and 1.62 to 1.98 V, and\n"
append text "are empty for a row that the study does not run. A negative margin is a miss.\n\n"
append text [table {row kind limit unit "sign-off worst" "where" "margin" "crossing worst" "where" "margin"} $cells] \n

set f [open $out w]
puts -nonewline $f $text
close $f
