# Procedures of the documents' plots: panels with linear or logarithmic
# axes, drawn as ImageMagick vector graphics (MVG) and rendered by convert
# with the DejaVu Sans font. A script sources this file and defines fail.

namespace eval plot {}

# A panel: its box in pixels and each axis as {log|linear low high}.
proc plot::panel {box xaxis yaxis} {
    lassign $box left top right bottom
    foreach axis [list $xaxis $yaxis] {
        lassign $axis kind low high
        if {$kind ni {log linear} || ![string is double -strict $low] || ![string is double -strict $high]
                || $high <= $low || ($kind eq "log" && $low <= 0)} {
            fail "the axis '$axis' is no axis"
        }
    }
    dict create left $left top $top right $right bottom $bottom x $xaxis y $yaxis
}

# a value's place on an axis, from 0 at low to 1 at high
proc plot::fraction {axis value} {
    lassign $axis kind low high
    if {$kind eq "log"} {
        if {$value <= 0} { return -1.0 }
        return [expr {log(double($value) / $low) / log(double($high) / $low)}]
    }
    expr {($value - $low) / double($high - $low)}
}

proc plot::x {panel value} {
    format %.1f [expr {[dict get $panel left] + ([dict get $panel right] - [dict get $panel left])
        * [plot::fraction [dict get $panel x] $value]}]
}

proc plot::y {panel value} {
    format %.1f [expr {[dict get $panel bottom] - ([dict get $panel bottom] - [dict get $panel top])
        * [plot::fraction [dict get $panel y] $value]}]
}

# grid lines and labels at the given values, the frame, and the axis titles
proc plot::axes {panel xticks yticks xtitle ytitle} {
    dict with panel {}
    set draw [list "push graphic-context" "stroke '#dddddd'" "stroke-width 1" "fill none"]
    foreach {value label} $xticks { lappend draw "line [plot::x $panel $value],$top [plot::x $panel $value],$bottom" }
    foreach {value label} $yticks { lappend draw "line $left,[plot::y $panel $value] $right,[plot::y $panel $value]" }
    lappend draw "stroke black" "rectangle $left,$top $right,$bottom" "stroke none" "fill black" \
        "font-size 13" "text-anchor middle"
    foreach {value label} $xticks {
        if {$label ne ""} { lappend draw "text [plot::x $panel $value],[expr {$bottom + 18}] '$label'" }
    }
    if {$xtitle ne ""} { lappend draw "text [expr {($left + $right) / 2}],[expr {$bottom + 38}] '$xtitle'" }
    lappend draw "text-anchor end"
    foreach {value label} $yticks {
        if {$label ne ""} { lappend draw "text [expr {$left - 6}],[expr {[plot::y $panel $value] + 4}] '$label'" }
    }
    lappend draw "push graphic-context" "translate [expr {$left - 58}],[expr {($top + $bottom) / 2}]" \
        "rotate -90" "text-anchor middle" "text 0,0 '$ytitle'" "pop graphic-context" "pop graphic-context"
    return $draw
}

# Tick values with labels at 1, 2 and 5 of each decade from low to high,
# labelled at each decade with the text that label gives the value.
proc plot::decades {low high label} {
    set ticks {}
    for {set exponent [expr {int(floor(log10($low)))}]} {pow(10, $exponent) <= $high} {incr exponent} {
        foreach factor {1 2 5} {
            set value [expr {$factor * pow(10, $exponent)}]
            if {$value < $low * 0.999 || $value > $high * 1.001} continue
            lappend ticks $value [expr {$factor == 1 ? [{*}$label $value] : ""}]
        }
    }
    return $ticks
}

# tick values from low to high in steps, each labelled with format
proc plot::steps {low high step format} {
    set ticks {}
    set count [expr {int(round(($high - $low) / double($step)))}]
    for {set index 0} {$index <= $count} {incr index} {
        set value [expr {$low + $index * $step}]
        lappend ticks $value [format $format $value]
    }
    return $ticks
}

