set sizing_cases [file join $root tests cases sizing]
set sizing_work [file join $build sizing]
file delete -force $sizing_work
file mkdir $sizing_work

proc sizing_check {args} {
    global root
    list [info nameofexecutable] [file join $root checks sizing.tcl] {*}$args
}

# the fixtures of both corners, values first
proc sizing_inputs {} {
    global sizing_cases
    list [file join $sizing_cases values.csv] \
        -op tt [file join $sizing_cases op.txt] -op fs_hot_lv [file join $sizing_cases op_fs_hot_lv.txt]
}

# the hand figures at a corner, from the analysis itself, so that the cases
# below sit at a fixed distance from whatever the design gives
proc sizing_hand {corner figure} {
    global root sizing_hand_figures
    if {![info exists sizing_hand_figures] || ![dict exists $sizing_hand_figures $corner]} {
        set output [expect_pass [info nameofexecutable] [file join $root cells ota sizing.tcl] -figures $corner]
        dict set sizing_hand_figures $corner {}
        foreach {match key number} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
            dict set sizing_hand_figures $corner $key $number
        }
    }
    if {![dict exists $sizing_hand_figures $corner $figure]} { error "the hand analysis printed no $figure at $corner" }
    return [dict get $sizing_hand_figures $corner $figure]
}

