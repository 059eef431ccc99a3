set two_states_cases [file join $root tests cases two_states]

# The base deck with each old text replaced by the new one. A text that is not
# in the deck raises, so that no case runs the base deck by mistake.
proc two_states_deck {name args} {
    global build two_states_cases
    set handle [open [file join $two_states_cases bench.sp]]
    set text [read $handle]
    close $handle
    foreach {old new} $args {
        if {[string first $old $text] < 0} { error "the base deck holds no '$old'" }
        set text [string map [list $old $new] $text]
    }
    set folder [file join $build two_states $name]
    file delete -force $folder
    file mkdir [file join $folder run]
    set path [file join $folder bench.sp]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# the runner on a deck in its case folder, with the stand-in header and netlist
proc two_states {deck {netlist netlist.spice} args} {
    global root two_states_cases
    list env -u SPICE_USERINIT_DIR \
        SIGNOFF_HEADER=[file join $two_states_cases header.spice] \
        SIGNOFF_NETLIST=[file join $two_states_cases $netlist] \
        SIGNOFF_DIR=[file join [file dirname $deck] run] {*}$args \
        [info nameofexecutable] [file join $root bench two_states.tcl] $deck
}

# a passing run prints nothing but figures
proc two_states_figures {output} {
    set figures {}
    foreach line [split [string trim $output] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} { error "not a figure line: $line" }
        dict set figures $name $value
    }
    return $figures
}

# both states took, and each figure carries the one state's value that its rule picks
proc two_states_expect {figures picks} {
    if {!([dict get $figures p1_minus_p2_p1] > 0.5 && [dict get $figures p1_minus_p2_p2] < -0.5)} {
        error "the states did not take: $figures"
    }

    # gain_a follows p1 and gain_b follows p2, with 20 log10(1.9m x 100k) in the
    # state that selects the stage and 20 log10(1m x 100k) in the other
    foreach {name state value} {
        gain_a_db p1 45.575  gain_a_db p2 40.0
        gain_b_db p1 40.0    gain_b_db p2 45.575
    } {
        if {abs([dict get $figures ${name}_$state] - $value) > 0.01} {
            error "${name}_$state reads [dict get $figures ${name}_$state], $value expected"
        }
    }
    dict for {name state} $picks {
        if {[dict get $figures $name] ne [dict get $figures ${name}_$state]} {
            error "$name reads [dict get $figures $name], not the value of state $state"
        }
    }
}

# a failing run prints no figure at all
proc two_states_fails {pattern command} {
    set output [expect_fail $pattern {*}$command]
    if {[regexp -line {^\w+ = } $output]} { error "a failing run printed a figure: $output" }
    return $output
}

# the worse state under each name
case two_states_worse_min {
    set output [expect_pass {*}[two_states [two_states_deck worse_min]]]
    two_states_expect [two_states_figures $output] {gain_a_db p2 gain_b_db p1}
}

case two_states_worse_max {
    set deck [two_states_deck worse_max "gain_a_db min" "gain_a_db max" "gain_b_db min" "gain_b_db max"]
    set output [expect_pass {*}[two_states $deck]]
    two_states_expect [two_states_figures $output] {gain_a_db p1 gain_b_db p2}
}

case two_states_flat_netlist {
    set deck [two_states_deck flat_netlist]
    set output [expect_pass {*}[two_states $deck netlist_flat.spice]]
    two_states_expect [two_states_figures $output] {gain_a_db p2 gain_b_db p1}
    set handle [open [file join [file dirname $deck] run p1 run.sp]]
    set text [read $handle]
    close $handle
    if {![regexp -line {^\.nodeset v\(xdut\.xclock_slave\)=\{vdd\} v\(xdut\.xclock_master\)=0$} $text]} {
        error "the state p1 deck holds no flattened .nodeset"
    }
}

case two_states_start_up_file {
    global build
    set deck [two_states_deck start_up_file]
    set startup [file join $build two_states start_up_file spice]
    file mkdir $startup
    set handle [open [file join $startup .spiceinit] w]
    puts $handle "set num_threads=4\nset numdgt=10"
    close $handle
    set command [two_states $deck netlist.spice SPICE_USERINIT_DIR=$startup]
    set figures [two_states_figures [expect_pass {*}$command]]
    two_states_expect $figures {gain_a_db p2 gain_b_db p1}
    foreach state {p1 p2} {
        set handle [open [file join [file dirname $deck] run $state .spiceinit]]
        set text [read $handle]
        close $handle
        if {$text ne "set num_threads=1\nset numdgt=10\n"} { error "state $state started with: $text" }
    }
    if {![regexp {^1\.[0-9]{9,}e\+00$} [dict get $figures p1_minus_p2_p1]]} {
        error "numdgt=10 did not reach ngspice: p1_minus_p2_p1 [dict get $figures p1_minus_p2_p1]"
    }
}

