set argv {}
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests datasheet]
set corners {tt ss_cold ss_hot ff_cold ff_hot sf fs}
set rows {gain_top gain_range noise_top ugb_top supply_current cmrr gain_step}
set benches {gain_top ac gain_range ac noise_top noise ugb_top ac supply_current op cmrr cmrr gain_step ac}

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
    spit $path [string map [list $from $to] [slurp $path]]
}

proc sigma_of {samples} {
    set mean [expr {[tcl::mathop::+ {*}$samples] / double([llength $samples])}]
    set squares 0.0
    foreach sample $samples {
        set squares [expr {$squares + ($sample - $mean) ** 2}]
    }
    return [expr {sqrt($squares / ([llength $samples] - 1))}]
}

# source s is 1 for the extracted netlist and 2 for the schematic. Row r at corner c is
# 100 s + 10 r + c, and the gain at code k and corner c is 100 s + 10 c + k + 0.25, so every
# table cell holds a number that names its own place and source.
proc row_value {source r c} {
    return [expr {100 * $source + 10 * $r + $c}]
}

proc gain_value {source c code} {
    return [expr {100 * $source + 10 * $c + $code + 0.25}]
}

proc ac_logs {spec source} {
    global corners
    set c 0
    foreach corner $corners {
        incr c
        set log "ngspice chatter\n"
        for {set code 0} {$code < 8} {incr code} {
            append log "gain_db_code$code = [gain_value $source $c $code]\n"
        }
        spit [file join $spec ac $corner run.log] $log
    }
}

proc sample_logs {spec samples} {
    set i 1
    foreach sample $samples {
        spit [file join $spec offset tt_sample_$i run.log] "vos_mv = $sample\n"
        incr i
    }
}

proc fake_run {name args} {
    global work corners rows benches
    set options [dict merge {
        samples {1 2 3 6} stated 4 where {} sigma {} csv_sigma {} report 1 csv {} area 2345.67 wiring 123.45
        schematic_samples {2 4 6 12} schematic_sigma {} schematic_where {}
    } $args]
    set samples [dict get $options samples]
    set folder [file join $work $name]
    file delete -force $folder {*}[glob -nocomplain $folder.sim.*]

    # sign-off run
    set csv "row,where,value,unit,netlist\n"
    set r 0
    foreach row $rows {
        incr r
        set c 0
        foreach corner $corners {
            incr c
            append csv "$row,$corner,[row_value 1 $r $c],dB,layout\n"
        }
    }
    set sigma [expr {[dict get $options sigma] eq "" ? [sigma_of $samples] : [dict get $options sigma]}]
    set where [expr {[dict get $options where] eq "" ? "tt, sigma of [llength $samples] samples" : [dict get $options where]}]
    set csv_sigma [expr {[dict get $options csv_sigma] eq "" ? $sigma : [dict get $options csv_sigma]}]
    append csv "offset_sigma,\"$where\",$csv_sigma,mV,layout\n"
    append csv [dict get $options csv]
    spit [file join $folder spec values.csv] $csv
    ac_logs [file join $folder spec] 1
    sample_logs [file join $folder spec] $samples
    if {[dict get $options report]} {
        set figures [list "\"spec.gain_top\": 1.5" "\"spec.offset_sigma\": $sigma"]
        foreach {option key} {area gain_cell.area_um2 wiring gain_cell.wiring_fF} {
            if {[dict get $options $option] ne ""} {
                lappend figures "\"$key\": [dict get $options $option]"
            }
        }
        spit [file join $folder report.json] "{\"verdict\": \"OPEN\", \"figures\": {[join $figures {, }]}}\n"
    }
    spit [file join $folder limits.toml] "\[\[spec\]\]\nname = \"gain_top\"\nsamples = 99\n\n\[\[spec\]\]\nname = \"offset_sigma\"\nsamples = [dict get $options stated]\nstatistic = \"sigma\"\n"

    # schematic runs, one folder a bench
    set csv [dict create op "" ac "" noise "" cmrr ""]
    set r 0
    foreach row $rows {
        incr r
        set c 0
        foreach corner $corners {
            incr c
            dict append csv [dict get $benches $row] "$row,$corner,[row_value 2 $r $c],dB,schematic\n"
        }
    }
    dict for {bench records} $csv {
        spit [file join $folder.sim.$bench spec values.csv] "row,where,value,unit,netlist\n$records"
    }
    ac_logs [file join $folder.sim.ac spec] 2
    set samples [dict get $options schematic_samples]
    set sigma [expr {[dict get $options schematic_sigma] eq "" ? [sigma_of $samples] : [dict get $options schematic_sigma]}]
    set where [expr {[dict get $options schematic_where] eq "" ? "tt, sigma of [llength $samples] samples" : [dict get $options schematic_where]}]
    spit [file join $folder.sim.offset spec values.csv] "row,where,value,unit,netlist\noffset_sigma,\"$where\",$sigma,mV,schematic\n"
    sample_logs [file join $folder.sim.offset spec] $samples
    return $folder
}

