# The kit sizes a device's mismatch by its mult parameter, not by m, so a
# kit device with m=N and no mult=N gets one draw sized for one finger.
proc schematic_problems {path} {
    set problems {}
    set handle [open $path]
    set number 0
    foreach line [split [read $handle] \n] {
        incr number
        if {![regexp -nocase {^x} $line]} continue
        set m [regexp -inline -nocase {\sm=(\S+)} $line]
        set mult [regexp -inline -nocase {\smult=(\S+)} $line]
        if {[regexp {\ssky130_fd_pr__\S+} $line]} {
            if {$m ne "" && ($mult eq "" || [lindex $mult 1] ne [lindex $m 1])} {
                lappend problems "line $number: m=[lindex $m 1] without an equal mult"
            }
        } elseif {$m ne ""} {
            lappend problems "line $number: m= on an own subcircuit"
        }
    }
    close $handle
    return $problems
}

foreach path [lsort [glob -nocomplain -directory [file join $root cells prims] *.spice]] {
    case schematic_[file rootname [file tail $path]] [list apply {{path} {
        set problems [schematic_problems $path]
        if {[llength $problems]} { error [join $problems "; "] }
    }} $path]
}

# the lint itself, on lines written here
case schematic_lint_cases {
    set path [file join $build lint.spice]
    set handle [open $path w]
    puts $handle "xa d g s b sky130_fd_pr__pfet_01v8_lvt w=1 l=1 mult=4 m=4"
    puts $handle "xb d g s b sky130_fd_pr__pfet_01v8_lvt w=1 l=1 m=4"
    puts $handle "xc d g s b sky130_fd_pr__nfet_01v8 w=1 l=1 mult=2 m=4"
    puts $handle "xd a b own_cell m=2"
    puts $handle "xe a b own_cell"
    close $handle
    set problems [schematic_problems $path]
    set expected {{line 2: m=4 without an equal mult} {line 3: m=4 without an equal mult} {line 4: m= on an own subcircuit}}
    if {$problems ne $expected} { error "got: $problems" }
}
