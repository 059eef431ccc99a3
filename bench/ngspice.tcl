# Procedures that the OTA's command benches (two_states.tcl, inband.tcl)
# share: reading and writing files, netlist cards, the sign-off's start-up
# lines, and one ngspice run whose log voids it on any error line.
# A bench sets bench_name before it sources this file.

proc fail {message} {
    puts "$::bench_name: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {
        set handle [open $path]
        set text [read $handle]
        close $handle
    } message]} {
        fail "cannot read $path: $message"
    }
    return [string map [list \r ""] $text]
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# a finite number as ngspice prints it
proc is_number {text} {
    expr {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text] && abs($text) < 1e300}
}

# netlist lines with their continuations joined
proc cards {text} {
    regsub -all {\n[ \t]*\+} $text " " text
    split $text \n
}

proc words {card} {
    regexp -all -inline {\S+} [string tolower $card]
}

# the subcircuit of an instance card
proc instance_cell {words} {
    lindex [lmap word $words { expr {[string match *=* $word] ? [continue] : $word} }] end
}

# subcircuits and the ones each instantiates
proc subcircuits {text} {
    set cells {}
    set current ""
    foreach card [cards $text] {
        set words [words $card]
        switch -glob -- [lindex $words 0] {
            .subckt {
                set current [lindex $words 1]
                dict set cells $current {}
            }
            .ends { set current "" }
            x* {
                if {$current ne ""} { dict lappend cells $current [instance_cell $words] }
            }
        }
    }
    return $cells
}

# Rewrite xdut.xclock.slave as xdut.xclock_slave where the netlist's cell is flat,
# as the sign-off does for its decks, since the extraction names inner nets by path.
proc flatten {text instance} {
    regsub -all {\W} $instance {\\&} quoted
    set pattern "(?:^|\[^\\w.\])$quoted\\.((?:x\[\\w\\\[\\\]\]*\\.)+)"
    set start 0
    while {[regexp -nocase -indices -start $start $pattern $text -> path]} {
        lassign $path first last
        set text [string replace $text $first $last [string map {. _} [string range $text $first $last]]]
        set start [expr {$last + 1}]
    }
    return $text
}

# The header, netlist and run folder that signoff gives a command, as a
# dict of normalised paths, each checked; more variables that must be set
# may be named.
proc signoff_paths {{names {}}} {
    global env
    foreach name [list SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR {*}$names] {
        if {![info exists env($name)] || $env($name) eq ""} { fail "$name is not set" }
    }
    set paths [dict create header [file normalize $env(SIGNOFF_HEADER)] \
        netlist [file normalize $env(SIGNOFF_NETLIST)] work [file normalize $env(SIGNOFF_DIR)]]
    foreach key {header netlist} {
        if {![file isfile [dict get $paths $key]]} { fail "no file [dict get $paths $key]" }
    }
    if {![file isdirectory [dict get $paths work]]} { fail "SIGNOFF_DIR [dict get $paths work] is no folder" }
    return $paths
}

proc need_ngspice {} {
    set ngspice [auto_execok ngspice]
    if {$ngspice eq ""} { fail "no ngspice on PATH" }
    return $ngspice
}

# The sign-off's start-up lines, to be copied into each run folder, since
# ngspice reads the .spiceinit there in place of the one in SPICE_USERINIT_DIR;
# one thread a run.
proc startup_lines {} {
    global env
    set startup [list "set num_threads=1"]
    if {[info exists env(SPICE_USERINIT_DIR)] && $env(SPICE_USERINIT_DIR) ne ""} {
        set path [file join $env(SPICE_USERINIT_DIR) .spiceinit]
        if {![file isfile $path]} { fail "SPICE_USERINIT_DIR holds no .spiceinit ($path)" }
        foreach line [split [read_text $path] \n] {
            if {[string trim $line] eq "" || [string match -nocase *num_threads* $line]} continue
            lappend startup $line
        }
    }
    return $startup
}

# lines that void a run
set ngspice_errors {
    {(?i)^\s*(error|fatal)\M(?!\s*=)}
    {(?i)simulation\(s\) aborted}
    {(?i)interrupted due to error}
    {(?i)timestep too small}
    {(?i)no such command}
    {(?i)is not a valid .* line, ignored}
    {(?i)^\s*undefined parameter}
    {(?i)unable to open}
    {(?i)too (few|many) parameters for subcircuit}
    {(?i)^\s*\.?meas(ure)?\s.*\sfailed!}
}

# Write run.sp and .spiceinit into an emptied folder; the command that runs it there.
proc prepare_run {folder text startup ngspice {prefix {}}} {
    file delete -force $folder
    file mkdir $folder
    write_text [file join $folder .spiceinit] "[join $startup \n]\n"
    write_text [file join $folder run.sp] $text
    return [list {*}$prefix {*}$ngspice -b run.sp]
}

# The log of a run that has ended, or a failure that names the run by label
# ("in state p1"): a start that failed, an exit status, a kill or an error
# line in the log.
proc finish_run {folder label status message options} {
    global ngspice_errors
    set log [file join $folder run.log]
    if {$status && [lindex [dict get $options -errorcode] 0] ni {CHILDSTATUS CHILDKILLED}} {
        fail "ngspice did not run $label: [lindex [split $message \n] 0]"
    }
    if {![file isfile $log]} { fail "ngspice wrote no log $label" }
    set output [read_text $log]
    set errors [expr {[file isfile [file join $folder run.err]] ? [read_text [file join $folder run.err]] : ""}]
    foreach line [split "$errors\n$output" \n] {
        foreach pattern $ngspice_errors {
            if {[regexp $pattern $line]} {
                fail "ngspice failed $label: [string trim $line] (log $log)"
            }
        }
    }
    if {$status} {
        lassign [dict get $options -errorcode] kind process code
        if {$kind eq "CHILDSTATUS"} { fail "ngspice exited with status $code $label (log $log)" }
        fail "ngspice was killed by $code $label (log $log)"
    }
    return $output
}

# one run in its own folder, waited for; its log
proc run_ngspice {folder text startup ngspice label {prefix {}}} {
    set command [prepare_run $folder $text $startup $ngspice $prefix]
    set start [pwd]
    cd $folder
    set status [catch {exec {*}$command >run.log 2>run.err} message options]
    cd $start
    return [finish_run $folder $label $status $message $options]
}
