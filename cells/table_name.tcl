# A table under the folder that holds the netlist's folder is named from there, so a copy
# generated into a fresh tree reads the same as the committed one.
proc table_name {table out} {
    global root
    set table [file split [file normalize $table]]
    foreach base [list [file dirname [file dirname [file normalize $out]]] $root] {
        set base [file split $base]
        if {[lrange $table 0 [llength $base]-1] eq $base} {
            return [file join {*}[lrange $table [llength $base] end]]
        }
    }
    return [file join {*}$table]
}
