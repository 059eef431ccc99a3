# cases of checks/offset_fit.tcl and of the netlist edit and log reading of
# bench/offset_terms.tcl

set fit_script [file join $root checks offset_fit.tcl]
set terms_script [file join $root bench offset_terms.tcl]
namespace eval offset_fit_library [list source $fit_script]
namespace eval offset_terms_library [list source $terms_script]

# a runs file of one corner; groups is a list of {group c a b k}, each half's
# offset c + a mv + b mv^2 + k e(mv), where e = mv^3 - 21.4 mv is orthogonal
# to 1, mv and mv^2 over the study's voltages, so the fit's residual is k e
# exactly (largest 34.8 k, at -2 and +2 mV); the second half adds 1 uV to c
proc fit_case {name groups {drop {}} {extra {}}} {
    global build
    set path [file join $build offset_fit $name.csv]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle "corner,group,device,mv,vos_uv,vos_swapped_uv,settled_first,settled_second"
    foreach spec $groups {
        lassign $spec group c a b k
        foreach mv {-5 -2 -1 0 1 2 5} {
            if {"$group $mv" in $drop} continue
            set e [expr {$mv ** 3 - 21.4 * $mv}]
            set y [expr {$c + $a * $mv + $b * $mv * $mv + $k * $e}]
            puts $handle "tt,$group,x$group,$mv,$y,[expr {$y + 1.0}],3,3"
        }
    }
    foreach line $extra { puts $handle $line }
    close $handle
    return $path
}

# the k whose residual is share times the limit 0.5 + 0.02 (50 + 18 k), for
# a = 0 and b = 2, where the largest shift is 50 + 18 k at +5 mV
proc limit_k {share} {
    expr {1.5 * $share / (34.8 - 0.36 * $share)}
}

# the printed fit of one group and half: {c a b residual limit}
proc fit_row {output group half} {
    foreach line [split $output \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 1] eq $group && [lindex $words 2] eq $half} {
            return [lrange $words 3 7]
        }
    }
    error "no fit of $group $half in: $output"
}

case offset_fit_recovers_coefficients {
    global fit_script
    set path [fit_case recover {{load 3.49 0.2732 2.879 0} {m6 3.49 -0.5477 0.0001 0}}]
    set output [expect_pass [info nameofexecutable] $fit_script $path]
    lassign [fit_row $output load first] c a b residual
    if {abs($c - 3.49) > 1e-3 || abs($a - 0.2732) > 1e-4 || abs($b - 2.879) > 1e-4 || $residual > 1e-3} {
        error "load first: $c $a $b $residual"
    }
    lassign [fit_row $output m6 second] c a b
    if {abs($c - 4.49) > 1e-3 || abs($a + 0.5477) > 1e-4 || abs($b - 0.0001) > 1e-4} {
        error "m6 second: $c $a $b"
    }
}

# the residual the fit reports is k e, in both signs of k
case offset_fit_residual_either_sign {
    global fit_script
    foreach k {0.01 -0.01} {
        set path [fit_case sign [list [list load 0 0 2 $k]]]
        set output [expect_pass [info nameofexecutable] $fit_script $path]
        lassign [fit_row $output load first] c a b residual
        if {abs($residual - 0.348) > 1e-3 || abs($b - 2) > 1e-4} { error "k $k: residual $residual, b $b" }
    }
}

# a part in 1000 either side of the residual limit
case offset_fit_just_past_limit {
    global fit_script
    set path [fit_case under [list [list load 0 0 2 [limit_k 0.999]]]]
    expect_pass [info nameofexecutable] $fit_script $path
    set path [fit_case over [list [list load 0 0 2 [limit_k 1.001]]]]
    expect_fail "*poor fit*over their limit*" [info nameofexecutable] $fit_script $path
}

