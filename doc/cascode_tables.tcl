#!/usr/bin/env tclsh
package require csv
set root [file dirname [file dirname [file normalize [info script]]]]

# -schematic takes a sign-off run made on the schematic while the cell had no layout
set schematic_run 0
while {[string match -* [lindex $argv 0]]} {
    set argv [lassign $argv option]
    if {$option ne "-schematic"} {
        puts stderr "cascode_tables: unknown option $option"
        exit 2
    }
    set schematic_run 1
}
if {[llength $argv] > 3} {
    puts stderr "cascode_tables: usage: cascode_tables.tcl ?-schematic? ?RUN? ?OUT? ?TABLE?"
    exit 2
}
set run [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $root build signoff filpair_cascode]}]
set out [expr {[llength $argv] > 1 ? [lindex $argv 1] : [file join $root doc cascode_tables.rst]}]
set table_path [expr {[llength $argv] > 2 ? [lindex $argv 2] : [file join $root sizing cascode_device_table.txt]}]
set config signoff/filpair_cascode.toml
set corners {tt ss_cold ss_hot ff_cold ff_hot sf fs}
set rows {gain_top gain_range gain_step_min gain_step_max noise_top ugb_top supply_current saturation decoder_lines cmrr}

# bench that measures each row, and so the schematic folder that holds it
set benches {
    gain_top ac gain_range ac gain_step_min ac gain_step_max ac noise_top noise ugb_top ac
    supply_current op saturation saturation decoder_lines decoder cmrr cmrr offset_sigma offset
}

source [file join $root benches gain_figures.tcl]
source [file join $root benches saturation.tcl]
set tool cascode_tables
source [file join $root doc tables.tcl]
dict set decimals lines 0

# the bench's groups in its order, each with its role in the device table
proc groups {path} {
    if {[catch {filpair::read_device_table $path} devices]} {
        fail $devices
    }
    set groups {}
    foreach {name model gate channel} $saturation::roles {
        if {![dict exists $devices $name]} {
            fail "$path: no $name, which the saturation bench measures"
        }
        dict set groups $name [lindex [dict get $devices $name] 0]
    }
    return $groups
}

# each netlist shown, with the netlist its records must carry and a spec folder for every bench
set sources {}
if {$schematic_run} {
    dict set sources schematic netlist schematic
    foreach bench [lsort -unique [dict values $benches]] {
        dict set sources schematic $bench [file join $run spec]
    }
} else {
    dict set sources extracted netlist layout
    dict set sources schematic netlist schematic
    foreach bench [lsort -unique [dict values $benches]] {
        dict set sources extracted $bench [file join $run spec]
        dict set sources schematic $bench [file join [file dirname $run] [file tail $run].sim.$bench spec]
    }
}
set labels [dict keys $sources]
set main [lindex $labels 0]

proc spec_of {label bench} {
    global sources config run
    set spec [dict get $sources $label $bench]
    if {[file dirname $spec] ne $run && ![file isdirectory [file dirname $spec]]} {
        fail "no [file dirname $spec], which signoff sim $config $bench --schematic writes"
    }
    return $spec
}

set read {}
proc values_of {label bench} {
    global read
    set path [file join [spec_of $label $bench] values.csv]
    if {![dict exists $read $path]} {
        dict set read $path [read_values $path]
    }
    return [list $path [dict get $read $path]]
}

# the netlist column, when there is more than one netlist to tell apart
proc line {first label rest} {
    global labels
    if {[llength $labels] > 1} {
        return [list {*}$first $label {*}$rest]
    }
    return [list {*}$first {*}$rest]
}

proc header {first rest} {
    global labels
    if {[llength $labels] > 1} {
        return [list {*}$first netlist {*}$rest]
    }
    return [list {*}$first {*}$rest]
}

# the figures of every group at every corner, and the least over the groups
proc saturation_figures {spec groups} {
    global corners
    set found {}
    foreach corner $corners {
        set path [file join $spec saturation $corner command.log]
        set text [slurp $path]
        dict for {name -} $groups {
            set group [string tolower $name]
            foreach key {vds vdsat vds_margin} {
                dict set found $corner $name $key [figure $text ${key}_${group}_v $path]
            }
        }
        dict set found $corner least [figure $text vds_margin_least_v $path]
    }
    return $found
}

# the corner of the smallest least margin, the first on a tie
proc worst_corner {found} {
    global corners
    set worst ""
    foreach corner $corners {
        if {$worst eq "" || [dict get $found $corner least] < [dict get $found $worst least]} {
            set worst $corner
        }
    }
    return $worst
}

proc code_table {spec} {
    global corners
    set gains {}
    foreach corner $corners {
        set path [file join $spec ac $corner run.log]
        if {[catch {code_gains [slurp $path] 8} list]} {
            fail "$path: $list"
        }
        dict set gains $corner $list
    }
    return $gains
}

proc unique {items} {
    set kept {}
    foreach item $items {
        if {$item ni $kept} {
            lappend kept $item
        }
    }
    return $kept
}

set groups [groups $table_path]

