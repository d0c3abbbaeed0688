#!/usr/bin/env tclsh
package require csv
package require json

set root [file dirname [file dirname [file normalize [info script]]]]
set run [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $root build signoff filpair]}]
set out [expr {[llength $argv] > 1 ? [lindex $argv 1] : [file join $root doc datasheet_tables.rst]}]
set limits [expr {[llength $argv] > 2 ? [lindex $argv 2] : [file join $root signoff filpair.limits.toml]}]
set spec [file join $run spec]
set config signoff/filpair.toml
set corners {tt ss_cold ss_hot ff_cold ff_hot sf fs}
set rows {gain_top gain_range noise_top ugb_top supply_current cmrr gain_step}

# bench that measures each row, and so the schematic folder that holds it
set benches {gain_top ac gain_range ac noise_top noise ugb_top ac supply_current op cmrr cmrr gain_step ac}

# the shared fail follows gain_figures.tcl, so that it replaces the post script's own
source [file join $root benches gain_figures.tcl]
set tool datasheet_tables
source [file join $root doc tables.tcl]

# samples = N of the offset_sigma row in the limits file
proc stated_samples {path} {
    set block ""
    foreach chunk [lrange [split [string map {"\[\[spec\]\]" \x01} [slurp $path]] \x01] 1 end] {
        if {[regexp -line {^name\s*=\s*"offset_sigma"\s*$} $chunk]} {
            set block $chunk
        }
    }
    if {![regexp -line {^samples\s*=\s*(\d+)\s*$} $block -> samples]} {
        fail "$path: no samples count in the offset_sigma row"
    }
    if {$samples < 2} {
        fail "$path: a sigma needs at least two samples, the offset_sigma row states $samples"
    }
    return $samples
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

# a difference that rounds to zero is printed without its sign
proc signed {number} {
    if {$number == 0} {
        return [string trimleft $number -]
    }
    return $number
}

# the shunt law Av = gm1 / (gout + 2 Gsw (7 - code)), its two constants taken from codes 7 and 6
proc gain_law {gains} {
    set top [expr {10 ** ([lindex $gains 7] / 20.0)}]
    set ratio [expr {$top / 10 ** ([lindex $gains 6] / 20.0) - 1}]
    if {$ratio <= 0} {
        error "the gain does not rise from code 6 to code 7"
    }
    return [lmap code {0 1 2 3 4 5 6 7} {expr {20 * log10($top / (1 + (7 - $code) * $ratio))}}]
}

proc offset_sigma {values path netlist samples} {
    if {![dict exists $values offset_sigma]} {
        fail "$path: no offset_sigma row"
    }
    set offset [dict get $values offset_sigma]
    if {[dict size $offset] != 1} {
        fail "$path: expected one offset_sigma record, got [dict size $offset]"
    }
    lassign [dict keys $offset] where
    if {![regexp {^tt, sigma of (\d+) samples$} $where -> counted] || $counted != $samples} {
        fail "$path: offset_sigma is \"$where\", not the tt sigma of the $samples samples the row states"
    }
    return [dict get [record $values $path offset_sigma $where $netlist] value]
}

# the logs must give the stated sigma, or they are not the samples it was taken over
proc spread {spec samples sigma source} {
    set folders [glob -nocomplain -type d -directory [file join $spec offset] *]
    set expected {}
    for {set i 1} {$i <= $samples} {incr i} {
        lappend expected [file join $spec offset tt_sample_$i]
    }
    if {[lsort $folders] ne [lsort $expected]} {
        fail "[file join $spec offset] holds [llength $folders] sample folders, not tt_sample_1 to tt_sample_$samples"
    }
    set offsets [lmap folder $expected {figure [slurp [file join $folder run.log]] vos_mv [file join $folder run.log]}]
    set mean [expr {[tcl::mathop::+ {*}$offsets] / $samples}]
    set squares 0.0
    foreach sample $offsets {
        set squares [expr {$squares + ($sample - $mean) ** 2}]
    }
    set recomputed [expr {sqrt($squares / ($samples - 1))}]
    if {abs($recomputed - $sigma) > 1e-3 * $sigma} {
        fail "[file join $spec offset]: the sample logs give a sigma of [format %.4f $recomputed] mV, $source [format %.4f $sigma] mV"
    }
    set sorted [lsort -real $offsets]
    return [list $samples [format %.3f $mean] [format %.3f $sigma] [format %.3f [lindex $sorted 0]] [format %.3f [lindex $sorted end]]]
}

proc report_figure {report path key} {
    if {![dict exists $report figures $key] || ![is_number [dict get $report figures $key]]} {
        fail "$path: no figure $key"
    }
    return [dict get $report figures $key]
}

# sign-off run
set values [read_values [file join $spec values.csv]]
set samples [stated_samples $limits]
if {[catch {json::json2dict [slurp [file join $run report.json]]} report]} {
    fail "[file join $run report.json] is not JSON"
}

# schematic runs
set schematic {}
foreach bench [lsort -unique [concat [dict values $benches] offset]] {
    set folder [file join [file dirname $run] [file tail $run].sim.$bench]
    if {![file isdirectory $folder]} {
        fail "no $folder, which signoff sim $config $bench --schematic writes"
    }
    set path [file join $folder spec values.csv]
    dict set schematic $bench [dict create spec [file join $folder spec] path $path values [read_values $path]]
}

# rows at each corner
set cells {}
foreach row $rows {
    set bench [dict get $benches $row]
    set unit [dict get [record $values [file join $spec values.csv] $row tt layout] unit]
    foreach {label path table netlist} [list \
            extracted [file join $spec values.csv] $values layout \
            schematic [dict get $schematic $bench path] [dict get $schematic $bench values] schematic] {
        set line [list $row $unit $label]
        foreach corner $corners {
            set record [record $table $path $row $corner $netlist]
            if {[dict get $record unit] ne $unit} {
                fail "$path: $row at $corner is in [dict get $record unit], the extracted tt in $unit"
            }
            lappend line [number [dict get $record value] $unit]
        }
        lappend cells $line
    }
}
set text ".. generated by doc/datasheet_tables.tcl from signoff runs, not edited by hand\n\n"
append text [heading "Rows at each corner"]
append text "The extracted figures are from ``signoff run $config``, which simulates the\n"
append text "extracted netlist. The schematic figures are from\n"
append text "``signoff sim $config BENCH --schematic``, run for the benches\n"
append text "[series [lsort -unique [dict values $benches]]].\n\n"
append text [table [concat row unit netlist $corners] $cells] \n\n

# gain at every code
set gains [dict create extracted [code_table $spec] schematic [code_table [dict get $schematic ac spec]]]
set cells {}
for {set code 0} {$code < 8} {incr code} {
    foreach label {extracted schematic} {
        set line [list $code $label]
        foreach corner $corners {
            lappend line [format %.2f [lindex [dict get $gains $label $corner] $code]]
        }
        lappend cells $line
    }
}
append text [heading "Gain at every code (dB)"]
append text "The extracted gains are from the ac logs of ``signoff run $config``, and the schematic\n"
append text "gains from those of ``signoff sim $config ac --schematic``.\n\n"
append text [table [concat code netlist $corners] $cells] \n\n

# gain law at tt, and its largest departure over the corners
set cells {}
set largest {0 "" ""}
foreach corner $corners {
    set measured [dict get $gains extracted $corner]
    if {[catch {gain_law $measured} law]} {
        fail "extracted gains at $corner: $law"
    }
    for {set code 0} {$code < 8} {incr code} {
        set difference [expr {[lindex $measured $code] - [lindex $law $code]}]
        if {abs($difference) > abs([lindex $largest 0])} {
            set largest [list $difference $corner $code]
        }
        if {$corner eq "tt"} {
            lappend cells [list $code [format %.2f [lindex $measured $code]] [format %.2f [lindex $law $code]] \
                [signed [format %.2f $difference]]]
        }
    }
}
append text [heading "Gain law"]
append text "The law is fitted to the extracted gains at codes 7 and 6 at each corner, and the table gives\n"
append text "tt. The largest difference over the seven corners is [signed [format %.2f [lindex $largest 0]]] dB,\n"
append text "at code [lindex $largest 2] at [lindex $largest 1].\n\n"
append text [table {code "extracted (dB)" "law (dB)" "difference (dB)"} $cells] \n\n

# offset at tt
set extracted [offset_sigma $values [file join $spec values.csv] layout $samples]
set sigma [report_figure $report [file join $run report.json] spec.offset_sigma]
if {abs($sigma - $extracted) > 1e-9 * max(1.0, abs($sigma))} {
    fail "offset sigma is $sigma in report.json but $extracted in values.csv"
}
set offset [dict get $schematic offset]
set cells [list \
    [concat extracted [spread $spec $samples $sigma "the sign-off"]] \
    [concat schematic [spread [dict get $offset spec] $samples \
        [offset_sigma [dict get $offset values] [dict get $offset path] schematic $samples] "its values.csv"]]]
append text [heading "Offset at tt"]
append text "The extracted spread is from ``signoff run $config``, and its sigma is the\n"
append text "sign-off's own figure. The schematic spread is from\n"
append text "``signoff sim $config offset --schematic``.\n\n"
append text [table {netlist samples "mean (mV)" "sigma (mV)" "least (mV)" "greatest (mV)"} $cells] \n\n

# layout
set area [report_figure $report [file join $run report.json] gain_cell.area_um2]
set wiring [report_figure $report [file join $run report.json] gain_cell.wiring_fF]
append text [heading "Layout"]
append text "The area is that of the gain cell's bounding box, and the wiring capacitance is the total of\n"
append text "the capacitors extracted from its wires. Both are from ``signoff run $config``.\n\n"
append text [table {figure value unit} [list \
    [list area [format %.1f $area] um2] \
    [list "wiring capacitance" [format %.1f $wiring] fF]]] \n

set f [open $out w]
puts -nonewline $f $text
close $f
