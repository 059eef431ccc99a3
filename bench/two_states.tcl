#!/usr/bin/env tclsh
set usage "usage: tclsh bench/two_states.tcl DECK"
set states {p1 p2}
set margin 0.5

set bench_name two_states
source [file join [file dirname [file normalize [info script]]] ngspice.tcl]

# name = number lines of a run
proc printed {text state} {
    set values {}
    foreach line [split $text \n] {
        if {![regexp {^\s*(?:(?:const|[a-z]+[0-9]+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)$} $line -> name value rest]} {
            continue
        }
        set name [string tolower $name]
        regexp {^([^,]+),-?0\.0*e\+00$} $value -> value
        if {![regexp {^(\s+\w+\s*=\s*\S+)*\s*$} $rest]} {
            set value [string trim "$value$rest"]
        }
        if {[dict exists $values $name]} { fail "state $state printed $name twice" }
        dict set values $name $value
    }
    return $values
}

# arguments and environment
if {[llength $argv] != 1} { fail $usage }
set deck [file normalize [lindex $argv 0]]
if {![file isfile $deck]} { fail "no deck $deck" }
set paths [signoff_paths]
dict with paths {}
set ngspice [need_ngspice]

set startup [startup_lines]

# deck, its states and rules
set lines [split [string trimright [read_text $deck] \n] \n]
set title [lindex $lines 0]
if {[string trim $title] eq "" || [string match {\*@*} $title]} {
    fail "the first line of $deck must be its title"
}
set body {}
foreach line [lrange $lines 1 end] {
    if {[regexp -nocase {^\s*\.end\s*$} $line]} break
    lappend body $line
}
set cards {}
set rules {}
set hold ""
set optional {}
foreach line $body {
    if {![string match {\*@*} $line]} continue
    if {[regexp {^\*@may_lack\s+(\S.*\S|\S)\s*$} $line -> names]} {
        foreach name [string tolower $names] {
            if {![regexp {^[a-z_]\w*$} $name]} { fail "$deck names '$name' in *@may_lack, no figure name" }
            lappend optional $name
        }
    } elseif {[regexp {^\*@hold\s+(\S+)\s*$} $line -> hold]} {
        if {![regexp -nocase {^[0-9.]+(e[-+]?[0-9]+|[kmg]|meg)?$} $hold]} {
            fail "$deck holds its state nodes through '$hold', no resistance"
        }
    } elseif {[regexp {^\*@state\s+(\S+)\s+(.*\S)\s*$} $line -> state card]} {
        if {$state ni $states} { fail "$deck names a state $state, not p1 or p2" }
        if {![regexp -nocase {^\.nodeset\s} $card]} { fail "the card of state $state is no .nodeset: $card" }
        dict lappend cards $state $card
    } elseif {[regexp {^\*@worst\s+(\S+)\s+(min|max)\s*$} $line -> name rule]} {
        set name [string tolower $name]
        if {$name eq "p1_minus_p2"} { fail "p1_minus_p2 takes no *@worst rule" }
        if {[dict exists $rules $name]} { fail "$deck gives $name two *@worst rules" }
        dict set rules $name $rule
    } else {
        fail "$deck line is garbled: $line"
    }
}
foreach state $states {
    set count [expr {[dict exists $cards $state] ? [llength [dict get $cards $state]] : 0}]
    if {$count != 1} { fail "$deck holds $count *@state $state lines, exactly one expected" }
    dict set cards $state [lindex [dict get $cards $state] 0]
}

# cards of the header, netlist and states; flat cells
set owned {}
foreach card [cards [read_text $header]] {
    if {[regexp -nocase {^\s*\.param\s+(.*)$} $card -> assignments]} {
        foreach {match name} [regexp -all -inline {([A-Za-z_]\w*)\s*=} $assignments] {
            lappend owned [string tolower $name]
        }
    }
}
set cells [subcircuits [read_text $netlist]]
set instances {}
set control 0
foreach card [cards [join $body \n]] {
    set words [words $card]
    set first [lindex $words 0]
    if {$first eq ".control"} { set control 1 }
    if {$first eq ".endc"} { set control 0 }
    if {$control} continue
    switch -glob -- $first {
        .lib - .inc - .include {
            fail "$deck includes $card, but the header and the netlist bring the models and cells"
        }
        .temp {
            fail "$deck sets its own temperature ($card), but the header sets the corner's"
        }
        .option* {
            if {[string match *seed* $card]} { fail "$deck sets its own seed ($card), but the header sets it" }
        }
        .param {
            foreach {match name} [regexp -all -inline {([a-z_]\w*)\s*=} [string tolower $card]] {
                if {$name in $owned} { fail "$deck sets $name ($card), which the header sets for the corner" }
            }
        }
        .subckt {
            if {[dict exists $cells [lindex $words 1]]} {
                fail "$deck defines [lindex $words 1], which the netlist holds"
            }
        }
        .nodeset - .ic {
            fail "$deck holds $card, but only its *@state lines set the state"
        }
        x* {
            set cell [instance_cell $words]
            if {[dict exists $cells $cell]} {
                set flat 1
                foreach inner [dict get $cells $cell] {
                    if {[dict exists $cells $inner]} { set flat 0 }
                }
                if {$flat} { lappend instances $first }
            }
        }
    }
}
set body [join $body \n]
foreach instance $instances {
    set body [flatten $body $instance]
    foreach state $states {
        dict set cards $state [flatten [dict get $cards $state] $instance]
    }
}

# A deck with *@hold also ties every node of its .nodeset to the level given
# there through the hold resistance. The operating point of a large block
# may fall back to gmin or source stepping, which starts from zero and
# forgets a .nodeset, while the tie holds on through every step and carries
# no current once the latch sits at that level.
foreach state $states {
    set card [dict get $cards $state]
    if {$hold ne ""} {
        set ties {}
        set index 0
        foreach {match node level} [regexp -all -inline -nocase {v\(\s*([^)\s]+)\s*\)\s*=\s*(\S+)} $card] {
            incr index
            lappend ties "vhold$index hold$index 0 dc $level" "rhold$index $node hold$index $hold"
        }
        if {!$index} { fail "state $state has no v(node)=level in its .nodeset to hold" }
        set card [join [concat [list $card] $ties] \n]
    }
    dict set cards $state $card
}

