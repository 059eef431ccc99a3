#!/usr/bin/env tclsh
# usage: tclsh checks/net_wiring.tcl NETLIST NET ?NET ...?
set usage "usage: tclsh checks/net_wiring.tcl NETLIST NET ?NET ...?"

proc fail {message} {
    puts "net_wiring: $message"
    exit 1
}

source [file join [file dirname [file normalize [info script]]] values.tcl]

if {[llength $argv] < 2} { fail $usage }
set nets [lrange $argv 1 end]
set text [read_text [lindex $argv 0]]

# capacitors, each counted at both of its nets, and each net's partners
regsub -all {\n\+} $text " " text
set totals [dict create]
set partners [dict create]
set count 0
set number 0
foreach line [split $text \n] {
    incr number
    set words [regexp -all -inline {\S+} $line]
    if {![string match -nocase c* [lindex $words 0]]} continue
    if {[llength $words] < 4 || [catch {spice_number [lindex $words 3]} value] || $value < 0} {
        fail "[lindex $argv 0] line $number is garbled: $line"
    }
    lassign $words - first second
    incr count
    foreach {net other} [list $first $second $second $first] {
        dict set totals $net [expr {[dict exists $totals $net] ? [dict get $totals $net] + $value : $value}]
        set key [list $net $other]
        dict set partners $key [expr {[dict exists $partners $key] ? [dict get $partners $key] + $value : $value}]
    }
}
if {$count == 0} { fail "[lindex $argv 0] holds no capacitor" }

# each net's total in fF, and its three largest partners
foreach net $nets {
    if {![dict exists $totals $net]} { fail "no capacitor touches net $net" }
    set list {}
    dict for {key value} $partners {
        if {[lindex $key 0] eq $net} { lappend list [list [lindex $key 1] $value] }
    }
    set largest [lrange [lsort -real -decreasing -index 1 $list] 0 2]
    puts [format "%s %.1f fF: %s" $net [expr {[dict get $totals $net] * 1e15}] \
        [join [lmap item $largest { format "%s %.1f" [lindex $item 0] [expr {[lindex $item 1] * 1e15}] }] ", "]]
}
