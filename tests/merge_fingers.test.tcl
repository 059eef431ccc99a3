# cases of cells/merge_fingers.tcl

set merge_script [file join $root cells merge_fingers.tcl]

# a case netlist merged into build/tests/merge; the merged path
proc merge_case {name {source ""}} {
    global root build merge_script
    if {$source eq ""} { set source [file join $root tests cases merge $name.spice] }
    set target [file join $build merge $name.spice]
    file delete -force $target
    expect_pass [info nameofexecutable] $merge_script $source $target
    return $target
}

# transistor lines with continuations joined, each as its words; read here
# apart from the script, so the two sums are made independently
proc fet_lines {path} {
    set handle [open $path]
    set joined {}
    foreach line [split [read $handle] \n] {
        if {[string index $line 0] eq "+"} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    close $handle
    set result {}
    foreach line $joined {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $words 0]] && [string match sky130_fd_pr__?fet_* [lindex $words 5]]} {
            lappend result $words
        }
    }
    return $result
}

proc fet_param {words key} {
    foreach word [lrange $words 6 end] {
        if {[regexp "^$key=(.+)\$" $word -> text]} {
            if {[regexp {^(.*)k$} $text -> mantissa]} { return [expr {$mantissa * 1e3}] }
            return $text
        }
    }
    return [expr {$key eq "m" ? 1 : 0}]
}

# junction area and perimeter on each net, m times each line's
proc net_junctions {path} {
    set totals {}
    foreach words [fet_lines $path] {
        set count [fet_param $words m]
        foreach {net area perimeter} [list [lindex $words 1] ad pd [lindex $words 3] as ps] {
            dict set totals "$net area" [expr {([dict exists $totals "$net area"] ? [dict get $totals "$net area"] : 0)
                + $count * [fet_param $words $area]}]
            dict set totals "$net perimeter" [expr {([dict exists $totals "$net perimeter"] ? [dict get $totals "$net perimeter"] : 0)
                + $count * [fet_param $words $perimeter]}]
        }
    }
    return $totals
}

proc expect_same_junctions {before after} {
    set first [net_junctions $before]
    set second [net_junctions $after]
    if {[lsort [dict keys $first]] ne [lsort [dict keys $second]]} {
        error "nets differ: [lsort [dict keys $first]] against [lsort [dict keys $second]]"
    }
    dict for {key value} $first {
        if {abs([dict get $second $key] - $value) > 1e-9 * max(1.0, abs($value))} {
            error "$key is [dict get $second $key] after the merge, $value before"
        }
    }
}

case merge_fingers_pair_junctions_kept {
    global root
    set merged [merge_case pair]
    expect_same_junctions [file join $root tests cases merge pair.spice] $merged
}

case merge_fingers_pair_groups {
    set lines [fet_lines [merge_case pair]]
    if {[llength $lines] != 3} { error "[llength $lines] transistors, 3 expected" }
    foreach {name count} {X0 3 X1 2 X2 3} {
        set words [lsearch -inline -index 0 $lines $name]
        if {$words eq ""} { error "no $name in the merged netlist" }
        if {[fet_param $words m] != $count || [fet_param $words mult] != $count} {
            error "$name carries m=[fet_param $words m] mult=[fet_param $words mult], $count expected"
        }
    }
}

# the tail's leftover diffusion is spread over the dummies, never multiplied
case merge_fingers_pair_tail_area {
    set words [lsearch -inline -index 0 [fet_lines [merge_case pair]] X2]
    set area [expr {3 * ([fet_param $words ad] + [fet_param $words as])}]
    set expected [expr {1.316 + 294.784 + 2.632 + 1.316}]
    if {abs($area - $expected) > 1e-6} { error "the dummies carry $area um2 on s, $expected expected" }
}

case merge_fingers_wiring_kept {
    global root
    set merged [merge_case pair]
    foreach path [list [file join $root tests cases merge pair.spice] $merged] {
        set handle [open $path]
        lappend wiring [lsearch -all -inline -regexp [split [read $handle] \n] {^Cw}]
        close $handle
    }
    if {[lindex $wiring 0] ne [lindex $wiring 1] || [llength [lindex $wiring 0]] != 3} {
        error "the wiring capacitors changed: [lindex $wiring 1]"
    }
}

case merge_fingers_apart {
    global root
    set lines [fet_lines [merge_case apart]]
    set names [lmap words $lines { lindex $words 0 }]
    if {$names ne {X0 X1 X2 X3 X4 X5 X6 X7 X8}} {
        error "devices that differ in W, L, model, a net or a parameter were merged: $names left"
    }
    foreach words $lines {
        if {[fet_param $words m] != 1} { error "[lindex $words 0] carries m=[fet_param $words m]" }
    }
}

case merge_fingers_passives_unchanged {
    global root
    set merged [merge_case passive]
    set handle [open $merged]
    set text [read $handle]
    close $handle
    foreach line {
        "X0 a b sky130_fd_pr__cap_mim_m3_1 w=30 l=30"
        "X1 a b sky130_fd_pr__cap_mim_m3_1 w=30 l=30"
        "X2 a b vss sky130_fd_pr__res_xhigh_po_0p69 l=20"
        "Cw0 a vss 1.2e-15"
    } {
        if {[string first $line\n $text] < 0} { error "'$line' did not pass unchanged" }
    }
    set fets [fet_lines $merged]
    if {[llength $fets] != 1 || [fet_param [lindex $fets 0] m] != 2} { error "the two transistors were not merged: $fets" }
}

