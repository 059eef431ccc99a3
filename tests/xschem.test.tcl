set xschem_work [file join $build xschem]
set xschem_testbench [file join $root cells ota ota_loop_tb.sch]
set xschem_rcfile [file join $root cells ota xschemrc]

# Each figure of the testbench may lie this far from the loop bench's
# figure of state p1, in the unit given (% is relative).
set xschem_tolerances {
    dc_gain_db 0.1 dB
    ugb_mhz    1   %
    pm_deg     0.5 degree
}

# The path of the SPICE netlist that xschem writes of a schematic, started
# in its own folder under build/tests/xschem with an empty HOME so that only
# the given xschemrc finds the symbols. Variables of the environment
# (PATH=...) may follow.
proc xschem_netlist {name schematic rcfile args} {
    global xschem_work
    set folder [file normalize [file join $xschem_work $name]]
    file delete -force $folder
    file mkdir [file join $folder home]
    lassign [run sh -c {cd "$1" && shift && exec "$@"} sh $folder env HOME=[file join $folder home] {*}$args \
        xschem --rcfile [file normalize $rcfile] -n -s -q -x -o $folder [file normalize $schematic]] status output
    if {$status == 127} { error "no xschem on PATH: $output" }
    set netlist [file join $folder [file rootname [file tail $schematic]].spice]
    if {[file isfile $netlist]} {
        set handle [open $netlist]
        set missing [regexp -all -inline -line {^\*\s+(\S+)\s+-\s+(\S+)\s+IS MISSING} [read $handle]]
        close $handle
        if {[llength $missing]} {
            error "xschem found no symbol for [join [lmap {line instance symbol} $missing { string cat "$instance ($symbol)" }] {, }]"
        }
    }
    if {$status != 0} { error "xschem exited with status $status: [string range $output end-600 end]" }
    if {![file isfile $netlist]} { error "xschem wrote no netlist $netlist: [string range $output end-600 end]" }
    return $netlist
}

# paths of the tt kit header and signoff's start-up lines for ngspice, and
# of the merged extraction, which is built only if it is missing
proc xschem_kit {} {
    global xschem_work
    tt_kit [file join $xschem_work kit]
}

# name = number lines of an ngspice run or of the bench
proc xschem_figures {output} {
    set figures {}
    foreach line [split $output \n] {
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name figure]} continue
        if {[dict exists $figures $name]} { error "$name is printed twice" }
        dict set figures $name $figure
    }
    return $figures
}

# The figures of the xschem netlist with each old text replaced by the new
# one, run by ngspice in its own folder beside under_test.spice, which
# includes the kit header and the netlist under test.
proc xschem_run {name netlist kit args} {
    global xschem_work
    set folder [file join $xschem_work run_$name]
    file delete -force $folder
    file mkdir $folder
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    foreach {old new} $args {
        if {[string first $old $text] < 0} { error "the netlist holds no '$old'" }
        set text [string map [list $old $new] $text]
    }
    set handle [open [file join $folder [file tail $netlist]] w]
    puts -nonewline $handle $text
    close $handle
    set handle [open [file join $folder under_test.spice] w]
    puts $handle ".include \"[dict get $kit header]\"\n.include \"[dict get $kit netlist]\""
    close $handle
    file copy -force [file join [dict get $kit spice] .spiceinit] $folder
    lassign [run sh -c {cd "$1" && exec ngspice -b "$2"} sh $folder [file tail $netlist]] status output
    if {$status != 0 || [regexp -line {^\s*(Error|.*failed!)} $output]} {
        error "ngspice failed on the xschem netlist: [string range $output end-600 end]"
    }
    xschem_figures $output
}

# The figures of the loop bench under bench/two_states.tcl on the same kit
# and netlist, run once for the whole file.
proc xschem_bench {kit} {
    global root xschem_work xschem_bench_figures
    if {[info exists xschem_bench_figures]} { return $xschem_bench_figures }
    set folder [file join $xschem_work bench]
    file delete -force $folder
    file mkdir $folder
    set output [expect_pass env SPICE_USERINIT_DIR=[dict get $kit spice] \
        SIGNOFF_HEADER=[dict get $kit header] SIGNOFF_NETLIST=[dict get $kit netlist] SIGNOFF_DIR=$folder \
        [info nameofexecutable] [file join $root bench two_states.tcl] [file join $root bench ota_loop.sp]]
    set xschem_bench_figures [xschem_figures $output]
}

proc xschem_number {text} {
    expr {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text] && abs($text) < 1e300}
}

