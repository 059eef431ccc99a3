# Procedures of the in-band noise bench (inband.tcl): the fit of a .noise
# spectrum to a white and a 1/f part, the trnoise amplitudes of a density,
# the spectrum of a record at whole bins, and integrals over a band.
# Each reports a problem through fail, which the bench defines.

# The settings of a record, shared by the bench and its tests:
#   step    the trnoise step NT and the sampling step, s. 0.5 us holds the
#           sources' density within 0.001 dB of the white one up to 10 kHz,
#           and the sampled noise stays white under the chopper's +-1.
#   record  one record, 400 chopper periods of 10 us: bins of 250 Hz
#   settle  the run before each record, ten chopper periods
#   bins    the bins of the band, 250 Hz to 10 kHz
#   low, high  the band, Hz
set record_settings {step 0.5e-6 record 4e-3 settle 100e-6 bins 40 low 250.0 high 10e3}

# Rows of numbers from an ngspice wrdata file whose columns are named;
# a line that is not that many finite numbers fails.
proc read_columns {path names} {
    set rows {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        if {[string trim $line] eq ""} continue
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            fail "$path line $number holds [llength $values] values, not [llength $names] ([join $names {, }])"
        }
        foreach value $values {
            if {![is_number $value]} { fail "$path line $number: '$value' is no number" }
        }
        lappend rows $values
    }
    if {![llength $rows]} { fail "$path holds no rows" }
    return $rows
}

# The .noise spectrum as {frequency input-density output-density} rows, from
# the columns frequency, inoise, frequency, onoise of its wrdata file. The
# frequencies rise and agree, and the densities are positive.
proc noise_spectrum {path} {
    set spectrum {}
    set previous 0
    foreach row [read_columns $path {frequency inoise frequency onoise}] {
        lassign $row frequency input again output
        if {$frequency <= $previous} { fail "$path: the frequency $frequency Hz does not rise" }
        if {abs($again - $frequency) > 1e-9 * $frequency} {
            fail "$path: inoise at $frequency Hz and onoise at $again Hz are not one point"
        }
        if {$input <= 0 || $output <= 0} { fail "$path: a density at $frequency Hz is not positive" }
        lappend spectrum [list $frequency $input $output]
        set previous $frequency
    }
    return $spectrum
}

# The fit S(f) = white + flicker / f^alpha to the input-referred density
# squared between low and high (Hz): for each alpha from 0.5 to 1.99 in steps
# of 0.001, white and flicker by least squares of the relative error, and the
# alpha whose largest relative error is least. It fails with fewer than ten
# points, a part that is not positive, or a largest error over limit_db.
# Returns white (V^2/Hz), flicker (V^2 Hz^(alpha-1)), alpha, error_db (the
# largest distance of the fitted density from a point, in dB) and points.
proc fit_noise {spectrum low high limit_db} {
    set points {}
    foreach row $spectrum {
        lassign $row frequency density
        if {$frequency >= $low * (1 - 1e-9) && $frequency <= $high * (1 + 1e-9)} {
            lappend points $frequency [expr {double($density) * $density}]
        }
    }
    set count [expr {[llength $points] / 2}]
    if {$count < 10} { fail "the noise fit has $count points from $low to $high Hz, not ten or more" }
    set best {}
    for {set step 500} {$step < 2000} {incr step} {
        set alpha [expr {$step / 1000.0}]
        set aa 0.0; set ab 0.0; set bb 0.0; set a1 0.0; set b1 0.0
        foreach {frequency power} $points {
            set a [expr {1.0 / $power}]
            set b [expr {pow($frequency, -$alpha) / $power}]
            set aa [expr {$aa + $a * $a}]
            set ab [expr {$ab + $a * $b}]
            set bb [expr {$bb + $b * $b}]
            set a1 [expr {$a1 + $a}]
            set b1 [expr {$b1 + $b}]
        }
        set determinant [expr {$aa * $bb - $ab * $ab}]
        if {$determinant <= 0} continue
        set white [expr {($a1 * $bb - $b1 * $ab) / $determinant}]
        set flicker [expr {($aa * $b1 - $ab * $a1) / $determinant}]
        if {$white <= 0 || $flicker <= 0} continue
        set worst 0.0
        foreach {frequency power} $points {
            set error [expr {abs(10 * log10(($white + $flicker * pow($frequency, -$alpha)) / $power))}]
            if {$error > $worst} { set worst $error }
        }
        if {![llength $best] || $worst < [dict get $best error_db]} {
            set best [dict create white $white flicker $flicker alpha $alpha error_db $worst points $count]
        }
    }
    if {![llength $best]} { fail "the noise fit found no positive white and 1/f part" }
    if {[dict get $best error_db] > $limit_db} {
        fail [format "the noise fit misses a .noise point by %.2f dB, more than %.2f dB" \
            [dict get $best error_db] $limit_db]
    }
    return $best
}

