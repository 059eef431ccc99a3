#!/usr/bin/env tclsh
set usage "usage: tclsh checks/sizing.tcl VALUES_CSV ?-op CORNER OP_FILE ...? ?-work DIR? ?-terms RUNS_CSV?"
set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts "sizing check: $message"
    exit 1
}

source [file join $root checks values.tcl]

set band 0.30
# the load's square coefficient against the offset-terms study at tt
set square_factor 1.5
set state_margin 0.5

# each corner and the configuration that defines it
set corners {
    tt        signoff/ota.limits.toml
    fs_hot_lv signoff/ota.toml
}

# bench rows read at each corner on the schematic, each with its unit and the hand figure it meets
set bench_rows {
    loop_a1        dB      a1_db         "A1"
    ugb            MHz     gbw_mhz       "GBW against the loop's UGB"
    noise_white    nV/rtHz noise_1mhz_nv "noise at 1 MHz"
    supply_current uA      supply_ua     "supply current"
    slew_rate      V/us    slew_vus      "falling slew over the step window"
}

# op figures, each with the hand figure it meets and its unit as printed
set op_figures {
    m1_id pair_id_ua uA "pair M1 drain current"
    m2_id pair_id_ua uA "pair M2 drain current"
    m1_gm pair_gm_us uS "pair M1 gm"
    m2_gm pair_gm_us uS "pair M2 gm"
    m3_id load_id_ua uA "load M3 drain current"
    m4_id load_id_ua uA "load M4 drain current"
    m3_gm load_gm_us uS "load M3 gm"
    m4_gm load_gm_us uS "load M4 gm"
}

# devices whose VDS and Vdsat the op file gives, by the prefix of the hand's
# figures, with the legs of each
set headroom_devices {
    tail         {m5}      tail
    pair         {m1 m2}   pair
    cascode      {m1c m2c} cascode
    load         {m3 m4}   load
    load_cascode {m3c m4c} "load cascode"
}

# rows of a values file at the corners given, keyed by row, netlist and corner
proc corner_values {path names} {
    set figures {}
    foreach record [values_records $path] {
        lassign $record row where value unit netlist
        if {$where ni $names} continue
        if {[dict exists $figures [list $row $netlist $where]]} {
            fail "$path holds $row at $where twice for the $netlist netlist"
        }
        dict set figures [list $row $netlist $where] [list $value $unit]
    }
    return $figures
}

# name = number lines, every non-empty line of them
proc figure_lines {text source} {
    set figures {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line \r]
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value] || ![is_number $value]} {
            fail "$source line $number is unparsed: $line"
        }
        if {[dict exists $figures $name]} { fail "$source gives $name twice" }
        dict set figures $name $value
    }
    return $figures
}

# the hand analysis at one corner
proc hand_figures {corner} {
    global root
    set script [file join $root cells ota sizing.tcl]
    if {![file isfile $script]} { fail "no hand analysis $script" }
    if {[catch {exec [info nameofexecutable] $script -figures $corner 2>@1} output]} {
        fail "the hand analysis failed at $corner: [lindex [split [string trim $output] \n] end]"
    }
    return [figure_lines $output "the hand analysis at $corner"]
}

# the schematic: ota.spice and the netlist of every cell it places, in cells/prims
proc schematic_files {} {
    global root
    set top [file join $root cells ota ota.spice]
    if {![file isfile $top]} { fail "no schematic $top" }
    set files [list $top]
    set pending [list $top]
    set defined {}
    set placed {}
    while {[llength $pending]} {
        set pending [lassign $pending path]
        set text [read_text $path]
        regsub -all {\n[ \t]*\+} $text " " text
        foreach line [split $text \n] {
            set words [regexp -all -inline {\S+} [string tolower $line]]
            if {[lindex $words 0] eq ".subckt"} { lappend defined [lindex $words 1] }
            if {![string match x* [lindex $words 0]]} continue
            set cell [lindex [lmap word $words { expr {[string match *=* $word] ? [continue] : $word} }] end]
            if {![string match sky130_fd_pr__* $cell]} { lappend placed $cell }
        }
        foreach cell [lsort -unique $placed] {
            if {$cell in $defined} continue
            set cell_path [file join $root cells prims $cell.spice]
            if {$cell_path in $files} continue
            if {![file isfile $cell_path]} { fail "the schematic places $cell, but there is no $cell_path" }
            lappend files $cell_path
            lappend pending $cell_path
        }
    }
    return $files
}

