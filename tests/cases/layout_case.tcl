if {![info exists env(CASE)] || ![info exists env(GDS)]} {
    puts stderr "layout case: set CASE to the cell name and GDS to the file to write"
    exit 1
}

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require filpair
units internal
snap internal
cellname rename (UNNAMED) $env(CASE)
load $env(CASE)

# variant from the environment
proc case_setting {name {choices {}}} {
    if {[llength $choices] == 0} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
        return $::env($name)
    }
    if {![info exists ::env($name)] || $::env($name) ni $choices} {
        error "$name must be [join [lrange $choices 0 end-1] {, }] or [lindex $choices end]"
    }
    return $::env($name)
}

# write and leave
proc write_case {} {
    select top cell
    gds write $::env(GDS)
    quit -noprompt
}
