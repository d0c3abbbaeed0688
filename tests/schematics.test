set argv {}
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

# the committed schematics are the generator's output
set out [file join $root build tests schematics]
file delete -force $out
file mkdir $out
exec [info nameofexecutable] [file join $root cells schematics.tcl] $out

proc slurp {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

foreach path [lsort [glob -directory $out *.spice]] {
    set name [file tail $path]
    test committed-$name "cells/$name is the generator's output" -body {
        expr {[slurp $path] eq [slurp [file join $root cells $name]]}
    } -result 1
}

cleanupTests
