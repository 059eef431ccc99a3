# Tests of checks/clock.tcl on the committed schematics, given as the netlists
# too, so no wiring and no drain areas enter. The limits below come from the
# figures its stage deck prints on them at tt: 2.846273 ns from delay1 and
# delay2 to VDD/2, so 4997.153727 ns of phase width, and 0.1036552 ns of p1b
# rise as the greatest edge. tests/cases/clock/in_band.csv holds what
# bench/clock_driver.sp read on the schematics at tt (ngspice-45, run outside
# CI on 2026-12-25).
set clock_cases [file join $root tests cases clock]
set clock_work [file join $build clock]
file delete -force $clock_work
file mkdir $clock_work

proc clock_check {file args} {
    global root clock_work
    list [info nameofexecutable] [file join $root checks clock.tcl] $file -work [file join $clock_work run] \
        -netlists [file join $root cells prims] {*}$args
}

# the in-band file with one row replaced
proc clock_values {name row value} {
    global clock_cases clock_work
    set handle [open [file join $clock_cases in_band.csv]]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    set found 0
    set result {}
    foreach line $lines {
        if {[string match "$row,tt,*" $line]} {
            set line "$row,tt,$value,ns,schematic"
            incr found
        }
        lappend result $line
    }
    if {$found != 1} { error "in_band.csv holds $found tt lines of $row" }
    set path [file join $clock_work $name.csv]
    set handle [open $path w]
    puts $handle [join $result \n]
    close $handle
    return $path
}

# a copy of the schematics, with the clock driver's one line that matches the
# pattern replaced (left out where the replacement is empty) and the lines
# given added before its .ends
proc clock_cells {name pattern replacement {lines {}}} {
    global root clock_work
    set target [file join $clock_work $name]
    file delete -force $target
    file mkdir $target
    foreach cell {clock_driver chopper_in chopper_out} {
        file copy [file join $root cells prims $cell.spice] $target
    }
    set path [file join $target clock_driver.spice]
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {$pattern ne "" && [regsub -line -all $pattern $text $replacement text] != 1} {
        error "no single line '$pattern'"
    }
    if {[llength $lines]} {
        set text [string map [list "\n.ends" "\n[join $lines \n]\n.ends"] $text]
    }
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $target
}

case clock_in_band {
    global clock_cases
    set output [expect_pass {*}[clock_check [file join $clock_cases in_band.csv]]]
    foreach pattern {
        "*clock_gap (tt): bench 3.1474 ns, hand delay1 2.8463 ns, ratio 1.1058, ok*"
        "*clock_edge (tt): bench 0.1015 ns, hand p1b rise 0.1037 ns, ratio 0.9795, ok*"
        "*clock_width_p1 (tt): bench 4996.6810 ns, hand period less delay1 4997.1537 ns, ratio 0.9999, ok*"
        "*clock_width_p2 (tt): bench 4996.6890 ns, hand period less delay1 4997.1537 ns, ratio 0.9999, ok*"
        "*clock: 4 comparisons in band*"
    } {
        if {![string match $pattern $output]} { error "no line '$pattern' in: $output" }
    }
}

# just inside and just past each band, and the errors it is meant to catch
foreach {case_name clock_row clock_value expected} {
    gap_1p249       clock_gap      3.555000  pass
    gap_1p251       clock_gap      3.560688  "*clock_gap (tt): *ratio 1.2510, more than 25 % apart, FAIL*"
    gap_0p751       clock_gap      2.137551  pass
    gap_0p749       clock_gap      2.131859  "*clock_gap (tt): *ratio 0.7490, more than 25 % apart, FAIL*"
    gap_halved      clock_gap      1.5739    "*clock_gap (tt): *ratio 0.5530, more than 25 % apart, FAIL*"
    edge_1p249      clock_edge     0.1294653 pass
    edge_1p251      clock_edge     0.1296727 "*clock_edge (tt): *ratio 1.2510, more than 25 % apart, FAIL*"
    edge_0p751      clock_edge     0.0778451 pass
    edge_0p749      clock_edge     0.0776377 "*clock_edge (tt): *ratio 0.7490, more than 25 % apart, FAIL*"
    edge_doubled    clock_edge     0.2032    "*clock_edge (tt): *ratio 1.9603, more than 25 % apart, FAIL*"
    width_1p0099    clock_width_p1 5046.6206 pass
    width_1p0101    clock_width_p1 5047.6200 "*clock_width_p1 (tt): *ratio 1.0101, more than 1 % apart, FAIL*"
    width_0p9901    clock_width_p2 4947.6869 pass
    width_0p9899    clock_width_p2 4946.6875 "*clock_width_p2 (tt): *ratio 0.9899, more than 1 % apart, FAIL*"
    width_two_phase clock_width_p1 9996.62   "*clock_width_p1 (tt): *ratio 2.0005, more than 1 % apart, FAIL*"
    width_gap_edge  clock_width_p2 3.1478    "*clock_width_p2 (tt): *ratio 0.0006, more than 1 % apart, FAIL*"
} {
    if {$expected eq "pass"} {
        case clock_$case_name [list apply {{case_name row value} {
            expect_pass {*}[clock_check [clock_values $case_name $row $value]]
        }} $case_name $clock_row $clock_value]
    } else {
        case clock_$case_name [list apply {{case_name row value expected} {
            expect_fail $expected {*}[clock_check [clock_values $case_name $row $value]]
        }} $case_name $clock_row $clock_value $expected]
    }
}

