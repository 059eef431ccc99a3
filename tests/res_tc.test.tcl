set res_tc_cases [file join $root tests cases res_tc]
set res_tc_work [file join $build res_tc]

# Each case works in a folder of its own, made when it runs, since every run
# of the harness sources this file whatever its pattern.
proc res_tc {name netlist args} {
    global root res_tc_cases res_tc_work
    list [info nameofexecutable] [file join $root checks res_tc.tcl] $netlist \
        -params [file join $res_tc_cases params] -work [file join $res_tc_work $name run] {*}$args
}

proc res_tc_write {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc res_tc_read {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# a copy of the stand-in kit with the tc1 of its body and of its head
proc res_tc_kit {name body head} {
    global res_tc_cases res_tc_work
    set kit [file join $res_tc_work $name kit]
    file delete -force $kit
    file mkdir [file dirname $kit]
    file copy [file join $res_tc_cases kit] $kit
    set models [file join $kit models.spice]
    set text [res_tc_read $models]
    set lines [regexp -all -inline -indices -line {^\+ tc1 = \S+$} $text]
    if {[llength $lines] != 2} { error "$models holds [llength $lines] tc1 lines, 2 expected" }
    foreach range [lreverse $lines] value [list $head $body] {
        set text [string replace $text {*}$range "+ tc1 = $value"]
    }
    res_tc_write $models $text
    return $kit
}

# the figures the check printed as 'name = value'
proc res_tc_figures {output} {
    set figures {}
    foreach {line name value} [regexp -all -inline -line {^(\S+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    return $figures
}

proc res_tc_near {figures name expected tolerance} {
    if {![dict exists $figures $name]} { error "the check printed no $name" }
    set value [dict get $figures $name]
    if {abs($value - $expected) > $tolerance * abs($expected)} {
        error "$name = $value, $expected expected within [expr {100 * $tolerance}] %"
    }
}

# With body and head at the same tc1 and no tc2 the slope is tc1 itself at
# every corner, and the hand figure agrees exactly.
case res_tc_stand_in_kit {
    global res_tc_cases
    set output [expect_pass {*}[res_tc same [file join $res_tc_cases res_unit.spice] \
        -library [res_tc_kit same -2.37e-3 -2.37e-3]]]
    set figures [res_tc_figures $output]
    foreach corner {tt ss_hot_lv ff_cold_hv} {
        res_tc_near $figures $corner.slope_ppm_k -2370 1e-4
    }
    res_tc_near $figures hand.slope_ppm_k -2370 1e-4

    # two units of 2000 ohm/sq x 4/0.69, each with a head of the same value
    res_tc_near $figures tt.r_27_kohm [expr {2 * 2 * 2000 * 4 / 0.69 / 1000}] 1e-3
    if {![string match "*res_tc: pass, tt +0.00 % off the hand figure, 0 of 3 slopes outside the row's -2950 to -1780 ppm/K*" \
            [lindex [split [string trim $output] \n] end]]} {
        error "no pass on the last line: $output"
    }
}

# just inside and just past each limit of the row, which the check reports
# and does not judge
foreach {case_name tc1 expected} {
    max_inside  -1.781e-3 "*0 of 3 slopes outside*"
    max_outside -1.779e-3 "*note: tt slope -1779.0 ppm/K outside the row's -2950 to -1780 ppm/K*note: ss_hot_lv slope -1779.0*note: ff_cold_hv slope -1779.0*3 of 3 slopes outside*"
    min_inside  -2.949e-3 "*0 of 3 slopes outside*"
    min_outside -2.951e-3 "*note: tt slope -2951.0 ppm/K outside the row's -2950 to -1780 ppm/K*3 of 3 slopes outside*"
} {
    case res_tc_$case_name [list apply {{case_name tc1 expected} {
        global res_tc_cases
        set output [expect_pass {*}[res_tc $case_name [file join $res_tc_cases res_unit.spice] -library [res_tc_kit $case_name $tc1 $tc1]]]
        if {![string match $expected $output]} { error "no '$expected' in: $output" }
    }} $case_name $tc1 $expected]
}

# The stand-in head has no tc and equals the body of l 4, so the netlist's
# string reads half the body's -4740 ppm/K. A parameter file of drawn length
# 4/(1 + 2 d) gives a hand figure that the simulation misses by d.
foreach {case_name offset expected} {
    hand_plus_9p9   0.099  pass
    hand_plus_10p1  0.101  "*res_tc: FAIL, tt slope +10.10 % off the hand figure*more than 10 %*"
    hand_minus_9p9  -0.099 pass
    hand_minus_10p1 -0.101 "*res_tc: FAIL, tt slope -10.10 % off the hand figure*more than 10 %*"
} {
    case res_tc_$case_name [list apply {{case_name offset expected} {
        global res_tc_cases res_tc_work
        set params [file join $res_tc_work $case_name params]
        res_tc_write [file join $params res_unit.params] \
            "res_xhigh_array {w 0.69 l [expr {4.0 / (1 + 2 * $offset)}] pattern AA connect series}\n"
        set command [res_tc $case_name [file join $res_tc_cases res_unit.spice] \
            -library [res_tc_kit $case_name -4.74e-3 0] -params $params]
        if {$expected eq "pass"} {
            set output [expect_pass {*}$command]
            res_tc_near [res_tc_figures $output] tt.hand_difference_pct [expr {100 * $offset}] 1e-3
        } else {
            expect_fail $expected {*}$command
        }
    }} $case_name $offset $expected]
}

# missing and garbled inputs, and a check that cannot run
case res_tc_missing_netlist {
    global res_tc_work
    expect_fail "*res_tc: no netlist *none.spice*" {*}[res_tc missing [file join $res_tc_work none.spice] \
        -library [res_tc_kit missing -2.37e-3 -2.37e-3]]
}

foreach {case_name from to expected} {
    garbled_length    "a1 mid vss sky130_fd_pr__res_xhigh_po_0p69 l=4" "a1 mid vss sky130_fd_pr__res_xhigh_po_0p69 l=4x"
                      "*res_tc: *res_unit.spice line 4 gives l '4x'*"
    garbled_line      "Cw1 mid vss 8.5e-16" "Cw1 mid vss"
                      "*res_tc: *res_unit.spice line 7 is not understood: Cw1 mid vss*"
    garbled_truncated ".ends res_unit" ""
                      "*res_tc: *res_unit.spice has no .ends*"
} {
    case res_tc_$case_name [list apply {{case_name from to expected} {
        global res_tc_cases res_tc_work
        set text [res_tc_read [file join $res_tc_cases res_unit.spice]]
        if {[string first $from $text] < 0} { error "no '$from' in the case netlist" }
        set path [res_tc_write [file join $res_tc_work $case_name res_unit.spice] [string map [list $from $to] $text]]
        expect_fail $expected {*}[res_tc $case_name $path -library [res_tc_kit $case_name -2.37e-3 -2.37e-3]]
    }} $case_name $from $to $expected]
}

case res_tc_missing_library {
    global res_tc_cases res_tc_work
    expect_fail "*res_tc: no kit library *nokit/sky130.lib.spice*" \
        {*}[res_tc nokit [file join $res_tc_cases res_unit.spice] -library [file join $res_tc_work nokit]]
}

case res_tc_missing_pdk_root {
    global res_tc_cases res_tc_work
    expect_fail "*res_tc: no kit library *nokit/sky130A/libs.tech/ngspice/sky130.lib.spice*" \
        env PDK_ROOT=[file join $res_tc_work nokit] {*}[res_tc nokit_root [file join $res_tc_cases res_unit.spice]]
}

case res_tc_missing_corner_file {
    global res_tc_cases
    set kit [res_tc_kit no_high -2.37e-3 -2.37e-3]
    file delete [file join $kit r+c res_high__cap_high.spice]
    expect_fail "*res_tc: no model file *r+c/res_high__cap_high.spice*" \
        {*}[res_tc no_high [file join $res_tc_cases res_unit.spice] -library $kit]
}

case res_tc_garbled_library {
    global res_tc_cases
    set kit [res_tc_kit garbled_kit -2.37e-3 -2.37e-3]
    set models [file join $kit models.spice]
    res_tc_write $models [string map {"r = {rcon}" "r = {rcon} foo"} [res_tc_read $models]]
    expect_fail "*res_tc: rend of sky130_fd_pr__res_xhigh_po__base names a model card*or is garbled*" \
        {*}[res_tc garbled_kit [file join $res_tc_cases res_unit.spice] -library $kit]
}

case res_tc_library_ngspice_refuses {
    global res_tc_cases
    set kit [res_tc_kit refused_kit -2.37e-3 -2.37e-3]
    set models [file join $kit models.spice]
    res_tc_write $models "[res_tc_read $models]xjunk a b nosuchcell\n"
    expect_fail "*res_tc: ngspice failed on the deck of tt: *unknown subckt*" \
        {*}[res_tc refused_kit [file join $res_tc_cases res_unit.spice] -library $kit]
}

case res_tc_no_row {
    global res_tc_cases res_tc_work
    set config [res_tc_write [file join $res_tc_work no_row.toml] "include = \"signoff/prims.limits.toml\"\n"]
    expect_fail "*res_tc: *no_row.toml has no ??spec?? row res_unit_tc*" \
        {*}[res_tc no_row [file join $res_tc_cases res_unit.spice] -library [res_tc_kit no_row -2.37e-3 -2.37e-3] -config $config]
}

case res_tc_no_ngspice {
    global res_tc_cases res_tc_work
    expect_fail "*res_tc: no ngspice on PATH*" env PATH=[file join $res_tc_work nobin] \
        {*}[res_tc no_ngspice [file join $res_tc_cases res_unit.spice] -library [res_tc_kit no_ngspice -2.37e-3 -2.37e-3]]
}

# the kit's library on one unit of l 20, which read 64.7, 58.3 and 51.5 kohm
# at -40 C, 27 C and 125 C when it was measured with .lib at tt
case res_tc_kit_unit_l20 {
    global res_tc_cases
    lassign [run {*}[res_tc unit_l20 [file join $res_tc_cases unit_l20.spice]]] status output
    set figures [res_tc_figures $output]
    foreach {name expected} {tt.r_m40_kohm 64.7 tt.r_27_kohm 58.3 tt.r_125_kohm 51.5} {
        res_tc_near $figures $name $expected 0.01
    }
}

# The kit's library on the extracted res_unit, held to the figures of the run
# in the manual. Its 0p69 body has tc1 -1.47e-3/K, so every corner lies
# outside the row, while the simulation meets the hand figure.
case res_tc_kit_res_unit {
    global root
    set output [expect_pass \
        {*}[res_tc res_unit [file join $root tests fixtures res_tc res_unit.spice] -params [file join $root cells prims]]]
    set figures [res_tc_figures $output]
    foreach {name expected} {
        tt.r_m40_kohm 106.239 tt.r_27_kohm 95.979 tt.r_125_kohm 85.022
        tt.slope_ppm_k -1339.7 ss_hot_lv.slope_ppm_k -1320.1 ff_cold_hv.slope_ppm_k -1361.0
        hand.slope_ppm_k -1337.8
    } {
        res_tc_near $figures $name $expected 0.01
    }
    if {![string match "*3 of 3 slopes outside the row's*" $output]} { error "no count of the slopes outside: $output" }
}
