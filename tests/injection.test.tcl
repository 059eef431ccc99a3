# Tests of checks/injection.tcl. The cases run on the schematic of chopper_in
# in tests/cases/switches (as cells and as netlist) with the cut triode tables
# there. tests/cases/injection/in_band.csv holds 0.34798 nA at tt, the figure
# that bench/chopper_in_bias.sp read on that schematic at tt (ngspice-45, run
# outside CI on 2026-12-25). The limits below come from the figures the
# check's two decks print on that schematic: a release of -15.2680 fC for the
# NMOS and +15.76888 fC for the PMOS, 6.242402 fF and 0.8 fF of overlap, and
# +1.7700 fC an edge from the edge deck.
set injection_cases [file join $root tests cases injection]
set injection_switches [file join $root tests cases switches]
set injection_work [file join $build injection]
file delete -force $injection_work
file mkdir $injection_work

proc injection {file args} {
    global root injection_switches injection_work
    set netlist [file join $injection_switches chopper_in.spice]
    list [info nameofexecutable] [file join $root checks injection.tcl] $file -netlist $netlist \
        -cells $injection_switches -tables [file join $injection_switches tables] \
        -work [file join $injection_work run] {*}$args
}

# a values file with one figure for chopper_in_bias at tt
proc injection_bias {name value} {
    global injection_work
    set path [file join $injection_work $name.csv]
    set handle [open $path w]
    puts $handle "row,where,value,unit,netlist\nchopper_in_bias,tt,$value,nA,schematic"
    close $handle
    return $path
}

# a copy of the cut tables with qch_w of one tt row at VGS and VSB 0.9 V replaced
proc injection_tables {name flavour w l value} {
    global injection_switches injection_work
    set target [file join $injection_work $name]
    file delete -force $target
    file copy [file join $injection_switches tables] $target
    set path [file join $target triode $flavour.tsv]
    set handle [open $path]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    set found 0
    set result {}
    foreach line $lines {
        set fields [split $line \t]
        if {[lindex $fields 0] eq "tt" && [lindex $fields 1] eq "0.9" && [lindex $fields 2] == $w
                && [lindex $fields 3] == $l && [lindex $fields 4] eq "0.90"} {
            set line [join [lreplace $fields 7 7 $value] \t]
            incr found
        }
        lappend result $line
    }
    if {$found != 1} { error "$path holds $found rows at W $w and L $l" }
    set handle [open $path w]
    puts $handle [join $result \n]
    close $handle
    return $target
}

case injection_in_band {
    global injection_cases
    set output [expect_pass {*}[injection [file join $injection_cases in_band.csv]]]
    foreach pattern {
        "*nmos of chopper_in (tt): released -15.268 fC, hand -15.532 fC (channel 4.296, overlap 11.236), ratio 0.983, ok*"
        "*pmos of chopper_in (tt): released +15.769 fC, hand +15.167 fC (channel 13.727, overlap 1.440), ratio 1.040, ok*"
        "*chopper_in_bias (schematic): bench 0.3480 nA, +1.740 fC an edge; one edge +1.770 fC*ratio 0.983, ok*"
        "*injection: 3 comparisons in band*"
    } {
        if {![string match $pattern $output]} { error "no line '$pattern' in: $output" }
    }
}

# the bench figure just inside and just past the band about the edge deck's
# +1.7700 fC, that is 0.354 nA times the ratio
foreach {case_name injection_value expected} {
    bias_ratio_1p249 0.442146 pass
    bias_ratio_1p251 0.442854 "*ratio 1.251, more than 25 % apart, FAIL*"
    bias_ratio_0p751 0.265854 pass
    bias_ratio_0p749 0.265146 "*ratio 0.749, more than 25 % apart, FAIL*"
    bias_doubled     0.69596  "*ratio 1.966, more than 25 % apart, FAIL*"
    bias_halved      0.17399  "*ratio 0.491, more than 25 % apart, FAIL*"
    bias_sense       -0.34798 "*ratio -0.983, more than 25 % apart, FAIL*"
} {
    if {$expected eq "pass"} {
        case injection_$case_name [list apply {{case_name value} {
            expect_pass {*}[injection [injection_bias $case_name $value]]
        }} $case_name $injection_value]
    } else {
        case injection_$case_name [list apply {{case_name value expected} {
            expect_fail $expected {*}[injection [injection_bias $case_name $value]]
        }} $case_name $injection_value $expected]
    }
}