proc run {folder} {
    set out [file join $folder out.rst]
    file delete -force $out
    set failed [catch {exec tclsh [file join $::root doc datasheet_tables.tcl] $folder $out [file join $folder limits.toml] 2>@1} message]
    if {$failed} {
        regsub {\nchild process exited abnormally$} $message "" message
        return [list 1 $message [file exists $out]]
    }
    return [list 0 [slurp $out]]
}

# the table line whose first fields are these
proc table_line {text args} {
    if {![regexp -line "^[join $args {\s+}]\\s.*\$" $text line]} {
        return "no line starting $args"
    }
    return $line
}

# the fields after the netlist in that netlist's offset line
proc offset_line {text netlist} {
    set text [string range $text [string first "Offset at tt" $text] end]
    if {![regexp -line "^$netlist\\s+(\\d+\\s+\\S+\\s+\\S+\\s+\\S+\\s+\\S+)\$" $text -> line]} {
        return "no $netlist offset line"
    }
    return $line
}

# from a heading to the next one's underline
proc section {text title} {
    set start [string first "$title\n~" $text]
    if {$start < 0} {
        return ""
    }
    set end [string first "\n~" $text [expr {$start + 2 * [string length $title] + 2}]]
    return [string range $text $start [expr {$end < 0 ? "end" : $end}]]
}

proc refused {folder pattern} {
    lassign [run $folder] failed message written
    if {!$failed} {
        return accepted
    }
    if {$written} {
        return "wrote output"
    }
    return [expr {[string match $pattern $message] ? "refused" : "wrong message: $message"}]
}

test rows-at-corners {each row's value sits under its own corner and netlist} -body {
    lassign [run [fake_run good]] failed text
    list $failed [list {*}[table_line $text gain_top dB extracted]] [list {*}[table_line $text gain_top dB schematic]] \
        [list {*}[table_line $text cmrr dB extracted]] [list {*}[table_line $text cmrr dB schematic]]
} -result {0 {gain_top dB extracted 111.00 112.00 113.00 114.00 115.00 116.00 117.00} {gain_top dB schematic 211.00 212.00 213.00 214.00 215.00 216.00 217.00} {cmrr dB extracted 161.00 162.00 163.00 164.00 165.00 166.00 167.00} {cmrr dB schematic 261.00 262.00 263.00 264.00 265.00 266.00 267.00}}
test rows-every-cell {every row on both netlists, against its encoded values} -body {
    lassign [run [fake_run good]] failed text
    set wrong {}
    set r 0
    foreach row $rows {
        incr r
        foreach source {1 2} netlist {extracted schematic} {
            set expected [list $row dB $netlist]
            for {set c 1} {$c <= 7} {incr c} {
                lappend expected [format %.2f [row_value $source $r $c]]
            }
            if {[list {*}[table_line $text $row dB $netlist]] ne $expected} {
                lappend wrong "$row $netlist"
            }
        }
    }
    list $failed $wrong
} -result {0 {}}
test gains-at-codes {each code's gain sits under its own corner and netlist} -body {
    lassign [run [fake_run good]] failed text
    list $failed [list {*}[table_line $text 0 extracted]] [list {*}[table_line $text 0 schematic]] \
        [list {*}[table_line $text 5 extracted]] [list {*}[table_line $text 5 schematic]]
} -result {0 {0 extracted 110.25 120.25 130.25 140.25 150.25 160.25 170.25} {0 schematic 210.25 220.25 230.25 240.25 250.25 260.25 270.25} {5 extracted 115.25 125.25 135.25 145.25 155.25 165.25 175.25} {5 schematic 215.25 225.25 235.25 245.25 255.25 265.25 275.25}}
test gains-every-cell {every code on both netlists, against its encoded values} -body {
    lassign [run [fake_run good]] failed text
    set wrong {}
    for {set code 0} {$code < 8} {incr code} {
        foreach source {1 2} netlist {extracted schematic} {
            set expected [list $code $netlist]
            for {set c 1} {$c <= 7} {incr c} {
                lappend expected [format %.2f [gain_value $source $c $code]]
            }
            if {[list {*}[table_line $text $code $netlist]] ne $expected} {
                lappend wrong "$code $netlist"
            }
        }
    }
    list $failed $wrong
} -result {0 {}}
# gains that follow the shunt law exactly (gm1 / gout = 100, 2 Gsw / gout = 3), with departures
# of corner code dB added
proc law_logs {spec departures} {
    global corners
    foreach corner $corners {
        set log ""
        for {set code 0} {$code < 8} {incr code} {
            set gain [expr {20 * log10(100.0 / (1 + 3 * (7 - $code)))}]
            foreach {where at by} $departures {
                if {$where eq $corner && $at == $code} {
                    set gain [expr {$gain + $by}]
                }
            }
            append log "gain_db_code$code = $gain\n"
        }
        spit [file join $spec ac $corner run.log] $log
    }
}

