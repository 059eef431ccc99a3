#!/usr/bin/env tclsh
set usage "usage: tclsh checks/passives.tcl VALUES_CSV ?-params DIR?"
set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts "passives: $message"
    exit 1
}

source [file join $root checks values.tcl]

# kit figures
# The MIM figures are those of Magic's device defaults. The xhigh_po figures
# come from the kit's model: the sheet resistance, the head resistance
# 188.2/(W + 1.41) ohm at each end, and the mismatch coefficients of the body
# (over sqrt(W L)) and of each head (over sqrt(W)).
set carea_ff_um2 2.00
set cperi_ff_um 0.19
set cap_mismatch_um 4.7e-3
set rsheet_ohm 2000.0
set head_ohm_um 188.2
set head_width_um 1.41
set body_mismatch_um 0.0464
set head_mismatch 0.063

# each row read at tt, its cell and capacitor or resistor letters, and its kind
set rows {
    cap_miller_c         cap_miller  A  capacitance pF
    cap_ratio_ca         cap_ratio   A  capacitance pF
    cap_ratio_cb         cap_ratio   B  capacitance pF
    cap_ratio_mismatch   cap_ratio   AB mismatch    ppm
    res_unit_r           res_unit    A  resistance  kohm
    res_ratio39_ra       res_ratio39 A  resistance  kohm
    res_ratio39_rb       res_ratio39 B  resistance  kohm
    res_ratio39_mismatch res_ratio39 AB mismatch    ppm
}
set bands {capacitance 0.10 resistance 0.20}
set mismatch_band {0.6 1.6}

# unit size and unit count of each letter, from the cell's parameter file
proc cell_units {directory cell} {
    set path [file join $directory $cell.params]
    lassign [read_params $path] generator options
    set expected [expr {[string match cap_* $cell] ? "cap_mim_array" : "res_xhigh_array"}]
    if {$generator ne $expected} { fail "$path names generator '$generator', $expected expected" }
    foreach key {w l pattern} {
        if {![dict exists $options $key]} { fail "$path gives no $key" }
    }
    foreach key {w l} {
        set $key [dict get $options $key]
        if {![is_number [set $key]] || [set $key] <= 0} { fail "$path gives $key '[set $key]'" }
    }
    set connect series
    if {[dict exists $options connect]} { set connect [dict get $options connect] }
    if {$connect ni {series parallel}} { fail "$path gives connect '$connect'" }
    set pattern [dict get $options pattern]
    set counts {}
    foreach letter [split [string map {/ ""} $pattern] ""] {
        if {![string is upper $letter]} { fail "$path gives pattern '$pattern'" }
        dict incr counts $letter
    }
    return [dict create w $w l $l connect $connect counts $counts path $path]
}

proc unit_count {units letter} {
    set counts [dict get $units counts]
    if {![dict exists $counts $letter]} {
        fail "[dict get $units path] has no unit of $letter"
    }
    return [dict get $counts $letter]
}

# hand figures
proc capacitance_pf {units letter} {
    global carea_ff_um2 cperi_ff_um
    set w [dict get $units w]
    set l [dict get $units l]
    set unit_ff [expr {$carea_ff_um2 * $w * $l + $cperi_ff_um * 2.0 * ($w + $l)}]
    return [expr {[unit_count $units $letter] * $unit_ff / 1000.0}]
}

proc unit_ohm {units} {
    global rsheet_ohm head_ohm_um head_width_um
    set w [dict get $units w]
    set body [expr {$rsheet_ohm * [dict get $units l] / $w}]
    set head [expr {$head_ohm_um / ($w + $head_width_um)}]
    return [list $body $head]
}

proc resistance_kohm {units letter} {
    lassign [unit_ohm $units] body head
    set count [unit_count $units $letter]
    set unit [expr {$body + 2.0 * $head}]
    if {[dict get $units connect] eq "series"} {
        return [expr {$count * $unit / 1000.0}]
    }
    return [expr {$unit / $count / 1000.0}]
}

# sigma of the ratio of the two letters, in ppm, from the units' own sigma
proc mismatch_ppm {units kind} {
    global cap_mismatch_um body_mismatch_um head_mismatch
    set w [dict get $units w]
    set l [dict get $units l]
    if {$kind eq "capacitance"} {
        set unit [expr {$cap_mismatch_um / sqrt($w * $l)}]
    } else {
        lassign [unit_ohm $units] body head
        set spread [expr {pow($body * $body_mismatch_um / sqrt($w * $l), 2)
            + 2.0 * pow($head * $head_mismatch / sqrt($w), 2)}]
        set unit [expr {sqrt($spread) / ($body + 2.0 * $head)}]
    }
    set first [unit_count $units A]
    set second [unit_count $units B]
    return [expr {1e6 * $unit * sqrt(1.0 / $first + 1.0 / $second)}]
}

# arguments
set arguments $argv
set directory [file join $root cells prims]
set path ""
while {[llength $arguments]} {
    set arguments [lassign $arguments argument]
    switch -- $argument {
        -params {
            if {![llength $arguments]} { fail $usage }
            set arguments [lassign $arguments directory]
        }
        default {
            if {$path ne "" || [string match -* $argument]} { fail $usage }
            set path $argument
        }
    }
}
if {$path eq ""} { fail $usage }

# comparisons
set figures [read_values $path]
set failed 0
set count 0
foreach {row cell letters kind unit} $rows {
    set units [cell_units $directory $cell]
    if {$kind eq "mismatch"} {
        set kind [expr {[string match cap_* $cell] ? "capacitance" : "resistance"}]
        set hand [mismatch_ppm $units $kind]
        set records [tt_records $figures $path $row 1]
        dict for {key record} $records {
            lassign $record value given
            if {$given ne $unit} { fail "$row ([lindex $key 1]) is in '$given', $unit expected" }
            set ratio [expr {$value / $hand}]
            set verdict ok
            if {$ratio < [lindex $mismatch_band 0] || $ratio > [lindex $mismatch_band 1]} {
                set verdict "outside [join $mismatch_band { to }], FAIL"
                incr failed
            }
            puts [format "%s (%s): bench sigma %.1f ppm, hand %.1f ppm, ratio %.3f, %s" \
                $row [lindex $key 1] $value $hand $ratio $verdict]
            incr count
        }
        continue
    }

    set hand [expr {$kind eq "capacitance" ? [capacitance_pf $units $letters] : [resistance_kohm $units $letters]}]
    set band [dict get $bands $kind]
    set records [tt_records $figures $path $row 0]
    dict for {key record} $records {
        lassign $record value given
        if {$given ne $unit} { fail "$row ([lindex $key 1]) is in '$given', $unit expected" }
        set difference [expr {($value - $hand) / $hand}]
        set verdict ok
        if {abs($difference) > $band} {
            set verdict "more than [expr {round(100 * $band)}] % apart, FAIL"
            incr failed
        }
        puts [format "%s (%s): bench %.4g %s, hand %.4g %s, difference %+.2f %%, %s" \
            $row [lindex $key 1] $value $unit $hand $unit [expr {100.0 * $difference}] $verdict]
        incr count
    }
}
if {$failed} { fail "$failed of $count comparisons out of band" }
puts "passives: $count comparisons in band"
