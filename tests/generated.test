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
proc compare {name committed generated} {
    global work check
    set folder [file join $work $name]
    file mkdir [file join $folder fresh]
    dict for {path text} $committed {
        spit [file join $folder $path] $text
    }
    dict for {path text} $generated {
        spit [file join $folder fresh $path] $text
    }
    set failed [catch {exec sh -c "cd [list $folder] && tclsh [list $check] fresh [join [dict keys [dict merge $committed $generated]]]" 2>@1} output]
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