# one run in each state
foreach state $states {
    set text [join [list $title ".include \"$header\"" ".include \"$netlist\"" $body [dict get $cards $state] .end] \n]\n
    set output [run_ngspice [file join $work $state] $text $startup $ngspice "in state $state"]
    set values($state) [printed $output $state]
}

# state of each run
set problems {}
foreach state $states sign {1 -1} {
    if {![dict exists $values($state) p1_minus_p2]} {
        lappend problems "state $state printed no p1_minus_p2"
        continue
    }
    set difference [dict get $values($state) p1_minus_p2]
    if {![is_number $difference]} {
        lappend problems "state $state printed p1_minus_p2 as '$difference', no number"
    } elseif {$sign * $difference <= $margin} {
        lappend problems [format "state %s left v(p1) - v(p2) at %s V, not %s %+.1f V, so its .nodeset did not take" \
            $state $difference [expr {$sign > 0 ? "above" : "below"}] [expr {$sign * $margin}]]
    }
}

# figures of both runs
set names {}
foreach state $states {
    foreach name [dict keys $values($state)] {
        if {$name ne "p1_minus_p2" && $name ni $names} { lappend names $name }
    }
}
# A figure of *@may_lack that a state did not print is left out whole, so
# the row that reads it gets no value and fails; every other figure stays.
set lacking {}
foreach name $names {
    if {![dict exists $rules $name]} { lappend problems "$name has no *@worst rule" }
    foreach state $states {
        if {![dict exists $values($state) $name]} {
            if {$name in $optional} {
                lappend lacking "$name is missing in state $state, so it is not printed"
            } else {
                lappend problems "$name is missing in state $state"
            }
        } elseif {![is_number [dict get $values($state) $name]]} {
            lappend problems "$name in state $state reads '[dict get $values($state) $name]', no number"
        }
    }
}
set outputs [lmap state $states { string cat p1_minus_p2_ $state }]
foreach name $names {
    lappend outputs ${name}_p1 ${name}_p2 $name
}
foreach name [lsort -unique $outputs] {
    if {[llength [lsearch -all -exact $outputs $name]] > 1} {
        lappend problems "$name would be printed twice, as a figure and as a state's copy of another"
    }
}
dict for {name rule} $rules {
    if {$name ni $names && $name ni $optional} {
        lappend problems "the *@worst rule names $name, which neither state printed"
    }
}
foreach name $optional {
    if {![dict exists $rules $name]} { lappend problems "*@may_lack names $name, which has no *@worst rule" }
}
if {[llength $problems]} {
    foreach problem $problems { puts "two_states: $problem" }
    exit 1
}

# Print the report only when it is complete. An error halfway must leave no figure behind.
foreach message $lacking { puts "two_states: $message" }
set report [lmap state $states { string cat "p1_minus_p2_$state = " [dict get $values($state) p1_minus_p2] }]
foreach name $names {
    if {![dict exists $values(p1) $name] || ![dict exists $values(p2) $name]} continue
    set first [dict get $values(p1) $name]
    set second [dict get $values(p2) $name]
    set worse $first
    if {[dict get $rules $name] eq "min" ? $second < $first : $second > $first} {
        set worse $second
    }
    lappend report "${name}_p1 = $first" "${name}_p2 = $second" "$name = $worse"
}
puts [join $report \n]