# a copy of a case file in the case's own folder, with each line that matches
# a pattern replaced, or removed where its replacement is empty
proc sizing_edited {file case edits} {
    global sizing_cases sizing_work
    set handle [open [file join $sizing_cases $file]]
    set text [read $handle]
    close $handle
    foreach {line replacement} $edits {
        if {![regexp -line -- $line $text]} { error "no line of $file matches '$line'" }
        regsub -line -- "$line\n?" $text [expr {$replacement eq "" ? "" : "$replacement\n"}] text
    }
    set path [file join $sizing_work $case $file]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# a copy of an op file with the figures given
proc sizing_op_edited {file case figures} {
    set edits {}
    dict for {name value} $figures {
        lappend edits "^$name = .*\$" [format "%s = %.9e" $name $value]
    }
    sizing_edited $file $case $edits
}

# the fs_hot_lv op file with each PMOS cascode leg at its factor of the hand's
# VDS - Vdsat and at the hand's Vdsat
proc sizing_cascode_legs {case m1c_factor m2c_factor} {
    set vdsat [sizing_hand fs_hot_lv cascode_vdsat_v]
    set headroom [sizing_hand fs_hot_lv cascode_headroom_v]
    sizing_op_edited op_fs_hot_lv.txt $case [dict create \
        m1c_vds [expr {$vdsat + $m1c_factor * $headroom}] m1c_vdsat $vdsat \
        m2c_vds [expr {$vdsat + $m2c_factor * $headroom}] m2c_vdsat $vdsat]
}

# The check must reach its summary, and its exit must agree with it. A case
# that moves one figure judges that figure's line alone, since the other
# figures follow the design.
proc sizing_run {args} {
    lassign [run {*}[sizing_check {*}$args]] status output
    if {[regexp -line {^sizing check: (\d+) comparisons in band$} $output -> count]} {
        set expected 0
    } elseif {[regexp -line {^sizing check: \d+ of (\d+) comparisons out of band$} $output -> count]} {
        set expected 1
    } else {
        error "no summary, exit $status: [string range $output end-600 end]"
    }
    if {$status != $expected} { error "exit $status after the summary: [string range $output end-300 end]" }
    if {$count != 56} { error "$count comparisons, 56 expected" }
    return $output
}

proc sizing_line {output pattern} {
    foreach line [split $output \n] {
        if {[string match $pattern $line]} { return $line }
    }
    error "no line '$pattern' in: [string range $output end-1500 end]"
}

case sizing_in_band {
    set output [expect_pass {*}[sizing_check {*}[sizing_inputs]]]
    foreach line {
        "pair M1 drain current at tt: simulated 21.87 uA"
        "load M4 gm at tt: simulated 351.1 uS"
        "cascode M2c VDS - Vdsat at tt: simulated 0.394 V"
        "A1 (loop_a1) at tt: simulated 66.6 dB"
        "falling slew over the step window (slew_rate) at tt: simulated 5.194 V/us"
        "pair M1 gm at fs_hot_lv: simulated 329.9 uS"
        "tail M5 Vdsat at fs_hot_lv: simulated 0.1258 V"
        "cascode M2c VDS - Vdsat at fs_hot_lv: simulated 0.1119 V"
        "load cascode M4c VDS at fs_hot_lv: simulated 0.2235 V"
        "noise at 1 MHz (noise_white) at fs_hot_lv: simulated 18.6 nV/rtHz"
        "falling slew over the step window (slew_rate) at fs_hot_lv: simulated 4.669 V/us"
        "the op at tt is in state p1"
        "the op at fs_hot_lv is in state p1"
        "56 comparisons in band"
    } {
        if {[string first $line $output] < 0} { error "no '$line' in: $output" }
    }
}

# just inside and just past 30 %, both ways: at tt a figure of the values file
# in uA, one in dB (compared as a ratio) and one of the op file, at fs_hot_lv
# a figure of the values file, the cascodes' VDS - Vdsat and the tail's Vdsat
apply {{} {
foreach {case key factor expected} {
    supply_plus_29p9       supply_current    1.299 "supply current (supply_current) at tt: *difference +29.9* %, ok"
    supply_plus_30p1       supply_current    1.301 "supply current (supply_current) at tt: *difference +30.1* %, more than 30 % apart, FAIL"
    supply_minus_29p9      supply_current    0.701 "supply current (supply_current) at tt: *difference -29.9* %, ok"
    supply_minus_30p1      supply_current    0.699 "supply current (supply_current) at tt: *difference -30.1* %, more than 30 % apart, FAIL"
    a1_plus_29p9           loop_a1           1.299 "A1 (loop_a1) at tt: *difference +29.9* % (as a ratio), ok"
    a1_plus_30p1           loop_a1           1.301 "A1 (loop_a1) at tt: *difference +30.1* % (as a ratio), more than 30 % apart, FAIL"
    a1_minus_29p9          loop_a1           0.701 "A1 (loop_a1) at tt: *difference -29.9* % (as a ratio), ok"
    a1_minus_30p1          loop_a1           0.699 "A1 (loop_a1) at tt: *difference -30.1* % (as a ratio), more than 30 % apart, FAIL"
    slew_plus_29p9         slew_rate         1.299 "falling slew over the step window (slew_rate) at tt: *difference +29.9* %, ok"
    slew_minus_30p1        slew_rate         0.699 "falling slew over the step window (slew_rate) at tt: *difference -30.1* %, more than 30 % apart, FAIL"
    slew_halved            slew_rate         0.5   "falling slew over the step window (slew_rate) at tt: *difference -50.0* %, more than 30 % apart, FAIL"
    gm_plus_29p9           m1_gm             1.299 "pair M1 gm at tt: *difference +29.9* %, ok"
    gm_plus_30p1           m1_gm             1.301 "pair M1 gm at tt: *difference +30.1* %, more than 30 % apart, FAIL"
    gm_minus_29p9          m1_gm             0.701 "pair M1 gm at tt: *difference -29.9* %, ok"
    gm_minus_30p1          m1_gm             0.699 "pair M1 gm at tt: *difference -30.1* %, more than 30 % apart, FAIL"
    fs_slew_plus_29p9      fs_slew_rate      1.299 "falling slew over the step window (slew_rate) at fs_hot_lv: *difference +29.9* %, ok"
    fs_slew_plus_30p1      fs_slew_rate      1.301 "falling slew over the step window (slew_rate) at fs_hot_lv: *difference +30.1* %, more than 30 % apart, FAIL"
    fs_slew_minus_29p9     fs_slew_rate      0.701 "falling slew over the step window (slew_rate) at fs_hot_lv: *difference -29.9* %, ok"
    fs_slew_minus_30p1     fs_slew_rate      0.699 "falling slew over the step window (slew_rate) at fs_hot_lv: *difference -30.1* %, more than 30 % apart, FAIL"
    fs_headroom_plus_29p9  fs_cascode        1.299 "cascode M1c VDS - Vdsat at fs_hot_lv: *difference +29.9* %, ok"
    fs_headroom_plus_30p1  fs_cascode        1.301 "cascode M1c VDS - Vdsat at fs_hot_lv: *difference +30.1* %, more than 30 % apart, FAIL"
    fs_headroom_minus_29p9 fs_cascode        0.701 "cascode M1c VDS - Vdsat at fs_hot_lv: *difference -29.9* %, ok"
    fs_headroom_minus_30p1 fs_cascode        0.699 "cascode M1c VDS - Vdsat at fs_hot_lv: *difference -30.1* %, more than 30 % apart, FAIL"
    fs_vdsat_plus_29p9     fs_tail_vdsat     1.299 "tail M5 Vdsat at fs_hot_lv: *difference +29.9* %, ok"
    fs_vdsat_plus_30p1     fs_tail_vdsat     1.301 "tail M5 Vdsat at fs_hot_lv: *difference +30.1* %, more than 30 % apart, FAIL"
    fs_vdsat_minus_29p9    fs_tail_vdsat     0.701 "tail M5 Vdsat at fs_hot_lv: *difference -29.9* %, ok"
    fs_vdsat_minus_30p1    fs_tail_vdsat     0.699 "tail M5 Vdsat at fs_hot_lv: *difference -30.1* %, more than 30 % apart, FAIL"
} {
    case sizing_$case [list apply {{case key factor expected} {
        global sizing_cases
        set values [file join $sizing_cases values.csv]
        set op_tt [file join $sizing_cases op.txt]
        set op_fs [file join $sizing_cases op_fs_hot_lv.txt]
        switch -- $key {
            supply_current {
                set values [sizing_edited values.csv $case [list {^supply_current,tt,.*$} \
                    [format "supply_current,tt,%.9g,uA,schematic" [expr {[sizing_hand tt supply_ua] * $factor}]]]]
            }
            loop_a1 {
                set values [sizing_edited values.csv $case [list {^loop_a1,tt,.*$} \
                    [format "loop_a1,tt,%.9g,dB,schematic" [expr {[sizing_hand tt a1_db] + 20 * log10($factor)}]]]]
            }
            slew_rate {
                set values [sizing_edited values.csv $case [list {^slew_rate,tt,.*$} \
                    [format "slew_rate,tt,%.9g,V/us,schematic" [expr {[sizing_hand tt slew_vus] * $factor}]]]]
            }
            m1_gm {
                set op_tt [sizing_op_edited op.txt $case [dict create m1_gm [expr {1e-6 * [sizing_hand tt pair_gm_us] * $factor}]]]
            }
            fs_slew_rate {
                set values [sizing_edited values.csv $case [list {^slew_rate,fs_hot_lv,.*$} \
                    [format "slew_rate,fs_hot_lv,%.9g,V/us,schematic" [expr {[sizing_hand fs_hot_lv slew_vus] * $factor}]]]]
            }
            fs_cascode {
                set op_fs [sizing_cascode_legs $case $factor [expr {$factor + 0.2}]]
            }
            fs_tail_vdsat {
                set op_fs [sizing_op_edited op_fs_hot_lv.txt $case [dict create m5_vdsat [expr {[sizing_hand fs_hot_lv tail_vdsat_v] * $factor}]]]
            }
        }
        set output [sizing_run $values -op tt $op_tt -op fs_hot_lv $op_fs]
        sizing_line $output $expected
    }} $case $key $factor $expected]
}
}}

# either cascode leg may be the worse, and only the worse one is compared
apply {{} {
foreach {case m1c m2c expected absent} {
    legs_m1c_worse 0.699 1.0 "cascode M1c VDS - Vdsat at fs_hot_lv: *difference -30.1* %, more than 30 % apart, FAIL" "cascode M2c *"
    legs_m2c_worse 1.0 0.699 "cascode M2c VDS - Vdsat at fs_hot_lv: *difference -30.1* %, more than 30 % apart, FAIL" "cascode M1c *"
    legs_m1c_wide  1.5 1.0   "cascode M2c VDS - Vdsat at fs_hot_lv: *difference ?0.00 %, ok"                          "cascode M1c *"
    legs_m2c_wide  1.0 1.5   "cascode M1c VDS - Vdsat at fs_hot_lv: *difference ?0.00 %, ok"                          "cascode M2c *"
} {
    case sizing_$case [list apply {{case m1c m2c expected absent} {
        global sizing_cases
        set op_fs [sizing_cascode_legs $case $m1c $m2c]
        set output [sizing_run [file join $sizing_cases values.csv] -op tt [file join $sizing_cases op.txt] -op fs_hot_lv $op_fs]
        sizing_line $output $expected
        if {![catch {sizing_line $output "$absent at fs_hot_lv:*"} line]} { error "the better leg is compared: $line" }
    }} $case $m1c $m2c $expected $absent]
}
}}

# missing figures, garbled and unparsed lines
apply {{} {
foreach {case file line replacement expected} {
    no_noise          values.csv        {^noise_white,tt,.*$}         ""                                   "*holds no noise_white at tt on the schematic*"
    no_noise_fs       values.csv        {^noise_white,fs_hot_lv,.*$}  ""                                   "*holds no noise_white at fs_hot_lv on the schematic*"
    extracted_only    values.csv        {^ugb,tt,9.9,.*$}            "ugb,tt,11.7,MHz,extracted"          "*holds no ugb at tt on the schematic*"
    garbled_value     values.csv        {^ugb,tt,9.9,.*$}            "ugb,tt,11.7x,MHz,schematic"         "*line 6 is garbled*11.7x*"
    garbled_value_fs  values.csv        {^slew_rate,fs_hot_lv,.*$}    "slew_rate,fs_hot_lv,5.238x,V/us,schematic" "*line 24 is garbled*5.238x*"
    truncated         values.csv        {^loop_a1,tt,.*$}             "loop_a1,tt,65.9"                    "*line 18 is garbled*"
    wrong_unit        values.csv        {^ugb,tt,9.9,.*$}            "ugb,tt,11700,kHz,schematic"         "*ugb (schematic) at tt is in 'kHz', MHz expected*"
    fs_twice          values.csv        {^slew_rate,fs_hot_lv,.*$}    "slew_rate,fs_hot_lv,5.238,V/us,schematic\nslew_rate,fs_hot_lv,5.2,V/us,schematic" "*holds slew_rate at fs_hot_lv twice for the schematic netlist*"
    no_m3_gm          op.txt            {^m3_gm = .*$}                ""                                   "*op.txt gives no m3_gm*"
    no_state          op.txt            {^p1_minus_p2 = .*$}          ""                                   "*op.txt gives no p1_minus_p2*"
    unparsed_value    op.txt            {^m2_id = .*$}                "m2_id = 2.187441e-05A"              "*unparsed_value/op.txt line 4 is unparsed: m2_id = 2.187441e-05A*"
    unparsed_line     op.txt            {^m4_gm = .*$}                "m4_gm 3.528490e-04"                 "*unparsed_line/op.txt line 9 is unparsed: m4_gm 3.528490e-04*"
    twice             op.txt            {^m3_gm = .*$}                "m4_gm = 3.53e-04"                   "*gives m4_gm twice*"
    between_states    op.txt            {^p1_minus_p2 = .*$}          "p1_minus_p2 = 0.2"                  "*the divider is in neither state at tt*"
    no_m2c_vdsat      op_fs_hot_lv.txt  {^m2c_vdsat = .*$}            ""                                   "*op_fs_hot_lv.txt gives no m2c_vdsat*"
    no_m5_vds         op_fs_hot_lv.txt  {^m5_vds = .*$}               ""                                   "*op_fs_hot_lv.txt gives no m5_vds*"
    unparsed_fs       op_fs_hot_lv.txt  {^m1c_vds = .*$}              "m1c_vds = 1.876830e-01V"            "*unparsed_fs/op_fs_hot_lv.txt line 16 is unparsed: m1c_vds = 1.876830e-01V*"
    no_state_fs       op_fs_hot_lv.txt  {^p1_minus_p2 = .*$}          ""                                   "*op_fs_hot_lv.txt gives no p1_minus_p2*"
    between_states_fs op_fs_hot_lv.txt  {^p1_minus_p2 = .*$}          "p1_minus_p2 = -0.4"                 "*the divider is in neither state at fs_hot_lv*"
} {
    case sizing_$case [list apply {{case file line replacement expected} {
        global sizing_cases
        set files [dict create values.csv [file join $sizing_cases values.csv] \
            op.txt [file join $sizing_cases op.txt] op_fs_hot_lv.txt [file join $sizing_cases op_fs_hot_lv.txt]]
        dict set files $file [sizing_edited $file $case [list $line $replacement]]
        expect_fail $expected {*}[sizing_check [dict get $files values.csv] \
            -op tt [dict get $files op.txt] -op fs_hot_lv [dict get $files op_fs_hot_lv.txt]]
    }} $case $file $line $replacement $expected]
}
}}

case sizing_state_p2 {
    global sizing_cases
    set op_fs [sizing_edited op_fs_hot_lv.txt state_p2 {{^p1_minus_p2 = .*$} "p1_minus_p2 = -1.619928e+00"}]
    set output [sizing_run [file join $sizing_cases values.csv] -op tt [file join $sizing_cases op.txt] -op fs_hot_lv $op_fs]
    sizing_line $output "sizing check: the op at fs_hot_lv is in state p2 (v(p1) - v(p2) = -1.619928e+00 V)"
}

# the two bounds of a 3sigma row stand together, a second tt line does not
case sizing_3sigma_bounds {
    global sizing_cases
    set values [sizing_edited values.csv 3sigma_bounds [list {^ugb,tt,1.0,MHz,layout$} [join {
        ugb,tt,1.0,MHz,layout
        {offset_chopped,"tt, 3sigma of 30 samples",-9.1,uV,schematic}
        {offset_chopped,"tt, 3sigma of 30 samples",8.8,uV,schematic}
        {offset_crossing,"fs_hot_lv, 3sigma of 30 samples",-14.2,uV,schematic}
        {offset_crossing,"fs_hot_lv, 3sigma of 30 samples",13.6,uV,schematic}
    } \n]]]
    sizing_run $values -op tt [file join $sizing_cases op.txt] -op fs_hot_lv [file join $sizing_cases op_fs_hot_lv.txt]
}

case sizing_tt_twice {
    global sizing_cases
    set values [sizing_edited values.csv tt_twice [list {^ugb,tt,1.0,MHz,layout$} "ugb,tt,1.0,MHz,layout\nugb,tt,11.7,MHz,schematic"]]
    expect_fail "*holds ugb at tt twice for the schematic netlist*" {*}[sizing_check $values \
        -op tt [file join $sizing_cases op.txt] -op fs_hot_lv [file join $sizing_cases op_fs_hot_lv.txt]]
}

case sizing_missing_values {
    global sizing_cases sizing_work
    expect_fail "*no values file*" {*}[sizing_check [file join $sizing_work none.csv] \
        -op tt [file join $sizing_cases op.txt] -op fs_hot_lv [file join $sizing_cases op_fs_hot_lv.txt]]
}

case sizing_missing_op {
    global sizing_cases sizing_work
    expect_fail "*no op file*none.txt*" {*}[sizing_check [file join $sizing_cases values.csv] \
        -op tt [file join $sizing_cases op.txt] -op fs_hot_lv [file join $sizing_work none.txt]]
}

case sizing_not_values {
    global sizing_cases
    set op [file join $sizing_cases op.txt]
    expect_fail "*not a signoff values file*" {*}[sizing_check $op -op tt $op -op fs_hot_lv $op]
}

case sizing_no_arguments {
    expect_fail "*usage*" {*}[sizing_check]
}

case sizing_op_without_corner {
    global sizing_cases
    expect_fail "*usage*" {*}[sizing_check [file join $sizing_cases values.csv] -op [file join $sizing_cases op.txt]]
}

case sizing_op_unknown_corner {
    global sizing_cases
    expect_fail "*-op names the corner 'ss_hot_lv', one of tt, fs_hot_lv expected*" {*}[sizing_check \
        [file join $sizing_cases values.csv] -op ss_hot_lv [file join $sizing_cases op.txt]]
}

case sizing_op_twice {
    global sizing_cases
    set op [file join $sizing_cases op.txt]
    expect_fail "*-op gives tt twice*" {*}[sizing_check [file join $sizing_cases values.csv] -op tt $op -op tt $op]
}

# one run of the op deck on the schematic at each corner, with ngspice, the
# other corner from its fixture; every op figure of the run must be in band
apply {{} {
foreach {corner given} {tt fs_hot_lv fs_hot_lv tt} {
    case sizing_schematic_op_$corner [list apply {{corner given} {
        global sizing_cases sizing_work
        set work [file join $sizing_work op_$corner]
        set fixture [file join $sizing_cases [expr {$given eq "tt" ? "op.txt" : "op_$given.txt"}]]
        set output [sizing_run [file join $sizing_cases values.csv] -op $given $fixture -work $work]
        sizing_line $output "sizing check: the op at $corner is in state p?*"
        set lines [lsearch -all -inline -glob [split $output \n] "* at $corner: simulated *"]
        set figures [lsearch -all -inline -glob -not $lines "*(*) at *"]
        if {[llength $figures] != 23} { error "[llength $figures] op figures at $corner, 23 expected: $output" }
        foreach line $figures {
            if {![string match "*, ok" $line]} { error "out of band: $line" }
        }
        if {![file isfile [file join $work $corner .spiceinit]]} { error "the run folder holds no .spiceinit" }
        if {[file exists [file join $work $given]]} { error "the op ran at $given, which its file gives" }
    }} $corner $given]
}
}}

# the report of the hand analysis: its first line, and every budget at every
# corner of the sign-off, the headroom and the terms over A1 at the crossings too
case sizing_report {
    global root sizing_work
    set report [file join $sizing_work ota_sizing.rst]
    expect_pass [info nameofexecutable] [file join $root cells ota sizing.tcl] -report $report
    set handle [open $report]
    set lines [split [read $handle] \n]
    close $handle
    if {![string match ".. generated by cells/ota/sizing.tcl*do not edit" [lindex $lines 0]]} {
        error "the report opens with '[lindex $lines 0]'"
    }
    set signoff_corners {tt ss_hot_lv ff_cold_hv ss_cold_lv ff_hot_lv fs_hot_lv}
    set crossing_corners [concat $signoff_corners {sf_cold_lv sf_cold_hv sf_hot_lv sf_hot_hv fs_cold_lv fs_cold_hv fs_hot_hv}]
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
    foreach {budget corner_names} [list \
        "Supply current" $signoff_corners "Headroom*" $crossing_corners "White input noise at 1 MHz*" $signoff_corners \
        "Input chopper CH1*" $signoff_corners "DC gain*" $signoff_corners "GBW and phase margin*" $signoff_corners \
        "Slew rate*" $signoff_corners "Chopped offset budget*" $signoff_corners \
        "A1 and the offset terms divided by A1 at the corners and crossings*" $crossing_corners \
        "Chopping frequency" $signoff_corners] {
        set titles [lsearch -all -inline -glob [dict keys $tables] $budget]
        if {[llength $titles] != 1} { error "the report holds [llength $titles] tables '$budget'" }
        set rows [dict get $tables [lindex $titles 0]]
        set last [expr {[llength $corner_names] + 1}]
        if {[lrange [lindex $rows 0] 2 $last] ne $corner_names} { error "$budget has the columns [lindex $rows 0]" }
        if {[lrange [lindex $rows 0] $last+1 end] ne {Target Limit Margin}} { error "$budget has the columns [lindex $rows 0]" }
        if {[llength $rows] < 2} { error "$budget has no rows" }
        foreach cells [lrange $rows 1 end] {
            if {[llength $cells] != $last + 4} { error "$budget row '[lindex $cells 0]' has [llength $cells] cells" }
            foreach cell [lrange $cells 2 $last] {
                if {![string is double -strict $cell]} { error "$budget row '[lindex $cells 0]' reads '$cell' at a corner" }
            }
        }
    }
    if {![llength [lsearch -all -glob [dict keys $tables] "Finger count*"]]} { error "the report holds no finger count" }
}

# the load's square coefficient against the offset-terms study at tt
# (tests/cases/sizing/terms.csv: the tt rows of make offset-terms)
namespace eval sizing_fit [list source [file join $root checks offset_fit.tcl]]

# the study's coefficient: the mean of the two halves' square fits
proc sizing_study_k {path} {
    set runs [sizing_fit::read_runs $path]
    set sum 0.0
    foreach half {first second} {
        set sum [expr {$sum + [lindex [sizing_fit::group_fit $runs tt load $half] 2]}]
    }
    expr {$sum / 2}
}

# a copy of the terms case with every load shift from its 0 mV run scaled
proc sizing_terms_scaled {case scale} {
    global sizing_cases sizing_work
    set handle [open [file join $sizing_cases terms.csv]]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    foreach line [lrange $lines 1 end] {
        lassign [split $line ,] corner group device mv first second
        if {$group eq "load" && $mv == 0} { set zero [list $first $second] }
    }
    set out [list [lindex $lines 0]]
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[lindex $fields 1] eq "load"} {
            lassign $zero first_zero second_zero
            lset fields 4 [expr {$first_zero + $scale * ([lindex $fields 4] - $first_zero)}]
            lset fields 5 [expr {$second_zero + $scale * ([lindex $fields 5] - $second_zero)}]
        }
        lappend out [join $fields ,]
    }
    set path [file join $sizing_work $case terms.csv]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle [join $out \n]
    close $handle
    return $path
}