# rows at each corner
set cells {}
foreach row $rows {
    set bench [dict get $benches $row]
    lassign [values_of $main $bench] reference values
    set unit [dict get [record $values $reference $row tt [dict get $sources $main netlist]] unit]
    foreach label $labels {
        lassign [values_of $label $bench] path values
        set netlist [dict get $sources $label netlist]
        foreach corner $corners {
            set record [record $values $path $row $corner $netlist]
            if {[dict get $record unit] eq $unit} {
                continue
            }
            if {$path eq $reference} {
                fail "$path: $row at $corner is in [dict get $record unit], at tt in $unit"
            }
            fail "$path: $row at $corner is in [dict get $record unit], $reference has it in $unit at tt"
        }
        lappend cells [line [list $row $unit] $label \
            [lmap corner $corners {number [dict get $values $row $corner value] $unit}]]
    }
}
if {$schematic_run} {
    set text ".. generated by doc/cascode_tables.tcl from signoff run $config on the schematic, not edited by hand\n\n"
    append text [heading "Rows at each corner"]
    append text "The figures are from ``signoff run $config``, which simulated the schematic because the\n"
    append text "cell had no layout.\n\n"
} else {
    set text ".. generated by doc/cascode_tables.tcl from signoff run $config on the extracted netlist and its schematic runs, not edited by hand\n\n"
    append text [heading "Rows at each corner"]
    append text "The extracted figures are from ``signoff run $config``, which simulates the\n"
    append text "extracted netlist. The schematic figures are from\n"
    append text "``signoff sim $config BENCH --schematic``, run for the benches\n"
    append text "[series [lsort -unique [dict values $benches]]].\n\n"
}
append text "These rows are simulated without mismatch, so the cmrr figures are those of a matched cell.\n"
append text "A die rejects less, because the mismatch of the pair and the mirror turns part of the common\n"
append text "mode into a differential signal.\n\n"
append text [table [header {row unit} $corners] $cells] \n\n

# offset at tt
set cells {}
foreach label $labels {
    lassign [values_of $label offset] path values
    if {![dict exists $values offset_sigma]} {
        fail "$path: no offset_sigma row"
    }
    set where [lsearch -all -inline -regexp [dict keys [dict get $values offset_sigma]] {^tt, sigma of \d+ samples$}]
    if {[llength $where] != 1} {
        fail "$path: expected one tt sigma of offset_sigma"
    }
    set where [lindex $where 0]
    set record [record $values $path offset_sigma $where [dict get $sources $label netlist]]
    if {[dict get $record unit] ne "mV"} {
        fail "$path: offset_sigma is in [dict get $record unit], not mV"
    }
    lappend cells [line {} $label [list [lindex $where end-1] [number [dict get $record value] mV]]]
}
append text [heading "Offset at tt"]
append text "The sigma is taken over the mismatch samples of the offset bench at tt.\n\n"
append text [table [header {} {samples "sigma (mV)"}] $cells] \n\n

# gain at every code
set gains [dict map {label -} $sources {code_table [spec_of $label ac]}]
set cells {}
for {set code 0} {$code < 8} {incr code} {
    foreach label $labels {
        lappend cells [line $code $label [lmap corner $corners {
            format %.2f [lindex [dict get $gains $label $corner] $code]
        }]]
    }
}
append text [heading "Gain at every code (dB)"]
append text "The gains are from the ac logs of the same runs.\n\n"
append text [table [header code $corners] $cells] \n\n

set cells {}
for {set code 1} {$code < 8} {incr code} {
    foreach label $labels {
        lappend cells [line [list "[expr {$code - 1}] to $code"] $label [lmap corner $corners {
            set list [dict get $gains $label $corner]
            format %.2f [expr {[lindex $list $code] - [lindex $list $code-1]}]
        }]]
    }
}
append text [heading "Step between codes (dB)"]
append text [table [header step $corners] $cells] \n\n

# saturation
set found [dict map {label -} $sources {saturation_figures [spec_of $label saturation] $groups}]
set cells {}
dict for {name role} $groups {
    foreach label $labels {
        lappend cells [line [list $name $role] $label [lmap corner $corners {
            number [dict get $found $label $corner $name vds_margin] V
        }]]
    }
}
append text [heading "Vds less Vdsat at the top code (V)"]
append text "Each figure is the least over the group's fingers, from the command logs of the saturation\n"
append text "bench in the same runs. Shunt switches work in triode when they conduct and are off at the top\n"
append text "code, so the bench measures only the roles [series [unique [dict values $groups]]].\n\n"
append text [table [header {group role} $corners] $cells] \n\n

set worst [worst_corner [dict get $found $main]]
set cells {}
dict for {name role} $groups {
    foreach label $labels {
        set figures [dict get $found $label $worst $name]
        lappend cells [line [list $name $role] $label [lmap key {vds vdsat vds_margin} {
            number [dict get $figures $key] V
        }]]
    }
}
append text [heading "Operating point at $worst"]
if {$schematic_run} {
    append text "$worst has the least saturation margin of the seven corners."
} else {
    set other [worst_corner [dict get $found schematic]]
    append text "$worst has the least saturation margin of the seven corners on the extracted netlist"
    if {$other eq $worst} {
        append text " and on\nthe schematic."
    } else {
        append text ",\nand $other on the schematic."
    }
}
append text " Each line is the group's finger with the least margin.\n\n"
append text [table [header {group role} {|Vds| |Vdsat| margin}] $cells] \n

if {[catch {open $out w} f]} {
    fail "cannot write $out"
}
puts -nonewline $f $text
close $f
