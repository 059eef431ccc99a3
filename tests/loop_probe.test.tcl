# The loop bench's two injections on a loop whose gain is known in closed form:
# T = gm R/(1 + s R C) over (1 + s Rout (CL + Cin)), since the probe puts the
# input's capacitance in parallel with the load.
proc loop_probe_hand {frequency} {
    set w [expr {2 * acos(-1) * $frequency}]
    set re1 1.0
    set im1 [expr {$w * 1e6 * 1e-12}]
    set re2 1.0
    set im2 [expr {$w * 1e3 * 11e-12}]
    set magnitude [expr {1000.0 / hypot($re1, $im1) / hypot($re2, $im2)}]
    set phase [expr {-180 / acos(-1) * (atan2($im1, $re1) + atan2($im2, $re2))}]
    return [list $magnitude $phase]
}

case loop_probe_known_loop {
    set figures [ngspice_figures loop_probe.sp {magnitude_10hz phase_10hz magnitude_10mhz phase_10mhz}]
    dict for {figure number} $figures { set read($figure) $number }
    foreach frequency {10 10e6} suffix {10hz 10mhz} {
        lassign [loop_probe_hand $frequency] magnitude phase
        if {abs($read(magnitude_$suffix) / $magnitude - 1) > 1e-3} {
            error "|T| at $suffix read $read(magnitude_$suffix), $magnitude in closed form"
        }
        if {abs($read(phase_$suffix) - $phase) > 0.1} {
            error "the phase of T at $suffix read $read(phase_$suffix), $phase in closed form"
        }
    }
}