test gain-law-exact {gains on the law give no difference, and the law's tt gains by hand} -body {
    set folder [fake_run law]
    law_logs [file join $folder spec] {}
    lassign [run $folder] failed text
    set law [section $text "Gain law"]
    list $failed [list {*}[table_line $law 0]] [list {*}[table_line $law 6]] \
        [string match "*largest difference over the seven corners is 0.00 dB*" $law]
} -result {0 {0 13.15 13.15 0.00} {6 27.96 27.96 0.00} 1}

test gain-law-largest-first {the larger departure at the earlier corner} -body {
    set folder [fake_run lawfirst]
    law_logs [file join $folder spec] {ss_hot 2 0.3 fs 5 -0.2}
    lassign [run $folder] failed text
    list $failed [string match "*is 0.30 dB,\nat code 2 at ss_hot.*" $text]
} -result {0 1}

test gain-law-largest-last {the larger departure at the later corner} -body {
    set folder [fake_run lawlast]
    law_logs [file join $folder spec] {ss_hot 5 -0.2 fs 2 0.3}
    lassign [run $folder] failed text
    list $failed [string match "*is 0.30 dB,\nat code 2 at fs.*" $text]
} -result {0 1}

test gain-law-negative {a departure below the law keeps its sign} -body {
    set folder [fake_run lawnegative]
    law_logs [file join $folder spec] {tt 3 -0.4}
    lassign [run $folder] failed text
    list $failed [list {*}[table_line [section $text "Gain law"] 3]]
} -result {0 {3 17.32 17.72 -0.40}}

test gain-law-flat-top {code 7 no higher than code 6} -body {
    set folder [fake_run lawflat]
    law_logs [file join $folder spec] {sf 7 -12.1}
    refused $folder "*extracted gains at sf: the gain does not rise from code 6 to code 7*"
} -result refused

test layout-figures {the cell's area and wiring capacitance} -body {
    lassign [run [fake_run good]] failed text
    list $failed [list {*}[table_line $text area]] [list {*}[table_line $text wiring capacitance]]
} -result {0 {area 2345.7 um2} {wiring capacitance 123.5 fF}}
test run-names {each table names the runs that it was written from} -body {
    lassign [run [fake_run good]] failed text
    set found {}
    foreach title {"Rows at each corner" "Gain at every code (dB)" "Offset at tt" "Layout"} \
            command {BENCH ac offset {}} {
        set part [section $text $title]
        set named [string match "*``signoff run signoff/filpair.toml``*" $part]
        if {$command ne ""} {
            set named [expr {$named && [string match "*``signoff sim signoff/filpair.toml $command --schematic``*" $part]}]
        }
        lappend found $named
    }
    list $failed $found
} -result {0 {1 1 1 1}}
test rows-benches {the rows table names every schematic bench that it reads} -body {
    lassign [run [fake_run good]] failed text
    list $failed [string match "*run for the benches\nac, cmrr, noise and op.*" $text]
} -result {0 1}
test run-folder-slash {a run folder given with a trailing slash finds its schematic runs} -body {
    set folder [fake_run slash]
    list [catch {exec tclsh [file join $root doc datasheet_tables.tcl] $folder/ [file join $folder out.rst] [file join $folder limits.toml] 2>@1}] \
        [list {*}[table_line [slurp [file join $folder out.rst]] gain_top dB schematic]]
} -result {0 {gain_top dB schematic 211.00 212.00 213.00 214.00 215.00 216.00 217.00}}

