set argv {}
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests datasheet]
set corners {tt ss_cold ss_hot ff_cold ff_hot sf fs}
set rows {gain_top gain_range noise_top ugb_top supply_current cmrr gain_step}

proc spit {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

proc sigma_of {samples} {
    set mean [expr {[tcl::mathop::+ {*}$samples] / double([llength $samples])}]
    set squares 0.0
    foreach sample $samples {
        set squares [expr {$squares + ($sample - $mean) ** 2}]
    }
    return [expr {sqrt($squares / ([llength $samples] - 1))}]
}

# row r at corner c is 10 r + c, and the gain at code k and corner c is 10 c + k + 0.25, so
# every table cell holds a number that names its own place
proc fake_run {name args} {
    global work corners rows
    set options [dict merge {samples {1 2 3 6} stated 4 where {} sigma {} csv_sigma {} report 1 csv {}} $args]
    set samples [dict get $options samples]
    set folder [file join $work $name]
    file delete -force $folder
    set csv "row,where,value,unit,netlist\n"
    set r 0
    foreach row $rows {
        incr r
        set c 0
        foreach corner $corners {
            incr c
            append csv "$row,$corner,[expr {10 * $r + $c}],dB,schematic\n"
        }
    }
    set sigma [expr {[dict get $options sigma] eq "" ? [sigma_of $samples] : [dict get $options sigma]}]
    set where [expr {[dict get $options where] eq "" ? "tt, sigma of [llength $samples] samples" : [dict get $options where]}]
    set csv_sigma [expr {[dict get $options csv_sigma] eq "" ? $sigma : [dict get $options csv_sigma]}]
    append csv "offset_sigma,\"$where\",$csv_sigma,mV,schematic\n"
    append csv [dict get $options csv]
    spit [file join $folder spec values.csv] $csv
    set c 0
    foreach corner $corners {
        incr c
        set log "ngspice chatter\n"
        for {set code 0} {$code < 8} {incr code} {
            append log "gain_db_code$code = [expr {10 * $c + $code + 0.25}]\n"
        }
        spit [file join $folder spec ac $corner run.log] $log
    }
    set i 1
    foreach sample $samples {
        spit [file join $folder spec offset tt_sample_$i run.log] "vos_mv = $sample\n"
        incr i
    }
    if {[dict get $options report]} {
        spit [file join $folder report.json] "{\"verdict\": \"OPEN\", \"figures\": {\"spec.gain_top.schematic\": 1.5, \"spec.offset_sigma.schematic\": $sigma}}\n"
    }
    spit [file join $folder limits.toml] "\[\[spec\]\]\nname = \"gain_top\"\nsamples = 99\n\n\[\[spec\]\]\nname = \"offset_sigma\"\nsamples = [dict get $options stated]\nstatistic = \"sigma\"\n"
    return $folder
}

proc run {folder} {
    set out [file join $folder out.rst]
    file delete -force $out
    set failed [catch {exec tclsh [file join $::root doc datasheet_tables.tcl] $folder $out [file join $folder limits.toml] 2>@1} message]
    if {$failed} {
        return [list 1 $message]
    }
    set f [open $out]
    set text [read $f]
    close $f
    return [list 0 $text]
}

proc table_line {text first} {
    if {![regexp -line "^$first\\s.*\$" $text line]} {
        return "no line starting $first"
    }
    return $line
}

proc offset_line {text} {
    set text [string range $text [string first "Offset at tt" $text] end]
    if {![regexp -line {^\d+\s+\S+\s+\S+\s+\S+\s+\S+$} $text line]} {
        return "no offset line"
    }
    return $line
}

proc refused {folder pattern} {
    lassign [run $folder] failed message
    if {!$failed} {
        return accepted
    }
    return [expr {[string match $pattern $message] ? "refused" : "wrong message: $message"}]
}

test rows-at-corners {each row's value sits under its own corner} -body {
    lassign [run [fake_run good]] failed text
    list $failed [list {*}[table_line $text gain_top]] [list {*}[table_line $text cmrr]]
} -result {0 {gain_top dB 11 12 13 14 15 16 17} {cmrr dB 61 62 63 64 65 66 67}}
test gains-at-codes {each code's gain sits under its own corner} -body {
    lassign [run [fake_run good]] failed text
    list $failed [list {*}[table_line $text 0]] [list {*}[table_line $text 5]]
} -result {0 {0 10.25 20.25 30.25 40.25 50.25 60.25 70.25} {5 15.25 25.25 35.25 45.25 55.25 65.25 75.25}}

# samples 1, 2, 3 and 6: mean 3, sigma sqrt((4 + 1 + 0 + 9) / 3) = 2.160
test offset-sigma {offset spread against the hand calculation} -body {
    lassign [run [fake_run good]] failed text
    lassign [offset_line $text] count mean sigma least greatest
    list $failed $count $mean $sigma $least $greatest
} -result {0 4 3.000 2.160 1.000 6.000}
test offset-order {the same samples in another order} -body {
    lassign [run [fake_run order samples {6 3 1 2}]] failed text
    lassign [offset_line $text] count mean sigma least greatest
    list $failed $count $mean $sigma $least $greatest
} -result {0 4 3.000 2.160 1.000 6.000}
test quoted-fields {quoted fields with a comma and a doubled quote are read whole} -body {
    lassign [run [fake_run quoted csv "cosim_match,\"tt, \"\"code\"\" 3\",0.1,dB,schematic\n"]] failed text
    list $failed [list {*}[offset_line $text]]
} -result {0 {4 3.000 2.160 1.000 6.000}}

# the printed sigma is the sign-off's, which the sample logs must give within 0.1 percent
test offset-sigma-from-report {the report's sigma is printed, not the recomputed one} -body {
    set sigma [expr {[sigma_of {1 2 3 6}] * 1.0009}]
    set folder [fake_run report_near sigma $sigma]
    lassign [run $folder] failed text
    list $failed [lindex [offset_line $text] 2]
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
    spit [file join $folder report.json] "{\"figures\": {\"spec.gain_top.schematic\": 1.5}}\n"
    refused $folder {*no figure spec.offset_sigma.schematic*}
} -result refused
test offset-garbled-sample {a sample log without its figure} -body {
    set folder [fake_run badsample]
    spit [file join $folder spec offset tt_sample_2 run.log] "vos_mv = two\n"
    refused $folder {*no vos_mv in*tt_sample_2*}
} -result refused

test missing-values {no values.csv} -body {
    set folder [fake_run novalues]
    file delete [file join $folder spec values.csv]
    refused $folder {*cannot read*values.csv*}
} -result refused
test unclosed-quote {a record whose quote is never closed} -body {
    refused [fake_run unclosed csv "cmrr,\"tt, extra,1,dB,schematic\n"] {*values.csv:52: expected five fields*}
} -result refused
test stray-quote {a quote inside an unquoted field} -body {
    refused [fake_run stray csv "cmrr,t\"t,1,dB,schematic\n"] {*values.csv:52: expected five fields*}
} -result refused
test value-text {a value that is not a number} -body {
    refused [fake_run text csv "area,tt,wide,um2,schematic\n"] {*value of area at tt is not a number*}
} -result refused
test value-twice {a row given twice at one corner} -body {
    refused [fake_run twice csv "cmrr,sf,1,dB,schematic\n"] {*cmrr at sf is given twice*}
} -result refused
test missing-corner {a row without one corner} -body {
    set folder [fake_run nocorner]
    set f [open [file join $folder spec values.csv]]
    set text [read $f]
    close $f
    spit [file join $folder spec values.csv] [regsub -line {^ugb_top,ff_hot,.*\n} $text ""]
    refused $folder {*no ugb_top at ff_hot*}
} -result refused
test bad-header {a values.csv with its columns in another order} -body {
    set folder [fake_run header]
    set f [open [file join $folder spec values.csv]]
    set text [read $f]
    close $f
    spit [file join $folder spec values.csv] [string map {row,where,value where,row,value} $text]
    refused $folder {*expected the header*}
} -result refused
test garbled-gain {a gain that is not a number} -body {
    set folder [fake_run garbled]
    spit [file join $folder spec ac sf run.log] "gain_db_code0 = 0\ngain_db_code1 = one\n"
    refused $folder {*sf*gain at code 1 is not a number*}
} -result refused

cleanupTests
