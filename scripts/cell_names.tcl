source [file join [file dirname [file dirname [file normalize [info script]]]] cells test_cells.tcl]
puts [dict keys $test_cells]