# samples 1, 2, 3 and 6: mean 3, sigma sqrt((4 + 1 + 0 + 9) / 3) = 2.160
# schematic samples 2, 4, 6 and 12: mean 6, sigma sqrt((16 + 4 + 0 + 36) / 3) = 4.320
test offset-sigma {offset spread against the hand calculation} -body {
    lassign [run [fake_run good]] failed text
    lassign [offset_line $text extracted] count mean sigma least greatest
    list $failed $count $mean $sigma $least $greatest
} -result {0 4 3.000 2.160 1.000 6.000}
test offset-schematic {the schematic's spread against the hand calculation} -body {
    lassign [run [fake_run good]] failed text
    lassign [offset_line $text schematic] count mean sigma least greatest
    list $failed $count $mean $sigma $least $greatest
} -result {0 4 6.000 4.320 2.000 12.000}
test offset-order {the same samples in another order} -body {
    lassign [run [fake_run order samples {6 3 1 2} schematic_samples {12 2 6 4}]] failed text
    list $failed [list {*}[offset_line $text extracted]] [list {*}[offset_line $text schematic]]
} -result {0 {4 3.000 2.160 1.000 6.000} {4 6.000 4.320 2.000 12.000}}
test quoted-fields {quoted fields with a comma and a doubled quote are read whole} -body {
    lassign [run [fake_run quoted csv "cosim_match,\"tt, \"\"code\"\" 3\",0.1,dB,schematic\n"]] failed text
    list $failed [list {*}[offset_line $text extracted]]
} -result {0 {4 3.000 2.160 1.000 6.000}}

# the printed sigma is the sign-off's, which the sample logs must give within 0.1 percent
test offset-sigma-from-report {the report's sigma is printed, not the recomputed one} -body {
    set sigma [expr {[sigma_of {1 2 3 6}] * 1.0009}]
    set folder [fake_run report_near sigma $sigma]
    lassign [run $folder] failed text
    list $failed [lindex [offset_line $text extracted] 2]
} -result {0 2.162}
test offset-report-past {the report's sigma 0.11 percent over the logs'} -body {
    refused [fake_run report_over sigma [expr {[sigma_of {1 2 3 6}] * 1.0011}]] {*the sample logs give a sigma of*}
} -result refused
test offset-report-under {the report's sigma 0.11 percent under the logs'} -body {
    refused [fake_run report_under sigma [expr {[sigma_of {1 2 3 6}] * 0.9989}]] {*the sample logs give a sigma of*}
} -result refused
test offset-report-csv-apart {report.json and values.csv give different sigmas} -body {
    refused [fake_run apart csv_sigma 2.5] {*2.5 in values.csv*}
} -result refused
test offset-population-sigma {a sigma taken over n instead of n - 1} -body {
    set samples {1 2 3 6}
    refused [fake_run population sigma [expr {[sigma_of $samples] * sqrt(3.0 / 4.0)}]] {*the sample logs give a sigma of*}
} -result refused

