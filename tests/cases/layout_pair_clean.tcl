# CASE=cell GDS=file: the smallest input pair as the library draws it
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require filpair
units internal
snap internal
cellname rename (UNNAMED) $env(CASE)
load $env(CASE)

if {[catch {filpair::cc_pair -w 0.42 -l 0.15 -fingers 4} message]} {
    puts stderr "$env(CASE): $message"
    exit 1
}

select top cell
gds write $env(GDS)
quit -noprompt
