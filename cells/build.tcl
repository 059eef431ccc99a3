# usage: CELL=name PARAMS=file OUT=folder magic -dnull -noconsole -rcfile ... cells/build.tcl
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]

# a batch Magic exits 0 after an error, so every failure ends in exit 1 here
if {[catch {
    package require snofloor
    set cell $env(CELL)
    lassign [snofloor::params_file $env(PARAMS)] generator options
    set out [file normalize $env(OUT)]
    file mkdir $out
    cd $out
    units microns
    snap internal
    drc off
    snofloor::$generator $cell {*}$options
    load $cell
    select top cell
    gds write [file join $out $cell.gds]
} message]} {
    puts stderr "build of $env(CELL) failed: $message"
    exit 1
}
quit -noprompt