# the state p1 card of the loop bench, or none while that line holds a
# placeholder, and then the state check below decides alone
proc state_card {} {
    global root
    set path [file join $root bench ota_loop.sp]
    if {![file isfile $path]} { fail "no loop bench $path, whose *@state p1 line sets the divider state" }
    set cards [regexp -all -inline -line {^\*@state\s+p1\s+(.*\S)\s*$} [read_text $path]]
    if {[llength $cards] != 2} { fail "$path holds [expr {[llength $cards] / 2}] *@state p1 lines, exactly one expected" }
    set card [lindex $cards 1]
    if {[regexp -nocase {^\.nodeset(\s+v\([^()\s]+\)\s*=\s*\S+)+$} $card]} {
        # the ties of a *@hold line, as bench/two_states.tcl adds them
        if {[regexp -line {^\*@hold\s+(\S+)\s*$} [read_text $path] -> hold]} {
            set index 0
            foreach {match node level} [regexp -all -inline -nocase {v\(\s*([^)\s]+)\s*\)\s*=\s*(\S+)} $card] {
                incr index
                append card "\nvhold$index hold$index 0 dc $level\nrhold$index $node hold$index $hold"
            }
        }
        return $card
    }
    puts "sizing check: $path gives no .nodeset for state p1 yet ('$card'), so the op runs without one"
    return ""
}

# the op deck at one corner in a run folder of its own
proc run_op {work corner} {
    global root corners nodeset_given
    set deck [file join $root bench ota_op.sp]
    if {![file isfile $deck]} { fail "no op deck $deck" }
    set lines [split [string trimright [read_text $deck] \n] \n]
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.end\s*$} $line]} break
        lappend body $line
    }
    set configuration [file join $root [dict get $corners $corner]]
    set settings [read_corners $configuration]
    if {![dict exists $settings $corner]} { fail "$configuration holds no corner $corner" }
    set run [list [lindex $lines 0] {*}[kit_header [dict get $settings $corner]]]
    foreach path [schematic_files] { lappend run ".include $path" }
    lappend run {*}$body
    set card [state_card]
    dict set nodeset_given $corner [expr {$card ne ""}]
    if {$card ne ""} { lappend run $card }
    lappend run .end

    return [run_ngspice $work $run "the op deck at $corner" op.txt]
}

# arguments
set arguments $argv
set values_path ""
set op_paths {}
set work [file join $root build sizing op]
set nodeset_given {}
set terms_path ""
while {[llength $arguments]} {
    set arguments [lassign $arguments argument]
    switch -- $argument {
        -op {
            if {[llength $arguments] < 2} { fail $usage }
            set arguments [lassign $arguments corner path]
            if {![dict exists $corners $corner]} {
                fail "-op names the corner '$corner', one of [join [dict keys $corners] {, }] expected"
            }
            if {[dict exists $op_paths $corner]} { fail "-op gives $corner twice" }
            dict set op_paths $corner $path
        }
        -terms {
            if {![llength $arguments]} { fail $usage }
            set arguments [lassign $arguments terms_path]
        }
        -work {
            if {![llength $arguments]} { fail $usage }
            set arguments [lassign $arguments work]
            set work [file normalize $work]
        }
        default {
            if {$values_path ne "" || [string match -* $argument]} { fail $usage }
            set values_path $argument
        }
    }
}
if {$values_path eq ""} { fail $usage }

# figures
set figures [corner_values $values_path [dict keys $corners]]
foreach corner [dict keys $corners] {
    dict set hand $corner [hand_figures $corner]
    foreach {row unit name label} $bench_rows {
        if {![dict exists $hand $corner $name]} { fail "the hand analysis printed no $name at $corner" }
        set key [list $row schematic $corner]
        if {![dict exists $figures $key]} { fail "$values_path holds no $row at $corner on the schematic" }
        lassign [dict get $figures $key] value given
        if {$given ne $unit} { fail "$row (schematic) at $corner is in '$given', $unit expected" }
        dict set bench $corner $row $value
    }
    foreach {name hand_name unit label} $op_figures {
        if {![dict exists $hand $corner $hand_name]} { fail "the hand analysis printed no $hand_name at $corner" }
    }
    foreach {device legs label} $headroom_devices {
        foreach quantity {vds vdsat headroom} {
            if {![dict exists $hand $corner ${device}_${quantity}_v]} {
                fail "the hand analysis printed no ${device}_${quantity}_v at $corner"
            }
        }
    }
}
dict for {corner path} $op_paths {
    if {![file isfile $path]} { fail "no op file $path" }
}
foreach corner [dict keys $corners] {
    if {![dict exists $op_paths $corner]} {
        dict set op_paths $corner [run_op [file join $work $corner] $corner]
    }
    set path [dict get $op_paths $corner]
    dict set op $corner [figure_lines [read_text $path] $path]
}