# the schematic's sigma is its values.csv's, held to its own sample logs in the same way
test schematic-sigma-inside {the schematic's sigma 0.09 percent over its logs'} -body {
    set folder [fake_run schematic_near schematic_sigma [expr {[sigma_of {2 4 6 12}] * 1.0009}]]
    lassign [run $folder] failed text
    list $failed [lindex [offset_line $text schematic] 2]
} -result {0 4.324}
test schematic-sigma-past {the schematic's sigma 0.11 percent over its logs'} -body {
    refused [fake_run schematic_over schematic_sigma [expr {[sigma_of {2 4 6 12}] * 1.0011}]] \
        {*schematic_over.sim.offset*the sample logs give a sigma of*}
} -result refused
test schematic-sigma-under {the schematic's sigma 0.11 percent under its logs'} -body {
    refused [fake_run schematic_under schematic_sigma [expr {[sigma_of {2 4 6 12}] * 0.9989}]] \
        {*schematic_under.sim.offset*the sample logs give a sigma of*}
} -result refused
test schematic-sample-count {the schematic's offset taken over another count} -body {
    refused [fake_run schematic_count schematic_samples {2 4 6 12 9}] \
        {*sim.offset*"tt, sigma of 5 samples", not the tt sigma of the 4 samples*}
} -result refused
test schematic-more-folders {a fifth schematic sample folder} -body {
    set folder [fake_run schematic_extra]
    spit [file join $folder.sim.offset spec offset tt_sample_5 run.log] "vos_mv = 9\n"
    refused $folder {*sim.offset*holds 5 sample folders, not tt_sample_1 to tt_sample_4*}
} -result refused

test offset-more-folders {five sample folders where the row states four} -body {
    set folder [fake_run extra]
    spit [file join $folder spec offset tt_sample_5 run.log] "vos_mv = 9\n"
    refused $folder {*holds 5 sample folders, not tt_sample_1 to tt_sample_4*}
} -result refused
test offset-fewer-folders {three sample folders where the row states four} -body {
    set folder [fake_run fewer]
    file delete -force [file join $folder spec offset tt_sample_4]
    refused $folder {*holds 3 sample folders*}
} -result refused
test offset-long-run {a 300-sample run against a row of four} -body {
    set samples {}
    for {set i 0} {$i < 300} {incr i} {
        lappend samples [expr {($i % 7) - 3}]
    }
    refused [fake_run long samples $samples] {*"tt, sigma of 300 samples", not the tt sigma of the 4 samples*}
} -result refused
test offset-stated-missing {a limits file whose offset row states no count} -body {
    set folder [fake_run nostated]
    spit [file join $folder limits.toml] "\[\[spec\]\]\nname = \"offset_sigma\"\nstatistic = \"sigma\"\n"
    refused $folder {*no samples count in the offset_sigma row*}
} -result refused
test offset-no-report {no report.json} -body {
    refused [fake_run noreport report 0] {*cannot read*report.json*}
} -result refused
test offset-garbled-report {a report.json that is not JSON} -body {
    set folder [fake_run badreport]
    spit [file join $folder report.json] "\{\"figures\": \[1,\n"
    refused $folder {*is not JSON*}
} -result refused
test offset-report-no-figure {a report.json without the offset figure} -body {
    set folder [fake_run nofigure]
    rewrite [file join $folder report.json] {"spec.offset_sigma"} {"spec.offset_mean"}
    refused $folder {*report.json: no figure spec.offset_sigma}
} -result refused
test offset-report-schematic {a report whose offset figure was held to the schematic} -body {
    set folder [fake_run heldschematic]
    rewrite [file join $folder report.json] {"spec.offset_sigma"} {"spec.offset_sigma.schematic"}
    refused $folder {*report.json: no figure spec.offset_sigma}
} -result refused
test offset-garbled-sample {a sample log without its figure} -body {
    set folder [fake_run badsample]
    spit [file join $folder spec offset tt_sample_2 run.log] "vos_mv = two\n"
    refused $folder {*no vos_mv in*tt_sample_2*}
} -result refused
test schematic-garbled-sample {a schematic sample log without its figure} -body {
    set folder [fake_run schematic_badsample]
    spit [file join $folder.sim.offset spec offset tt_sample_3 run.log] "ngspice chatter\n"
    refused $folder {*no vos_mv in*sim.offset*tt_sample_3*}
} -result refused

test area-missing {a report without the cell's area} -body {
    refused [fake_run noarea area ""] {*report.json: no figure gain_cell.area_um2}
} -result refused
test wiring-missing {a report without the cell's wiring capacitance} -body {
    refused [fake_run nowiring wiring ""] {*report.json: no figure gain_cell.wiring_fF}
} -result refused
test area-text {an area that is not a number} -body {
    refused [fake_run areatext area {"wide"}] {*report.json: no figure gain_cell.area_um2}
} -result refused

