source [file join [file dirname [file normalize [info script]]] layout_case.tcl]

if {[catch {filpair::guard_ring -box {0 0 3 3} -type p} message]} {
    puts stderr "$env(CASE): $message"
    exit 1
}

write_case
