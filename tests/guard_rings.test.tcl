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
        {ring guard_ring_ptap_intact in prim_intact net VSUB: p-tap, closed in tap li1 met1, tied by licon mcon, 2 gates inside, pass}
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
        {ring guard_ring_ntap_outer in prim_double net VDD: n-tap, closed in tap li1 met1, tied by licon mcon, 0 PMOS gates of its n-well inside, pass} \
        {ring guard_ring_ptap_inner in prim_double net VSUB: p-tap, closed in tap li1 met1, tied by licon mcon, 2 gates inside, pass}
}

# a CMOS cell: the p-tap ring round everything, the n-tap ring round the PMOS only
case ring_cmos {
    set output [ring_pass cmos]
    ring_lines $output \
        {ring guard_ring_ntap_cmos in prim_cmos net VDD: n-tap, closed in tap li1 met1, tied by licon mcon, 2 PMOS gates of its n-well inside, pass} \
        {ring guard_ring_ptap_cmos in prim_cmos net VSUB: p-tap, closed in tap li1 met1, tied by licon mcon, 4 gates inside, pass}
}

case ring_li1_label {
    set output [ring_pass li1_label]
    ring_lines $output {ring guard_ring_ptap_li1_label in prim_li1_label net VSUB: p-tap, .*, pass}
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

case ring_label_off_metal {
    set output [ring_fail "no net label" label_off_metal]
    ring_lines $output \
        {FAIL ring guard_ring_ptap_label_off_metal in prim_label_off_metal: no net label on the ring's own met1 or li1 \(text 'VSUB' at \(.*\) lies off the ring's metal\)}
}

# device types
case ring_cmos_pmos_in_well {
    set output [ring_fail "PMOS gate outside" cmos_pmos_in_well]
    ring_lines $output \
        {FAIL ring guard_ring_ntap_cmos_pmos_in_well in prim_cmos_pmos_in_well: PMOS gate outside ring tap li1 met1 \(1 of 3 PMOS gates in its n-well\)} \
        {FAIL cell prim_cmos_pmos_in_well: 1 PMOS gate of 3 outside every n-tap ring .*}
    ring_no_line $output {FAIL ring guard_ring_ptap_.*}
}

case ring_cmos_pmos_apart {
    set output [ring_fail "outside every n-tap ring" cmos_pmos_apart]
    ring_lines $output {FAIL cell prim_cmos_pmos_apart: 1 PMOS gate of 3 outside every n-tap ring .*}
    ring_no_line $output {FAIL ring .*}
}

case ring_cmos_nmos_outside {
    set output [ring_fail "gate outside ring" cmos_nmos_outside]
    ring_lines $output \
        {FAIL ring guard_ring_ptap_cmos_nmos_outside in prim_cmos_nmos_outside: gate outside ring tap li1 met1 \(1 of 5 gates\)}
    ring_no_line $output {FAIL ring guard_ring_ntap_.*}
    ring_no_line $output {FAIL cell .*}
}

# an n-tap loop drawn in the owner is no guard_ring cell, so its PMOS have no n-tap ring
case ring_ntap_in_owner {
    set output [ring_fail "outside every n-tap ring" ntap_in_owner]
    ring_lines $output \
        {FAIL cell prim_ntap_in_owner: 2 PMOS gates of 2 outside every n-tap ring \(it has no n-tap ring\)}
}

case ring_ntap_no_well {
    set output [ring_fail "in no n-well" ntap_no_well]
    ring_lines $output {FAIL ring guard_ring_ntap_no_well in prim_ntap_no_well: n-tap ring in no n-well of its owner}
}

case ring_no_implant {
    set output [ring_fail "ring kind unknown" no_implant]
    ring_lines $output {FAIL ring guard_ring_ptap_no_implant in prim_no_implant: ring kind unknown .*}
}

case ring_wrapped {
    set output [ring_fail "no ring" wrapped]
    ring_lines $output \
        {FAIL cell prim_wrapped: no ring \(2 gates below no guard_ring cell\); guard_ring_ptap_wrapped around them is placed in ring_holder, which holds no gates, .* so ring_holder counts as its owner: place guard_ring_ptap_wrapped in prim_wrapped beside the devices instead}
}

# contact rows: a gap of two pitches passes, one grid step more fails
foreach {cut side limit past} {licon bottom 0.68 0.685 mcon top 0.72 0.725} {
    case ring_${cut}_gap_at_limit [list ring_pass ${cut}_gap_at_limit]
    case ring_${cut}_gap_past_limit [string map [list @ $cut % $side < $limit > $past] {
        set output [ring_fail "ring untied" @_gap_past_limit]
        ring_lines $output \
            {FAIL ring guard_ring_ptap_@_gap_past_limit in prim_@_gap_past_limit: ring untied: a gap of > um in the @ row on the % side \(at most < um, two @ pitches\)}
    }]
}

# the largest of two gaps is reported in either order
foreach order {small_first large_first} {
    case ring_licon_gaps_$order [string map [list @ $order] {
        set output [ring_fail "ring untied" licon_gaps_@]
        ring_lines $output {FAIL ring guard_ring_ptap_licon_gaps_@ .*: ring untied: a gap of 0\.7 um in the licon row on the bottom side .*}
    }]
}

# from the inner corner to the first cut of a row
case ring_licon_lead_at_limit {
    ring_pass licon_lead_at_limit
}

case ring_licon_lead_past_limit {
    set output [ring_fail "ring untied" licon_lead_past_limit]
    ring_lines $output {FAIL .*: ring untied: a gap of 0\.685 um in the licon row on the bottom side .*}
}

case ring_no_licon_left {
    set output [ring_fail "ring untied" no_licon_left]
    ring_lines $output {FAIL ring guard_ring_ptap_no_licon_left in prim_no_licon_left: ring untied: no licon on the left side}
    ring_no_line $output {FAIL .*mcon.*}
}

case ring_no_mcon_right {
    set output [ring_fail "ring untied" no_mcon_right]
    ring_lines $output {FAIL ring guard_ring_ptap_no_mcon_right in prim_no_mcon_right: ring untied: no mcon on the right side}
    ring_no_line $output {FAIL .*licon.*}
}

case ring_no_contacts {
    set output [ring_fail "ring untied" no_contacts]
    ring_lines $output \
        {FAIL .*: ring untied: no licon on the bottom, top, left and right sides} \
        {FAIL .*: ring untied: no mcon on the bottom, top, left and right sides}
}

case ring_tap_tab {
    set output [ring_fail "no rectangular ring" tap_tab]
    ring_lines $output {FAIL ring guard_ring_ptap_tap_tab in prim_tap_tab: contact rows not judged, since the tap loop is no rectangular ring}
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

# rings that guard_ring itself draws, corner cut-backs included, at several widths
case ring_generator_widths {
    global root python ring_check
    set magicrc [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] sky130A libs.tech magic sky130A.magicrc]
    set drawn [expect_pass magic -dnull -noconsole -rcfile $magicrc [file join $root tests cases ring_widths.tcl]]
    set files [lsort [glob -nocomplain -directory [file join $root build tests ring_widths] *.gds]]
    if {![string match "*cases done*" $drawn] || [llength $files] != 6} {
        error "the rings were not all drawn: [string range $drawn end-400 end]"
    }
    set output [expect_pass $python $ring_check {*}$files]
    foreach kind {p-tap n-tap} {
        ring_lines $output "ring guard_ring_.* net vss: $kind, closed in tap li1 met1, tied by licon mcon, no owner, pass"
    }
    ring_no_line $output {FAIL.*}
}
