# cases of the in-band noise bench, bench/inband.tcl, and of its procedures
# in bench/noise_fit.tcl
set inband_cases [file join $root tests cases inband]
set inband_work [file join $build inband]
file delete -force $inband_work
file mkdir $inband_work
set inband_driver [list [info nameofexecutable] [file join $inband_cases driver.tcl]]

# the procedures in this interpreter, with a fail that raises
namespace eval inband {
    source [file join $::root bench ngspice.tcl]
    source [file join $::root bench noise_fit.tcl]
    proc fail {message} { error "inband: $message" }
}

# A .noise file as ngspice's wrdata writes it (frequency, inoise, frequency,
# onoise) from 1 Hz to 1 MHz at 20 points a decade, of the density
# white + flicker / f^alpha, each point's density squared scaled by the
# factor that bumps gives it (a dict of point index and dB).
proc inband_spectrum {name white flicker alpha {bumps {}}} {
    global inband_work
    set lines {}
    for {set index 0} {$index <= 120} {incr index} {
        set frequency [expr {pow(10, $index / 20.0)}]
        set power [expr {$white + $flicker * pow($frequency, -$alpha)}]
        if {[dict exists $bumps $index]} { set power [expr {$power * pow(10, [dict get $bumps $index] / 10.0)}] }
        set density [expr {sqrt($power)}]
        lappend lines [format " %.10e  %.10e  %.10e  %.10e " $frequency $density $frequency [expr {0.999 * $density}]]
    }
    set path [file join $inband_work $name.txt]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

proc inband_fit {path {limit 1.0}} {
    global inband_driver
    set output [expect_pass {*}$inband_driver fit $path 1 1e6 $limit]
    set fit {}
    foreach line [split [string trim $output] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} { error "not a figure line: $line" }
        dict set fit $name $value
    }
    return $fit
}

# the density of the OTA's fit at tt, 14 nV white and a corner near 5 kHz
set inband_white [expr {14e-9 * 14e-9}]
set inband_flicker 1.6e-12

# A density made of the two parts gives them back: alpha to the step of the
# grid, white and flicker within 0.5 %, and no error.
case inband_fit_recovers_parts {
    set fit [inband_fit [inband_spectrum parts $inband_white $inband_flicker 1.17]]
    if {abs([dict get $fit alpha] - 1.17) > 0.0005} { error "alpha [dict get $fit alpha], 1.17 expected" }
    if {abs([dict get $fit white] / $inband_white - 1) > 0.005} { error "white [dict get $fit white], $inband_white expected" }
    if {abs([dict get $fit flicker] / $inband_flicker - 1) > 0.005} { error "flicker [dict get $fit flicker], $inband_flicker expected" }
    if {[dict get $fit error_db] > 0.01} { error "error [dict get $fit error_db] dB on an exact density" }
    if {[dict get $fit points] != 121} { error "[dict get $fit points] points, 121 expected" }
}

# A point bumped by 2.5 dB, which the fit partly follows: its largest error
# lies between 1.5 and 2.5 dB, a limit just over it passes and one just
# under it fails.
case inband_fit_limit {
    set path [inband_spectrum bumped $inband_white $inband_flicker 1.17 {60 2.5}]
    set error [dict get [inband_fit $path 10] error_db]
    if {$error < 1.5 || $error > 2.5} { error "the bumped point is missed by $error dB" }
    inband_fit $path [expr {$error * 1.001}]
    expect_fail "*misses a .noise point by*" {*}$inband_driver fit $path 1 1e6 [expr {$error * 0.999}]
}

# Two bumps of 1.5 and 0.5 dB, in both orders: the fit reports the larger miss.
case inband_fit_worst_both_orders {
    foreach {name bumps} {first {20 1.5 100 0.5} second {20 0.5 100 1.5}} {
        set error [dict get [inband_fit [inband_spectrum order_$name $inband_white $inband_flicker 1.17 $bumps] 10] error_db]
        if {$error < 1.0} { error "with the bumps $bumps the fit's worst miss is $error dB" }
    }
}

# A density that no white and 1/f part can follow (a rise of 6 dB a decade
# above 1 kHz) fails at the default limit.
case inband_fit_no_shape {
    set bumps {}
    for {set index 60} {$index <= 120} {incr index} { dict set bumps $index [expr {($index - 60) / 20.0 * 6}] }
    expect_fail "*misses a .noise point*" {*}$inband_driver fit \
        [inband_spectrum rising $inband_white $inband_flicker 1.17 $bumps] 1 1e6 1.0
}

