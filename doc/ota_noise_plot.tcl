#!/usr/bin/env tclsh
# The plot of doc/ota_noise.rst: the input-referred density of the OTA over
# 0.25 to 10 kHz from the spectrum.csv files that bench/inband.tcl writes,
# chopped and with the chopper held, beside the .noise density and its fit.
#
#   tclsh doc/ota_noise_plot.tcl CHOPPED.csv HELD.csv OUT.png [OUT.mvg]
#   tclsh doc/ota_noise_plot.tcl CHOPPED.csv HELD.csv --mvg-only OUT.mvg
#
# It renders the drawing, in ImageMagick's vector graphics, with ImageMagick's
# convert and the DejaVu Sans font, and writes it to OUT.mvg for reading
# when that is given; --mvg-only writes the drawing and renders nothing. A file that is missing, holds another header, a value that is
# no positive number or a frequency that does not rise fails.

proc fail {message} {
    puts stderr "ota_noise_plot: $message"
    exit 1
}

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

# the frame: 100 Hz to 20 kHz, and 5 to 500 nV/rtHz, both logarithmic
set width 720
set height 480
set left 80
set right 690
set top 30
set bottom 420
set fmin 100.0
set fmax 20e3
set vmin 5.0
set vmax 500.0
proc x {frequency} {
    global left right fmin fmax
    format %.1f [expr {$left + ($right - $left) * log10($frequency / $fmin) / log10($fmax / $fmin)}]
}
proc y {density} {
    global top bottom vmin vmax
    format %.1f [expr {$bottom - ($bottom - $top) * log10($density / $vmin) / log10($vmax / $vmin)}]
}

set draw [list "viewbox 0 0 $width $height" "font 'DejaVu-Sans'" "font-size 13" "stroke-width 1"]
# grid at 1, 2 and 5 of each decade, labels at the decades and the band's ends
lappend draw "stroke '#dddddd'" "fill none"
foreach decade {100 1000 10000} {
    foreach factor {1 2 5} {
        set frequency [expr {$decade * $factor}]
        if {$frequency > $fmax} continue
        lappend draw "line [x $frequency],$top [x $frequency],$bottom"
    }
}
foreach value {5 10 20 50 100 200 500} {
    lappend draw "line $left,[y $value] $right,[y $value]"
}
lappend draw "stroke '#999999'" "stroke-dasharray 4 4"
foreach edge {250 10000} { lappend draw "line [x $edge],$top [x $edge],$bottom" }
lappend draw "stroke-dasharray none" "stroke black" "rectangle $left,$top $right,$bottom"
lappend draw "stroke none" "fill black" "text-anchor middle"
foreach {frequency label} {100 100 1000 1k 10000 10k 250 0.25k 20000 20k} {
    lappend draw "text [x $frequency],[expr {$bottom + 18}] '$label'"
}
lappend draw "text [expr {($left + $right) / 2}],[expr {$bottom + 40}] 'frequency (Hz)'"
lappend draw "text-anchor end"
foreach value {5 10 20 50 100 200 500} {
    lappend draw "text [expr {$left - 6}],[expr {[y $value] + 4}] '$value'"
}
lappend draw "push graphic-context" "translate 22,[expr {($top + $bottom) / 2}]" "rotate -90" \
    "text-anchor middle" "text 0,0 'input-referred noise (nV/rtHz)'" "pop graphic-context"

# the curves: column 1 of each file as points and lines, columns 2 and 3 of
# the chopped file as lines
proc polyline {rows column} {
    set points {}
    foreach row $rows { lappend points "[x [lindex $row 0]],[y [lindex $row $column]]" }
    return "polyline [join $points { }]"
}
lappend draw "fill none" "stroke-width 2"
lappend draw "stroke '#1f77b4'" [polyline $held 1]
lappend draw "stroke '#d62728'" [polyline $chopped 1]
lappend draw "stroke-width 1.5" "stroke black" [polyline $chopped 2]
lappend draw "stroke-dasharray 6 4" "stroke '#2ca02c'" [polyline $chopped 3] "stroke-dasharray none"

# the legend
set row 0
lappend draw "text-anchor start"
foreach {colour label dashed} {
    "#1f77b4" "transient, chopper held" 0
    "#d62728" "transient, chopping" 0
    "black" ".noise, chopper held" 0
    "#2ca02c" "fit: white + 1/f^alpha" 1
} {
    set ly [expr {$top + 20 + 20 * $row}]
    lappend draw "fill none" "stroke '$colour'" "stroke-width 2"
    if {$dashed} { lappend draw "stroke-dasharray 6 4" }
    lappend draw "line [expr {$right - 230}],$ly [expr {$right - 200}],$ly" "stroke-dasharray none"
    lappend draw "stroke none" "fill black" "text [expr {$right - 192}],[expr {$ly + 4}] '$label'"
    incr row
}

if {$mvg ne ""} {
    set handle [open $mvg w]
    puts $handle [join $draw \n]
    close $handle
}
if {!$render} {
    puts "ota_noise_plot: wrote $mvg"
    exit 0
}
set convert [auto_execok convert]
if {$convert eq ""} { fail "no ImageMagick convert on PATH" }
# the drawing goes in as an argument, since the usual security policy of
# ImageMagick forbids reading it from a file (-draw @file)
if {[catch {exec {*}$convert -size ${width}x$height xc:white -draw [join $draw \n] -strip $png} message]} {
    fail "convert failed: $message"
}
puts "ota_noise_plot: wrote $png"
