#!/usr/bin/env tclsh
# usage: tclsh tests/run.tcl [pattern]

set root [file dirname [file dirname [file normalize [info script]]]]
set build [file join $root build tests]
file mkdir $build

# The pattern lives in the harness's namespace, since the test files share the
# global one and a loop variable there once skipped every later case.
namespace eval harness {
    variable pattern [expr {[llength $::argv] ? [lindex $::argv 0] : "*"}]
    variable passed 0
    variable failed 0
    variable misses {}
    variable seen {}
}

# A case named in tests/misses still runs and is printed but is not counted
# as failed, and one that passes again fails until it is taken off the list.
set missfile [file join $root tests misses]
if {[file exists $missfile]} {
    set handle [open $missfile]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        dict set harness::misses [lindex $line 0] [lrange $line 1 end]
    }
    close $handle
}

proc case {name body} {
    if {![string match $harness::pattern $name]} return
    lappend harness::seen $name
    set listed [dict exists $harness::misses $name]
    set code [catch {uplevel #0 $body} message]
    if {$code == 0 || $code == 2} {
        if {$listed} {
            puts "FAIL $name (listed as a miss but passes: remove it from tests/misses)"
            incr harness::failed
        } else {
            puts "pass $name"
            incr harness::passed
        }
    } elseif {$listed} {
        puts "miss $name (listed: [dict get $harness::misses $name])"
        puts "     [lindex [split $message \n] 0]"
    } else {
        puts "FAIL $name"
        foreach line [lrange [split $message \n] 0 11] { puts "     $line" }
        incr harness::failed
    }
}

# run a command, return {status output}
proc run {args} {
    set status [catch {exec {*}$args 2>@1} output options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code eq "CHILDSTATUS"} {
            set status [lindex [dict get $options -errorcode] 2]
        } else {
            set status 1
        }
    }
    return [list $status $output]
}

# the command must succeed
proc expect_pass {args} {
    lassign [run {*}$args] status output
    if {$status != 0} {
        error "expected success, got exit $status: [string range $output end-600 end]"
    }
    return $output
}

# the command must fail and print something matching the glob pattern
proc expect_fail {pattern args} {
    lassign [run {*}$args] status output
    if {$status == 0} {
        error "expected a failure, got exit 0: [string range $output end-600 end]"
    }
    if {![string match -nocase $pattern $output]} {
        error "failed, but without '$pattern': [string range $output end-600 end]"
    }
    return $output
}

# a Tcl script must raise an error matching the glob pattern
proc expect_error {pattern script} {
    if {![catch {uplevel 1 $script} message]} {
        error "expected an error matching '$pattern', got none"
    }
    if {![string match -nocase $pattern $message]} {
        error "error '$message' does not match '$pattern'"
    }
}

# a copy of a signoff values file with the tt figure of one row, or its
# sigma over 30 samples, multiplied by a factor
proc values_scaled {source target row factor} {
    set handle [open $source]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    set found 0
    set result {}
    foreach line $lines {
        if {[regexp "^$row,(tt|\"tt, sigma of 30 samples\"),(\[^,\]+),(.*)$" $line -> where figure rest]} {
            set line "$row,$where,[expr {$figure * $factor}],$rest"
            incr found
        }
        lappend result $line
    }
    if {$found != 1} { error "$source holds $found tt lines of $row" }
    set handle [open $target w]
    puts $handle [join $result \n]
    close $handle
    return $target
}

# the lines of a bench deck between its title line and .end
proc deck_body {path} {
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.end\s*$} $line]} break
        lappend body $line
    }
    return $body
}

# A deck given as lines, run by ngspice on one thread in a fresh folder under
# build/tests; the exit status and the output. A prefix command (such as
# unshare) may run ngspice.
proc run_deck {folder lines {prefix {}}} {
    global build
    set work [file join $build $folder]
    file delete -force $work
    file mkdir $work
    set handle [open [file join $work run.sp] w]
    puts $handle [join $lines \n]
    close $handle
    set handle [open [file join $work .spiceinit] w]
    puts $handle "set num_threads=1"
    close $handle
    run sh -c {cd "$1" && shift && exec "$@" ngspice -b run.sp} sh $work {*}$prefix
}

# the kit header that signoff writes for the OTA's corner tt
proc tt_header {} {
    global root
    exec [info nameofexecutable] << [string map [list ROOT $root] {
        proc fail {message} { puts stderr $message; exit 1 }
        source [file join ROOT checks values.tcl]
        puts [join [kit_header [dict get [read_corners [file join ROOT signoff ota.limits.toml]] tt]] \n]
    }]
}

# The OTA's merged extraction, built only if it is missing, with the tt kit
# header and signoff's start-up lines for ngspice written into folder: a
# dict of the paths netlist, header and spice (the folder of .spiceinit).
proc tt_kit {folder} {
    global root
    set netlist [file join $root build merged ota.spice]
    if {![file exists $netlist]} { expect_pass make -C $root merged }
    file mkdir [file join $folder spice]
    set handle [open [file join $folder header.spice] w]
    puts $handle [tt_header]
    close $handle
    set handle [open [file join $folder spice .spiceinit] w]
    puts $handle [join {"set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10" "set ngbehavior=hsa"} \n]
    close $handle
    dict create netlist $netlist header [file join $folder header.spice] spice [file join $folder spice]
}

# run a deck of tests/cases with ngspice in a folder of its own, on one
# thread, and return the figures it prints under the given names
proc ngspice_figures {deck names} {
    global root build
    set work [file join $build ngspice [file rootname $deck]]
    file delete -force $work
    file mkdir $work
    file copy [file join $root tests cases $deck] $work
    set handle [open [file join $work .spiceinit] w]
    puts $handle "set num_threads=1"
    close $handle
    set output [expect_pass sh -c {cd "$1" && exec ngspice -b "$2"} sh $work $deck]
    set figures {}
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\\s*$" $output -> figure]} {
            error "ngspice printed no $name: [string range $output end-400 end]"
        }
        dict set figures $name $figure
    }
    return $figures
}

set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "/opt/eda/bin/python3"}]

foreach file [lsort [glob -nocomplain -directory [file join $root tests] *.test.tcl]] {
    if {[catch {source $file} message]} {
        puts "FAIL [file tail $file] (could not be read: $message)"
        incr harness::failed
    }
}

dict for {name reason} $harness::misses {
    if {[string match $harness::pattern $name] && $name ni $harness::seen} {
        puts "FAIL $name (listed in tests/misses but no such case ran)"
        incr harness::failed
    }
}

set listed [llength [lmap name $harness::seen {
    expr {[dict exists $harness::misses $name] ? $name : [continue]}
}]]
if {$listed} { puts "$listed listed misses (tests/misses), not counted as failures" }
puts "$harness::passed passed, $harness::failed failed"
exit [expr {$harness::failed > 0}]
