#!/usr/bin/env tclsh
# The plots and the results table of the OTA's datasheet, from one run of
# signoff/ota.toml: its spec/values.csv, the vectors that the loop, noise and
# step benches write with wrdata, and the offsets that each Monte Carlo
# sample's log prints.
#
#   tclsh doc/ota_datasheet_plots.tcl RUN OUT [--mvg-only]
#
# RUN is the run's folder (build/signoff/ota), OUT the folder of the pictures
# and of ota_datasheet_table.rst. --mvg-only writes the drawings as .mvg
# files in place of the pictures.

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "ota_datasheet_plots: $message"
    exit 1
}

source [file join $root checks values.tcl]
source [file join $root bench noise_fit.tcl]
source [file join $root doc plot.tcl]

if {[llength $argv] ni {2 3} || ([llength $argv] == 3 && [lindex $argv 2] ne "--mvg-only")} {
    fail "usage: tclsh doc/ota_datasheet_plots.tcl RUN OUT \[--mvg-only\]"
}
lassign $argv run out mode
set spec [file join $run spec]
if {![file isdirectory $spec]} { fail "$run holds no spec folder" }
file mkdir $out

proc picture {draw width height name} {
    global out mode
    if {$mode eq "--mvg-only"} {
        plot::render $draw $width $height "" [file join $out $name.mvg]
    } else {
        plot::render $draw $width $height [file join $out $name.png]
    }
}

# Figures of values.csv as a dict of row, corner and the list of its values
# with the unit. A row of Monte Carlo gives two lines at a corner, where
# "CORNER, 3sigma of 30 samples", for mean - 3 sigma and mean + 3 sigma.
proc corner_values {path} {
    set values {}
    foreach record [values_records $path] {
        lassign $record row where value unit
        set corner [lindex [split $where ,] 0]
        if {![regexp {^\w+$} $corner]} { fail "$path: '$where' names no corner" }
        set previous [expr {[dict exists $values $row $corner] ? [lindex [dict get $values $row $corner] 0] : {}}]
        dict set values $row $corner [list [concat $previous $value] $unit]
    }
    if {![dict size $values]} { fail "$path holds no rows" }
    return $values
}

set values [corner_values [file join $spec values.csv]]
set offset_rows {offset_chopped offset_swapped offset_crossing offset_crossing_swapped}
foreach row [list phase_margin noise_white {*}$offset_rows] {
    if {![dict exists $values $row]} { fail "values.csv holds no row $row" }
}

# a row's one figure at a corner
proc figure {row corner} {
    global values
    if {![dict exists $values $row $corner]} { fail "values.csv holds no $row at $corner" }
    lindex [dict get $values $row $corner] 0 0
}

# corners: tt and the one of least phase margin
set least_pm ""
dict for {where record} [dict get $values phase_margin] {
    if {$least_pm eq "" || [figure phase_margin $where] < [figure phase_margin $least_pm]} {
        set least_pm $where
    }
}

# loop gain, magnitude above phase, both divider states
set colours {tt,p1 "#1f77b4" tt,p2 "#1f77b4" other,p1 "#d62728" other,p2 "#d62728"}
set magnitude [plot::panel {90 40 690 300} {log 10 1e9} {linear -60 120}]
set phase [plot::panel {90 340 690 560} {log 10 1e9} {linear -270 0}]
set hertz {apply {value { expr {$value >= 1e9 ? "[format %g [expr {$value / 1e9}]]G" : $value >= 1e6 ? "[format %g [expr {$value / 1e6}]]M" : $value >= 1e3 ? "[format %g [expr {$value / 1e3}]]k" : [format %g $value]} }}}
set draw [list {*}[plot::axes $magnitude [plot::decades 10 1e9 $hertz] [plot::steps -60 120 20 %g] "" "|T| (dB)"] \
    {*}[plot::axes $phase [plot::decades 10 1e9 $hertz] [plot::steps -270 0 45 %g] "frequency (Hz)" "phase of T (deg)"] \
    {*}[plot::title $magnitude "loop gain T of the unity follower, 10 pF"]]
set legend {}
foreach corner [list tt $least_pm] key {tt other} {
    foreach state {p1 p2} dash {{} {6 4}} {
        set rows [read_columns [file join $spec loop $corner $state loop.txt] {frequency magnitude frequency phase}]
        set gain {}
        set angle {}
        foreach row $rows {
            lassign $row frequency modulus again degrees
            if {$modulus > 0} { lappend gain $frequency [expr {20 * log10($modulus)}] }
            lappend angle $frequency $degrees
        }
        set colour [dict get $colours $key,$state]
        lappend draw {*}[plot::line $magnitude $gain $colour 2 $dash] {*}[plot::line $phase $angle $colour 2 $dash]
        set pm [figure phase_margin $corner]
        lappend legend $colour $dash "$corner (PM [format %.1f $pm] deg), state $state"
    }
}
lappend draw {*}[plot::legend $magnitude $legend]
picture $draw 720 610 ota_loop

# input-referred noise density at tt, the .noise run of state p1
set rows [read_columns [file join $spec noise tt p1 noise.txt] {frequency density}]
set density {}
foreach row $rows {
    lassign $row frequency volts
    lappend density $frequency [expr {1e9 * $volts}]
}
set white [figure noise_white tt]
set panel [plot::panel {90 40 690 380} {log 1 1e8} {log 5 5000}]
set nanovolts {apply {value { format %g $value }}}
set draw [list {*}[plot::axes $panel [plot::decades 1 1e8 $hertz] [plot::decades 5 5000 $nanovolts] "frequency (Hz)" "input-referred noise (nV/rtHz)"] \
    {*}[plot::title $panel "input-referred noise density, .noise at tt, chopper held in phase 1"] \
    {*}[plot::line $panel $density "#1f77b4"] \
    {*}[plot::mark $panel 1e6 $white "[format %.2f $white] nV/rtHz at 1 MHz"]]