# trnoise amplitudes {NA NAMP} that give the one-sided density
# white + flicker / f^alpha with the time step NT = step. ngspice holds white
# samples of variance NA^2 for a step each, a density of 2 NA^2 NT, and draws
# the 1/f sequence of Kasdin's generator with variance NAMP^2 a sample, whose
# one-sided density is 2 NT NAMP^2 / (2 pi f NT)^alpha.
proc trnoise_amplitudes {white flicker alpha step} {
    set pi [expr {acos(-1)}]
    list [expr {sqrt($white / (2.0 * $step))}] \
        [expr {sqrt($flicker * pow(2 * $pi * $step, $alpha) / (2.0 * $step))}]
}

# Control lines of a transient of a record: it runs to total (s) in steps of
# step, but is told a final time sixteen times longer and stopped at total.
# trnoise draws a 1/f sequence as long as the final time from Kasdin's
# generator, which convolves circularly over that length; over a run only as
# long as the record the density of its lowest bins falls short. A probe made
# while writing this bench, not committed (64 seeded runs of a lone source at
# alpha 1.17, analysed like a record), read 0.74 dB short at the first bin and
# 0.45 dB short over 0.25 to 10 kHz for runs of 4.1 ms, and +0.16 and
# +0.11 dB for runs told 64.1 ms, against a standard error of 0.17 dB.
proc record_transient {step total} {
    list "stop when time > $total" "tran $step [expr {16 * $total}]"
}

# Control lines that write the vectors of a stopped record transient, on the
# grid of step from 0 to total, into file: the vectors that ngspice's
# linearize makes run to the final time it was told, past the stop.
proc record_write {step total vectors file} {
    set last [expr {round($total / $step)}]
    set lines [list "linearize [join $vectors]" "let cut_time = time\[0,$last\]"]
    set names {}
    set index 0
    foreach vector $vectors {
        incr index
        lappend lines "let cut$index = $vector\[0,$last\]"
        lappend names cut$index
    }
    lappend lines "setscale cut_time" "wrdata $file [join $names]"
}

# The one-sided density (V^2/Hz) at bins 1 to count of samples taken step
# apart, after their mean is removed: 2 |X_k|^2 step / N with X_k the
# discrete Fourier transform at bin k, which lies at k / (N step).
proc bin_densities {samples step count} {
    set total [llength $samples]
    if {$total < 2 * $count + 2} { fail "$total samples cannot give $count bins" }
    set mean [expr {[tcl::mathop::+ {*}$samples] / double($total)}]
    set centred [lmap value $samples { expr {$value - $mean} }]
    set pi [expr {acos(-1)}]
    set cosines {}
    set sines {}
    for {set n 0} {$n < $total} {incr n} {
        lappend cosines [expr {cos(2 * $pi * $n / $total)}]
        lappend sines [expr {sin(2 * $pi * $n / $total)}]
    }
    set densities {}
    for {set k 1} {$k <= $count} {incr k} {
        set real 0.0
        set imaginary 0.0
        set index 0
        foreach value $centred {
            set real [expr {$real + $value * [lindex $cosines $index]}]
            set imaginary [expr {$imaginary - $value * [lindex $sines $index]}]
            set index [expr {($index + $k) % $total}]
        }
        lappend densities [expr {2.0 * ($real * $real + $imaginary * $imaginary) * $step / $total}]
    }
    return $densities
}

