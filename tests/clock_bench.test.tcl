# The measurements of bench/clock_driver.sp on a stand-in clock driver of
# pulse sources, whose rails have known ramps, widths, gaps and skews; the
# quads are small capacitors. Times are in ns.

# the bench with the stand-in cells and the rails given, run by ngspice
proc clock_bench_run {name rails {period 10u} {pulses 10} {stuck 0}} {
    global root
    set bench [deck_body [file join $root bench clock_driver.sp]]
    dict with rails {}
    set a2 [expr {$a1 + $tr1 + $w1 + $g}]
    set lines [list "* clock_driver bench on a stand-in" ".param vdd=1.8" \
        ".subckt clock_driver clk p1 p1b p2 p2b vdd vss" \
        "rmaster master vss 1k" "rslave slave vss 1k" "rnor1 nor1 vss 1k" "rnor2 nor2 vss 1k" \
        "vp1 p1 vss pulse(0 1.8 ${a1}n ${tr1}n ${tr1}n ${w1}n $period $pulses)" \
        "vp1b p1b vss pulse(1.8 0 [expr {$a1 + $s1}]n ${tr1b}n ${tr1b}n ${w1}n $period $pulses)" \
        "vp2 p2 vss pulse(0 1.8 ${a2}n ${tr2}n ${tr2}n ${w2}n $period $pulses)" \
        "vp2b p2b vss pulse(1.8 0 [expr {$a2 + $s2}]n ${tr2b}n ${tr2b}n ${w2}n $period $pulses)" \
        ".ends"]
    if {$stuck} {
        set lines [lmap line $lines {
            string map [list $line [expr {[string match "vp2 *" $line] ? "vp2 p2 vss 0"
                : [string match "vp2b *" $line] ? "vp2b p2b vss 1.8" : $line}]] $line
        }]
    }
    foreach cell {chopper_in chopper_out} {
        lappend lines ".subckt $cell a b x y s sb c cb vdd vss" \
            "cs s vss 10f" "csb sb vss 10f" "cc c vss 10f" "ccb cb vss 10f" ".ends"
    }
    run_deck [file join clock_bench $name] [concat $lines $bench .end]
}

proc clock_bench_figure {output name} {
    if {![regexp -line "^$name = (\\S+)\\s*$" $output -> figure]} {
        error "the bench printed no $name: [string range $output end-400 end]"
    }
    return $figure
}

# the figures the bench must print for the rails given, from their ramps
proc clock_bench_expected {rails} {
    dict with rails {}
    set a2 [expr {$a1 + $tr1 + $w1 + $g}]
    set next [expr {$a1 + 10000.0}]
    set off12 [expr {max($a1 + $tr1 + $w1 + 0.9 * $tr1, $a1 + $s1 + $tr1b + $w1 + 0.9 * $tr1b)}]
    set on12 [expr {min($a2 + 0.1 * $tr2, $a2 + $s2 + 0.1 * $tr2b)}]
    set off21 [expr {max($a2 + $tr2 + $w2 + 0.9 * $tr2, $a2 + $s2 + $tr2b + $w2 + 0.9 * $tr2b)}]
    set on21 [expr {min($next + 0.1 * $tr1, $next + $s1 + 0.1 * $tr1b)}]
    set skew {}
    foreach {s tr trb} [list $s1 $tr1 $tr1b $s2 $tr2 $tr2b] {
        lappend skew [expr {abs($s + 0.5 * ($trb - $tr))}] [expr {abs($s + 1.5 * ($trb - $tr))}]
    }
    dict create gap12 [expr {$on12 - $off12}] gap21 [expr {$on21 - $off21}] \
        gap_ns [expr {min($on12 - $off12, $on21 - $off21)}] \
        edge_ns [expr {0.8 * max($tr1, $tr1b, $tr2, $tr2b)}] \
        skew_ns [tcl::mathfunc::max {*}$skew] \
        width_p1_ns [expr {$tr1 + $w1}] width_p2_ns [expr {$tr2 + $w2}] \
        balance_ns [expr {abs($tr1 + $w1 - $tr2 - $w2)}]
}