# the largest shift sets the limit whichever side of zero it lies: the same
# residual passes with the curvature up or down and the slope either way
case offset_fit_limit_both_orders {
    global fit_script
    foreach {a b} {0 2 0 -2 1 2 -1 2} {
        set path [fit_case order [list [list load 0 $a $b [limit_k 0.999]]]]
        set output [expect_pass [info nameofexecutable] $fit_script $path]
        lassign [fit_row $output load first] c fa fb residual limit
        set k [limit_k 0.999]
        set largest 0.0
        foreach mv {-5 -2 -1 1 2 5} {
            set shift [expr {abs($a * $mv + $b * $mv * $mv + $k * ($mv ** 3 - 21.4 * $mv))}]
            if {$shift > $largest} { set largest $shift }
        }
        set expected [expr {0.5 + 0.02 * $largest}]
        if {abs($limit - $expected) > 2e-3} { error "a $a b $b: limit $limit, expected $expected" }
    }
}

case offset_fit_missing_run {
    global fit_script
    set path [fit_case missing {{load 3 0.27 2.9 0}} {{load 2}}]
    expect_fail "*no run at 2 mV*" [info nameofexecutable] $fit_script $path
}

case offset_fit_garbled_value {
    global fit_script
    set path [fit_case garbled {{load 3 0.27 2.9 0}} {} {tt,m6,xm6,1,abc,2.0,3,3}]
    expect_fail "*garbled*abc*" [info nameofexecutable] $fit_script $path
}

case offset_fit_garbled_fields {
    global fit_script
    set path [fit_case fields {{load 3 0.27 2.9 0}} {} {tt,m6,xm6,1,2.0}]
    expect_fail "*garbled*5 fields*" [info nameofexecutable] $fit_script $path
}

case offset_fit_repeated_run {
    global fit_script
    set path [fit_case repeated {{load 3 0.27 2.9 0}} {} {tt,load,xload,1,2.0,2.0,3,3}]
    expect_fail "*repeats*" [info nameofexecutable] $fit_script $path
}

case offset_fit_foreign_voltage {
    global fit_script
    set path [fit_case foreign {{load 3 0.27 2.9 0}} {} {tt,m6,xm6,3,2.0,2.0,3,3}]
    expect_fail "*not one of the study's voltages*" [info nameofexecutable] $fit_script $path
}

case offset_fit_missing_file {
    global fit_script build
    expect_fail "*no runs file*" [info nameofexecutable] $fit_script [file join $build offset_fit nothing.csv]
}

# a runs file of one line alone
proc fit_header_case {name line} {
    global build
    set path [file join $build offset_fit $name.csv]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle $line
    close $handle
    return $path
}

case offset_fit_wrong_header {
    global fit_script
    set path [fit_header_case header "row,where,value,unit,netlist"]
    expect_fail "*no runs file*" [info nameofexecutable] $fit_script $path
}

case offset_fit_empty {
    global fit_script
    set path [fit_header_case empty "corner,group,device,mv,vos_uv,vos_swapped_uv,settled_first,settled_second"]
    expect_fail "*no runs*" [info nameofexecutable] $fit_script $path
}

# the netlist edit: the gate of one line of one subcircuit, and nothing else
set terms_netlist {.subckt mirror_ota d1 d2 s1 s2 o1 o2 g gc vss
xm3 d1 g vss vss sky130_fd_pr__nfet_01v8_lvt w=9 l=2 mult=4 m=4
xm4 d2 g vss vss sky130_fd_pr__nfet_01v8_lvt w=9 l=2 mult=4 m=4
.ends
.subckt ota out b vss
xm4 out b vss vss sky130_fd_pr__nfet_01v8_lvt w=7.4 l=1 mult=11 m=11
.ends}

case offset_terms_insert_source {
    global terms_netlist
    set text [offset_terms_library::insert_source $terms_netlist mirror_ota xm4 -2]
    set lines [split $text \n]
    if {[lindex $lines 2] ne "xm4 d2 offset_term_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=9 l=2 mult=4 m=4"} {
        error "device line: [lindex $lines 2]"
    }
    if {[lindex $lines 3] ne "voffset_term offset_term_gate g dc -0.002"} { error "source line: [lindex $lines 3]" }
    if {[lindex $lines 1] ne [lindex [split $terms_netlist \n] 1]} { error "xm3 changed" }
    if {[lindex $lines 6] ne [lindex [split $terms_netlist \n] 5]} { error "the other subcircuit's xm4 changed" }
    if {[llength $lines] != [llength [split $terms_netlist \n]] + 1} { error "[llength $lines] lines" }
}

