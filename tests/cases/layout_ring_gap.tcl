# CASE=cell GDS=file SIDE=bottom|top|left|right: the smallest input pair with a 5 nm cut in the
# tap of one ring side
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

# one grid step across the middle of the side
if {$side < 2} {
    set x0 [expr {($x0 + $x1) / 2}]
    set x1 [expr {$x0 + 1}]
} else {
    set y0 [expr {($y0 + $y1) / 2}]
    set y1 [expr {$y0 + 1}]
}
box values $x0 $y0 $x1 $y1

# erasing the tap contact takes its li and metal 1 along, so both are painted back
# and only the tap is open
erase psd
erase psc
paint li
paint m1

write_case
