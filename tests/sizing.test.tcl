set sizing_cases [file join $root tests cases sizing]
set sizing_work [file join $build sizing]
file delete -force $sizing_work
file mkdir $sizing_work

proc sizing_check {args} {
    global root
    list [info nameofexecutable] [file join $root checks sizing.tcl] {*}$args
}

# the hand figures at tt, from the analysis itself, so that the cases below
# sit at a fixed distance from whatever the design gives
proc sizing_hand {figure} {
    global root sizing_hand_figures
    if {![info exists sizing_hand_figures]} {
        set output [expect_pass [info nameofexecutable] [file join $root cells ota sizing.tcl] -figures tt]
        foreach {match key number} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
            dict set sizing_hand_figures $key $number
        }
    }
    if {![dict exists $sizing_hand_figures $figure]} { error "the hand analysis printed no $figure" }
    return [dict get $sizing_hand_figures $figure]
}

# a copy of a case file with one line replaced, or removed where the new line is empty
proc sizing_edited {file case line replacement} {
    global sizing_cases sizing_work
    set handle [open [file join $sizing_cases $file]]
    set text [read $handle]
    close $handle
    if {![regexp -line -- $line $text]} { error "no line of $file matches '$line'" }
    regsub -line -- "$line\n?" $text [expr {$replacement eq "" ? "" : "$replacement\n"}] text
    set path [file join $sizing_work $case[file extension $file]]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

case sizing_in_band {
    set output [expect_pass {*}[sizing_check [file join $sizing_cases values.csv] -op [file join $sizing_cases op.txt]]]
    foreach line {
        "pair M1 drain current: simulated 19.39 uA"
        "load M4 gm: simulated 216.2 uS"
        "A1 (loop_a1): simulated 66.8 dB"
        "GBW against the loop's UGB (ugb): simulated 11.6 MHz"
        "noise at 1 MHz (noise_white): simulated 13.3 nV/rtHz"
        "supply current (supply_current): simulated 136.1 uA"
        "falling slew against I_tail/Cc (slew_rate): simulated 6.31 V/us"
        "the op is in state p2"
        "13 comparisons in band"
    } {
        if {[string first $line $output] < 0} { error "no '$line' in: $output" }
    }
}

# just inside and just past 30 %, both ways, for a figure of the values file
# in uA, one in dB (compared as a ratio) and one of the op file
apply {{} {
foreach {case kind key factor expected} {
    supply_plus_29p9   values supply_current 1.299 pass
    supply_plus_30p1   values supply_current 1.301 "*supply current (supply_current): *difference +30.1* %, more than 30 % apart, FAIL*"
    supply_minus_29p9  values supply_current 0.701 pass
    supply_minus_30p1  values supply_current 0.699 "*supply current (supply_current): *difference -30.1* %, more than 30 % apart, FAIL*"
    a1_plus_29p9       values loop_a1        1.299 pass
    a1_plus_30p1       values loop_a1        1.301 "*A1 (loop_a1): *difference +30.1* % (as a ratio), more than 30 % apart, FAIL*"
    a1_minus_29p9      values loop_a1        0.701 pass
    a1_minus_30p1      values loop_a1        0.699 "*A1 (loop_a1): *difference -30.1* % (as a ratio), more than 30 % apart, FAIL*"
    slew_plus_29p9     values slew_rate      1.299 pass
    slew_minus_30p1    values slew_rate      0.699 "*falling slew against I_tail/Cc (slew_rate): *difference -30.1* %, more than 30 % apart, FAIL*"
    slew_halved        values slew_rate      0.5   "*falling slew against I_tail/Cc (slew_rate): *difference -50.0* %, more than 30 % apart, FAIL*"
    gm_plus_29p9       op     m1_gm          1.299 pass
    gm_plus_30p1       op     m1_gm          1.301 "*pair M1 gm: *difference +30.1* %, more than 30 % apart, FAIL*"
    gm_minus_29p9      op     m1_gm          0.701 pass
    gm_minus_30p1      op     m1_gm          0.699 "*pair M1 gm: *difference -30.1* %, more than 30 % apart, FAIL*"
} {
    case sizing_$case [list apply {{case kind key factor expected} {
        global sizing_cases
        set values [file join $sizing_cases values.csv]
        set op [file join $sizing_cases op.txt]
        switch -- $key {
            supply_current {
                set values [sizing_edited values.csv $case {^supply_current,tt,.*$} \
                    [format "supply_current,tt,%.9g,uA,schematic" [expr {[sizing_hand supply_ua] * $factor}]]]
            }
            loop_a1 {
                set values [sizing_edited values.csv $case {^loop_a1,tt,.*$} \
                    [format "loop_a1,tt,%.9g,dB,schematic" [expr {[sizing_hand a1_db] + 20 * log10($factor)}]]]
            }
            slew_rate {
                set values [sizing_edited values.csv $case {^slew_rate,tt,.*$} \
                    [format "slew_rate,tt,%.9g,V/us,schematic" [expr {[sizing_hand slew_vus] * $factor}]]]
            }
            m1_gm {
                set op [sizing_edited op.txt $case {^m1_gm = .*$} \
                    [format "m1_gm = %.9e" [expr {1e-6 * [sizing_hand pair_gm_us] * $factor}]]]
            }
        }
        if {$expected eq "pass"} {
            expect_pass {*}[sizing_check $values -op $op]
        } else {
            expect_fail $expected {*}[sizing_check $values -op $op]
        }
    }} $case $kind $key $factor $expected]
}
}}

# missing figures, garbled and unparsed lines
apply {{} {
foreach {case file line replacement expected} {
    no_noise       values.csv {^noise_white,tt,.*$}    ""                                  "*holds no noise_white at tt on the schematic*"
    extracted_only values.csv {^ugb,tt,11.6,.*$}        "ugb,tt,11.6,MHz,extracted"         "*holds no ugb at tt on the schematic*"
    garbled_value  values.csv {^ugb,tt,11.6,.*$}        "ugb,tt,11.6x,MHz,schematic"        "*line 5 is garbled*11.6x*"
    truncated      values.csv {^loop_a1,tt,.*$}         "loop_a1,tt,66.8"                   "*line 14 is garbled*"
    wrong_unit     values.csv {^ugb,tt,11.6,.*$}        "ugb,tt,11600,kHz,schematic"        "*ugb (schematic) is in 'kHz', MHz expected*"
    no_m3_gm       op.txt     {^m3_gm = .*$}            ""                                  "*gives no m3_gm*"
    no_state       op.txt     {^p1_minus_p2 = .*$}      ""                                  "*gives no p1_minus_p2*"
    unparsed_value op.txt     {^m2_id = .*$}            "m2_id = 1.939397e-05A"             "*unparsed_value.txt line 4 is unparsed: m2_id = 1.939397e-05A*"
    unparsed_line  op.txt     {^m4_gm = .*$}            "m4_gm 2.162075e-04"                "*unparsed_line.txt line 9 is unparsed: m4_gm 2.162075e-04*"
    twice          op.txt     {^m3_gm = .*$}            "m4_gm = 2.16e-04"                  "*gives m4_gm twice*"
    between_states op.txt     {^p1_minus_p2 = .*$}      "p1_minus_p2 = 0.2"                 "*the divider is in neither state*"
} {
    case sizing_$case [list apply {{case file line replacement expected} {
        global sizing_cases
        set values [file join $sizing_cases values.csv]
        set op [file join $sizing_cases op.txt]
        set edited [sizing_edited $file $case $line $replacement]
        if {$file eq "values.csv"} { set values $edited } else { set op $edited }
        expect_fail $expected {*}[sizing_check $values -op $op]
    }} $case $file $line $replacement $expected]
}
}}

# the two bounds of a 3sigma row stand together, a second tt line does not
case sizing_3sigma_bounds {
    global sizing_cases
    set values [sizing_edited values.csv 3sigma_bounds {^ugb,tt,1.0,MHz,layout$} \
        "ugb,tt,1.0,MHz,layout\noffset_chopped,\"tt, 3sigma of 30 samples\",-9.1,uV,schematic\noffset_chopped,\"tt, 3sigma of 30 samples\",8.8,uV,schematic"]
    expect_pass {*}[sizing_check $values -op [file join $sizing_cases op.txt]]
}

case sizing_tt_twice {
    global sizing_cases
    set values [sizing_edited values.csv tt_twice {^ugb,tt,1.0,MHz,layout$} "ugb,tt,1.0,MHz,layout\nugb,tt,11.7,MHz,schematic"]
    expect_fail "*holds ugb at tt twice for the schematic netlist*" {*}[sizing_check $values -op [file join $sizing_cases op.txt]]
}

case sizing_missing_values {
    expect_fail "*no values file*" {*}[sizing_check [file join $sizing_work none.csv] -op [file join $sizing_cases op.txt]]
}

case sizing_missing_op {
    expect_fail "*no op file*" {*}[sizing_check [file join $sizing_cases values.csv] -op [file join $sizing_work none.txt]]
}

case sizing_not_values {
    expect_fail "*not a signoff values file*" {*}[sizing_check [file join $sizing_cases op.txt] -op [file join $sizing_cases op.txt]]
}

case sizing_no_arguments {
    expect_fail "*usage*" [info nameofexecutable] [file join $root checks sizing.tcl]
}

# one run of the op deck on the schematic at tt, with ngspice
case sizing_schematic_op {
    set output [expect_pass {*}[sizing_check [file join $sizing_cases values.csv] -work [file join $sizing_work op]]]
    if {![string match "*13 comparisons in band*" $output]} { error "no summary: $output" }
    if {![file isfile [file join $sizing_work op .spiceinit]]} { error "the run folder holds no .spiceinit" }
}

# the report of the hand analysis: its first line, and every budget at every corner
case sizing_report {
    set report [file join $sizing_work ota_sizing.rst]
    expect_pass [info nameofexecutable] [file join $root cells ota sizing.tcl] -report $report
    set handle [open $report]
    set lines [split [read $handle] \n]
    close $handle
    if {![string match ".. generated by cells/ota/sizing.tcl*do not edit" [lindex $lines 0]]} {
        error "the report opens with '[lindex $lines 0]'"
    }
    set corner_names {tt ss_hot_lv ff_cold_hv ss_cold_lv ff_hot_lv}
    set tables {}
    set current ""
    foreach line $lines {
        if {[regexp {^\.\. list-table:: (.*)$} $line -> title]} {
            set current $title
            dict set tables $current {}
        } elseif {$current ne "" && [regexp {^   \* - (.*)$} $line -> cell]} {
            dict lappend tables $current [list $cell]
        } elseif {$current ne "" && [regexp {^     -( (.*))?$} $line -> spaced cell]} {
            set rows [dict get $tables $current]
            lset rows end [concat [lindex $rows end] [list $cell]]
            dict set tables $current $rows
        } elseif {$line ne "" && ![string match "   :*" $line]} {
            set current ""
        }
    }
    foreach budget {
        "Supply current" "Headroom*" "White input noise at 1 MHz*" "Input chopper CH1*" "DC gain*"
        "GBW and phase margin*" "Slew rate" "Chopped offset budget*" "Chopping frequency"
    } {
        set titles [lsearch -all -inline -glob [dict keys $tables] $budget]
        if {[llength $titles] != 1} { error "the report holds [llength $titles] tables '$budget'" }
        set rows [dict get $tables [lindex $titles 0]]
        if {[lrange [lindex $rows 0] 2 6] ne $corner_names} { error "$budget has the columns [lindex $rows 0]" }
        if {[llength $rows] < 2} { error "$budget has no rows" }
        foreach cells [lrange $rows 1 end] {
            if {[llength $cells] != 10} { error "$budget row '[lindex $cells 0]' has [llength $cells] cells" }
            foreach cell [lrange $cells 2 6] {
                if {![string is double -strict $cell]} { error "$budget row '[lindex $cells 0]' reads '$cell' at a corner" }
            }
        }
    }
    if {![llength [lsearch -all -glob [dict keys $tables] "Finger count*"]]} { error "the report holds no finger count" }
}
