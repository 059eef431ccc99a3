# The control section of bench/ota_loop.sp on a stand-in of known loop gain:
# T(0) = gm times 1 Mohm, one pole at 1 Mohm and 1 pF and one at 1 kohm and
# the bench's 10 pF with the input's 1 pF. A negative gm is the inverted loop
# of demod_in_phase.
proc loop_bench_run {name gm} {
    global root build
    set deck [list "* loop bench on a stand-in" ".param vdd=1.8" \
        ".subckt ota inp inn out ibias clk vdd vss" \
        "vp1 p1 0 1.8" "vp2 p2 0 0" \
        "g1 0 b inp inn $gm" "r1 b 0 1meg" "c1 b 0 1p" \
        "e1 drive 0 b 0 1" "rout drive out 1k" "cin inn 0 1p" ".ends" \
        {*}[deck_body [file join $root bench ota_loop.sp]] .end]
    lassign [run_deck [file join loop_bench $name] $deck] status output
    set work [file join $build loop_bench $name]
    if {$status != 0 || [regexp -line {^\s*(Error|.*failed!)} $output]} {
        error "the bench failed on the stand-in: [string range $output end-600 end]"
    }
    set stray [glob -nocomplain -directory $work -tails *]
    # loop.txt is the loop gain that the bench writes for the datasheet
    if {[llength [lsearch -all -inline -not -regexp $stray {^(run\.sp|\.spiceinit|loop\.txt)$}]]} {
        error "the bench wrote the files $stray, so a comparison in a let became a redirection"
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^\s*(?:\w+\.)?(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} { dict set figures $name $value }
    }
    return $figures
}

proc loop_bench_expect {figures name value {tolerance 0.01}} {
    if {![dict exists $figures $name]} { error "no $name in $figures" }
    if {abs([dict get $figures $name] - $value) > $tolerance} {
        error "$name reads [dict get $figures $name], $value expected"
    }
}

# the loop of gain 2000, either way round, and just above and below 1000
foreach {loop_case loop_gm loop_polarity} {
    upright       2m      1
    inverted      -2m     -1
    gain_1001     1.001m  1
    gain_999      0.999m  -1
} {
    case loop_bench_$loop_case [list apply {{name gm polarity} {
        set figures [loop_bench_run $name $gm]
        loop_bench_expect $figures polarity $polarity 0
        set gain [expr {20 * log10(abs([string map {m e-3} $gm]) * 1e6)}]
        loop_bench_expect $figures dc_gain_db $gain
        loop_bench_expect $figures a1_db $gain
        foreach figure {ugb_mhz pm_deg} {
            if {![dict exists $figures $figure]} { error "no $figure for a loop that crosses 1: $figures" }
        }
    }} $loop_case $loop_gm $loop_polarity]
}

# a loop whose gain stays under 1 has no UGB and no phase margin to print
case loop_bench_no_crossing {
    set figures [loop_bench_run no_crossing 1n]
    loop_bench_expect $figures polarity -1 0
    foreach figure {ugb_mhz pm_deg} {
        if {[dict exists $figures $figure]} { error "$figure printed for a loop that never crosses 1: $figures" }
    }
}