# a value at frequency, from points {frequency value ...}, linear in the
# logarithm of frequency between neighbours
proc interpolate {points frequency} {
    foreach {f1 v1} [lrange $points 0 end-2] {f2 v2} [lrange $points 2 end] {
        if {$f2 eq ""} break
        if {$frequency >= $f1 && $frequency <= $f2} {
            return [expr {$v1 + ($v2 - $v1) * log(double($frequency) / $f1) / log(double($f2) / $f1)}]
        }
    }
    fail "$frequency Hz lies outside the points from [lindex $points 0] to [lindex $points end-1] Hz"
}

# The trapezoid sum of densities at bins 1, 2, ... spaced width apart: the
# integral from the first bin to the last. It reads a density of 1/f^1.17
# from 0.25 to 10 kHz 0.14 dB high, and a flat one exactly. A power law
# between neighbours, tried in its place, read the scattered bins of records
# low: the white source of the trnoise density case 0.6 dB low over 32 runs.
proc bin_integral {densities width} {
    if {[llength $densities] < 2} { fail "a bin integral needs two bins or more" }
    set sum [expr {([lindex $densities 0] + [lindex $densities end]) / 2.0}]
    foreach density [lrange $densities 1 end-1] { set sum [expr {$sum + $density}] }
    expr {$sum * $width}
}

# NEF = vn sqrt(I / (2 k T U_T)), with vn in V/sqrt(Hz), I in A, T in K
proc noise_efficiency {density current kelvin} {
    set boltzmann 1.380649e-23
    set charge 1.602176634e-19
    set thermal [expr {$boltzmann * $kelvin / $charge}]
    expr {$density * sqrt($current / (2 * $boltzmann * $kelvin * $thermal))}
}

# The netlist text with the gates of the MOSFETs in cell whose gate is one of
# nets moved onto NET_noise, and the lines added before the cell's .ends; each
# net must be the gate of one device or more. A MOSFET is an M card, or an X
# card of a model whose name holds "fet", as the kit's are.
proc split_gates {text cell nets lines} {
    set out {}
    set inside 0
    set moved {}
    foreach card [cards $text] {
        set words [words $card]
        set first [lindex $words 0]
        if {$first eq ".subckt" && [lindex $words 1] eq $cell} { set inside 1 }
        if {$inside && $first eq ".ends"} {
            lappend out {*}$lines
            set inside 0
        }
        set mosfet [expr {[string match m* $first] && [llength $words] >= 6}]
        if {[string match x* $first] && [llength $words] >= 6 && [string match *fet* [instance_cell $words]]} {
            set mosfet 1
        }
        if {$inside && $mosfet && [lindex $words 2] in $nets} {
            set net [lindex $words 2]
            dict incr moved $net
            set card [join [lreplace [regexp -all -inline {\S+} $card] 2 2 ${net}_noise] " "]
        }
        lappend out $card
    }
    foreach net $nets {
        if {![dict exists $moved $net]} { fail "no MOSFET of $cell has its gate on $net" }
    }
    join $out \n
}

# The command prefix that runs a command as process seed + 1 of a new PID
# namespace: the shell is process 1 and starts seed - 1 others before it.
# ngspice-45 seeds the pool that trnoise draws from with its process id.
# A user other than root needs a user namespace of its own for that.
proc seeded_command {seed} {
    set unshare [auto_execok unshare]
    if {$unshare eq ""} { fail "no unshare on PATH, so trnoise cannot be given a seed" }
    if {![string is integer -strict $seed] || $seed < 1} { fail "seed '$seed' is no count" }
    set namespaces [list --pid --fork]
    if {[exec id -u] != 0} { set namespaces [list --user --map-root-user {*}$namespaces] }
    list {*}$unshare {*}$namespaces sh -c \
        {n=$1; shift; while [ "$n" -gt 1 ]; do /bin/true; n=$((n-1)); done; "$@"} sh $seed
}