# The two divider states swap the legs of a symmetric first stage, so either
# state serves, but a state between the two does not.
foreach corner [dict keys $corners] {
    set path [dict get $op_paths $corner]
    if {![dict exists $op $corner p1_minus_p2]} { fail "$path gives no p1_minus_p2" }
    set difference [dict get $op $corner p1_minus_p2]
    if {abs($difference) <= $state_margin} {
        fail "$path gives v(p1) - v(p2) = $difference V, so the divider is in neither state at $corner"
    }
    set state [expr {$difference > 0 ? "p1" : "p2"}]
    puts "sizing check: the op at $corner is in state $state (v(p1) - v(p2) = $difference V)"
    if {$state ne "p1" && [dict exists $nodeset_given $corner] && [dict get $nodeset_given $corner]} {
        puts "sizing check: the .nodeset of state p1 did not take at $corner"
    }
}

# comparisons
set failed 0
set count 0
proc compare {label sim hand unit kind} {
    global band failed count
    if {$hand == 0} { fail "$label: the hand figure is zero" }
    if {$kind eq "dB"} {
        set difference [expr {pow(10, ($sim - $hand) / 20.0) - 1}]
    } else {
        set difference [expr {($sim - $hand) / abs($hand)}]
    }
    set verdict ok
    if {abs($difference) > $band} {
        set verdict "more than [expr {round(100 * $band)}] % apart, FAIL"
        incr failed
    }
    set note [expr {$kind eq "dB" ? " (as a ratio)" : ""}]
    puts [format "%s: simulated %.4g %s, hand %.4g %s, difference %+.2f %%%s, %s" \
        $label $sim $unit $hand $unit [expr {100.0 * $difference}] $note $verdict]
    incr count
}

# The hand analysis gives one figure for the two legs of a device, so the leg
# with the smaller VDS - Vdsat stands for both.
proc worse_leg {figures path legs} {
    set worse ""
    foreach leg $legs {
        foreach quantity {vds vdsat} {
            if {![dict exists $figures ${leg}_$quantity]} { fail "$path gives no ${leg}_$quantity" }
        }
        set headroom [expr {[dict get $figures ${leg}_vds] - [dict get $figures ${leg}_vdsat]}]
        if {$worse eq "" || $headroom < $least} {
            set worse $leg
            set least $headroom
        }
    }
    return [list $worse [dict get $figures ${worse}_vds] [dict get $figures ${worse}_vdsat] $least]
}

foreach corner [dict keys $corners] {
    set path [dict get $op_paths $corner]
    set figures [dict get $op $corner]
    set hand_corner [dict get $hand $corner]
    foreach {name hand_name unit label} $op_figures {
        if {![dict exists $figures $name]} { fail "$path gives no $name" }
        compare "$label at $corner" [expr {1e6 * [dict get $figures $name]}] [dict get $hand_corner $hand_name] $unit linear
    }
    foreach {device legs label} $headroom_devices {
        lassign [worse_leg $figures $path $legs] leg vds vdsat headroom
        set named "$label M[string range $leg 1 end]"
        compare "$named VDS at $corner" $vds [dict get $hand_corner ${device}_vds_v] V linear
        compare "$named Vdsat at $corner" $vdsat [dict get $hand_corner ${device}_vdsat_v] V linear
        compare "$named VDS - Vdsat at $corner" $headroom [dict get $hand_corner ${device}_headroom_v] V linear
    }
    foreach {row unit name label} $bench_rows {
        compare "$label ($row) at $corner" [dict get $bench $corner $row] [dict get $hand_corner $name] $unit \
            [expr {$unit eq "dB" ? "dB" : "linear"}]
    }
}
# The study's square coefficient of the load at tt is the mean of its two
# halves, which see the same term.
if {$terms_path ne ""} {
    namespace eval offset_fit [list source [file join $root checks offset_fit.tcl]]
    set runs [offset_fit::read_runs $terms_path]
    set coefficients {}
    foreach half {first second} {
        lappend coefficients [lindex [offset_fit::group_fit $runs tt load $half] 2]
    }
    set study [expr {([lindex $coefficients 0] + [lindex $coefficients 1]) / 2}]
    if {![dict exists $hand tt load_square_k] || [dict get $hand tt load_square_k] <= 0} {
        fail "the hand analysis gives no positive load_square_k at tt"
    }
    set hand_k [dict get $hand tt load_square_k]
    set ratio [expr {$study / $hand_k}]
    set verdict ok
    if {$ratio > $square_factor || $ratio < 1.0 / $square_factor} {
        set verdict "more than a factor $square_factor apart, FAIL"
        incr failed
    }
    puts [format "load square coefficient at tt: study %.4g uV/mV2, hand %.4g uV/mV2, ratio %.3f, %s" \
        $study $hand_k $ratio $verdict]
    incr count
}
if {$failed} { fail "$failed of $count comparisons out of band" }
puts "sizing check: $count comparisons in band"
