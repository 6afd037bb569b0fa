package ifneeded warpipe 0.1 [list source [file join $dir warpipe.tcl]]