# the greatest edge and the lesser gap, each way round
foreach {case_name clock_pattern clock_replacement expected} {
    edge_p1_weaker  {^xp1_p p1 nor1_b vdd vdd (\S+) w=5 }  {xp1_p p1 nor1_b vdd vdd \1 w=1 }  "*clock_edge (tt): bench 0.1015 ns, hand p1 rise *"
    gap_delay2_less {^xdelay2_n (.*) l=4 }                  {xdelay2_n \1 l=3 }                 "*clock_gap (tt): bench 3.1474 ns, hand delay2 *"
    gap_delay1_less {^xdelay1_n (.*) l=4 }                  {xdelay1_n \1 l=3 }                 "*clock_gap (tt): bench 3.1474 ns, hand delay1 2.0808 ns*"
} {
    case clock_$case_name [list apply {{case_name pattern replacement expected} {
        global clock_cases
        set cells [clock_cells $case_name $pattern $replacement]
        lassign [run {*}[clock_check [file join $clock_cases in_band.csv] -cells $cells -netlists $cells]] status output
        if {![string match $expected $output]} { error "no line '$expected' in: $output" }
    }} $case_name $clock_pattern $clock_replacement $expected]
}

# missing and garbled inputs
case clock_no_width_row {
    global clock_cases clock_work
    set handle [open [file join $clock_cases in_band.csv]]
    set lines [lsearch -all -inline -not [split [string trimright [read $handle] \n] \n] clock_width_p2,*]
    close $handle
    set path [file join $clock_work no_width.csv]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    expect_fail "*holds no clock_width_p2 at tt*" {*}[clock_check $path]
}

case clock_garbled_value {
    expect_fail "*garbled*3.1x*" {*}[clock_check [clock_values garbled clock_gap 3.1x]]
}

case clock_wrong_unit {
    global clock_cases clock_work
    set handle [open [file join $clock_cases in_band.csv]]
    set text [string map {clock_edge,tt,0.1015254,ns clock_edge,tt,0.1015254,us} [read $handle]]
    close $handle
    set path [file join $clock_work unit.csv]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    expect_fail "*clock_edge is in 'us', ns expected*" {*}[clock_check $path]
}

case clock_missing_values {
    global clock_work
    expect_fail "*no values file*" {*}[clock_check [file join $clock_work none.csv]]
}

case clock_missing_schematic {
    global clock_cases clock_work
    file mkdir [file join $clock_work empty_cells]
    expect_fail "*cannot read*clock_driver.spice*" {*}[clock_check [file join $clock_cases in_band.csv] \
        -cells [file join $clock_work empty_cells]]
}

case clock_no_mim {
    global clock_cases
    set cells [clock_cells no_mim {^xdelay2_cap .*$} {* the MIM of delay2 taken out}]
    expect_fail "*the schematic has no MIM on delay2*" {*}[clock_check [file join $clock_cases in_band.csv] -cells $cells]
}

case clock_no_ngspice {
    global clock_cases
    set saved $::env(PATH)
    set ::env(PATH) /nonexistent
    try {
        expect_fail "*no ngspice on PATH*" {*}[clock_check [file join $clock_cases in_band.csv]]
    } finally {
        set ::env(PATH) $saved
    }
}

# netlists with wiring added or a driver taken out
case clock_wiring_counted {
    global clock_cases
    set netlists [clock_cells wiring "" "" {"Cw0 delay1 vss 1.2e-14" "Cw1 p1 p1b 5e-15" "Cw2 p1 vss 2e-15"}]
    lassign [run {*}[clock_check [file join $clock_cases in_band.csv] -netlists $netlists]] status output
    foreach pattern {
        "*clock: p1 * (12.0 fF wiring)*" "*clock: p1b * (10.0 fF wiring)*"
        "*clock: delay1 * (12.0 fF wiring)*" "*clock: delay2 * (0.0 fF wiring)*"
        "*clock_gap (tt): bench 3.1474 ns, hand delay2 2.8463 ns*"
    } {
        if {![string match $pattern $output]} { error "no line '$pattern' in: $output" }
    }
}

case clock_garbled_capacitor {
    global clock_cases
    set netlists [clock_cells garbled_capacitor "" "" {"Cw0 delay1 vss 12f"}]
    expect_fail "*holds a garbled capacitor: Cw0 delay1 vss 12f*" {*}[clock_check [file join $clock_cases in_band.csv] -netlists $netlists]
}

case clock_netlist_without_driver {
    global clock_cases
    set netlists [clock_cells no_driver {^xp1b_n .*$} ""]
    expect_fail "*the netlist holds no nfet_01v8 on gate nor1_bb between p1b and vss*" \
        {*}[clock_check [file join $clock_cases in_band.csv] -netlists $netlists]
}

case clock_missing_netlists {
    global clock_cases clock_work
    expect_fail "*cannot read*clock_driver.spice*" {*}[clock_check [file join $clock_cases in_band.csv] \
        -netlists [file join $clock_work empty_cells]]
}