# swapped fingers with unequal drain and source junctions, the swapped one first and last
foreach {order lines} {
    straight_first {
        "X0 d g s b sky130_fd_pr__nfet_01v8_lvt ad=2 pd=9 as=1 ps=5 w=9 l=2"
        "X1 s g d b sky130_fd_pr__nfet_01v8_lvt ad=3 pd=13 as=1.5 ps=7 w=9 l=2"
    }
    swapped_first {
        "X1 s g d b sky130_fd_pr__nfet_01v8_lvt ad=3 pd=13 as=1.5 ps=7 w=9 l=2"
        "X0 d g s b sky130_fd_pr__nfet_01v8_lvt ad=2 pd=9 as=1 ps=5 w=9 l=2"
    }
} {
    case merge_fingers_swapped_$order [list apply {{order lines} {
        global build
        set source [file join $build merge swapped_$order.in.spice]
        file mkdir [file dirname $source]
        set handle [open $source w]
        puts $handle [join [concat [list "* swapped fingers" ".subckt swapped d g s b"] $lines [list ".ends swapped"]] \n]
        close $handle
        set merged [merge_case swapped_$order $source]
        expect_same_junctions $source $merged
        set totals [net_junctions $merged]
        if {abs([dict get $totals "d area"] - 3.5) > 1e-9 || abs([dict get $totals "s area"] - 4) > 1e-9} {
            error "d carries [dict get $totals "d area"] um2 and s [dict get $totals "s area"] um2, 3.5 and 4 expected"
        }
        if {[llength [fet_lines $merged]] != 1} { error "the swapped fingers were not merged" }
    }} $order $lines]
}

# a merged netlist merges into itself, comments aside
case merge_fingers_idempotent {
    global build
    set once [merge_case pair]
    set twice [merge_case pair_again $once]
    set texts {}
    foreach path [list $once $twice] {
        set handle [open $path]
        lappend texts [lsearch -all -inline -not [split [read $handle] \n] {\**}]
        close $handle
    }
    if {[lindex $texts 0] ne [lindex $texts 1]} { error "a second merge changed the netlist" }
}

case merge_fingers_missing_netlist {
    global build merge_script
    expect_fail "*no netlist*" [info nameofexecutable] $merge_script [file join $build merge nothing.spice] [file join $build merge out.spice]
}

case merge_fingers_no_arguments {
    global merge_script
    expect_fail "*usage*" [info nameofexecutable] $merge_script
}

foreach {name pattern body} {
    cut_off "*no .ends*" {
        ".subckt cut d g s b"
        "X0 d g s b sky130_fd_pr__nfet_01v8_lvt ad=1 pd=5 as=1 ps=5 w=9 l=2"
    }
    no_subckt "*subcircuit*" {
        "X0 d g s b sky130_fd_pr__nfet_01v8_lvt ad=1 pd=5 as=1 ps=5 w=9 l=2"
    }
    word_width "*w*no number*" {
        ".subckt bad d g s b"
        "X0 d g s b sky130_fd_pr__nfet_01v8_lvt ad=1 pd=5 as=1 ps=5 w=wide l=2"
        ".ends bad"
    }
    bare_word "*no parameter*" {
        ".subckt bad d g s b"
        "X0 d g s b sky130_fd_pr__nfet_01v8_lvt ad=1 pd=5 as 1 ps=5 w=9 l=2"
        ".ends bad"
    }
    three_nets "*four nets*" {
        ".subckt bad d g s b"
        "X0 d g s sky130_fd_pr__nfet_01v8_lvt"
        ".ends bad"
    }
    no_length "*no positive l*" {
        ".subckt bad d g s b"
        "X0 d g s b sky130_fd_pr__nfet_01v8_lvt ad=1 pd=5 as=1 ps=5 w=9"
        ".ends bad"
    }
    mult_against_m "*mult=3*m=2*" {
        ".subckt bad d g s b"
        "X0 d g s b sky130_fd_pr__nfet_01v8_lvt ad=1 pd=5 as=1 ps=5 w=9 l=2 mult=3 m=2"
        ".ends bad"
    }
    fraction_m "*no whole count*" {
        ".subckt bad d g s b"
        "X0 d g s b sky130_fd_pr__nfet_01v8_lvt ad=1 pd=5 as=1 ps=5 w=9 l=2 m=1.5"
        ".ends bad"
    }
    negative_area "*negative ad*" {
        ".subckt bad d g s b"
        "X0 d g s b sky130_fd_pr__nfet_01v8_lvt ad=-1 pd=5 as=1 ps=5 w=9 l=2"
        ".ends bad"
    }
} {
    case merge_fingers_garbled_$name [list apply {{name pattern body} {
        global build merge_script
        set source [file join $build merge garbled_$name.spice]
        set target [file join $build merge garbled_$name.out.spice]
        file mkdir [file dirname $source]
        file delete -force $target
        set handle [open $source w]
        puts $handle [join [concat [list "* garbled"] $body] \n]
        close $handle
        expect_fail $pattern [info nameofexecutable] $merge_script $source $target
        if {[file exists $target] || [file exists $target.partial]} { error "a failed merge left $target" }
    }} $name $pattern $body]
}

# the script's own read-back check, a part in 1e9 either side of its limit
case merge_fingers_check_limit {
    global merge_script
    namespace eval merge_library [list source $merge_script]
    set before {{area s} 100.0 {perimeter s} 50.0}
    merge_library::compare_junctions $before {{area s} 100.00000005 {perimeter s} 50.0}
    expect_error "*area s*" { merge_library::compare_junctions $before {{area s} 100.0000002 {perimeter s} 50.0} }
    expect_error "*area s*" { merge_library::compare_junctions $before {{area s} 99.9999998 {perimeter s} 50.0} }
    expect_error "*set of nets*" { merge_library::compare_junctions $before {{area s} 100.0 {perimeter s} 50.0 {area d} 0.0} }
}
