#!/usr/bin/env tclsh
# Injected charge of chopper_in at tt, compared at one point each way:
#  1. the charge that one switch of a transmission gate releases into its two
#     terminals when it turns off, simulated with both terminals held at VDD/2,
#     against its channel charge from the kit's triode table plus its overlap
#     charge (the device's own gate overlap capacitance times VDD);
#  2. the figure of the row chopper_in_bias, read as charge moved into a per
#     edge, against a second simulation of the same netlist: one turn-off of
#     the straight gates in the bench's circuit, where the charge left on x
#     less the charge left on y is what a gains per edge once the quad chops.
# The split of the released charge between the two sides of a gate has no
# hand figure here; the second simulation stands in for it.
set usage "usage: tclsh checks/injection.tcl VALUES_CSV -netlist FILE ?-cells DIR? ?-tables DIR? ?-work DIR?"
set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts "injection: $message"
    exit 1
}

source [file join $root checks values.tcl]

# the bench chopper_in_bias chops at 100 kHz: one edge of each phase every
# 5 us, so an average current of 1 nA into a is 5 fC an edge
set half_period_us 5.0
set band 0.25
set cell chopper_in

# channel charge magnitude per um of W at the on state of the triode table
proc triode_qch {directory flavour w l} {
    foreach row [table [file join $directory triode $flavour.tsv]] {
        if {[dict get $row corner] eq "tt" && abs([dict get $row w_um] - $w) < 1e-6
                && abs([dict get $row l_um] - $l) < 1e-6
                && abs([dict get $row vsb(V)] - 0.9) < 1e-6 && abs([dict get $row vgs(V)] - 0.9) < 1e-6} {
            set value [dict get $row qch_w(fC/um)]
            if {![is_number $value]} { fail "the triode table of $flavour gives qch_w '$value'" }
            return $value
        }
    }
    fail "the triode table of $flavour holds no tt row at W $w, L $l, VGS 0.9 V and VSB 0.9 V"
}

# arguments
set arguments $argv
set cells [file join $root cells prims]
set tables [file join $root cells ota tables]
set work [file join $root build injection]
set netlist ""
set path ""
while {[llength $arguments]} {
    set arguments [lassign $arguments argument]
    switch -- $argument {
        -cells - -tables - -work - -netlist {
            if {![llength $arguments]} { fail $usage }
            set arguments [lassign $arguments [string range $argument 1 end]]
        }
        default {
            if {$path ne "" || [string match -* $argument]} { fail $usage }
            set path $argument
        }
    }
}
if {$path eq "" || $netlist eq ""} { fail $usage }
if {![file isfile $netlist]} { fail "no netlist $netlist" }
set netlist [file normalize $netlist]

set figures [read_values $path]
set records [tt_records $figures $path chopper_in_bias 0]
set settings [dict get [read_corners [file join $root signoff prims.limits.toml]] tt]
set vdd [dict get $settings vdd]
set header [kit_header $settings]

# the NMOS and the PMOS of the gate from a to x in the schematic
set found [devices $cells $cell]
set nmos [device $found $cell xnax]
set pmos [device $found $cell xpax]
set channel {}
foreach {name size} [list nmos $nmos pmos $pmos] {
    set width [expr {double([dict get $size w]) * [dict get $size m]}]
    dict set channel $name [expr {[triode_qch $tables [dict get $size flavour] $width [dict get $size l]] * $width}]
}

# 1. each switch alone, terminals held at VDD/2 through zero-volt sources;
# the gates fall (NMOS) and rise (PMOS) in 0.375 ns, 0.3 ns from 10 % to 90 %;
# a step of 0.05 ns read both releases within 1.2 % of a step of 0.01 ns
set lines [list "* injection check: release of one NMOS and one PMOS of $cell" {*}$header]
lappend lines \
    "vdd vdd 0 {vdd}" "vss vss 0 0" "vcm cm 0 {vdd/2}" \
    "vna cm na 0" "vnx cm nx 0" "vpa cm pa 0" "vpx cm px 0" \
    "xn [kit_instance $nmos {na s nx vss}]" "xp [kit_instance $pmos {pa sb px vdd}]" \
    "vs s 0 pulse({vdd} 0 10n 0.375n 0.375n 1u 2u)" "vsb sb 0 pulse(0 {vdd} 10n 0.375n 0.375n 1u 2u)" \
    .control "option reltol=1e-5" op \
    "let cov_n = @m.xn.msky130_fd_pr__[dict get $nmos flavour]\[cgso\] + @m.xn.msky130_fd_pr__[dict get $nmos flavour]\[cgdo\]" \
    "let cov_p = @m.xp.msky130_fd_pr__[dict get $pmos flavour]\[cgso\] + @m.xp.msky130_fd_pr__[dict get $pmos flavour]\[cgdo\]" \
    "let cov_n_ff = 1e15*cov_n" "let cov_p_ff = 1e15*cov_p" \
    "print cov_n_ff cov_p_ff > overlap.txt" \
    "tran 0.05n 100n" \
    "meas tran qna integ i(vna) from=5n to=100n" "meas tran qnx integ i(vnx) from=5n to=100n" \
    "meas tran qpa integ i(vpa) from=5n to=100n" "meas tran qpx integ i(vpx) from=5n to=100n" \
    "let release_n_fc = -1e15*(qna + qnx)" "let release_p_fc = -1e15*(qpa + qpx)" \
    "print release_n_fc release_p_fc > result.txt" \
    .endc .end