# garbled, missing or short .noise files fail
case inband_fit_garbled_inputs {
    set good [inband_spectrum good $inband_white $inband_flicker 1.17]
    set handle [open $good]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    foreach {name pattern change} {
        word "*is no number*" {lset lines 5 " 1.0 abc 1.0 2e-8"}
        three "*holds 3 values, not 4*" {lset lines 5 " 1.0 2e-8 1.0"}
        falling "*does not rise*" {set lines [lreplace $lines 4 5 [lindex $lines 5] [lindex $lines 4]]}
        apart "*are not one point*" {lset lines 7 [lreplace [lindex $lines 7] 2 2 7.0]}
        negative "*is not positive*" {lset lines 9 [lreplace [lindex $lines 9] 1 1 -1e-8]}
        empty "*holds no rows*" {set lines {}}
        short "*points from 1 to 1e6 Hz, not ten or more*" {set lines [lrange $lines 0 8]}
        infinite "*is no number*" {lset lines 3 [lreplace [lindex $lines 3] 1 1 inf]}
    } {
        set copy $lines
        set lines $copy
        eval $change
        set path [file join $inband_work garbled_$name.txt]
        set handle [open $path w]
        puts $handle [join $lines \n]
        close $handle
        set lines $copy
        expect_fail $pattern {*}$inband_driver fit $path 1 1e6 1.0
    }
    expect_fail "*cannot read*" {*}$inband_driver fit [file join $inband_work absent.txt] 1 1e6 1.0
}

# The spectrum of a sine of amplitude 0.8 at bin 5 and one of 0.3 at bin 12
# (with an offset of 0.5) is its power over the bin's width, 0.32 / 250 Hz
# and 0.045 / 250 Hz, and nothing elsewhere.
case inband_bin_densities_hand {
    set samples {}
    set pi [expr {acos(-1)}]
    for {set n 0} {$n < 16000} {incr n} {
        lappend samples [expr {0.5 + 0.8 * sin(2 * $pi * 5 * $n / 16000.0) + 0.3 * cos(2 * $pi * 12 * $n / 16000.0)}]
    }
    set densities [inband::bin_densities $samples 0.25e-6 40]
    foreach {bin expected} {5 1.28e-3 12 1.8e-4} {
        set reading [lindex $densities [expr {$bin - 1}]]
        if {abs($reading / $expected - 1) > 1e-9} { error "bin $bin reads $reading, $expected expected" }
    }
    foreach bin {1 4 6 11 13 40} {
        if {[lindex $densities [expr {$bin - 1}]] > 1e-20} { error "bin $bin reads [lindex $densities [expr {$bin - 1}]]" }
    }
    expect_error "*cannot give 40 bins*" { inband::bin_densities [lrange $samples 0 80] 0.25e-6 40 }
}

# Integrals against a hand calculation: the trapezoid of bins of 250 Hz holds a flat density
# exactly and 1/f as the harmonic sum less half its ends; the interpolation
# is linear in log f.
case inband_integrals_hand {
    set reading [inband::bin_integral [lrepeat 40 3.0] 250]
    if {abs($reading - 3.0 * 9750) > 1e-9} { error "40 equal bins integrate to $reading, [expr {3.0 * 9750}] expected" }
    set bins {}
    set sum 0.0
    for {set bin 1} {$bin <= 40} {incr bin} {
        lappend bins [expr {1.0 / (250 * $bin)}]
        set sum [expr {$sum + 1.0 / $bin}]
    }
    set reading [inband::bin_integral $bins 250]
    set expected [expr {$sum - 0.5 - 0.5 / 40}]
    if {abs($reading - $expected) > 1e-12} { error "bins of 1/f integrate to $reading, $expected expected" }
    set reading [inband::interpolate {10 1.0 1000 3.0} 100]
    if {abs($reading - 2.0) > 1e-12} { error "the midpoint in log f reads $reading, 2 expected" }
    expect_error "*outside the points*" { inband::interpolate {10 1.0 1000 3.0} 2000 }
}

# NEF of the AB-1 OTA of Chapter 11, section Noise and power: 14.2 nV/rtHz
# at 121 uA and 300 K is 10.7; twice the current is sqrt 2 more.
case inband_nef_hand {
    set nef [inband::noise_efficiency 14.2e-9 121e-6 300]
    if {abs($nef - 10.7) > 0.05} { error "NEF $nef, 10.7 expected" }
    set double [inband::noise_efficiency 14.2e-9 242e-6 300]
    if {abs($double / $nef - sqrt(2)) > 1e-9} { error "NEF at twice the current is $double" }
}