picture $draw 720 440 ota_noise_density

# step response at tt
set rows [read_columns [file join $spec step tt step.txt] {time inp time out}]
set input {}
set output {}
foreach row $rows {
    lassign $row time vin again vout
    lappend input [expr {1e6 * $time}] $vin
    lappend output [expr {1e6 * $time}] $vout
}
set panel [plot::panel {90 40 690 380} {linear 9.9 10.3} {linear 0.6 1.2}]
set draw [list {*}[plot::axes $panel [plot::steps 9.9 10.3 0.05 %.2f] [plot::steps 0.6 1.2 0.1 %.1f] "time (us)" "voltage (V)"] \
    {*}[plot::title $panel "chopped unity follower, 0.4 V falling step, 10 pF, tt"] \
    {*}[plot::line $panel $input "#999999" 2 {6 4}] {*}[plot::line $panel $output "#d62728"] \
    {*}[plot::legend $panel {"#999999" {6 4} "inp" "#d62728" {} "out"}]]
picture $draw 720 440 ota_step

# offsets of the Monte Carlo samples at the corner of the offset rows'
# largest end
set worst ""
set largest -1
foreach row $offset_rows {
    dict for {where record} [dict get $values $row] {
        foreach end [lindex $record 0] {
            if {abs($end) > $largest} {
                set largest [expr {abs($end)}]
                set worst $where
            }
        }
    }
}
set first {}
set second {}
foreach log [lsort -dictionary [glob -nocomplain -directory [file join $spec offset] ${worst}_sample_*]] {
    set figures [printed [file join $log run.log] {vos_uv vos_swapped_uv}]
    lappend first [dict get $figures vos_uv]
    lappend second [dict get $figures vos_swapped_uv]
}
if {[llength $first] != 30} { fail "[llength $first] samples at $worst, not 30" }
set first_counts [plot::counts $first -30 1 60]
set second_counts [plot::counts $second -30 1 60]
set most [tcl::mathfunc::max {*}$first_counts {*}$second_counts]
set step [expr {$most < 10 ? 2 : 5}]
set top [expr {$step * (int($most / $step) + 1)}]
set panel [plot::panel {90 40 690 380} {linear -30 30} [list linear 0 $top]]
set draw [list {*}[plot::axes $panel [plot::steps -30 30 10 %g] [plot::steps 0 $top $step %g] "input offset (uV)" "samples"] \
    {*}[plot::title $panel "chopped input offset, 30 Monte Carlo samples at $worst, bins of 1 uV"] \
    {*}[plot::bars $panel $first_counts -30 1 "#1f77b4" 0.1 0.4] \
    {*}[plot::bars $panel $second_counts -30 1 "#d62728" 0.5 0.4] \
    {*}[plot::legend $panel {"#1f77b4" {} "2.5 kohm at inp (vos_uv)" "#d62728" {} "2.5 kohm at inn (vos_swapped_uv)"} top-left]]
picture $draw 720 440 ota_offset_histogram

# the results table: every row of the configuration with its limit and its
# least, typical (tt) and greatest figure over the corners of the run
set rows [concat [toml_tables [file join $root signoff ota.limits.toml] spec] [toml_tables [file join $root signoff ota.toml] spec]]
set lines [list ".. generated by doc/ota_datasheet_plots.tcl from the spec/values.csv of a run of signoff/ota.toml; do not edit" "" \
    ".. list-table::" "   :header-rows: 1" "" "   * - Row" "     - Limit" "     - Least" "     - Typical (tt)" \
    "     - Greatest" "     - Unit" "     - Corners"]
foreach row $rows {
    if {![dict exists $row name]} { fail "a \[\[spec\]\] of signoff/ota.toml holds no name" }
    set name [dict get $row name]
    if {![dict exists $values $name]} { fail "values.csv holds no figure of the row $name" }
    set figures [dict get $values $name]
    set numbers [concat {*}[lmap {where record} $figures { lindex $record 0 }]]
    set unit [lindex [dict values $figures] 0 1]
    if {[dict exists $row min] && [dict exists $row max]} {
        set limit "[dict get $row min] to [dict get $row max]"
    } elseif {[dict exists $row min]} {
        set limit "at least [dict get $row min]"
    } elseif {[dict exists $row max]} {
        set limit "at most [dict get $row max]"
    } else {
        set limit "printed"
    }
    if {[dict exists $row statistic]} { append limit " ([dict get $row statistic] of [dict get $row samples])" }
    set typical [expr {[dict exists $figures tt] ? [join [lmap number [lindex [dict get $figures tt] 0] { format %.4g $number }] " to "] : "not run"}]
    lappend lines "   * - ``$name``" "     - $limit" "     - [format %.4g [tcl::mathfunc::min {*}$numbers]]" "     - $typical" \
        "     - [format %.4g [tcl::mathfunc::max {*}$numbers]]" "     - $unit" "     - [join [dict keys $figures] {, }]"
}
set handle [open [file join $out ota_datasheet_table.rst] w]
puts $handle [join $lines \n]
close $handle
puts "ota_datasheet_plots: wrote the pictures and ota_datasheet_table.rst in $out ($least_pm has the least phase margin, $worst the worst offset)"
