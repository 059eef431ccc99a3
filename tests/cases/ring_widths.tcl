# run inside Magic by tests/guard_rings.test.tcl: guard_ring at several widths, as GDS
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require snofloor
set out [file join $root build tests ring_widths]
file delete -force $out
file mkdir $out
cd $out
units microns
snap internal
drc off

foreach {kind width} {ptap 0.29 ntap 0.29 ptap 0.5 ntap 0.75 ptap 1.0 ntap 2.0} {
    set cell guard_ring_${kind}_[string map {. p} $width]
    if {[catch {
        snofloor::guard_ring $cell {0 0 7.3 5.1} width $width kind $kind net vss
        load $cell
        select top cell
        gds write [file join $out $cell.gds]
    } message]} {
        puts "result $cell error [string map {\n { }} $message]"
    } else {
        puts "result $cell ok"
    }
}

puts "cases done"
quit -noprompt