# Only the gates on the named nets move onto NET_noise, in X cards of a fet
# and in M cards of the cell; a net that is no gate there fails.
case inband_split_gates {
    set output [expect_pass {*}$inband_driver split [file join $inband_cases split.spice] g1 g2]
    foreach line {
        "X1 d1 g1_noise tail tail sky130_fd_pr__pfet_01v8_lvt w=9.4 l=1.5 mult=64 m=64"
        "X2 tail g2_noise d2 tail sky130_fd_pr__pfet_01v8_lvt w=9.4 l=1.5 mult=64 m=64"
        "X3 g1 p1 inp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 mult=2 m=2"
        "M4 d3 g2_noise vss vss nmos_model w=1 l=1"
        "C1 g1 g2 5e-14"
        "X5 vss g1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1"
    } {
        if {[lsearch -exact [split $output \n] $line] < 0} { error "no line '$line' in:\n$output" }
    }
    if {![regexp {\* added line\n\.ends ota} $output]} { error "the added line is not before .ends ota" }
    expect_fail "*no MOSFET of ota has its gate on g9*" {*}$inband_driver split [file join $inband_cases split.spice] g1 g9
    expect_fail "*no MOSFET of ota has its gate on vss*" {*}$inband_driver split [file join $inband_cases split.spice] vss
}

# A deck of trnoise sources alone, white, 1/f and both, as the bench sets
# them for the OTA's fit: one run for each seed, 0.1 ms and a record of 4 ms
# long with the bench's own transient lines; the files they write.
proc inband_sources {name seeds} {
    global inband_work inband_white inband_flicker
    set step [dict get $inband::record_settings step]
    set total [expr {[dict get $inband::record_settings settle] + [dict get $inband::record_settings record]}]
    set lines [list "* trnoise sources alone"]
    foreach node {white flicker both} parts [list [list $inband_white 0] [list 0 $inband_flicker] \
            [list $inband_white $inband_flicker]] {
        lassign [inband::trnoise_amplitudes {*}$parts 1.17 $step] na namp
        lappend lines "v$node $node 0 dc 0 trnoise($na $step 1.17 $namp)" "r$node $node 0 1k"
    }
    lappend lines .control {*}[inband::record_transient $step $total] \
        {*}[inband::record_write $step $total {v(white) v(flicker) v(both)} sources.txt] .endc .end
    set paths {}
    foreach seed $seeds {
        lassign [run_deck [file join inband $name$seed] $lines [inband::seeded_command $seed]] status output
        if {$status != 0} { error "the sources of seed $seed failed: [string range $output end-600 end]" }
        lappend paths [file join $inband_work $name$seed sources.txt]
    }
    return $paths
}

# The trnoise amplitudes give the requested density: over 32 seeded runs,
# the in-band integral of each source from 0.25 to 10 kHz lies within 1 dB
# of the density's own, both by the trapezoid of the bins.
case inband_trnoise_density {
    set count 32
    dict with inband::record_settings {}
    set first [expr {round($settle / $step)}]
    set length [expr {round($record / $step)}]
    set seeds {}
    for {set seed 1} {$seed <= $count} {incr seed} { lappend seeds $seed }
    set sums {white 0.0 flicker 0.0 both 0.0}
    foreach path [inband_sources density $seeds] {
        set handle [open $path]
        set rows [split [string trim [read $handle]] \n]
        close $handle
        if {[llength $rows] != $first + $length + 1} { error "$path holds [llength $rows] rows, not [expr {$first + $length + 1}]" }
        set chunk [lrange $rows $first [expr {$first + $length - 1}]]
        foreach name {white flicker both} column {1 3 5} {
            set samples [lmap row $chunk { lindex [regexp -all -inline {\S+} $row] $column }]
            set band [inband::bin_integral [inband::bin_densities $samples $step $bins] [expr {1.0 / $record}]]
            dict set sums $name [expr {[dict get $sums $name] + $band / $count}]
        }
    }
    set misses {}
    set report {}
    foreach name {white flicker both} parts [list [list $inband_white 0] [list 0 $inband_flicker] \
            [list $inband_white $inband_flicker]] {
        lassign $parts white flicker
        set densities {}
        for {set bin 1} {$bin <= $bins} {incr bin} {
            lappend densities [expr {$white + $flicker * pow($bin / $record, -1.17)}]
        }
        set expected [inband::bin_integral $densities [expr {1.0 / $record}]]
        set db [expr {10 * log10([dict get $sums $name] / $expected)}]
        lappend report [format "%s %+.2f dB" $name $db]
        if {abs($db) > 1.0} { lappend misses [format "%s %.2f dB" $name $db] }
    }
    if {[llength $misses]} { error "the trnoise sources miss their density: $misses" }
    puts "     [join $report {, }]"
}