case offset_terms_missing_device {
    global terms_netlist
    expect_error "*0 lines of xm9 in subcircuit mirror_ota*" {
        offset_terms_library::insert_source $terms_netlist mirror_ota xm9 1
    }
    expect_error "*0 lines of xm4 in subcircuit nokit*" {
        offset_terms_library::insert_source $terms_netlist nokit xm4 1
    }
}

case offset_terms_repeated_device {
    global terms_netlist
    set twice [string map {xm3 xm4} $terms_netlist]
    expect_error "*2 lines of xm4*" { offset_terms_library::insert_source $twice mirror_ota xm4 1 }
}

case offset_terms_continued_line {
    global terms_netlist
    set continued [string map {"w=9 l=2 mult=4 m=4\n.ends" "w=9 l=2\n+ mult=4 m=4\n.ends"} $terms_netlist]
    expect_error "*continues*" { offset_terms_library::insert_source $continued mirror_ota xm4 1 }
}

# a run's log must print all four figures as numbers
case offset_terms_bench_figures {
    set log "vos_uv = 3.494000e+00\nib_na = 0.1\nsettled_first = 3.000000e+00\nvos_swapped_uv = -4.16600e+00\nsettled_second = 3\n"
    set figures [offset_terms_library::bench_figures $log]
    if {[dict get $figures vos_swapped_uv] != -4.166} { error "figures $figures" }
    expect_error "*no vos_swapped_uv*" {
        offset_terms_library::bench_figures "vos_uv = 3.494\nsettled_first = 3\nsettled_second = 3\n"
    }
    expect_error "*no vos_uv*" {
        offset_terms_library::bench_figures "offset: half 1 did not settle within five periods\nvos_swapped_uv = 1\nsettled_first = 3\nsettled_second = 3\n"
    }
    expect_error "*no settled_first*" {
        offset_terms_library::bench_figures "vos_uv = 3.494\nvos_swapped_uv = 1\nsettled_first = nan\nsettled_second = 3\n"
    }
}

# cases of bench/offset_waves.tcl
namespace eval offset_waves_library [list source [file join $root bench offset_waves.tcl]]

# a ramp from 0 to 1 over 0 to 1 s has the mean 0.5 over all of it and 0.75
# over its second half; a step inside one interval is cut at its edges
case offset_waves_mean {
    set times {0 0.25 0.5 0.75 1.0}
    set values {0 0.25 0.5 0.75 1.0}
    foreach {from to expected} {0 1 0.5 0.5 1 0.75 0.1 0.3 0.2} {
        set got [offset_waves_library::mean $times $values $from $to]
        if {abs($got - $expected) > 1e-12} { error "mean from $from to $to is $got, $expected expected" }
    }
    set got [offset_waves_library::mean {0 1 2} {2 2 0} 0.5 2]
    if {abs($got - (2 * 0.5 + 1.0) / 1.5) > 1e-12} { error "mean of the falling part is $got" }
}

case offset_waves_garbled {
    global build
    set path [file join $build offset_waves garbled.txt]
    file mkdir [file dirname $path]
    set handle [open $path w]
    for {set i 0} {$i < 200} {incr i} { puts $handle "$i 1.0 $i 2.0" }
    puts $handle "200 1.0"
    close $handle
    expect_error "*a line of 2 words, 4 expected*" { offset_waves_library::read_waves $path 2 }
    set handle [open $path w]
    puts $handle "0 1.0 0 2.0"
    close $handle
    expect_error "*holds 1 points*" { offset_waves_library::read_waves $path 2 }
}

case offset_waves_no_control {
    expect_error "*no .control block*" { offset_waves_library::wave_deck "* title\nr1 a 0 1\n.end\n" }
    set deck [offset_waves_library::wave_deck "* title\nr1 a 0 1\n.control\ntran 1u 10u\n.endc\n.end\n"]
    if {![string match "*tran 1u 4.25e-5\nwrdata waves.txt v(out)*" $deck] || [string match "*tran 1u 10u*" $deck]} {
        error "deck: $deck"
    }
}
