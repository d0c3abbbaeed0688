source [file join [file dirname [file normalize [info script]]] layout_case.tcl]

if {[catch {filpair::cc_pair -w 0.42 -l 0.15 -fingers 4} message]} {
    puts stderr "$env(CASE): $message"
    exit 1
}

write_case