# The seed repeats a record and another seed changes it.
case inband_trnoise_seed {
    set first [inband::read_text [inband_sources seed_a 3]]
    set again [inband::read_text [inband_sources seed_b 3]]
    set other [inband::read_text [inband_sources seed_c 4]]
    if {$first ne $again} { error "two records of seed 3 differ" }
    if {$first eq $other} { error "the records of seeds 3 and 4 are the same" }
}

# the bench on a netlist of tests/cases/inband with the stand-in header, in
# its own run folder; more variables of the environment, or options, after
proc inband_bench {name netlist args} {
    global root inband_cases inband_work
    set folder [file join $inband_work bench_$name]
    file delete -force $folder
    file mkdir $folder
    set variables [list SIGNOFF_HEADER=[file join $inband_cases header.spice] \
        SIGNOFF_NETLIST=[file join $inband_cases $netlist] SIGNOFF_DIR=$folder SIGNOFF_TEMP=27]
    set options {}
    foreach argument $args {
        if {[string match *=* $argument]} { lappend variables $argument } else { lappend options $argument }
    }
    list env -u SPICE_USERINIT_DIR {*}$variables [info nameofexecutable] [file join $root bench inband.tcl] {*}$options
}

# A .noise spectrum that no white and 1/f part follows (a stand-in whose
# input noise is low-passed at 10 kHz) fails the bench before any record.
case inband_bench_no_fit {
    set output [expect_fail "*the noise fit misses a .noise point by*" {*}[inband_bench no_fit standin.spice]]
    if {[regexp -line {^\w+ = } $output]} { error "a failing run printed a figure: $output" }
    if {[file exists [file join $inband_work bench_no_fit split.spice]]} { error "the bench went on past the fit" }
}

# a divider that is not in phase 1, or a netlist without the OTA, fails
case inband_bench_wrong_netlist {
    expect_fail "*phase 1 did not take*" {*}[inband_bench phase phase.spice]
    expect_fail "*holds no subcircuit ota*" {*}[inband_bench noota noota.spice]
    expect_fail "*no file*absent.spice*" {*}[inband_bench absent absent.spice]
}

# a variable of the environment unset, empty or wrong, or an option that is
# garbled, fails before any run
case inband_bench_arguments {
    foreach {pattern change} {
        "*SIGNOFF_HEADER is not set*" SIGNOFF_HEADER=
        "*SIGNOFF_DIR is not set*" SIGNOFF_DIR=
        "*SIGNOFF_TEMP 'warm' is no temperature*" SIGNOFF_TEMP=warm
        "*SIGNOFF_SEED '-3' is no seed*" SIGNOFF_SEED=-3
        "*--records 0 is no count*" {--records 0}
        "*--jobs two is no count*" {--jobs two}
        "*--reltol 0.5 is no tolerance*" {--reltol 0.5}
        "*usage:*" --fast
        "*usage:*" --records
    } {
        expect_fail $pattern {*}[inband_bench arguments standin.spice {*}$change]
    }
    set folder [file join $inband_work bench_arguments]
    if {[llength [glob -nocomplain -directory $folder *]]} { error "a garbled call ran something in $folder" }
    expect_fail "*SIGNOFF_DIR*is no folder*" {*}[inband_bench folder standin.spice \
        SIGNOFF_DIR=[file join $inband_work no_such_folder]]
}

# The held-chopper comparison, once, at tt on the OTA's merged extraction:
# with the clock low and the choppers in phase 1, the in-band figure of four
# records lies within 1.5 dB of the .noise density integrated over 0.25 to
# 10 kHz. The start-up lines are those that signoff gives ngspice for this kit.
case inband_held_comparison {
    set folder [file join $inband_work held]
    file mkdir [file join $folder run]
    set kit [tt_kit $folder]
    # as many records at a time as the cores this process may use, four at most
    set jobs [expr {min(4, max(1, [exec nproc]))}]
    set output [expect_pass env SPICE_USERINIT_DIR=[dict get $kit spice] \
        SIGNOFF_HEADER=[dict get $kit header] SIGNOFF_NETLIST=[dict get $kit netlist] \
        SIGNOFF_DIR=[file join $folder run] SIGNOFF_TEMP=27 SIGNOFF_SEED=1 \
        [info nameofexecutable] [file join $root bench inband.tcl] --held --records 4 --jobs $jobs]
    if {![regexp -line {^held_minus_noise_db = (\S+)$} $output -> db]} { error "no held_minus_noise_db in:\n$output" }
    puts "     [join [split [string trim $output] \n] {, }]"
    if {abs($db) > 1.5} { error "the held in-band figure lies $db dB from the .noise density's" }
}