# states that did not take
case two_states_transparent_latch {
    set deck [two_states_deck transparent_latch \
        "p1 .nodeset v(xdut.xclock.slave)={vdd} v(xdut.xclock.master)=0" "p1 .nodeset v(xdut.xclock.master)=0" \
        "p2 .nodeset v(xdut.xclock.slave)=0 v(xdut.xclock.master)={vdd}" "p2 .nodeset v(xdut.xclock.master)={vdd}"]
    two_states_fails "*state p1 left v(p1) - v(p2) at * V, not above +0.5 V*state p2 left * not below -0.5 V*" \
        [two_states $deck]
}

case two_states_one_state_twice {
    set deck [two_states_deck one_state_twice \
        "p2 .nodeset v(xdut.xclock.slave)=0 v(xdut.xclock.master)={vdd}" \
        "p2 .nodeset v(xdut.xclock.slave)={vdd} v(xdut.xclock.master)=0"]
    set output [two_states_fails "*state p2 left v(p1) - v(p2) at 1.8* V, not below -0.5 V*" [two_states $deck]]
    if {[string match "*state p1 left*" $output]} { error "state p1 was refused too: $output" }
}

# state and rule lines
case two_states_missing_state {
    set deck [two_states_deck missing_state \
        "*@state p2 .nodeset v(xdut.xclock.slave)=0 v(xdut.xclock.master)={vdd}\n" ""]
    two_states_fails "*holds 0 ?@state p2 lines, exactly one expected*" [two_states $deck]
}

case two_states_duplicate_state {
    set deck [two_states_deck duplicate_state "*@worst gain_a_db min" \
        "*@state p1 .nodeset v(xdut.xclock.slave)={vdd}\n*@worst gain_a_db min"]
    two_states_fails "*holds 2 ?@state p1 lines, exactly one expected*" [two_states $deck]
}

case two_states_garbled_directive {
    set deck [two_states_deck garbled_directive "*@worst gain_b_db min" "*@worse gain_b_db min"]
    two_states_fails "*line is garbled: ?@worse gain_b_db min*" [two_states $deck]
}

case two_states_figure_without_rule {
    set deck [two_states_deck figure_without_rule "*@worst gain_b_db min\n" ""]
    two_states_fails "*gain_b_db has no ?@worst rule*" [two_states $deck]
}

case two_states_rule_without_figure {
    set deck [two_states_deck rule_without_figure "*@worst gain_b_db min" \
        "*@worst gain_b_db min\n*@worst absent_db max"]
    two_states_fails "*rule names absent_db, which neither state printed*" [two_states $deck]
}

# figures
case two_states_figure_missing_in_one_state {
    set deck [two_states_deck figure_missing_in_one_state \
        "*@worst gain_b_db min" "*@worst gain_b_db min\n*@worst offset_mv max" \
        "print p1_minus_p2\n" "print p1_minus_p2\nif p1_minus_p2 > 0\n  let offset_mv = 1000*v(outa)\n  print offset_mv\nend\n"]
    set output [two_states_fails "*offset_mv is missing in state p2*" [two_states $deck]]
    if {[string match "*missing in state p1*" $output]} { error "state p1 was refused too: $output" }
}

# a figure of *@may_lack that one state did not print is left out whole, and
# the others stay; one not listed still fails the run
case two_states_may_lack_missing_in_one_state {
    set deck [two_states_deck may_lack_missing \
        "*@worst gain_b_db min" "*@worst gain_b_db min\n*@worst offset_mv max\n*@may_lack offset_mv" \
        "print p1_minus_p2\n" "print p1_minus_p2\nif p1_minus_p2 > 0\n  let offset_mv = 1000*v(outa)\n  print offset_mv\nend\n"]
    lassign [run {*}[two_states $deck]] status output
    if {$status != 0} { error "the run failed: $output" }
    if {![string match "*two_states: offset_mv is missing in state p2, so it is not printed*" $output]} {
        error "no line on the missing figure: $output"
    }
    if {[regexp -line {^offset_mv(_p1|_p2)? = } $output]} { error "offset_mv was printed: $output" }
    foreach name {gain_a_db gain_b_db gain_a_db_p1 gain_b_db_p2} {
        if {![regexp -line "^$name = \\S+$" $output]} { error "no $name in: $output" }
    }
}

