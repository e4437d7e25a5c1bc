package ifneeded khor::density 1.0 [list source [file join $dir density.tcl]]
