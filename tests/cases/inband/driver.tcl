# Runs one procedure of bench/noise_fit.tcl on the command line, for the
# cases of tests/inband.test.tcl, since a procedure that fails ends the process:
#   tclsh driver.tcl fit SPECTRUM LOW HIGH LIMIT_DB   the fit, as name = value lines
#   tclsh driver.tcl split NETLIST NET...             the netlist with those gates split
set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
set bench_name inband
source [file join $root bench ngspice.tcl]
source [file join $root bench noise_fit.tcl]

set arguments [lassign $argv action]
switch -- $action {
    fit {
        lassign $arguments path low high limit
        set fit [fit_noise [noise_spectrum $path] $low $high $limit]
        dict for {name value} $fit { puts "$name = $value" }
    }
    split {
        set nets [lassign $arguments path]
        puts [split_gates [read_text $path] ota $nets [list "* added line"]]
    }
    default {
        puts stderr "usage: tclsh driver.tcl fit|split ..."
        exit 2
    }
}
