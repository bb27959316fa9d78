package ifneeded aqu 0.1 [list source [file join $dir aqu.tcl]]
