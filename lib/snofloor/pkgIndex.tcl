package ifneeded snofloor 0.1 [list apply {{dir} {
    foreach file {common guard_ring mos_array pair_cc} {
        source [file join $dir $file.tcl]
    }
    package provide snofloor 0.1
}} $dir]
