# sourced by each *_params.tcl case script, inside Magic
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require snofloor
set out [file join $root build tests generators]
file mkdir $out
cd $out
units microns
snap internal
drc off

proc report {name code message} {
    if {$code} {
        puts "result $name error [string map {\n { }} $message]"
    } else {
        puts "result $name ok"
    }
}