# The testbench's figures against the bench's of state p1, with the divider
# of the testbench in state p1 as the bench requires of its own runs
# (v(p1) - v(p2) above 0.5 V). A miss raises an error, and a match returns
# the report.
proc xschem_compare {figures bench} {
    global xschem_tolerances
    set problems {}
    if {![dict exists $figures p1_minus_p2] || ![xschem_number [dict get $figures p1_minus_p2]]} {
        lappend problems "the testbench printed no p1_minus_p2"
    } elseif {[dict get $figures p1_minus_p2] <= 0.5} {
        lappend problems "the testbench left v(p1) - v(p2) at [dict get $figures p1_minus_p2] V, so state p1 did not take"
    }
    set report {}
    foreach {name tolerance unit} $xschem_tolerances {
        if {![dict exists $bench ${name}_p1]} {
            lappend problems "the loop bench printed no ${name}_p1"
            continue
        }
        set reference [dict get $bench ${name}_p1]
        if {![dict exists $figures $name]} {
            lappend problems "the testbench printed no $name"
            continue
        }
        set figure [dict get $figures $name]
        if {![xschem_number $figure]} {
            lappend problems "the testbench printed $name as '$figure', no number"
            continue
        }
        if {![xschem_number $reference]} {
            lappend problems "the loop bench printed ${name}_p1 as '$reference', no number"
            continue
        }
        set difference [expr {$figure - $reference}]
        if {$unit eq "%"} { set difference [expr {100.0 * $difference / $reference}] }
        lappend report [format "%s %.4f (bench %.4f, %+.4f %s)" $name $figure $reference $difference $unit]
        if {abs($difference) > $tolerance} {
            lappend problems [format "%s reads %s, %+.4f %s from the bench's %s, more than %s %s" \
                $name $figure $difference $unit $reference $tolerance $unit]
        }
    }
    if {[llength $problems]} { error [join $problems "; "] }
    return $report
}

# the testbench against the loop bench at tt on the merged extraction
case xschem_loop_comparison {
    set kit [xschem_kit]
    set netlist [xschem_netlist netlist $xschem_testbench $xschem_rcfile]
    set report [xschem_compare [xschem_run loop $netlist $kit] [xschem_bench $kit]]
    puts "     [join $report {, }]"
}

# a testbench without a UGB, or with one that is no number, fails
case xschem_loop_without_ugb {
    set kit [xschem_kit]
    set netlist [xschem_netlist without_ugb $xschem_testbench $xschem_rcfile]
    set figures [xschem_run without_ugb $netlist $kit "print ugb_mhz pm_deg" "print pm_deg"]
    expect_error "*the testbench printed no ugb_mhz*" { xschem_compare $figures [xschem_bench $kit] }
}

case xschem_loop_unreadable_ugb {
    set kit [xschem_kit]
    set netlist [xschem_netlist unreadable_ugb $xschem_testbench $xschem_rcfile]
    set figures [xschem_run unreadable_ugb $netlist $kit "print ugb_mhz pm_deg" "echo \"ugb_mhz = 9.4.2\"\nprint pm_deg"]
    expect_error "*the testbench printed ugb_mhz as '9.4.2', no number*" { xschem_compare $figures [xschem_bench $kit] }
}

# each tolerance on both sides, just inside and just past it
case xschem_compare_tolerances {
    set bench {dc_gain_db_p1 104.25 ugb_mhz_p1 9.42 pm_deg_p1 68.41}
    set base {p1_minus_p2 1.8 dc_gain_db 104.25 ugb_mhz 9.42 pm_deg 68.41}
    xschem_compare $base $bench
    foreach {name figure verdict} {
        dc_gain_db 104.3499 pass   dc_gain_db 104.3501 fail
        dc_gain_db 104.1501 pass   dc_gain_db 104.1499 fail
        ugb_mhz    9.514    pass   ugb_mhz    9.5143   fail
        ugb_mhz    9.3259   pass   ugb_mhz    9.3257   fail
        pm_deg     68.9099  pass   pm_deg     68.9101  fail
        pm_deg     67.9101  pass   pm_deg     67.9099  fail
    } {
        set figures [dict replace $base $name $figure]
        if {$verdict eq "pass"} {
            xschem_compare $figures $bench
        } else {
            expect_error "*$name reads $figure, * from the bench's *, more than *" { xschem_compare $figures $bench }
        }
    }
}

case xschem_compare_state {
    set bench {dc_gain_db_p1 104.25 ugb_mhz_p1 9.42 pm_deg_p1 68.41}
    set base {p1_minus_p2 1.8 dc_gain_db 104.25 ugb_mhz 9.42 pm_deg 68.41}
    expect_error "*v(p1) - v(p2) at -1.8 V, so state p1 did not take*" {
        xschem_compare [dict replace $base p1_minus_p2 -1.8] $bench
    }
    expect_error "*printed no p1_minus_p2*" { xschem_compare [dict remove $base p1_minus_p2] $bench }
    expect_error "*loop bench printed no pm_deg_p1*" { xschem_compare $base [dict remove $bench pm_deg_p1] }
}

# xschem missing, silent or without the symbols fails the netlisting
case xschem_netlist_failures {
    set empty [file join $xschem_work no_xschem]
    file mkdir $empty
    expect_error "*no xschem on PATH*" { xschem_netlist missing $xschem_testbench $xschem_rcfile PATH=$empty }

    set silent [file join $xschem_work silent]
    file mkdir $silent
    set handle [open [file join $silent xschem] w]
    puts $handle "#!/bin/sh\nexit 0"
    close $handle
    file attributes [file join $silent xschem] -permissions 0755
    expect_error "*xschem wrote no netlist*" {
        xschem_netlist silent_run $xschem_testbench $xschem_rcfile PATH=$silent:$env(PATH)
    }

    set bare [file join $xschem_work bare_xschemrc]
    set handle [open $bare w]
    close $handle
    expect_error "*xschem found no symbol for *vcm (vsource)*" {
        xschem_netlist bare $xschem_testbench $bare
    }
}
