# CASE=cell GDS=file ROW=upper|lower END=left|right TURN=0|90: the smallest input pair without one
# dummy gate, turned clockwise with TURN=90 so that its rows run upward
source [file join [file dirname [file normalize [info script]]] layout_case.tcl]

if {[catch {
    set pair [filpair::cc_pair -w 0.42 -l 0.15 -fingers 4]
    if {$env(ROW) ni {upper lower}} {
        error "ROW must be upper or lower"
    }
    set gates [dict get $pair row_$env(ROW) gates]
    switch -- $env(END) {
        left {set gate [lindex $gates 0]}
        right {set gate [lindex $gates end]}
        default {error "END must be left or right"}
    }
    lassign $gate letter rect
    if {$letter ne "d"} {
        error "the $env(END) gate of the $env(ROW) row is $letter, not a dummy"
    }
    lassign [filpair::rect_units $rect] x0 y0 x1 y1
    if {$env(TURN) ni {0 90}} {
        error "TURN must be 0 or 90"
    }
} message]} {
    puts stderr "$env(CASE): $message"
    exit 1
}

# poly off the channel leaves plain diffusion, so the row ends on a device
box values $x0 $y0 $x1 $y1
erase poly

if {$env(TURN) == 90} {
    box values {*}[filpair::rect_units [dict get $pair bbox]]
    select area
    rotate 90
    select clear
}

write_case