test missing-values {no values.csv} -body {
    set folder [fake_run novalues]
    file delete [file join $folder spec values.csv]
    refused $folder {*cannot read*values.csv*}
} -result refused
test unclosed-quote {a record whose quote is never closed} -body {
    refused [fake_run unclosed csv "cmrr,\"tt, extra,1,dB,layout\n"] {*values.csv:52: expected five fields*}
} -result refused
test stray-quote {a quote inside an unquoted field} -body {
    refused [fake_run stray csv "cmrr,t\"t,1,dB,layout\n"] {*values.csv:52: expected five fields*}
} -result refused
test value-text {a value that is not a number} -body {
    refused [fake_run text csv "area,tt,wide,um2,layout\n"] {*value of area at tt is not a number*}
} -result refused
test value-twice {a row given twice at one corner} -body {
    refused [fake_run twice csv "cmrr,sf,1,dB,layout\n"] {*cmrr at sf is given twice*}
} -result refused
test missing-corner {a row without one corner} -body {
    set folder [fake_run nocorner]
    set path [file join $folder spec values.csv]
    spit $path [regsub -line {^ugb_top,ff_hot,.*\n} [slurp $path] ""]
    refused $folder {*no ugb_top at ff_hot*}
} -result refused
test bad-header {a values.csv with its columns in another order} -body {
    set folder [fake_run header]
    rewrite [file join $folder spec values.csv] row,where,value where,row,value
    refused $folder {*expected the header*}
} -result refused
test garbled-gain {a gain that is not a number} -body {
    set folder [fake_run garbled]
    spit [file join $folder spec ac sf run.log] "gain_db_code0 = 0\ngain_db_code1 = one\n"
    refused $folder {*sf*gain at code 1 is not a number*}
} -result refused

# each table takes only records of its own netlist
test extracted-fed-schematic {a sign-off values.csv whose records are the schematic's} -body {
    set folder [fake_run extracted_schematic]
    rewrite [file join $folder spec values.csv] ,layout\n ,schematic\n
    refused $folder {*/extracted_schematic/spec/values.csv: gain_top at tt was simulated on the schematic netlist, not the layout}
} -result refused
test extracted-offset-schematic {a sign-off offset record from the schematic} -body {
    set folder [fake_run offset_schematic]
    rewrite [file join $folder spec values.csv] "mV,layout" "mV,schematic"
    refused $folder {*offset_sigma at tt, sigma of 4 samples was simulated on the schematic netlist, not the layout}
} -result refused
test schematic-fed-layout {a schematic values.csv whose records are the layout's} -body {
    set folder [fake_run schematic_layout]
    rewrite [file join $folder.sim.ac spec values.csv] ,schematic\n ,layout\n
    refused $folder {*schematic_layout.sim.ac/spec/values.csv: gain_top at tt was simulated on the layout netlist, not the schematic}
} -result refused
test schematic-offset-layout {a schematic offset record from the layout} -body {
    set folder [fake_run schematic_offset_layout]
    rewrite [file join $folder.sim.offset spec values.csv] ,schematic\n ,layout\n
    refused $folder {*sim.offset/spec/values.csv: offset_sigma at tt, sigma of 4 samples was simulated on the layout netlist, not the schematic}
} -result refused

