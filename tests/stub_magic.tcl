namespace eval stub {
    variable calls {}
}

# Magic commands, recorded
proc box {args} { lappend stub::calls [list box {*}$args] }
proc paint {args} { lappend stub::calls [list paint {*}$args] }
proc label {args} { lappend stub::calls [list label {*}$args] }
proc port {args} { lappend stub::calls [list port {*}$args] }
proc stub::reset {} { variable calls; set calls {} }
proc stub::painted {} {
    variable calls
    return [llength [lsearch -all -index 0 $calls paint]]
}
