set ring_check [file join $root checks guard_rings.py]
set ring_dir [file join $build rings]
set ring_drawn ""

# The cases are drawn afresh on the first use in each run of the harness, so a
# pattern that selects only some ring cases still gets new files.
proc ring_gds {name} {
    global python root ring_dir ring_drawn
    if {$ring_drawn eq ""} {
        file delete -force $ring_dir
        set ring_drawn ok
        if {[catch {expect_pass $python [file join $root tests cases ring_cases.py] $ring_dir} message]} {
            set ring_drawn "the cases could not be drawn: $message"
        }
    }
    if {$ring_drawn ne "ok"} { error $ring_drawn }
    return [file join $ring_dir $name.gds]
}

# every pattern must match a whole line of the output
proc ring_lines {output args} {
    foreach pattern $args {
        if {![regexp -line -- "^$pattern\$" $output]} {
            error "no line matches '$pattern' in: [string range $output end-800 end]"
        }
    }
}

proc ring_no_line {output pattern} {
    if {[regexp -line -- "^$pattern\$" $output]} {
        error "unexpected line matching '$pattern' in: [string range $output end-800 end]"
    }
}

proc ring_pass {args} {
    global python ring_check
    set output [expect_pass $python $ring_check {*}[lmap name $args {ring_gds $name}]]
    ring_lines $output {guard rings: PASS}
    ring_no_line $output {FAIL.*}
    return $output
}

proc ring_fail {phrase args} {
    global python ring_check
    set output [expect_fail *$phrase* $python $ring_check {*}[lmap name $args {ring_gds $name}]]
    ring_lines $output {guard rings: FAIL}
    return $output
}

proc ring_status {expected args} {
    global python ring_check
    lassign [run $python $ring_check {*}$args] status output
    if {$status != $expected} {
        error "expected exit $expected, got $status: [string range $output end-600 end]"
    }
    ring_lines $output {guard rings: FAIL}
    return $output
}

# closed rings
case ring_intact {
    set output [ring_pass intact]
    ring_lines $output \
        {ring guard_ring_ptap_intact in prim_intact net VSUB: closed in tap li1 met1, 2 gates inside, pass}
}

case ring_gate_on_edge {
    set output [ring_pass gate_on_edge]
    ring_lines $output {ring guard_ring_ptap_gate_on_edge in prim_gate_on_edge net VSUB: .*, 2 gates inside, pass}
}

case ring_no_gates {
    set output [ring_pass no_gates]
    ring_lines $output {ring guard_ring_ptap_no_gates in prim_no_gates net VSUB: .*, 0 gates inside, pass}
}

case ring_hundred_fingers {
    set output [ring_pass hundred]
    ring_lines $output {ring guard_ring_ptap_hundred in prim_hundred net VSUB: .*, 100 gates inside, pass}
}

case ring_double {
    set output [ring_pass double]
    ring_lines $output \
        {ring guard_ring_ntap_outer in prim_double net VDD: closed in tap li1 met1, 2 gates inside, pass} \
        {ring guard_ring_ptap_inner in prim_double net VSUB: closed in tap li1 met1, 2 gates inside, pass}
}

case ring_chopper {
    set output [ring_pass chopper]
    ring_lines $output \
        {ring guard_ring_ptap_chopper in prim_chopper net VSUB: closed in tap li1 met1, 4 gates inside, pass}
}

case ring_two_level {
    set output [ring_pass two_level]
    ring_lines $output \
        {ring guard_ring_ptap_left in prim_left net VSUB: .*, 2 gates inside, pass} \
        {ring guard_ring_ptap_right in prim_right net VSUB: .*, 3 gates inside, pass}
}

# open rings, one layer at a time
foreach layer {tap li1 met1} {
    case ring_open_$layer [string map [list @ $layer] {
        set output [ring_fail "ring open @" open_@]
        ring_lines $output {FAIL ring guard_ring_ptap_open_@ in prim_open_@: ring open @ .*}
        foreach other [lsearch -all -inline -not {tap li1 met1} @] {
            ring_no_line $output "FAIL .*ring open $other .*"
        }
    }]
}

case ring_double_inner_open {
    set output [ring_fail "ring open met1" double_inner_open]
    ring_lines $output {FAIL ring guard_ring_ptap_inner in prim_double: ring open met1 .*}
    ring_no_line $output {FAIL ring guard_ring_ntap_outer .*}
}

# gates
case ring_gate_over_edge {
    set output [ring_fail "gate outside ring" gate_over_edge]
    ring_lines $output \
        {FAIL ring guard_ring_ptap_gate_over_edge in prim_gate_over_edge: gate outside ring tap \(1 of 2 gates\)}
}

case ring_gate_outside {
    set output [ring_fail "gate outside ring" gate_outside]
    ring_lines $output \
        {FAIL ring guard_ring_ptap_gate_outside in prim_gate_outside: gate outside ring tap li1 met1 \(1 of 3 gates\)}
}

case ring_no_ring {
    set output [ring_fail "no ring" no_ring]
    ring_lines $output {FAIL cell prim_no_ring: no ring .*}
}

case ring_two_level_no_ring {
    set output [ring_fail "no ring" two_level_no_ring]
    ring_lines $output {FAIL cell prim_right: no ring \(3 gates .*}
    ring_no_line $output {FAIL .*prim_left.*}
}

case ring_block {
    set output [ring_pass block]
    ring_lines $output \
        {ring guard_ring_ptap_block in top_two_level net VSUB: .*, 7 gates inside, pass} \
        {ring guard_ring_ptap_right in prim_right net VSUB: .*, 3 gates inside, pass}
}

case ring_block_no_ring {
    set output [ring_fail "no ring" block_no_ring]
    ring_lines $output {FAIL cell prim_right: no ring \(3 gates .*}
    ring_no_line $output {FAIL .*prim_left.*}
}

case ring_no_label {
    set output [ring_fail "no net label" no_label]
    ring_lines $output {FAIL ring guard_ring_ptap_no_label in prim_no_label: no net label .*}
}

case ring_finding_exit_status {
    ring_status 1 [ring_gds open_tap]
}

# several files
case ring_good_then_bad {
    set output [ring_fail "ring open tap" intact open_tap]
    ring_lines $output {ring guard_ring_ptap_intact in prim_intact net VSUB: .*, pass}
}

case ring_bad_then_good {
    set output [ring_fail "ring open tap" open_tap intact]
    ring_lines $output {ring guard_ring_ptap_intact in prim_intact net VSUB: .*, pass}
}

case ring_good_then_missing {
    set output [ring_status 2 [ring_gds intact] [ring_gds missing]]
    ring_lines $output {FAIL .*missing\.gds: cannot read .*}
}

case ring_bad_then_missing {
    set output [ring_status 2 [ring_gds open_tap] [ring_gds missing]]
    ring_lines $output {FAIL ring guard_ring_ptap_open_tap .*: ring open tap .*} {FAIL .*missing\.gds: cannot read .*}
}

# files that cannot be judged
foreach name {missing garbled truncated empty two_tops} {
    case ring_$name [string map [list @ $name] {
        set output [ring_status 2 [ring_gds @]]
        ring_lines $output {FAIL .*/@\.gds: cannot read .*}
    }]
}

case ring_no_arguments {
    ring_status 2
}
