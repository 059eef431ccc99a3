#!/usr/bin/env tclsh
# In-band noise of the chopped OTA (the inband bench of signoff/ota.toml).
#
# The static .noise run of the block, with the chopper held in phase 1, is
# fitted to a white and a 1/f part. Two trnoise sources of half that density
# each go in series with the gates of the input pair, inside the choppers, in a
# copy of the netlist under test. A chopping transient of a whole number of
# chopper periods gives the output spectrum at multiples of 250 Hz; divided by
# the closed-loop gain of the .noise run and integrated from 0.25 to 10 kHz, it
# gives vn_rms_uv, and with the supply current of the same run, nef.
#
#   tclsh bench/inband.tcl [--held] [--records N] [--jobs N] [--reltol X]
#
# --held keeps the clock low and the choppers in phase 1, so that the in-band
# figure can be set beside the .noise density integrated over the same band
# (noise_rms_uv, and held_minus_noise_db). --records runs that many records
# (one unless given), each with its own seed, --jobs at a time, and averages
# their spectra. --reltol sets ngspice's reltol for the records, 1e-4 unless
# given: at 1e-3 the chopped output carries 5.5 uV of in-band content that a
# run without noise carries too, which 1e-4 takes down to 0.15 uV (the
# in-band noise study, doc/ota_noise.rst).
#
# ngspice-45 draws trnoise from a Gaussian pool that it seeds with its own
# process id, and neither setseed nor rndseed reaches it, so each record's
# ngspice runs in a new PID namespace (unshare) as process seed + 1.

set bench_name inband
set here [file dirname [file normalize [info script]]]
source [file join $here ngspice.tcl]
source [file join $here noise_fit.tcl]

# settings: the record's, shared with the tests, and the fit's
dict with record_settings {}
set fit_low 1.0         ;# the band of the fit, Hz
set fit_high 1e6
set fit_limit_db 1.0    ;# largest distance of the fit from a .noise point
set reltol 1e-4
set records 1
set jobs 1
set held 0

set usage "usage: tclsh bench/inband.tcl \[--held\] \[--records N\] \[--jobs N\] \[--reltol X\]"
set arguments $argv
while {[llength $arguments]} {
    set arguments [lassign $arguments option]
    switch -- $option {
        --held { set held 1 }
        --records - --jobs - --reltol {
            if {![llength $arguments]} { fail $usage }
            set arguments [lassign $arguments value]
            set name [string range $option 2 end]
            if {$name eq "reltol"} {
                if {![is_number $value] || $value <= 0 || $value > 0.01} { fail "--reltol $value is no tolerance" }
            } elseif {![string is integer -strict $value] || $value < 1} {
                fail "$option $value is no count"
            }
            set $name $value
        }
        default { fail $usage }
    }
}

# environment
set paths [signoff_paths SIGNOFF_TEMP]
dict with paths {}
if {![is_number $env(SIGNOFF_TEMP)]} { fail "SIGNOFF_TEMP '$env(SIGNOFF_TEMP)' is no temperature" }
set kelvin [expr {$env(SIGNOFF_TEMP) + 273.15}]
set seed 1
if {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne ""} {
    if {![string is integer -strict $env(SIGNOFF_SEED)] || $env(SIGNOFF_SEED) < 0} {
        fail "SIGNOFF_SEED '$env(SIGNOFF_SEED)' is no seed"
    }
    set seed [expr {max(1, $env(SIGNOFF_SEED))}]
}
set ngspice [need_ngspice]
# unshare is there and the seed a count, before the .noise run
seeded_command $seed
set startup [startup_lines]
set netlist_text [read_text $netlist]
set cells [subcircuits $netlist_text]
if {![dict exists $cells ota]} { fail "$netlist holds no subcircuit ota" }

# the test circuit: a unity follower at mid-supply with 10 pF, as in the noise bench
set fixture {
    "xdut inp out out ibias clk vdd vss ota"
    "vdd vdd 0 {vdd}"
    "vss vss 0 0"
    "iref vdd ibias 5u"
    "vcm cm 0 {vdd/2}"
    "cl out 0 10p"
}
# the divider's storage nodes in phase 1, named as the netlist names them
set phase1 ".nodeset v(xdut.xclock.master)={vdd} v(xdut.xclock.slave)={vdd} v(xdut.xclock.nor1)={vdd} v(xdut.xclock.nor2)=0"
set flat 1
foreach inner [dict get $cells ota] {
    if {[dict exists $cells $inner]} { set flat 0 }
}
if {$flat} { set phase1 [flatten $phase1 xdut] }
# ties that hold the divider in phase 1 through every step, as *@hold 10k does in the static benches
set ties {}
set index 0
foreach {match node level} [regexp -all -inline {v\(([^)]+)\)=(\S+)} $phase1] {
    incr index
    lappend ties "vhold$index hold$index 0 dc $level" "rhold$index $node hold$index 10k"
}

