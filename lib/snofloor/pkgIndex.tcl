package ifneeded snofloor 0.1 [list apply {{dir} {
    source [file join $dir common.tcl]
    foreach path [lsort [glob -directory $dir *.tcl]] {
        if {[file tail $path] ni {common.tcl pkgIndex.tcl}} {
            source $path
        }
    }
    package provide snofloor 0.1
}} $dir]
