# CASE=cell GDS=file: a p+ ring with nothing in it
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require filpair
units internal
snap internal
cellname rename (UNNAMED) $env(CASE)
load $env(CASE)

if {[catch {filpair::guard_ring -box {0 0 3 3} -type p} message]} {
    puts stderr "$env(CASE): $message"
    exit 1
}

select top cell
gds write $env(GDS)
quit -noprompt