set result [run_ngspice [file join $work devices] $lines "the device deck" result.txt]
set device_figures [dict merge [printed $result {release_n_fc release_p_fc}] \
    [printed [file join [file dirname $result] overlap.txt] {cov_n_ff cov_p_ff}]]

set failed 0
set count 0
foreach {name size sign} [list nmos $nmos -1 pmos $pmos 1] {
    set overlap [expr {[dict get $device_figures cov_[string index $name 0]_ff] * $vdd}]
    set hand [expr {$sign * ([dict get $channel $name] + $overlap)}]
    set sim [dict get $device_figures release_[string index $name 0]_fc]
    set ratio [expr {$hand != 0 ? $sim / $hand : 0}]
    set verdict ok
    if {$ratio < 1 - $band || $ratio > 1 + $band} {
        set verdict "more than [expr {round(100 * $band)}] % apart, FAIL"
        incr failed
    }
    puts [format "%s of %s (tt): released %+.3f fC, hand %+.3f fC (channel %.3f, overlap %.3f), ratio %.3f, %s" \
        $name $cell $sim $hand [dict get $channel $name] $overlap $ratio $verdict]
    incr count
}

# 2. one turn-off of the straight gates in the bench's circuit, the crossed
# gates held off; x and y settle on their 4 pF well within the 300 ns; a step
# of 0.05 ns read the charge an edge within 0.4 % of a step of 0.01 ns
set lines [list "* injection check: one edge of $cell in the circuit of chopper_in_bias" {*}$header]
lappend lines ".include $netlist" \
    "xdut a b x y s sb c cb vdd vss $cell" \
    "vdd vdd 0 {vdd}" "vss vss 0 0" "vcm cm 0 {vdd/2}" \
    "rinp cm a 2.5k" "rinn cm b 99" "cx x 0 4p" "cy y 0 4p" \
    "vs s 0 pulse({vdd} 0 100n 0.375n 0.375n 1u 2u)" "vsb sb 0 pulse(0 {vdd} 100n 0.375n 0.375n 1u 2u)" \
    "vc c 0 0" "vcb cb 0 {vdd}" \
    .control "option reltol=1e-5" "tran 0.05n 400n" \
    "meas tran vx0 find v(x) at=99n" "meas tran vx1 find v(x) at=400n" \
    "meas tran vy0 find v(y) at=99n" "meas tran vy1 find v(y) at=400n" \
    "let qx_fc = 4e3*(vx1 - vx0)" "let qy_fc = 4e3*(vy1 - vy0)" \
    "print qx_fc qy_fc > result.txt" \
    .endc .end
set result [run_ngspice [file join $work edge] $lines "the edge deck" result.txt]
set edge [printed $result {qx_fc qy_fc}]
set predicted [expr {[dict get $edge qx_fc] - [dict get $edge qy_fc]}]

dict for {key record} $records {
    lassign $record value unit
    if {$unit ne "nA"} { fail "chopper_in_bias ([lindex $key 1]) is in '$unit', nA expected" }
    set bench [expr {$value * $half_period_us}]
    set ratio [expr {$predicted != 0 ? $bench / $predicted : 0}]
    set verdict ok
    if {$ratio < 1 - $band || $ratio > 1 + $band} {
        set verdict "more than [expr {round(100 * $band)}] % apart, FAIL"
        incr failed
    }
    puts [format "chopper_in_bias (%s): bench %.4f nA, %+.3f fC an edge; one edge %+.3f fC (x %+.3f, y %+.3f), ratio %.3f, %s" \
        [lindex $key 1] $value $bench $predicted [dict get $edge qx_fc] [dict get $edge qy_fc] $ratio $verdict]
    incr count
}

if {$failed} { fail "$failed of $count comparisons out of band" }
puts "injection: $count comparisons in band"
