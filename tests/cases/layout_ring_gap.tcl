source [file join [file dirname [file normalize [info script]]] layout_case.tcl]

if {[catch {
    set side [lsearch -exact {bottom top left right} [case_setting SIDE {bottom top left right}]]
    set pair [filpair::cc_pair -w 0.42 -l 0.15 -fingers 4]
    lassign [filpair::rect_units [lindex [dict get $pair ring] $side]] x0 y0 x1 y1
} message]} {
    puts stderr "$env(CASE): $message"
    exit 1
}

# one grid step cut
if {$side < 2} {
    set x0 [expr {($x0 + $x1) / 2}]
    set x1 [expr {$x0 + 1}]
} else {
    set y0 [expr {($y0 + $y1) / 2}]
    set y1 [expr {$y0 + 1}]
}
box values $x0 $y0 $x1 $y1

# Erasing the tap contact takes its li and metal 1 along, so both are painted back.
erase psd
erase psc
paint li
paint m1

write_case