# 1. the .noise run, chopper held in phase 1
set folder [file join $work noise]
set text [join [list "* inband: .noise of the block, chopper held in phase 1" \
    ".include \"$header\"" ".include \"$netlist\"" {*}$fixture "vin inp cm dc 0 ac 1" "vclk clk 0 0" \
    $phase1 {*}$ties .control op "let p1_minus_p2 = v(xdut.p1) - v(xdut.p2)" "print p1_minus_p2" \
    "noise v(out) vin dec 20 $fit_low $fit_high" "setplot noise1" \
    "wrdata noise.txt inoise_spectrum onoise_spectrum" .endc .end] \n]\n
set output [run_ngspice $folder $text $startup $ngspice "in the .noise run"]
if {![regexp -line {^p1_minus_p2\s*=\s*(\S+)} $output -> state] || ![is_number $state]} {
    fail "the .noise run printed no p1_minus_p2"
}
if {$state <= 0.5} { fail "the .noise run left v(p1) - v(p2) at $state V, so phase 1 did not take" }
set spectrum [noise_spectrum [file join $folder noise.txt]]
set fit [fit_noise $spectrum $fit_low $fit_high $fit_limit_db]
set noise_power {}
set gain {}
foreach row $spectrum {
    lassign $row frequency input output
    lappend noise_power $frequency [expr {$input * $input}]
    lappend gain $frequency [expr {$output / $input}]
}
# the .noise density integrated as the records' spectra are, by the trapezoid
# of its values at the bins
set width [expr {1.0 / $record}]
set noise_bins {}
for {set bin 1} {$bin <= $bins} {incr bin} { lappend noise_bins [interpolate $noise_power [expr {$bin * $width}]] }
set noise_band [bin_integral $noise_bins $width]

# 2. the records: the netlist with two trnoise sources of half the fitted
# density in series with the pair's gates, and a transient for each seed
lassign [trnoise_amplitudes [expr {[dict get $fit white] / 2}] [expr {[dict get $fit flicker] / 2}] \
    [dict get $fit alpha] $step] white_amplitude flicker_amplitude
set sources {}
foreach net {g1 g2} name {vn1 vn2} {
    lappend sources [format "%s %s_noise %s dc 0 trnoise(%.6g %g %.3f %.6g)" \
        $name $net $net $white_amplitude $step [dict get $fit alpha] $flicker_amplitude]
}
set split [file join $work split.spice]
write_text $split "* generated by bench/inband.tcl from $netlist: trnoise in series with the pair's gates\n[split_gates $netlist_text ota {g1 g2} $sources]\n"
set total [expr {$settle + $record}]
if {$held} {
    set clock [list "vclk clk 0 0" $phase1 {*}$ties]
} else {
    # clk at 2 fch, high for 1.25 us of its 5 us, as in the offset bench, but
    # a quarter step later, so that both its edges fall between the steps of
    # trnoise: a falling edge on one (at 4 us) failed with timestep too small
    set delay [expr {2.5e-6 + $step / 4}]
    set clock [list "vclk clk 0 pulse(0 {vdd} $delay 1n 1n 1.249u 5u)" $phase1]
}
set pending {}
for {set index 0} {$index < $records} {incr index} { lappend pending [expr {$seed + $index}] }
set running {}
set done {}
while {[llength $pending] || [llength $running]} {
    while {[llength $pending] && [llength $running] < $jobs} {
        set pending [lassign $pending record_seed]
        set folder [file join $work record$record_seed]
        set text [join [list "* inband: record of seed $record_seed, [expr {$held ? "chopper held" : "chopping"}]" \
            ".include \"$header\"" ".include \"$split\"" {*}$fixture "vin inp cm dc 0" {*}$clock \
            ".option reltol=$reltol" .control "save v(out) i(vdd)" {*}[record_transient $step $total] \
            "meas tran idd_avg avg i(vdd) from=$settle to=$total" \
            {*}[record_write $step $total v(out) out.txt] .endc .end] \n]\n
        set command [prepare_run $folder $text $startup $ngspice \
            [seeded_command $record_seed]]
        set start [pwd]
        cd $folder
        set channel [open |[list {*}$command >run.log 2>run.err] w]
        cd $start
        lappend running [list $record_seed $folder $channel]
    }
    set running [lassign $running first]
    lassign $first record_seed folder channel
    set status [catch {close $channel} message options]
    lappend done $record_seed [finish_run $folder "in the record of seed $record_seed" $status $message $options]
}

