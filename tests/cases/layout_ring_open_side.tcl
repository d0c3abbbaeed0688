# CASE=cell GDS=file SIDE=bottom|top|left|right: the smallest input pair with one side of its ring erased
source [file join [file dirname [file normalize [info script]]] layout_case.tcl]

if {[catch {
    set pair [filpair::cc_pair -w 0.42 -l 0.15 -fingers 4]
    set side [lsearch -exact {bottom top left right} $env(SIDE)]
    if {$side < 0} {
        error "SIDE must be bottom, top, left or right"
    }
    lassign [filpair::rect_units [lindex [dict get $pair ring] $side]] x0 y0 x1 y1
} message]} {
    puts stderr "$env(CASE): $message"
    exit 1
}

# every layer of the side goes, up to the other sides' edges
box values $x0 $y0 $x1 $y1
erase *

write_case
