#!/usr/bin/env tclsh
# Waveforms of one run of the offset-terms study over the last of four chopper
# periods of its first half: the run folder's netlist (with its source) under
# a transient of its own, which saves the nodes and the drain currents below.
set usage "usage: tclsh bench/offset_waves.tcl RUN_FOLDER ?RUN_FOLDER ...?"

proc fail {message} {
    puts "offset_waves: $message"
    exit 1
}

source [file join [file dirname [file dirname [file normalize [info script]]]] checks values.tcl]

# name and vector, drain currents of the kit devices through their inner model
set vectors {
    out  v(out)
    a    v(xdut.a)
    b    v(xdut.b)
    g1   v(xdut.g1)
    g2   v(xdut.g2)
    p1   v(xdut.p1)
    id3  @m.xdut.xload.xm3.msky130_fd_pr__nfet_01v8_lvt[id]
    id4  @m.xdut.xload.xm4.msky130_fd_pr__nfet_01v8_lvt[id]
    ida  @m.xdut.xpair.xa.msky130_fd_pr__pfet_01v8_lvt[id]
    idb  @m.xdut.xpair.xb.msky130_fd_pr__pfet_01v8_lvt[id]
    id6  @m.xdut.xm6.msky130_fd_pr__nfet_01v8_lvt[id]
}
set period 10e-6
set start 2.5e-6
set periods 4

# the deck of a run folder with its control block replaced
proc wave_deck {text} {
    variable vectors
    variable period
    variable start
    variable periods
    set at [string first "\n.control" $text]
    if {$at < 0} { error "the deck has no .control block" }
    set names [dict values $vectors]
    set finish [expr {$start + $periods * $period}]
    append deck [string range $text 0 $at] \
        ".control\noption reltol=1e-5\nsave [join $names]\n" \
        "tran 1u $finish\nwrdata waves.txt [join $names]\n.endc\n.end\n"
    return $deck
}

# time-weighted mean of a sampled vector between two times
proc mean {times values from to} {
    set area 0.0
    for {set i 1} {$i < [llength $times]} {incr i} {
        set t0 [lindex $times [expr {$i - 1}]]
        set t1 [lindex $times $i]
        if {$t1 <= $from || $t0 >= $to} continue
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        set left [expr {max($t0, $from)}]
        set right [expr {min($t1, $to)}]
        set slope [expr {($v1 - $v0) / ($t1 - $t0)}]
        set at_left [expr {$v0 + $slope * ($left - $t0)}]
        set at_right [expr {$v0 + $slope * ($right - $t0)}]
        set area [expr {$area + 0.5 * ($at_left + $at_right) * ($right - $left)}]
    }
    expr {$area / ($to - $from)}
}

# the vectors of wrdata's output, each column pair a time and a value
proc read_waves {path count} {
    set times {}
    foreach line [split [string trim [read_text $path]] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 * $count} { error "$path: a line of [llength $words] words, [expr {2 * $count}] expected" }
        lappend times [lindex $words 0]
        for {set k 0} {$k < $count} {incr k} { lappend column($k) [lindex $words [expr {2 * $k + 1}]] }
    }
    if {[llength $times] < 100} { error "$path holds [llength $times] points" }
    set result [list $times]
    for {set k 0} {$k < $count} {incr k} { lappend result $column($k) }
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![llength $argv]} { fail $usage }
    foreach folder $argv {
        # signoff's own ngspice settings, which the study keeps beside its runs
        set init [file normalize [file join [file dirname $folder] spice]]
        if {![file isfile [file join $init .spiceinit]]} { fail "no .spiceinit of the study in $init" }
        foreach name {run.sp cells.spice} {
            if {![file isfile [file join $folder $name]]} { fail "$folder holds no $name" }
        }
        set work [file join $folder waves]
        file delete -force $work
        file mkdir $work
        file copy [file join $folder cells.spice] $work
        if {[catch {wave_deck [read_text [file join $folder run.sp]]} deck]} { fail "$folder: $deck" }
        set handle [open [file join $work run.sp] w]
        puts -nonewline $handle $deck
        close $handle
        if {[catch {exec sh -c "cd '$work' && OMP_NUM_THREADS=1 SPICE_USERINIT_DIR='$init' exec ngspice -b run.sp > run.log 2>&1"} message]} {
            fail "$folder: ngspice failed ($message)"
        }
        if {[catch {read_waves [file join $work waves.txt] [dict size $vectors]} columns]} { fail $columns }
        set times [lindex $columns 0]
        set index 1
        foreach name [dict keys $vectors] {
            set wave($name) [lindex $columns $index]
            incr index
        }
        set from [expr {$start + ($periods - 1) * $period}]
        set to [expr {$from + $period}]
        puts [format "offset_waves: %s, last period %.1f us to %.1f us" $folder [expr {1e6 * $from}] [expr {1e6 * $to}]]
        set means {}
        foreach name [dict keys $vectors] {
            set value [mean $times $wave($name) $from $to]
            set scale [expr {[string match id* $name] ? 1e6 : 1e3}]
            lappend means [format "%s %.4f %s" $name [expr {$scale * $value}] [expr {$scale == 1e6 ? "uA" : "mV"}]]
        }
        puts "means: [join $means {, }]"
        puts [format "%8s %9s %9s %9s %9s %9s %9s %9s" t_us out_mV b_mV a_mV g1-g2_mV id3_uA id4_uA id6_uA]
        for {set step 0} {$step <= 20} {incr step} {
            set t [expr {$from + $step * $period / 20}]
            set i 0
            while {$i < [llength $times] - 1 && [lindex $times $i] < $t} { incr i }
            set row [list [format %.2f [expr {1e6 * [lindex $times $i]}]]]
            foreach name {out b a} { lappend row [format %.1f [expr {1e3 * [lindex $wave($name) $i]}]] }
            lappend row [format %.3f [expr {1e3 * ([lindex $wave(g1) $i] - [lindex $wave(g2) $i])}]]
            foreach name {id3 id4 id6} { lappend row [format %.3f [expr {1e6 * [lindex $wave($name) $i]}]] }
            puts [format "%8s %9s %9s %9s %9s %9s %9s %9s" {*}$row]
        }
    }
}
