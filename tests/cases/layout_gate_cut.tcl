source [file join [file dirname [file normalize [info script]]] layout_case.tcl]

if {[catch {
    set pair [filpair::cc_pair -w 0.42 -l 0.15 -fingers 4]
    lassign [lindex [dict get $pair row_upper gates] 1] letter rect
    if {$letter ne "A"} {
        error "the second gate of the upper row is $letter, not A"
    }
    lassign [filpair::rect_units $rect] x0 y0 x1 y1
} message]} {
    puts stderr "$env(CASE): $message"
    exit 1
}

# lower half of a gate
box values $x0 $y0 $x1 [expr {($y0 + $y1) / 2}]
erase poly

write_case
