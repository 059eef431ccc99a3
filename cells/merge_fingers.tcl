#!/usr/bin/env tclsh
set usage "usage: tclsh cells/merge_fingers.tcl EXTRACTED_SPICE MERGED_SPICE"

proc fail {message} {
    puts stderr "merge_fingers: $message"
    exit 1
}

source [file join [file dirname [file dirname [file normalize [info script]]]] checks values.tcl]

proc is_mosfet {model} {
    regexp {^sky130_fd_pr__[np]fet_} $model
}

# one device line of a transistor: nets, model and parameters
proc parse_mosfet {line number} {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] < 6} {
        error "line $number is garbled: a transistor needs four nets and a model"
    }
    lassign $words name drain gate source bulk model
    set params {}
    foreach word [lrange $words 6 end] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} $word -> key text]} {
            error "line $number is garbled: '$word' is no parameter"
        }
        set key [string tolower $key]
        if {[dict exists $params $key]} {
            error "line $number gives $key twice"
        }
        if {[catch {spice_number $text} value]} {
            error "line $number is garbled: $key $value"
        }
        dict set params $key $value
    }
    foreach key {w l} {
        if {![dict exists $params $key] || [dict get $params $key] <= 0} {
            error "line $number gives $name no positive $key"
        }
    }
    foreach key {ad as pd ps} {
        if {![dict exists $params $key]} { dict set params $key 0.0 }
        if {[dict get $params $key] < 0} { error "line $number gives $name a negative $key" }
    }

    # a device that is already merged counts as m fingers, and mult must agree
    set count [expr {[dict exists $params m] ? [dict get $params m] : 1.0}]
    if {$count < 1 || $count != round($count)} {
        error "line $number gives $name m=$count, which is no whole count"
    }
    if {[dict exists $params mult] && [dict get $params mult] != $count} {
        error "line $number gives $name mult=[dict get $params mult] against m=$count"
    }
    set params [dict remove $params m mult]
    return [dict create name $name drain $drain gate $gate source $source bulk $bulk \
        model $model params $params count [expr {int($count)}]]
}

# the netlist as lines, continuations joined; a transistor line is parsed
proc read_netlist {path} {
    if {![file isfile $path]} { error "no netlist $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set lines {}
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        set line [string trimright $line "\r"]
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} { error "line $number continues nothing" }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
        } else {
            lappend lines [list $number $line]
        }
    }

    set entries {}
    set subckt ""
    set ended 0
    foreach entry $lines {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$subckt ne ""} { error "line $number opens a second subcircuit" }
            if {[llength $words] < 2} { error "line $number is garbled: .subckt without a name" }
            set subckt [lindex $words 1]
        } elseif {$first eq ".ends"} {
            if {$subckt eq ""} { error "line $number closes no subcircuit" }
            set ended 1
        } elseif {[string match {x*} $first] && [llength $words] >= 6 && [is_mosfet [lindex $words 5]]} {
            if {$subckt eq "" || $ended} { error "line $number holds a transistor outside the subcircuit" }
            lappend entries [list mosfet [parse_mosfet $line $number]]
            continue
        } elseif {[string match {x*} $first] && [lsearch -regexp $words {^sky130_fd_pr__[np]fet_}] >= 0} {
            error "line $number is garbled: a transistor needs four nets and a model"
        }
        lappend entries [list text $line]
    }
    if {$subckt eq ""} { error "$path holds no .subckt" }
    if {!$ended} { error "$path has no .ends, so it is cut off" }
    return [dict create subckt $subckt entries $entries]
}

# drain and source are exchangeable, as in LVS
proc group_key {device} {
    set params {}
    dict for {key value} [dict get $device params] {
        if {$key ni {ad as pd ps}} { lappend params $key [format %.9g $value] }
    }
    set ends [lsort [list [dict get $device drain] [dict get $device source]]]
    list [dict get $device model] [dict get $device gate] [dict get $device bulk] $ends [lsort -stride 2 $params]
}

