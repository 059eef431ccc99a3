#!/usr/bin/env tclsh
set usage "usage: tclsh checks/switches.tcl VALUES_CSV ?-cells DIR? ?-tables DIR?"
set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts "switches: $message"
    exit 1
}

source [file join $root checks values.tcl]

# kit figures
# The threshold mismatch of nfet_01v8_lvt is the kit's sw_mm_vth0 of
# 5.456 mV um over sqrt(W L); the chopper's gates are driven to the rails with
# both switch terminals at VDD/2 = 0.9 V at tt.
set avt_v_um 5.456e-3
set mid_rail 0.9
set ron_band 0.25
set sigma_band {0.6 1.6}

# rows read at tt and the cell each one measures
set ron_rows {chopper_in_ron chopper_in chopper_out_ron chopper_out}
# rows read at tt: the cell, the reference current in uA and the names of
# the bottom devices of the reference and the output leg
set ratio_rows {
    mirror_ota_ratio    mirror_ota    18  xm3 xm4
    mirror_ratio4_ratio mirror_ratio4 4.5 xm1 xm2
}

# conductance per um of W at VGS and VSB of the triode table, at the L given
proc triode_gds {directory flavour l vgs vsb} {
    foreach row [table [file join $directory triode $flavour.tsv]] {
        if {[dict get $row corner] eq "tt" && abs([dict get $row l_um] - $l) < 1e-6
                && abs([dict get $row vsb(V)] - $vsb) < 1e-6 && abs([dict get $row vgs(V)] - $vgs) < 1e-6} {
            return [expr {1e-6 * [dict get $row gds_w(uS/um)]}]
        }
    }
    fail "the triode table of $flavour holds no tt row at L $l, VGS $vgs V and VSB $vsb V"
}

# gm/ID at a current density, interpolated in the log of id_w
proc gm_id_at {directory flavour l id_w} {
    set points {}
    foreach row [table [file join $directory $flavour.tsv]] {
        if {[dict get $row corner] eq "tt" && abs([dict get $row l_um] - $l) < 1e-6} {
            lappend points [list [dict get $row id_w(uA/um)] [dict get $row gm_id(1/V)]]
        }
    }
    set points [lsort -real -index 0 $points]
    foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
        lassign $low x0 y0
        lassign $high x1 y1
        if {$id_w >= $x0 && $id_w <= $x1} {
            return [expr {$y0 + ($y1 - $y0) * log($id_w / $x0) / log($x1 / $x0)}]
        }
    }
    fail "the table of $flavour at L $l holds no row about $id_w uA/um"
}

# arguments
set arguments $argv
set cells [file join $root cells prims]
set tables [file join $root cells ota tables]
set path ""
while {[llength $arguments]} {
    set arguments [lassign $arguments argument]
    switch -- $argument {
        -cells - -tables {
            if {![llength $arguments]} { fail $usage }
            set arguments [lassign $arguments [string range $argument 1 end]]
        }
        default {
            if {$path ne "" || [string match -* $argument]} { fail $usage }
            set path $argument
        }
    }
}
if {$path eq ""} { fail $usage }

set figures [read_values $path]
set failed 0
set count 0

# on-resistance of one transmission gate, NMOS and PMOS in parallel
foreach {row cell} $ron_rows {
    set found [devices $cells $cell]
    set nmos [device $found $cell xnax]
    set pmos [device $found $cell xpax]
    set conductance [expr {
        [triode_gds $tables [dict get $nmos flavour] [dict get $nmos l] $mid_rail $mid_rail]
            * [dict get $nmos w] * [dict get $nmos m]
        + [triode_gds $tables [dict get $pmos flavour] [dict get $pmos l] $mid_rail $mid_rail]
            * [dict get $pmos w] * [dict get $pmos m]}]
    set hand [expr {1.0 / $conductance}]
    dict for {key record} [tt_records $figures $path $row 0] {
        lassign $record value unit
        if {$unit ne "ohm"} { fail "$row ([lindex $key 1]) is in '$unit', ohm expected" }
        set difference [expr {($value - $hand) / $hand}]
        set verdict ok
        if {abs($difference) > $ron_band} {
            set verdict "more than [expr {round(100 * $ron_band)}] % apart, FAIL"
            incr failed
        }
        puts [format "%s (%s): bench %.1f ohm, hand %.1f ohm, difference %+.2f %%, %s" \
            $row [lindex $key 1] $value $hand [expr {100.0 * $difference}] $verdict]
        incr count
    }
}

# sigma of the current ratio from the threshold mismatch of both bottom devices
foreach {row cell reference_ua reference output} $ratio_rows {
    set found [devices $cells $cell]
    set first [device $found $cell $reference]
    set second [device $found $cell $output]
    set width [expr {double([dict get $first w]) * [dict get $first m]}]
    set gm_id [gm_id_at $tables [dict get $first flavour] [dict get $first l] [expr {double($reference_ua) / $width}]]
    set spread 0.0
    foreach size [list $first $second] {
        set area [expr {double([dict get $size w]) * [dict get $size m] * [dict get $size l]}]
        set spread [expr {$spread + $avt_v_um ** 2 / $area}]
    }
    set hand [expr {1e6 * $gm_id * sqrt($spread)}]
    dict for {key record} [tt_records $figures $path $row 1] {
        lassign $record value unit
        if {$unit ne "ppm"} { fail "$row ([lindex $key 1]) is in '$unit', ppm expected" }
        set ratio [expr {$value / $hand}]
        set verdict ok
        if {$ratio < [lindex $sigma_band 0] || $ratio > [lindex $sigma_band 1]} {
            set verdict "outside [join $sigma_band { to }], FAIL"
            incr failed
        }
        puts [format "%s (%s): bench sigma %.1f ppm, hand %.1f ppm (gm/ID %.2f /V), ratio %.3f, %s" \
            $row [lindex $key 1] $value $hand $gm_id $ratio $verdict]
        incr count
    }
}

if {$failed} { fail "$failed of $count comparisons out of band" }
puts "switches: $count comparisons in band"