# 3. each record's spectrum at bins 1 to 40, divided by the closed-loop gain
set samples_per_record [expr {round($record / $step)}]
set first_sample [expr {round($settle / $step)}]
set sums [lrepeat $bins 0.0]
set currents {}
foreach {record_seed output} $done {
    set folder [file join $work record$record_seed]
    if {![regexp -line {^idd_avg\s*=\s*(\S+)} $output -> current] || ![is_number $current]} {
        fail "the record of seed $record_seed printed no idd_avg"
    }
    # ngspice reports the stop on standard error, and there, at the stop,
    # often also "Too many iterations without convergence", as it does at
    # each stop of the offset bench, though the run has reached the stop
    if {![regexp {condition met: stop\s+when time >} [read_text [file join $folder run.err]]]} {
        fail "the record of seed $record_seed did not reach its stop at $total s"
    }
    lappend currents [expr {-$current}]
    set rows [read_columns [file join $folder out.txt] {time out}]
    set samples [lmap row [lrange $rows $first_sample [expr {$first_sample + $samples_per_record - 1}]] {
        lindex $row 1
    }]
    if {[llength $samples] != $samples_per_record} {
        fail "the record of seed $record_seed holds [llength $samples] samples after $settle s, not $samples_per_record"
    }
    foreach at [list $first_sample [expr {$first_sample + $samples_per_record - 1}]] {
        set time [lindex $rows $at 0]
        if {abs($time - $at * $step) > 1e-3 * $step} {
            fail "sample $at of the record of seed $record_seed lies at $time s, not [expr {$at * $step}] s"
        }
    }
    set densities [bin_densities $samples $step $bins]
    set index 0
    foreach density $densities {
        set frequency [expr {($index + 1) * $width}]
        set h [interpolate $gain $frequency]
        lset sums $index [expr {[lindex $sums $index] + $density / ($h * $h)}]
        incr index
    }
}
set densities [lmap sum $sums { expr {$sum / $records} }]
set band [bin_integral $densities $width]
set current [expr {[tcl::mathop::+ {*}$currents] / [llength $currents]}]
set average [expr {sqrt($band / ($high - $low))}]

# the spectrum, for the study's plot
set lines [list "frequency_hz,density_nv,noise_nv,fit_nv"]
set index 0
foreach density $densities noise $noise_bins {
    set frequency [expr {($index + 1) * $width}]
    set fitted [expr {[dict get $fit white] + [dict get $fit flicker] * pow($frequency, -[dict get $fit alpha])}]
    lappend lines [format "%g,%.4g,%.4g,%.4g" $frequency [expr {1e9 * sqrt($density)}] \
        [expr {1e9 * sqrt($noise)}] [expr {1e9 * sqrt($fitted)}]]
    incr index
}
write_text [file join $work spectrum.csv] "[join $lines \n]\n"

# figures
set report [list \
    [format "vn_rms_uv = %.4f" [expr {1e6 * sqrt($band)}]] \
    [format "noise_rms_uv = %.4f" [expr {1e6 * sqrt($noise_band)}]] \
    [format "vn_avg_nv = %.3f" [expr {1e9 * $average}]] \
    [format "idd_ua = %.3f" [expr {1e6 * $current}]] \
    [format "white_nv = %.3f" [expr {1e9 * sqrt([dict get $fit white])}]] \
    [format "flicker_1khz_nv = %.3f" [expr {1e9 * sqrt([dict get $fit flicker] * pow(1e3, -[dict get $fit alpha]))}]] \
    [format "alpha = %.3f" [dict get $fit alpha]] \
    [format "fit_error_db = %.3f" [dict get $fit error_db]] \
    "records = $records"]
if {$held} {
    lappend report [format "held_minus_noise_db = %.3f" [expr {10 * log10($band / $noise_band)}]]
} else {
    lappend report [format "nef = %.3f" [noise_efficiency $average $current $kelvin]]
}
puts [join $report \n]