# A line through points {x y ...} in a colour, dashed when dash is given
# (as "6 4"). Points outside the panel's x range are left out and y values
# are held to its range, since ImageMagick's clip paths in MVG proved
# unreliable.
proc plot::line {panel points colour {width 2} {dash ""}} {
    dict with panel {}
    set draw [list "push graphic-context" "fill none" "stroke '$colour'" "stroke-width $width"]
    if {$dash ne ""} { lappend draw "stroke-dasharray $dash" }
    set coordinates {}
    foreach {xvalue yvalue} $points {
        set across [plot::fraction $x $xvalue]
        if {$across < -1e-9 || $across > 1 + 1e-9} continue
        set up [plot::fraction $y $yvalue]
        set yvalue [expr {$up < 0 ? [lindex $y 1] : $up > 1 ? [lindex $y 2] : $yvalue}]
        lappend coordinates "[plot::x $panel $xvalue],[plot::y $panel $yvalue]"
    }
    if {[llength $coordinates] < 2} { fail "a line of fewer than two points lies in the panel" }
    lappend draw "polyline [join $coordinates { }]" "pop graphic-context"
}

# a marker (a ring) and a label beside it
proc plot::mark {panel xvalue yvalue text} {
    set px [plot::x $panel $xvalue]
    set py [plot::y $panel $yvalue]
    list "push graphic-context" "fill none" "stroke black" "stroke-width 1.5" \
        "circle $px,$py [expr {$px + 5}],$py" "stroke none" "fill black" "font-size 13" \
        "text-anchor end" "text [expr {$px - 8}],[expr {$py - 10}] '$text'" "pop graphic-context"
}

# the counts of values in count bins of width from low
proc plot::counts {values low width count} {
    set counts [lrepeat $count 0]
    foreach value $values {
        set bin [expr {int(floor(($value - $low) / double($width)))}]
        if {$bin < 0 || $bin >= $count} { fail "the value $value lies outside the histogram's bins" }
        lset counts $bin [expr {[lindex $counts $bin] + 1}]
    }
    return $counts
}

# Bars of counts in bins of width from low, in a colour, each bar shifted by
# offset of the bin (0 to 1) and share of it wide.
proc plot::bars {panel counts low width colour offset share} {
    set draw [list "push graphic-context" "stroke black" "stroke-width 1" "fill '$colour'"]
    set index 0
    foreach number $counts {
        if {$number > 0} {
            set start [expr {$low + ($index + $offset) * double($width)}]
            set end [expr {$start + $share * $width}]
            lappend draw "rectangle [plot::x $panel $start],[plot::y $panel $number] [plot::x $panel $end],[plot::y $panel 0]"
        }
        incr index
    }
    lappend draw "pop graphic-context"
}

# a legend of {colour dash label ...} rows at a corner of the panel
proc plot::legend {panel rows {corner top-right}} {
    dict with panel {}
    set draw [list "push graphic-context" "font-size 13"]
    set row 0
    foreach {colour dash label} $rows {
        set ly [expr {$corner eq "top-right" || $corner eq "top-left" ? $top + 18 + 18 * $row : $bottom - 14 - 18 * ([llength $rows] / 3 - 1 - $row)}]
        set lx [expr {$corner eq "top-right" || $corner eq "bottom-right" ? $right - 250 : $left + 14}]
        lappend draw "fill none" "stroke '$colour'" "stroke-width 2"
        lappend draw [expr {$dash eq "" ? "stroke-dasharray none" : "stroke-dasharray $dash"}]
        lappend draw "line $lx,$ly [expr {$lx + 30}],$ly" "stroke-dasharray none" "stroke none" "fill black" \
            "text-anchor start" "text [expr {$lx + 38}],[expr {$ly + 4}] '$label'"
        incr row
    }
    lappend draw "pop graphic-context"
}

# a title line above a panel
proc plot::title {panel text} {
    list "push graphic-context" "font-size 14" "fill black" "stroke none" "text-anchor start" \
        "text [dict get $panel left],[expr {[dict get $panel top] - 8}] '$text'" "pop graphic-context"
}

# Render a drawing of width x height to png, and write the drawing to mvg
# when that is not empty. Returns nothing; fails when convert is missing.
proc plot::render {draw width height png {mvg ""}} {
    set draw [list "viewbox 0 0 $width $height" "font 'DejaVu-Sans'" {*}$draw]
    if {$mvg ne ""} {
        set handle [open $mvg w]
        puts $handle [join $draw \n]
        close $handle
    }
    if {$png eq ""} return
    set convert [auto_execok convert]
    if {$convert eq ""} { fail "no ImageMagick convert on PATH" }
    # the drawing goes in as an argument, since the usual security policy of
    # ImageMagick forbids reading it from a file (-draw @file)
    if {[catch {exec {*}$convert -size ${width}x$height xc:white -draw [join $draw \n] -strip $png} message]} {
        fail "convert failed: $message"
    }
}
