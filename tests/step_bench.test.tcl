# bench/ota_step.sp on a stand-in follower whose output current is clamped:
# it slews at the clamp over the 10 pF load and settles with 10 pF over 1 mS
# (10 ns), so the 20 % to 80 % part of the 0.4 V edge is all slewing
proc step_bench_run {name clamp} {
    global root
    # the stand-in has no divider for the bench's .nodeset
    set body [lsearch -all -inline -not -glob [deck_body [file join $root bench ota_step.sp]] ".nodeset *"]
    run_deck [file join step_bench $name] [list "* step bench on a stand-in" ".param vdd=1.8" \
        ".subckt ota inp inn out ibias clk vdd vss" \
        "bout 0 out i = max(min(1m*(v(inp) - v(inn)), $clamp), -$clamp)" \
        "rout out 0 1g" ".ends" {*}$body .end]
}

proc step_bench_figure {output name} {
    if {![regexp -line "^$name = (\\S+)\\s*$" $output -> value]} {
        error "the bench printed no $name: [string range $output end-400 end]"
    }
    return $value
}

# 40 uA and 50 uA into 10 pF are 4 V/us and 5 V/us
foreach {step_case step_clamp step_slew} {
    clamp_40ua 40u 4.0
    clamp_50ua 50u 5.0
} {
    case step_bench_$step_case [list apply {{name clamp slew} {
        lassign [step_bench_run $name $clamp] status output
        if {$status != 0 || [regexp -line {^\s*Error} $output]} { error "the bench failed: [string range $output end-400 end]" }
        set read [step_bench_figure $output slew_vus]
        if {abs($read / $slew - 1) > 0.01} { error "slew_vus read $read, $slew V/us from the clamp" }
        set swing [step_bench_figure $output swing_v]
        if {abs($swing - 0.4) > 0.002} { error "swing_v read $swing, 0.4 V expected" }
    }} $step_case $step_clamp $step_slew]
}

# an output that never moves leaves the edge without crossings, which must end
# in ngspice errors and no figure, never a zero
case step_bench_stuck_output {
    lassign [step_bench_run stuck 0] status output
    if {![regexp -line {^\s*Error} $output]} { error "no ngspice error: [string range $output end-400 end]" }
    if {[regexp -line {^slew_vus = } $output]} { error "a slew was printed for an output that never moved" }
}
