set argv {}
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests datasheet]
set corners {tt ss_cold ss_hot ff_cold ff_hot sf fs}

proc spit {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# a made-up spec folder: every row 1 at every corner, gains equal to the code, four offset samples
proc fake_spec {folder samples} {
    global corners
    file delete -force $folder
    set csv "row,where,value,unit,netlist\n"
    foreach row {gain_top gain_range noise_top ugb_top supply_current cmrr gain_step} {
        foreach corner $corners {
            append csv "$row,$corner,1,dB,schematic\n"
        }
    }
    spit [file join $folder values.csv] $csv
    foreach corner $corners {
        set log ""
        for {set code 0} {$code < 8} {incr code} {
            append log "gain_db_code$code = $code\n"
        }
        spit [file join $folder ac $corner run.log] $log
    }
    set i 1
    foreach sample $samples {
        spit [file join $folder offset tt_sample_$i run.log] "vos_mv = $sample\n"
        incr i
    }
}

proc run {folder} {
    set out [file join [file dirname $folder] out.rst]
    file delete -force $out
    set failed [catch {exec tclsh [file join $::root doc datasheet_tables.tcl] $folder $out 2>@1} message]
    if {$failed} {
        return [list 1 $message]
    }
    set f [open $out]
    set text [read $f]
    close $f
    return [list 0 $text]
}

# samples 1, 2, 3 and 6: mean 3, sigma sqrt((4 + 1 + 0 + 9) / 3) = 2.160
test offset-sigma {offset spread against the hand calculation} -body {
    fake_spec [file join $work good spec] {1 2 3 6}
    lassign [run [file join $work good spec]] failed text
    regexp -line {^4\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)$} $text -> mean sigma least greatest
    list $failed $mean $sigma $least $greatest
} -result {0 3.000 2.160 1.000 6.000}
test offset-order {the same samples in another order} -body {
    fake_spec [file join $work order spec] {6 3 1 2}
    lassign [run [file join $work order spec]] failed text
    regexp -line {^4\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)$} $text -> mean sigma least greatest
    list $failed $mean $sigma $least $greatest
} -result {0 3.000 2.160 1.000 6.000}
test gains-table {gain of code 5 at every corner} -body {
    lassign [run [file join $work good spec]] failed text
    regexp -line {^5 .*$} $text line
    list $failed [lrange $line 1 end]
} -result {0 {5.00 5.00 5.00 5.00 5.00 5.00 5.00}}
test missing-values {no values.csv} -body {
    fake_spec [file join $work novalues spec] {1 2}
    file delete [file join $work novalues spec values.csv]
    lassign [run [file join $work novalues spec]] failed message
    list $failed [string match *values.csv* $message]
} -result {1 1}
test garbled-gain {a gain that is not a number} -body {
    fake_spec [file join $work garbled spec] {1 2}
    spit [file join $work garbled spec ac sf run.log] "gain_db_code0 = 0\ngain_db_code1 = one\n"
    lassign [run [file join $work garbled spec]] failed message
    list $failed [string match {*no gain_db_code1*} $message]
} -result {1 1}
test one-sample {a single offset sample has no spread} -body {
    fake_spec [file join $work single spec] {1}
    lindex [run [file join $work single spec]] 0
} -result 1

cleanupTests
