#!/usr/bin/env tclsh
set usage "usage: tclsh checks/sizing.tcl VALUES_CSV ?-op OP_FILE? ?-work DIR?"
set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts "sizing check: $message"
    exit 1
}

source [file join $root checks values.tcl]

set band 0.30
set state_margin 0.5

# bench rows read at tt on the schematic, each with its unit and the hand figure it meets
set bench_rows {
    loop_a1        dB      a1_db         "A1"
    ugb            MHz     gbw_mhz       "GBW against the loop's UGB"
    noise_white    nV/rtHz noise_1mhz_nv "noise at 1 MHz"
    supply_current uA      supply_ua     "supply current"
    slew_rate      V/us    slew_vus      "falling slew against I_tail/Cc"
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

# the hand analysis at tt
proc hand_figures {} {
    global root
    set script [file join $root cells ota sizing.tcl]
    if {![file isfile $script]} { fail "no hand analysis $script" }
    if {[catch {exec [info nameofexecutable] $script -figures tt 2>@1} output]} {
        fail "the hand analysis failed: [lindex [split [string trim $output] \n] end]"
    }
    return [figure_lines $output "the hand analysis"]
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

# the op deck at tt in a run folder of its own
proc run_op {work} {
    global root nodeset_given
    set deck [file join $root bench ota_op.sp]
    if {![file isfile $deck]} { fail "no op deck $deck" }
    set lines [split [string trimright [read_text $deck] \n] \n]
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.end\s*$} $line]} break
        lappend body $line
    }
    set run [list [lindex $lines 0] {*}[kit_header [dict get [read_corners [file join $root signoff ota.limits.toml]] tt]]]
    foreach path [schematic_files] { lappend run ".include $path" }
    lappend run {*}$body
    set card [state_card]
    set nodeset_given [expr {$card ne ""}]
    if {$nodeset_given} { lappend run $card }
    lappend run .end

    return [run_ngspice $work $run "the op deck" op.txt]
}

# arguments
set arguments $argv
set values_path ""
set op_path ""
set work [file join $root build sizing op]
set nodeset_given 0
while {[llength $arguments]} {
    set arguments [lassign $arguments argument]
    switch -- $argument {
        -op {
            if {![llength $arguments]} { fail $usage }
            set arguments [lassign $arguments op_path]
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
set figures [read_values $values_path]
set hand [hand_figures]
foreach {row unit name label} $bench_rows {
    if {![dict exists $hand $name]} { fail "the hand analysis printed no $name" }
    set key [list $row schematic]
    if {![dict exists $figures $key] || [lindex [dict get $figures $key] 2] ne "tt"} {
        fail "$values_path holds no $row at tt on the schematic"
    }
    lassign [dict get $figures $key] value given
    if {$given ne $unit} { fail "$row (schematic) is in '$given', $unit expected" }
    dict set bench $row $value
}
if {$op_path eq ""} {
    set op_path [run_op $work]
} elseif {![file isfile $op_path]} {
    fail "no op file $op_path"
}
set op [figure_lines [read_text $op_path] $op_path]

# The two divider states swap the legs of a symmetric first stage, so either
# state serves, but a state between the two does not.
if {![dict exists $op p1_minus_p2]} { fail "$op_path gives no p1_minus_p2" }
set difference [dict get $op p1_minus_p2]
if {abs($difference) <= $state_margin} {
    fail "$op_path gives v(p1) - v(p2) = $difference V, so the divider is in neither state"
}
set state [expr {$difference > 0 ? "p1" : "p2"}]
puts "sizing check: the op is in state $state (v(p1) - v(p2) = $difference V)"
if {$state ne "p1" && $nodeset_given} {
    puts "sizing check: the .nodeset of state p1 did not take"
}

# comparisons
set failed 0
set count 0
proc compare {label sim hand unit kind} {
    global band failed count
    if {$kind eq "dB"} {
        set difference [expr {pow(10, ($sim - $hand) / 20.0) - 1}]
    } else {
        set difference [expr {($sim - $hand) / $hand}]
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
foreach {name hand_name unit label} $op_figures {
    if {![dict exists $op $name]} { fail "$op_path gives no $name" }
    compare $label [expr {1e6 * [dict get $op $name]}] [dict get $hand $hand_name] $unit linear
}
foreach {row unit name label} $bench_rows {
    compare "$label ($row)" [dict get $bench $row] [dict get $hand $name] $unit [expr {$unit eq "dB" ? "dB" : "linear"}]
}
if {$failed} { fail "$failed of $count comparisons out of band" }
puts "sizing check: $count comparisons in band"