case two_states_may_lack_other_missing {
    set deck [two_states_deck may_lack_other \
        "*@worst gain_b_db min" "*@worst gain_b_db min\n*@worst offset_mv max\n*@may_lack gain_a_db" \
        "print p1_minus_p2\n" "print p1_minus_p2\nif p1_minus_p2 > 0\n  let offset_mv = 1000*v(outa)\n  print offset_mv\nend\n"]
    two_states_fails "*offset_mv is missing in state p2*" [two_states $deck]
}

case two_states_may_lack_without_rule {
    set deck [two_states_deck may_lack_without_rule "*@worst gain_b_db min" "*@worst gain_b_db min\n*@may_lack absent_db"]
    two_states_fails "*@may_lack names absent_db, which has no *@worst rule*" [two_states $deck]
}

case two_states_may_lack_garbled {
    set deck [two_states_deck may_lack_garbled "*@worst gain_b_db min" "*@worst gain_b_db min\n*@may_lack 9db"]
    two_states_fails "*names '9db' in *@may_lack, no figure name*" [two_states $deck]
}

case two_states_unparsed_figure {
    set deck [two_states_deck unparsed_figure \
        "*@worst gain_b_db min" "*@worst gain_b_db min\n*@worst gain_c_db min" \
        ".endc" "echo \"gain_c_db = 4.2.1\"\n.endc"]
    two_states_fails "*gain_c_db in state p1 reads '4.2.1', no number*" [two_states $deck]
}

case two_states_figure_printed_twice {
    set deck [two_states_deck figure_printed_twice "print p1_minus_p2\n" "print p1_minus_p2\nprint p1_minus_p2\n"]
    two_states_fails "*state p1 printed p1_minus_p2 twice*" [two_states $deck]
}

case two_states_failed_measure {
    set deck [two_states_deck failed_measure \
        "*@worst gain_b_db min" "*@worst gain_b_db min\n*@worst gain_c_db min" \
        ".endc" "meas ac gain_c_db find vdb(outb) at=1e12\n.endc"]
    two_states_fails "*ngspice failed in state p1: *measure*gain_c_db*" [two_states $deck]
}

# ngspice and the environment
case two_states_garbled_deck {
    set deck [two_states_deck garbled_deck "vss vss 0 0" "vss vss 0 0\nrbroken outa"]
    two_states_fails "*ngspice failed in state p1: *'rbroken outa' is not a valid resistor instance line, ignored*" \
        [two_states $deck]
}

case two_states_ngspice_exit_status {
    set deck [two_states_deck ngspice_exit_status "print p1_minus_p2\n" "print p1_minus_p2\nquit 3\n"]
    two_states_fails "*ngspice exited with status 3 in state p1*" [two_states $deck]
}

case two_states_no_ngspice {
    set deck [two_states_deck no_ngspice]
    two_states_fails "*no ngspice on PATH*" [two_states $deck netlist.spice PATH=[file dirname $deck]]
}

case two_states_unset_netlist {
    set deck [two_states_deck unset_netlist]
    set command [lsearch -all -inline -not -glob [two_states $deck] SIGNOFF_NETLIST=*]
    two_states_fails "*SIGNOFF_NETLIST is not set*" $command
}

case two_states_deck_sets_temperature {
    set deck [two_states_deck deck_sets_temperature "vss vss 0 0" "vss vss 0 0\n.temp 85"]
    two_states_fails "*sets its own temperature (.temp 85)*" [two_states $deck]
}

case two_states_deck_sets_supply {
    set deck [two_states_deck deck_sets_supply "vss vss 0 0" "vss vss 0 0\n.param vdd=1.8"]
    two_states_fails "*sets vdd (.param vdd=1.8), which the header sets for the corner*" [two_states $deck]
}

# nodes of the .nodeset held through a resistance as well
case two_states_hold {
    set deck [two_states_deck hold "*@worst gain_a_db min" "*@hold 10k\n*@worst gain_a_db min"]
    set output [expect_pass {*}[two_states $deck]]
    two_states_expect [two_states_figures $output] {gain_a_db p2 gain_b_db p1}
    set handle [open [file join [file dirname $deck] run p1 run.sp]]
    set text [read $handle]
    close $handle
    foreach line {{vhold1 hold1 0 dc {vdd}} {rhold1 xdut.xclock.slave hold1 10k} {vhold2 hold2 0 dc 0}
            {rhold2 xdut.xclock.master hold2 10k}} {
        if {[string first $line $text] < 0} { error "no line '$line' in the run deck of state p1" }
    }
}

case two_states_hold_garbled {
    set deck [two_states_deck hold_garbled "*@worst gain_a_db min" "*@hold ten\n*@worst gain_a_db min"]
    two_states_fails "*holds its state nodes through 'ten', no resistance*" [two_states $deck]
}
