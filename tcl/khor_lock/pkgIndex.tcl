package ifneeded khor::lock 1.0 [list source [file join $dir lock.tcl]]