# two sets of rails, each worst on the other side: the gap after p1 and the
# slowest and most skewed rail in phase 1 for the first, the gap after p2 and
# phase 2 for the second
set clock_bench_sets {
    phase1_worst {a1 2500 tr1 0.2 tr1b 0.3 s1 0.1 w1 4990 g 3 tr2 0.25 tr2b 0.2 s2 -0.05 w2 5001.345}
    phase2_worst {a1 2500 tr1 0.2 tr1b 0.15 s1 0.02 w1 4990 g 6 tr2 0.35 tr2b 0.2 s2 0.3 w2 4999.0}
}
foreach {clock_bench_name clock_bench_rails} $clock_bench_sets {
    case clock_bench_$clock_bench_name [list apply {{name rails} {
        set expected [clock_bench_expected $rails]
        if {$name eq "phase1_worst" ? [dict get $expected gap12] >= [dict get $expected gap21]
                : [dict get $expected gap21] >= [dict get $expected gap12]} {
            error "the rails of $name do not put the lesser gap where the case says: $expected"
        }
        lassign [clock_bench_run $name $rails] status output
        if {$status != 0} { error "the bench failed: [string range $output end-400 end]" }
        foreach figure {gap_ns edge_ns skew_ns width_p1_ns width_p2_ns balance_ns} {
            set read [clock_bench_figure $output $figure]
            if {abs($read - [dict get $expected $figure]) > 2e-3} {
                error "$figure read $read, [dict get $expected $figure] from the ramps"
            }
        }
        foreach figure {balance_40_ns balance_60_ns} {
            set read [clock_bench_figure $output $figure]
            if {abs($read - [dict get $expected balance_ns]) > 2e-3} {
                error "$figure read $read, [dict get $expected balance_ns] from the ramps"
            }
        }
        foreach figure {toggles_p1 toggles_p2} {
            if {[clock_bench_figure $output $figure] != 10} { error "$figure read [clock_bench_figure $output $figure], 10 expected" }
        }
        foreach figure {held_low_moves held_high_moves} {
            if {[clock_bench_figure $output $figure] != 0} { error "$figure read [clock_bench_figure $output $figure], 0 expected" }
        }
        if {[clock_bench_figure $output start_p1] > 0.01} { error "start_p1 of a rail that starts low read [clock_bench_figure $output start_p1]" }
    }} $clock_bench_name $clock_bench_rails]
}

# p1 at the clk rate counts twice the rising edges
case clock_bench_no_division {
    set rails {a1 2500 tr1 0.2 tr1b 0.2 s1 0 w1 2490 g 3 tr2 0.2 tr2b 0.2 s2 0 w2 2490}
    lassign [clock_bench_run no_division $rails 5u 20] status output
    foreach figure {toggles_p1 toggles_p2} {
        if {[clock_bench_figure $output $figure] != 20} { error "$figure read [clock_bench_figure $output $figure], 20 expected" }
    }
}

# rails that go on toggling while clk is held
case clock_bench_no_hold {
    set rails [dict get $clock_bench_sets phase1_worst]
    lassign [clock_bench_run no_hold $rails 10u 30] status output
    foreach figure {held_low_moves held_high_moves} {
        if {[clock_bench_figure $output $figure] < 19} { error "$figure read [clock_bench_figure $output $figure], 19 or more expected" }
    }
}

# p2 held low leaves the measures without a crossing, which must
# end in ngspice errors and no figure, never a zero
case clock_bench_stuck_rail {
    set rails {a1 2500 tr1 0.2 tr1b 0.2 s1 0 w1 4990 g 3 tr2 0.2 tr2b 0.2 s2 0 w2 4990}
    lassign [clock_bench_run stuck_rail $rails 10u 10 1] status output
    if {![regexp -line {^\s*Error} $output]} { error "no ngspice error: [string range $output end-400 end]" }
    if {[regexp -line {^gap_ns = } $output]} { error "a gap was printed for a stuck rail" }
}
