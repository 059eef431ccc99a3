# typed-out netlists must equal what their scripts type out now
case netlist_ota_current {
    global root build
    set fresh [file join $build ota_fresh.spice]
    expect_pass [info nameofexecutable] [file join $root cells ota netlist.tcl] $fresh
    foreach path [list $fresh [file join $root cells ota ota.spice]] {
        set handle [open $path]
        lappend texts [read $handle]
        close $handle
    }
    if {[lindex $texts 0] ne [lindex $texts 1]} {
        error "cells/ota/ota.spice differs from what cells/ota/netlist.tcl types out: run it and commit the result"
    }
}

case netlist_resistor_schematics_current {
    global root build
    set copy [file join $build res_schematics]
    file delete -force $copy
    file mkdir $copy
    foreach file [glob -directory [file join $root cells prims] res_*.params res_*.spice res_schematics.tcl] {
        file copy $file $copy
    }
    expect_pass [info nameofexecutable] [file join $copy res_schematics.tcl]
    foreach cell {res_ratio39 res_unit} {
        set texts {}
        foreach path [list [file join $copy $cell.spice] [file join $root cells prims $cell.spice]] {
            set handle [open $path]
            lappend texts [read $handle]
            close $handle
        }
        if {[lindex $texts 0] ne [lindex $texts 1]} {
            error "cells/prims/$cell.spice differs from what res_schematics.tcl types out"
        }
    }
}

case netlist_sizing_report_current {
    global root build
    set fresh [file join $build ota_sizing_fresh.rst]
    expect_pass [info nameofexecutable] [file join $root cells ota sizing.tcl] -report $fresh
    set texts {}
    foreach path [list $fresh [file join $root doc ota_sizing.rst]] {
        set handle [open $path]
        lappend texts [read $handle]
        close $handle
    }
    if {[lindex $texts 0] ne [lindex $texts 1]} {
        error "doc/ota_sizing.rst differs from what cells/ota/sizing.tcl writes: run it and commit the result"
    }
}
