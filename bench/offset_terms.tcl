#!/usr/bin/env tclsh
# The offset terms of the OTA's schematic: a source in series with the gate of
# one device of each matched group, in a copy of the offset bench's netlist
# (never in cells/), at each of a fixed list of voltages, through the
# unchanged offset bench. Writes build/offset_terms/runs.csv and fits each
# group's linear and square coefficient in each half (checks/offset_fit.tcl).
set usage "usage: tclsh bench/offset_terms.tcl ?-jobs N? ?-config signoff/ota.toml? CORNER ?CORNER ...?"
set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts "offset_terms: $message"
    exit 1
}

source [file join $root checks values.tcl]

# group, subcircuit, device: one device of each matched pair, the side whose
# gate the design review's trace used
set groups {
    pair      pair_ota   xa
    pcascode  ota        xm2c
    load      mirror_ota xm4
    ncascode  mirror_ota xm4c
    m6        ota        xm6
}
# millivolts in series with the gate; 0 is the group's own run without a shift
set voltages {-5 -2 -1 0 1 2 5}

# the netlist with a source of mv in series with the gate of one device; the
# device line must be found once, in its subcircuit, on one line
proc insert_source {text subckt device mv} {
    set lines [split $text \n]
    set inside 0
    set found {}
    set index 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[string tolower [lindex $words 1]] eq [string tolower $subckt]}]
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && $first eq [string tolower $device]} {
            lappend found $index
        }
        incr index
    }
    if {[llength $found] != 1} {
        error "[llength $found] lines of $device in subcircuit $subckt, one expected"
    }
    set at [lindex $found 0]
    if {[string index [lindex $lines [expr {$at + 1}]] 0] eq "+"} {
        error "$device in $subckt continues on the next line"
    }
    set words [regexp -all -inline {\S+} [lindex $lines $at]]
    if {[llength $words] < 6} { error "$device in $subckt has too few words" }
    set gate [lindex $words 2]
    lset words 2 offset_term_gate
    set volts [expr {$mv * 1e-3}]
    set lines [lreplace $lines $at $at [join $words " "] "voffset_term offset_term_gate $gate dc $volts"]
    return [join $lines \n]
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# the figures that one run of the bench printed; a missing one is an error
proc bench_figures {log} {
    set result {}
    foreach name {vos_uv vos_swapped_uv settled_first settled_second} {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)\\s*\$" $log -> value]
            || ![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
            error "no $name in the run's log"
        }
        dict set result $name $value
    }
    return $result
}

# the driver, when run as a script (the tests source the procedures above)
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    # arguments
    set jobs 0
    set config signoff/ota.toml
    set corners {}
    while {[llength $argv]} {
        set argv [lassign $argv word]
        switch -- $word {
            -jobs { set argv [lassign $argv jobs] }
            -config { set argv [lassign $argv config] }
            default { lappend corners $word }
        }
    }
    if {![llength $corners]} { fail $usage }
    if {![string is integer -strict $jobs] || $jobs < 0} { fail "jobs '$jobs' is no count" }
    if {$jobs == 0} {
        set jobs [expr {[catch {exec nproc} count] ? 1 : $count}]
    }
    cd $root
    set out [file join build offset_terms]
    file delete -force $out
    file mkdir $out

    # one deck a corner from signoff, whose own folder is emptied by each sim
    set queue {}
    foreach corner $corners {
        set sim [file join build signoff ota.sim.offset spec offset $corner]
        if {[catch {exec signoff sim $config offset --schematic --samples 0 --corner $corner 2>@1} message]} {
            fail "signoff sim at $corner failed: [lindex [split $message \n] end]"
        }
        if {![file isfile [file join $sim run.sp]] || ![file isfile [file join $sim cells.spice]]} {
            fail "signoff sim at $corner left no run.sp and cells.spice in $sim"
        }
        set init [file join build signoff ota.sim.offset spice .spiceinit]
        if {![file isfile $init]} { fail "signoff sim at $corner left no $init" }
        set base [file join $out $corner base]
        file mkdir $base
        foreach name {run.sp cells.spice} { file copy [file join $sim $name] $base }
        # signoff's own ngspice settings (one thread, its behaviour flags)
        file mkdir [file join $out $corner spice]
        file copy $init [file join $out $corner spice]
        set cells [read_text [file join $base cells.spice]]
        foreach {group subckt device} $groups {
            foreach mv $voltages {
                set folder [file join $out $corner $group.$mv]
                file mkdir $folder
                file copy [file join $base run.sp] $folder
                if {[catch {insert_source $cells $subckt $device $mv} text]} { fail $text }
                write_file [file join $folder cells.spice] $text
                lappend queue [list $corner $group $device $mv $folder [file normalize [file join $out $corner spice]]]
            }
        }
    }

    # one ngspice on one thread a run folder, jobs at a time
    set running 0
    set results {}
    set failures {}
    proc finished {chan key folder} {
        global running results failures
        append ::logs($key) [read $chan]
        if {![eof $chan]} return
        fconfigure $chan -blocking 1
        set status [catch {close $chan} message]
        incr running -1
        write_file [file join $folder run.log] $::logs($key)
        if {$status} {
            lappend failures "$key: ngspice failed ([lindex [split $message \n] 0])"
        } elseif {[catch {bench_figures $::logs($key)} figures]} {
            lappend failures "$key: $figures"
        } else {
            dict set results $key $figures
        }
        set ::wake 1
    }
    while {[llength $queue] || $running} {
        while {$running < $jobs && [llength $queue]} {
            set queue [lassign $queue item]
            lassign $item corner group device mv folder init
            set key [list $corner $group $device $mv]
            set ::logs($key) ""
            set chan [open "|[list sh -c "cd '$folder' && OMP_NUM_THREADS=1 SPICE_USERINIT_DIR='$init' exec ngspice -b run.sp" 2>@1]" r]
            fconfigure $chan -blocking 0
            fileevent $chan readable [list finished $chan $key $folder]
            incr running
        }
        vwait ::wake
    }

    set handle [open [file join $out runs.csv] w]
    puts $handle "corner,group,device,mv,vos_uv,vos_swapped_uv,settled_first,settled_second"
    foreach key [lsort [dict keys $results]] {
        lassign $key corner group device mv
        set f [dict get $results $key]
        puts $handle [join [list $corner $group $device $mv [dict get $f vos_uv] [dict get $f vos_swapped_uv] \
            [dict get $f settled_first] [dict get $f settled_second]] ,]
    }
    close $handle
    foreach failure $failures { puts "offset_terms: $failure" }
    puts "offset_terms: [dict size $results] runs in [file join $out runs.csv], [llength $failures] failed"
    if {[llength $failures]} { exit 1 }
    if {[catch {exec [info nameofexecutable] [file join $root checks offset_fit.tcl] [file join $out runs.csv] 2>@1} report]} {
        puts $report
        exit 1
    }
    puts $report
}