proc merge {netlist} {
    set groups {}
    set order {}
    foreach entry [dict get $netlist entries] {
        lassign $entry kind item
        if {$kind ne "mosfet"} {
            lappend order [list text $item]
            continue
        }
        set key [group_key $item]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create first $item count 0 drain_area 0.0 source_area 0.0 \
                drain_perimeter 0.0 source_perimeter 0.0]
            lappend order [list group $key]
        }
        set group [dict get $groups $key]
        set first [dict get $group first]
        set count [dict get $item count]
        set params [dict get $item params]
        if {[dict get $item drain] eq [dict get $first drain]} {
            set near {ad pd}
            set far {as ps}
        } else {
            set near {as ps}
            set far {ad pd}
        }
        dict incr group count $count
        dict set group drain_area [expr {[dict get $group drain_area] + $count * [dict get $params [lindex $near 0]]}]
        dict set group drain_perimeter [expr {[dict get $group drain_perimeter] + $count * [dict get $params [lindex $near 1]]}]
        dict set group source_area [expr {[dict get $group source_area] + $count * [dict get $params [lindex $far 0]]}]
        dict set group source_perimeter [expr {[dict get $group source_perimeter] + $count * [dict get $params [lindex $far 1]]}]
        dict set groups $key $group
    }

    # each merged finger carries the mean junction of its group, so m times
    # it gives each net exactly the area and perimeter of the fingers it replaces
    set devices {}
    foreach item $order {
        lassign $item kind value
        if {$kind eq "text"} {
            lappend devices [list text $value]
            continue
        }
        set group [dict get $groups $value]
        set first [dict get $group first]
        set count [dict get $group count]
        set params [dict get $first params]
        dict set params ad [expr {[dict get $group drain_area] / $count}]
        dict set params pd [expr {[dict get $group drain_perimeter] / $count}]
        dict set params as [expr {[dict get $group source_area] / $count}]
        dict set params ps [expr {[dict get $group source_perimeter] / $count}]
        dict set first params $params
        dict set first count $count
        lappend devices [list mosfet $first]
    }
    return $devices
}

proc device_line {device} {
    set line [join [list [dict get $device name] [dict get $device drain] [dict get $device gate] \
        [dict get $device source] [dict get $device bulk] [dict get $device model]]]
    dict for {key value} [dict get $device params] {
        append line " $key=[format %.10g $value]"
    }
    set count [dict get $device count]
    if {$count > 1} {
        append line " mult=$count m=$count"
    }
    return $line
}

# junction area and perimeter on each net, and fingers of each kind
proc junctions {devices} {
    set totals {}
    foreach item $devices {
        lassign $item kind device
        if {$kind ne "mosfet"} continue
        set count [dict get $device count]
        set params [dict get $device params]
        foreach {side area perimeter} [list drain ad pd source as ps] {
            set net [dict get $device $side]
            dict set totals "area $net" [expr {([dict exists $totals "area $net"] ? [dict get $totals "area $net"] : 0.0)
                + $count * [dict get $params $area]}]
            dict set totals "perimeter $net" [expr {([dict exists $totals "perimeter $net"] ? [dict get $totals "perimeter $net"] : 0.0)
                + $count * [dict get $params $perimeter]}]
        }
        set fingers "fingers [dict get $device model] [dict get $device gate] [format %.9g [dict get $params w]] [format %.9g [dict get $params l]]"
        dict set totals $fingers [expr {([dict exists $totals $fingers] ? [dict get $totals $fingers] : 0) + $count}]
    }
    return $totals
}

proc compare_junctions {before after} {
    if {[lsort [dict keys $before]] ne [lsort [dict keys $after]]} {
        error "the merged netlist changed the set of nets or fingers"
    }
    dict for {key value} $before {
        set merged [dict get $after $key]
        if {abs($merged - $value) > 1e-9 * max(abs($value), 1.0)} {
            error "$key is $merged after the merge against $value before"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} { fail $usage }
    lassign $argv source target
    if {[catch {read_netlist $source} netlist]} { fail $netlist }
    set fingers [llength [lsearch -all -index 0 [dict get $netlist entries] mosfet]]
    set devices [merge $netlist]

    set lines [list "* [dict get $netlist subckt], generated by cells/merge_fingers.tcl from $source with its parallel fingers merged"]
    foreach item $devices {
        lassign $item kind value
        lappend lines [expr {$kind eq "text" ? $value : [device_line $value]}]
    }
    set text "[join $lines \n]\n"

    # the written text is read back, so the check covers the printed numbers too
    set temporary $target.partial
    file mkdir [file dirname $target]
    set handle [open $temporary w]
    puts -nonewline $handle $text
    close $handle
    if {[catch {
        set written [read_netlist $temporary]
        compare_junctions [junctions [dict get $netlist entries]] [junctions [dict get $written entries]]
    } message]} {
        file delete $temporary
        fail "[dict get $netlist subckt]: $message"
    }
    file rename -force $temporary $target
    set merged [llength [lsearch -all -index 0 [dict get $written entries] mosfet]]
    puts "merge_fingers: [dict get $netlist subckt]: $fingers transistors into $merged"
}
