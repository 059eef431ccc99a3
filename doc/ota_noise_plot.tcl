#!/usr/bin/env tclsh
# The plot of doc/ota_noise.rst: the input-referred density of the OTA over
# 0.25 to 10 kHz from the spectrum.csv files that bench/inband.tcl writes,
# chopped and with the chopper held, beside the .noise density and its fit.
#
#   tclsh doc/ota_noise_plot.tcl CHOPPED.csv HELD.csv OUT.png [OUT.mvg]
#   tclsh doc/ota_noise_plot.tcl CHOPPED.csv HELD.csv --mvg-only OUT.mvg
#
# It renders the drawing with ImageMagick's convert (doc/plot.tcl), and
# writes it to OUT.mvg for reading when that is given; --mvg-only writes the
# drawing and renders nothing. A file that is missing, holds another header, a value that is
# no positive number or a frequency that does not rise fails.

proc fail {message} {
    puts stderr "ota_noise_plot: $message"
    exit 1
}

source [file join [file dirname [file normalize [info script]]] plot.tcl]

# rows {frequency density noise fit} of one spectrum.csv
proc read_spectrum {path} {
    if {[catch {open $path} handle]} { fail "cannot read $path" }
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[lindex $lines 0] ne "frequency_hz,density_nv,noise_nv,fit_nv"} {
        fail "$path does not start with the header frequency_hz,density_nv,noise_nv,fit_nv"
    }
    set rows {}
    set previous 0
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [split $line ,]
        if {[llength $values] != 4} { fail "$path line $number holds [llength $values] values, not 4" }
        foreach value $values {
            if {![string is double -strict $value] || $value <= 0 || $value > 1e30} {
                fail "$path line $number: '$value' is no positive number"
            }
        }
        if {[lindex $values 0] <= $previous} { fail "$path line $number: the frequency does not rise" }
        set previous [lindex $values 0]
        lappend rows $values
    }
    if {[llength $rows] < 2} { fail "$path holds fewer than two rows" }
    return $rows
}

if {[llength $argv] < 3 || [llength $argv] > 4} {
    fail "usage: tclsh doc/ota_noise_plot.tcl CHOPPED.csv HELD.csv OUT.png \[OUT.mvg\]"
}
lassign $argv chopped_path held_path png mvg
set render 1
if {$png eq "--mvg-only"} {
    if {$mvg eq ""} { fail "--mvg-only needs the drawing's file" }
    set render 0
}
set chopped [read_spectrum $chopped_path]
set held [read_spectrum $held_path]

# the frame: 100 Hz to 20 kHz and 5 to 500 nV/rtHz, both logarithmic, with
# the band's edges dashed
set panel [plot::panel {80 30 690 420} {log 100 20e3} {log 5 500}]
set draw [plot::axes $panel {100 100 200 {} 500 {} 1000 1k 2000 {} 5000 {} 10000 10k 20000 20k} \
    {5 5 10 10 20 20 50 50 100 100 200 200 500 500} "frequency (Hz)" "input-referred noise (nV/rtHz)"]
foreach edge {250 10000} { lappend draw {*}[plot::line $panel [list $edge 5 $edge 500] "#999999" 1 {4 4}] }

# the curves: column 1 of each file, and columns 2 and 3 of the chopped one
proc curve {rows column} {
    set points {}
    foreach row $rows { lappend points [lindex $row 0] [lindex $row $column] }
    return $points
}
lappend draw {*}[plot::line $panel [curve $held 1] "#1f77b4"] {*}[plot::line $panel [curve $chopped 1] "#d62728"] \
    {*}[plot::line $panel [curve $chopped 2] black 1.5] {*}[plot::line $panel [curve $chopped 3] "#2ca02c" 2 {6 4}] \
    {*}[plot::legend $panel {"#1f77b4" {} "transient, chopper held" "#d62728" {} "transient, chopping"
        black {} ".noise, chopper held" "#2ca02c" {6 4} "fit: white + 1/f^alpha"}]

plot::render $draw 720 480 [expr {$render ? $png : ""}] $mvg
if {$render} { puts "ota_noise_plot: wrote $png" } else { puts "ota_noise_plot: wrote $mvg" }
