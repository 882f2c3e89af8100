package ifneeded goad 0.1 [list source [file join $dir goad.tcl]]
