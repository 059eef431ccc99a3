# cases of doc/ota_noise_plot.tcl, the plot of the in-band noise study; the
# drawing only (--mvg-only), since CI does not install ImageMagick
set noise_plot_work [file join $build noise_plot]
file delete -force $noise_plot_work
file mkdir $noise_plot_work

# a spectrum.csv of the bench's header and rows, with each row's text given
proc noise_plot_csv {name rows} {
    global noise_plot_work
    set path [file join $noise_plot_work $name.csv]
    set handle [open $path w]
    puts $handle [join [list frequency_hz,density_nv,noise_nv,fit_nv {*}$rows] \n]
    close $handle
    return $path
}

proc noise_plot {args} {
    global root
    list [info nameofexecutable] [file join $root doc ota_noise_plot.tcl] {*}$args
}

# Two spectra give the band's two edges and four curves, each through its
# own points at 250 Hz and 10 kHz: x from 100 Hz to 20 kHz over 80 to 690,
# y from 5 to 500 nV over 420 to 30.
case noise_plot_curves {
    set rows {250,20,80,80 1000,14,38,38 10000,15,17,17}
    set path [noise_plot_csv good $rows]
    set held [noise_plot_csv held {250,90,80,80 1000,40,38,38 10000,18,17,17}]
    set mvg [file join $noise_plot_work good.mvg]
    expect_pass {*}[noise_plot $path $held --mvg-only $mvg]
    set handle [open $mvg]
    set text [read $handle]
    close $handle
    set lines [regexp -all -inline -line {^polyline .*$} $text]
    if {[llength $lines] != 6} { error "[llength $lines] polylines, 6 expected" }
    # x of 250 Hz: 80 + 610 log10(2.5) / log10(200); y of 20 nV: 420 - 390 log10(4) / 2
    set x [format %.1f [expr {80 + 610 * log10(2.5) / log10(200)}]]
    set y [format %.1f [expr {420 - 390 * log10(4) / 2}]]
    if {[lindex $lines 0] ne "polyline $x,420.0 $x,30.0"} { error "the band's lower edge is not at $x: [lindex $lines 0]" }
    if {[lindex $lines 3] ne "polyline $x,$y [lindex [lindex $lines 3] 2] [lindex [lindex $lines 3] 3]"} {
        error "the chopped curve does not start at $x,$y: [lindex $lines 3]"
    }
    set x [format %.1f [expr {80 + 610 * 2 / log10(200)}]]
    set y [format %.1f [expr {420 - 390 * log10(17 / 5.0) / 2}]]
    if {[lindex [lindex $lines 4] end] ne "$x,$y"} { error "the .noise curve does not end at $x,$y: [lindex $lines 4]" }
}

# missing, garbled or short files, and a call without its files, fail
case noise_plot_garbled {
    set held [noise_plot_csv held2 {250,90,80,80 1000,40,38,38}]
    set mvg [file join $noise_plot_work garbled.mvg]
    foreach {pattern rows} {
        "*'abc' is no positive number*" {250,abc,80,80 1000,14,38,38}
        "*'-3' is no positive number*" {250,-3,80,80 1000,14,38,38}
        "*holds 3 values, not 4*" {250,20,80 1000,14,38,38}
        "*the frequency does not rise*" {1000,14,38,38 250,20,80,80}
        "*fewer than two rows*" {250,20,80,80}
    } {
        expect_fail $pattern {*}[noise_plot [noise_plot_csv garbled $rows] $held --mvg-only $mvg]
    }
    set path [file join $noise_plot_work header.csv]
    set handle [open $path w]
    puts $handle "frequency,density\n250,20"
    close $handle
    expect_fail "*does not start with the header*" {*}[noise_plot $path $held --mvg-only $mvg]
    expect_fail "*cannot read*" {*}[noise_plot [file join $noise_plot_work absent.csv] $held --mvg-only $mvg]
    expect_fail "*usage:*" {*}[noise_plot $held]
    expect_fail "*--mvg-only needs*" {*}[noise_plot $held $held --mvg-only]
}