case sizing_square_in_band {
    global sizing_cases
    set output [expect_pass {*}[sizing_check {*}[sizing_inputs] -terms [file join $sizing_cases terms.csv]]]
    if {![regexp {load square coefficient at tt: study (\S+) uV/mV2, hand (\S+) uV/mV2, ratio \S+, ok} $output -> study hand]} {
        error "no square comparison in: [string range $output end-400 end]"
    }
    set expected [sizing_study_k [file join $sizing_cases terms.csv]]
    if {abs($study - $expected) > 1e-3 * abs($expected)} { error "study $study, the fit gives $expected" }
    if {abs($hand - [sizing_hand tt load_square_k]) > 1e-3 * abs($hand)} { error "hand $hand" }
}

# a part in 1000 past the factor of 1.5, above and below the hand figure
case sizing_square_past_factor {
    global sizing_cases
    set study [sizing_study_k [file join $sizing_cases terms.csv]]
    set hand [sizing_hand tt load_square_k]
    foreach {case target} [list over [expr {1.5 * 1.001 * $hand}] under [expr {$hand / 1.5 / 1.001}]] {
        set path [sizing_terms_scaled $case [expr {$target / $study}]]
        expect_fail "*load square coefficient at tt*factor 1.5 apart, FAIL*" {*}[sizing_check {*}[sizing_inputs] -terms $path]
    }
    foreach {case target} [list inside_over [expr {1.5 * 0.999 * $hand}] inside_under [expr {$hand / 1.5 / 0.999}]] {
        set path [sizing_terms_scaled $case [expr {$target / $study}]]
        expect_pass {*}[sizing_check {*}[sizing_inputs] -terms $path]
    }
}

case sizing_square_missing_run {
    set path [sizing_edited terms.csv missing_run {{^tt,load,xm4,2,.*$} {}}]
    expect_fail "*tt load has no run at 2 mV*" {*}[sizing_check {*}[sizing_inputs] -terms $path]
}

case sizing_square_garbled {
    set path [sizing_edited terms.csv garbled_run {{^tt,load,xm4,1,.*$} {tt,load,xm4,1,six,2.0,3,3}}]
    expect_fail "*garbled*six*" {*}[sizing_check {*}[sizing_inputs] -terms $path]
}

case sizing_square_missing_file {
    global sizing_work
    expect_fail "*no runs file*" {*}[sizing_check {*}[sizing_inputs] -terms [file join $sizing_work nothing.csv]]
}

case sizing_square_no_path {
    expect_fail "*usage*" {*}[sizing_check {*}[sizing_inputs] -terms]
}