test schematic-missing-folder {no schematic noise run} -body {
    set folder [fake_run nonoise]
    file delete -force $folder.sim.noise
    refused $folder {*no */nonoise.sim.noise, which signoff sim signoff/filpair.toml noise --schematic writes}
} -result refused
test schematic-missing-offset {no schematic offset run} -body {
    set folder [fake_run nooffset]
    file delete -force $folder.sim.offset
    refused $folder {*no */nooffset.sim.offset, *}
} -result refused
test schematic-missing-values {a schematic run without its values.csv} -body {
    set folder [fake_run schematic_novalues]
    file delete [file join $folder.sim.op spec values.csv]
    refused $folder {*cannot read*schematic_novalues.sim.op/spec/values.csv}
} -result refused
test schematic-missing-row {a schematic op run without the supply current} -body {
    set folder [fake_run schematic_norow]
    spit [file join $folder.sim.op spec values.csv] "row,where,value,unit,netlist\n"
    refused $folder {*schematic_norow.sim.op/spec/values.csv: no supply_current row}
} -result refused
test schematic-missing-corner {a schematic row without one corner} -body {
    set folder [fake_run schematic_nocorner]
    set path [file join $folder.sim.cmrr spec values.csv]
    spit $path [regsub -line {^cmrr,sf,.*\n} [slurp $path] ""]
    refused $folder {*sim.cmrr/spec/values.csv: no cmrr at sf}
} -result refused
test schematic-garbled-record {a schematic record with four fields} -body {
    set folder [fake_run schematic_short]
    set path [file join $folder.sim.noise spec values.csv]
    spit $path "[slurp $path]noise_top,tt,1,dB\n"
    refused $folder {*sim.noise/spec/values.csv:9: expected five fields*}
} -result refused
test schematic-unit {a schematic row in another unit} -body {
    set folder [fake_run schematic_unit]
    rewrite [file join $folder.sim.noise spec values.csv] ,dB, ,nV/rtHz,
    refused $folder {*sim.noise/spec/values.csv: noise_top at tt is in nV/rtHz, the extracted tt in dB}
} -result refused
test schematic-missing-log {a schematic ac run without one corner's log} -body {
    set folder [fake_run schematic_nolog]
    file delete [file join $folder.sim.ac spec ac ff_hot run.log]
    refused $folder {*cannot read*schematic_nolog.sim.ac/spec/ac/ff_hot/run.log}
} -result refused
test schematic-garbled-gain {a schematic log without one code} -body {
    set folder [fake_run schematic_nocode]
    set path [file join $folder.sim.ac spec ac ss_hot run.log]
    spit $path [regsub -line {^gain_db_code6 = .*\n} [slurp $path] ""]
    refused $folder {*sim.ac/spec/ac/ss_hot/run.log: no gain at code 6}
} -result refused

# a committed copy with one figure moved, held by the last-digit check against the fresh table
proc moved {text pattern step} {
    if {![regexp -line -indices $pattern $text -> place]} {
        error "no match for $pattern"
    }
    lassign $place first last
    set old [string range $text $first $last]
    set point [string first . $old]
    set digits [expr {$point < 0 ? 0 : [string length $old] - $point - 1}]
    set digits [expr {max($digits, [string first . $step] < 0 ? 0 : [string length $step] - [string first . $step] - 1)}]
    return [string replace $text $first $last [format %.${digits}f [expr {$old + $step}]]]
}

proc last_digit_check {name pattern step} {
    global root work
    lassign [run [fake_run $name]] failed text
    if {$failed} {
        return "generator failed: $text"
    }
    set folder [file join $work $name.check]
    file delete -force $folder
    spit [file join $folder fresh doc datasheet_tables.rst] $text
    spit [file join $folder doc datasheet_tables.rst] [moved $text $pattern $step]
    set failed [catch {exec sh -c "cd [list $folder] && tclsh [list [file join $root scripts check_generated.tcl]] -last-digit fresh doc/datasheet_tables.rst" 2>@1} output]
    return [expr {$failed ? "refused" : "accepted"}]
}

test last-digit-whole-unit {a row figure one whole unit up in the committed copy} -body {
    last_digit_check whole_unit {^gain_top\s+dB\s+extracted\s+(\S+)} 1
} -result refused
test last-digit-tenth {a row figure a tenth up in the committed copy} -body {
    last_digit_check tenth {^gain_top\s+dB\s+extracted\s+(\S+)} 0.1
} -result refused
test last-digit-hundredth {a row figure one hundredth up, the one unit that the check takes} -body {
    last_digit_check hundredth {^gain_top\s+dB\s+extracted\s+(\S+)} 0.01
} -result accepted
test last-digit-samples {the offset sample count one up in the committed copy} -body {
    last_digit_check samples {^extracted\s+(\d+)\s} 1
} -result refused
test rows-unit-without-decimals {a row in a unit that has no decimals set} -body {
    set folder [fake_run nounit]
    set path [file join $folder spec values.csv]
    spit $path [string map {",dB,layout" ",dBx,layout"} [slurp $path]]
    set schematic [file join $folder.sim.ac spec values.csv]
    spit $schematic [string map {",dB,schematic" ",dBx,schematic"} [slurp $schematic]]
    refused $folder {*no decimals set for the unit dBx*}
} -result refused

cleanupTests
