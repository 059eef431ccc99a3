#!/usr/bin/env tclsh
set usage "usage: tclsh bench/expand_fingers.tcl NETLIST EXPANDED"

proc fail {message} {
    puts stderr "expand_fingers: $message"
    exit 1
}

# A kit device of m=N becomes N devices of one finger, as Magic extracts
# them; the expanded netlist stands in for an extraction whose fingers are
# not merged, for timing the benches.
proc expand {text} {
    set lines {}
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} { error "line $number continues nothing" }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
        } else {
            lappend lines [list $number $line]
        }
    }

    set result {}
    set devices 0
    set fingers 0
    foreach entry $lines {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        set model [lsearch -inline -regexp $words {^sky130_fd_pr__}]
        if {![string match -nocase x* [lindex $words 0]] || $model eq ""} {
            lappend result $line
            continue
        }
        set count 1
        set kept {}
        foreach word $words {
            if {[regexp -nocase {^(m|mult)=(.*)$} $word -> key value]} {
                if {![string is integer -strict $value] || $value < 1} {
                    error "line $number gives $key=$value, which is no whole count"
                }
                if {[string tolower $key] eq "m"} { set count $value }
                continue
            }
            lappend kept $word
        }
        incr devices
        incr fingers $count
        if {$count == 1} {
            lappend result [join $kept]
            continue
        }
        for {set index 1} {$index <= $count} {incr index} {
            lappend result [join [lreplace $kept 0 0 "[lindex $kept 0]_$index"]]
        }
    }
    return [list [join $result \n] $devices $fingers]
}

if {[llength $argv] != 2} { fail $usage }
lassign $argv source target
if {![file isfile $source]} { fail "no netlist $source" }
set handle [open $source]
set text [read $handle]
close $handle
if {[catch {expand $text} result]} { fail "$source: $result" }
lassign $result expanded devices fingers
set handle [open $target w]
puts $handle $expanded
close $handle
puts "expand_fingers: $devices kit devices into $fingers"
