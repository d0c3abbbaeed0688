package ifneeded filpair 0.1 [list source [file join $dir filpair.tcl]]
