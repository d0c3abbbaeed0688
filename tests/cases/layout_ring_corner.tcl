source [file join [file dirname [file normalize [info script]]] layout_case.tcl]

if {[catch {
    set corner_name [case_setting CORNER {lower_left lower_right upper_left upper_right}]
    set pair [filpair::cc_pair -w 0.42 -l 0.15 -fingers 4]
    lassign [lmap side [dict get $pair ring] {filpair::rect_units $side}] bottom top left right
    switch -- $corner_name {
        lower_left {set corner [list [lindex $bottom 0] [lindex $bottom 1] [lindex $left 2] [lindex $left 1]]}
        lower_right {set corner [list [lindex $right 0] [lindex $bottom 1] [lindex $bottom 2] [lindex $right 1]]}
        upper_left {set corner [list [lindex $top 0] [lindex $left 3] [lindex $left 2] [lindex $top 3]]}
        upper_right {set corner [list [lindex $right 0] [lindex $right 3] [lindex $top 2] [lindex $top 3]]}
    }
} message]} {
    puts stderr "$env(CASE): $message"
    exit 1
}

# tap of one corner
box values {*}$corner
erase psd

write_case
