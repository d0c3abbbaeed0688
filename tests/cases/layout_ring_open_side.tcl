source [file join [file dirname [file normalize [info script]]] layout_case.tcl]

if {[catch {
    set side [lsearch -exact {bottom top left right} [case_setting SIDE {bottom top left right}]]
    set pair [filpair::cc_pair -w 0.42 -l 0.15 -fingers 4]
    lassign [filpair::rect_units [lindex [dict get $pair ring] $side]] x0 y0 x1 y1
} message]} {
    puts stderr "$env(CASE): $message"
    exit 1
}

# every layer of the side
box values $x0 $y0 $x1 $y1
erase *

write_case
