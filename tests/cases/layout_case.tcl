# opens cell $env(CASE) for a layout-check case, with the primitive library loaded
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require filpair
units internal
snap internal
cellname rename (UNNAMED) $env(CASE)
load $env(CASE)

# the case's layout as GDS, then leave Magic
proc write_case {} {
    select top cell
    gds write $::env(GDS)
    quit -noprompt
}
