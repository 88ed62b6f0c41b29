package ifneeded tundra 0.1 [list source [file join $dir tundra.tcl]]
