set argv {}
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts options.tcl]

set defaults {-work build/x -table ""}

test options-defaults {no arguments keep the defaults} -body {
    set options [parse_options $defaults {}]
    list [dict get $options -work] [dict get $options -table]
} -result {build/x {}}
test options-override {a given value replaces its default} -body {
    set options [parse_options $defaults {-table t.rst}]
    list [dict get $options -work] [dict get $options -table]
} -result {build/x t.rst}
test options-lone {a name without its value} -body {
    parse_options $defaults {-table}
} -returnCodes error -result {options come in pairs: -work, -table}
test options-unknown {a name that is not an option} -body {
    parse_options $defaults {-tabel t.rst}
} -returnCodes error -result {unknown option -tabel; the options are -work, -table}
test options-empty {an empty value} -body {
    parse_options $defaults {-work ""}
} -returnCodes error -result {option -work has no value}

cleanupTests
