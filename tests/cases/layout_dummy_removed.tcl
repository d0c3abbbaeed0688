source [file join [file dirname [file normalize [info script]]] layout_case.tcl]

if {[catch {
    set row [case_setting ROW {upper lower}]
    set end [case_setting END {left right}]
    set turn [case_setting TURN {0 90}]
    set pair [filpair::cc_pair -w 0.42 -l 0.15 -fingers 4]
    set gates [dict get $pair row_$row gates]
    set gate [lindex $gates [expr {$end eq "left" ? 0 : "end"}]]
    lassign $gate letter rect
    if {$letter ne "d"} {
        error "the $end gate of the $row row is $letter, not a dummy"
    }
    lassign [filpair::rect_units $rect] x0 y0 x1 y1
} message]} {
    puts stderr "$env(CASE): $message"
    exit 1
}

# Erasing the poly off the channel leaves plain diffusion, so the row ends on a device.
box values $x0 $y0 $x1 $y1
erase poly

# clockwise turn
if {$turn == 90} {
    box values {*}[filpair::rect_units [dict get $pair bbox]]
    select area
    rotate 90
    select clear
}

write_case