# the hand release just inside and just past the band, through the channel
# charge of the table: the NMOS below, the PMOS above
foreach {case_name injection_flavour injection_w injection_l injection_value expected} {
    nmos_ratio_0p751 nfet_01v8_lvt 12 0.15 0.757826 pass
    nmos_ratio_0p749 nfet_01v8_lvt 12 0.15 0.762349 "*nmos of chopper_in (tt): *ratio 0.749, more than 25 % apart, FAIL*"
    pmos_ratio_1p249 pfet_01v8_lvt 20 0.35 0.559260 pass
    pmos_ratio_1p251 pfet_01v8_lvt 20 0.35 0.558251 "*pmos of chopper_in (tt): *ratio 1.251, more than 25 % apart, FAIL*"
} {
    case injection_$case_name [list apply {{case_name flavour w l value expected} {
        global injection_cases
        set tables [injection_tables $case_name $flavour $w $l $value]
        set command [injection [file join $injection_cases in_band.csv] -tables $tables]
        if {$expected eq "pass"} {
            expect_pass {*}$command
        } else {
            expect_fail $expected {*}$command
        }
    }} $case_name $injection_flavour $injection_w $injection_l $injection_value $expected]
}

# missing and garbled inputs
case injection_no_bias_row {
    global injection_work
    set path [file join $injection_work no_row.csv]
    set handle [open $path w]
    puts $handle "row,where,value,unit,netlist\nchopper_in_bias,ff_hot_lv,0.9,nA,schematic"
    close $handle
    expect_fail "*holds no chopper_in_bias at tt*" {*}[injection $path]
}

case injection_garbled_value {
    expect_fail "*garbled*0.34x*" {*}[injection [injection_bias garbled 0.34x]]
}

case injection_wrong_unit {
    global injection_work
    set path [file join $injection_work unit.csv]
    set handle [open $path w]
    puts $handle "row,where,value,unit,netlist\nchopper_in_bias,tt,0.348,pA,schematic"
    close $handle
    expect_fail "*chopper_in_bias (schematic) is in 'pA', nA expected*" {*}[injection $path]
}

case injection_missing_values {
    global injection_work
    expect_fail "*no values file*" {*}[injection [file join $injection_work none.csv]]
}

case injection_missing_netlist {
    global injection_cases injection_work
    expect_fail "*no netlist*" {*}[injection [file join $injection_cases in_band.csv] \
        -netlist [file join $injection_work none.spice]]
}

case injection_netlist_without_cell {
    global injection_cases injection_work
    set path [file join $injection_work empty.spice]
    set handle [open $path w]
    puts $handle "* no subcircuit here"
    close $handle
    expect_fail "*ngspice failed on the edge deck*" {*}[injection [file join $injection_cases in_band.csv] -netlist $path]
}

case injection_no_table_row {
    global injection_cases injection_switches injection_work
    set target [file join $injection_work no_table_row]
    file delete -force $target
    file copy [file join $injection_switches tables] $target
    set path [file join $target triode nfet_01v8_lvt.tsv]
    set handle [open $path]
    set lines [lsearch -all -inline -not -regexp [split [string trimright [read $handle] \n] \n] {^tt\t0\.9\t12\t0\.15\t0\.90\t}]
    close $handle
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    expect_fail "*triode table of nfet_01v8_lvt holds no tt row at W 12*" \
        {*}[injection [file join $injection_cases in_band.csv] -tables $target]
}

case injection_no_ngspice {
    global injection_cases
    set saved $::env(PATH)
    set ::env(PATH) /nonexistent
    try {
        expect_fail "*no ngspice on PATH*" {*}[injection [file join $injection_cases in_band.csv]]
    } finally {
        set ::env(PATH) $saved
    }
}
