set argv {}
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests generated]
file delete -force $work
file mkdir $work
set check [file join $root scripts check_generated.tcl]

proc slurp {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

proc spit {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# the check on a made-up pair of folders
proc compare {name committed generated {option ""}} {
    global work check
    set folder [file join $work $name]
    file mkdir [file join $folder fresh]
    dict for {path text} $committed {
        spit [file join $folder $path] $text
    }
    dict for {path text} $generated {
        spit [file join $folder fresh $path] $text
    }
    set failed [catch {exec sh -c "cd [list $folder] && tclsh [list $check] $option fresh [join [dict keys [dict merge $committed $generated]]]" 2>@1} output]
    return [list $failed $output]
}

test same {every committed file equals its fresh copy} -body {
    lindex [compare same {a.txt "1\n2\n" b/c.txt "x\n"} {a.txt "1\n2\n" b/c.txt "x\n"}] 0
} -result 0
test one-line {one changed line is named with its file and line number} -body {
    lassign [compare one {a.txt "1\n2\n3\n" b/c.txt "x\n"} {a.txt "1\n2\n4\n" b/c.txt "x\n"}] failed output
    list $failed [regexp -line {^check_generated: a.txt differs from its generator's output at line 3$} $output]
} -result {1 1}
test extra-line {a committed file one line longer than its fresh copy} -body {
    lassign [compare longer {a.txt "1\n2\n"} {a.txt "1\n"}] failed output
    list $failed [regexp -line {^check_generated: a.txt differs .* at line 2$} $output]
} -result {1 1}
test both-stale {two stale files are both named} -body {
    lassign [compare both {a.txt "1\n" b/c.txt "x\n"} {a.txt "2\n" b/c.txt "y\n"}] failed output
    list $failed [regexp -line {^check_generated: a.txt differs} $output] [regexp -line {^check_generated: b/c.txt differs} $output]
} -result {1 1 1}
test not-written {a generator that wrote nothing} -body {
    lassign [compare unwritten {a.txt "1\n"} {}] failed output
    list $failed [string match {*a.txt: its generator wrote no*} $output]
} -result {1 1}
test not-committed {a fresh file that is not committed} -body {
    lassign [compare uncommitted {} {a.txt "1\n"}] failed output
    list $failed [string match {*a.txt: not committed*} $output]
} -result {1 1}
test no-files {no file named} -body {
    list [catch {exec tclsh $check fresh 2>@1} output] [string match {*at least one generated file*} $output]
} -result {1 1}

# tables of figures: one unit in the last printed digit is taken, and nothing more
set table "=== =====\nrow value\n=== =====\ngain 77.60\n=== =====\n"
proc table_with {value {rule =====}} {
    return "=== $rule\nrow value\n=== $rule\ngain $value\n=== $rule\n"
}
test digit-exact {the same table with the option} -body {
    lindex [compare digit_exact [list t.rst $table] [list t.rst $table] -last-digit] 0
} -result 0
test digit-one-up {the fresh figure one unit higher} -body {
    lindex [compare digit_up [list t.rst $table] [list t.rst [table_with 77.61]] -last-digit] 0
} -result 0
test digit-one-down {the fresh figure one unit lower} -body {
    lindex [compare digit_down [list t.rst [table_with 77.61]] [list t.rst $table] -last-digit] 0
} -result 0
test digit-two-up {the fresh figure two units higher} -body {
    lassign [compare digit_two_up [list t.rst $table] [list t.rst [table_with 77.62]] -last-digit] failed output
    list $failed [regexp -line {^check_generated: t.rst differs .* at line 4$} $output]
} -result {1 1}
test digit-two-down {the fresh figure two units lower} -body {
    lindex [compare digit_two_down [list t.rst [table_with 77.62]] [list t.rst $table] -last-digit] 0
} -result 1
test digit-whole-number {a whole number is a count, held exactly against a decimal figure} -body {
    lindex [compare digit_whole [list t.rst [table_with 41 ==]] [list t.rst [table_with 41.01]] -last-digit] 0
} -result 1
test digit-count {a count one up} -body {
    lindex [compare digit_count [list t.rst [table_with 30 ==]] [list t.rst [table_with 31 ==]] -last-digit] 0
} -result 1
test digit-trimmed-past {a trimmed figure two units off} -body {
    lindex [compare digit_trimmed_past [list t.rst [table_with 41 ==]] [list t.rst [table_with 41.02]] -last-digit] 0
} -result 1
test digit-word {a changed word is never taken} -body {
    lindex [compare digit_word [list t.rst $table] [list t.rst [string map {gain loss} $table]] -last-digit] 0
} -result 1
test digit-extra-cell {a line with one more cell} -body {
    lindex [compare digit_cell [list t.rst $table] [list t.rst [string map {77.60 {77.60 1}} $table]] -last-digit] 0
} -result 1
test digit-extra-line {a table one line longer} -body {
    lindex [compare digit_line [list t.rst $table] [list t.rst "$table\n"] -last-digit] 0
} -result 1
test digit-without-option {one unit off without the option} -body {
    lindex [compare digit_strict [list t.rst $table] [list t.rst [table_with 77.61]]] 0
} -result 1

# make check-generated on a copy of the project whose switch length was edited in the schematic
test stale-schematic {the four XMS2 lines of the gain cell schematic at l=3} -body {
    set copy [file join $work copy]
    file mkdir $copy
    foreach entry [glob -directory $root -tails *] {
        if {$entry ne "build"} {
            file copy [file join $root $entry] [file join $copy $entry]
        }
    }
    set path [file join $copy cells gain_cell.spice]
    set text [slurp $path]
    set edited [regsub -all -line {^(XMS2_\d .*) l=4$} $text {\1 l=3}]
    if {[regexp -all -line {^XMS2_\d .* l=3$} $edited] != 4} {
        error "the schematic does not have four XMS2 lines at l=4"
    }
    spit $path $edited
    set failed [catch {exec make -C $copy check-generated 2>@1} output]
    spit [file join $work copy.log] $output
    list $failed [regexp -line {^check_generated: cells/gain_cell.spice differs from its generator's output at line \d+$} $output] \
        [regexp -line {^  committed: XMS2_1 .* l=3$} $output] [regexp {1 of \d+ generated files are stale} $output]
} -result {1 1 1 1}

cleanupTests
