proc snofloor::cap_mim_array {cell args} {
    set opts [options cap_mim_array $args {w REQUIRED l REQUIRED pattern REQUIRED dummy vss}]
    check_name cap_mim_array $cell

    # A unit is held to 30 um on a side, where the kit's own device procedure
    # stops.
    set w [length cap_mim_array w [dict get $opts w] 1.0]
    set l [length cap_mim_array l [dict get $opts l] 1.0]
    foreach name {w l} {
        if {[set $name] > 30.0} {
            fail "cap_mim_array: parameter '$name' = [set $name] um is above the 30 um unit limit; use more units"
        }
    }
    set rows [cap_pattern_rows cap_mim_array [dict get $opts pattern]]
    set dummy [dict get $opts dummy]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $dummy]} {
        fail "cap_mim_array: parameter 'dummy' = '$dummy' is no net name"
    }
    set names [lsort -unique [split [join $rows ""] ""]]
    set plates {}
    foreach name $names {
        set lower [string tolower $name]
        lappend plates t$lower b$lower
    }
    if {[string tolower $dummy] in $plates} {
        fail "cap_mim_array: parameter 'dummy' = '$dummy' is also the name of a capacitor plate"
    }
    centroid_check cap_mim_array $rows

    # The met3 plate reaches 0.2 um past the capm above and below and 0.5 um
    # at the sides, which hold the vias. Any other met3 keeps 1.34 um from a
    # capm (capm.11), and that sets the unit pitch.
    set surround 0.2
    set margin 0.5
    set inset 0.2
    set cover 0.05
    set apart 1.34

    # Interleaved top plates cannot all be joined in met4 without crossings,
    # and Magic does not stack a via4 on the mimcc. Each unit's met4 therefore
    # runs on beside the capm as a strip that carries a via4 up to a met5 bus
    # of its capacitor. Bottom plates drop through via2 to met2 buses, since
    # met3 straps would break capm.11. Dummies are tied in each unit and need
    # a bottom bus only.
    set bottoms [concat $names -]
    set tops $names
    set m2width 0.8
    set m2pitch 1.1
    set m5width 1.6
    set m5pitch 3.2
    set via4 1.18
    set overhang [expr {0.1 + $via4}]

    # unit pitch from the plate margins, the met4 strip and the bus stacks,
    # with 10 nm to spare for the snap of each row's centre to the grid
    set m2span [expr {(([llength $bottoms] - 1) * $m2pitch + $m2width) / 2.0}]
    set m5span [expr {(([llength $tops] - 1) * $m5pitch + $via4) / 2.0}]
    set above [expr {max($surround, $m2span - $l / 2.0)}]
    set strip [expr {max($l / 2.0 - $inset + $cover, $m5span)}]
    set pitchx [snap [expr {$w + $margin + $apart}]]
    set pitchy [expr {max($l + $above + $apart + 0.01, 2 * $strip + 0.41,
        [llength $tops] * $m5pitch, [llength $bottoms] * $m2pitch)}]
    variable grid
    set pitchy [snap [expr {ceil($pitchy / $grid - 1e-6) * $grid}]]

    # the pattern inside one ring of dummy units, first row at the bottom
    set columns [expr {[string length [lindex $rows 0]] + 2}]
    set ring [string repeat - $columns]
    set ringed [list $ring]
    foreach row $rows {
        lappend ringed -$row-
    }
    lappend ringed $ring

    # trunks: bottom plates in met3 on the left, top plates in met4 on the right
    set m3trunk 0.8
    set m4trunk 1.6
    set left [expr {-$apart - [llength $bottoms] * ($m3trunk + 0.4) + 0.4}]
    set edge [expr {($columns - 1) * $pitchx + $w + $overhang + 0.4}]
    set right [expr {$edge + [llength $tops] * ($m4trunk + 0.4) - 0.4}]
    set height [expr {[llength $ringed] * $pitchy}]
    variable length_limit
    if {max($right - $left, $height) > $length_limit} {
        fail "cap_mim_array: parameters 'pattern', 'w' and 'l' give an array of [snap [expr {$right - $left}]] um by [snap $height] um, beyond the $length_limit um length limit"
    }

    newcell $cell

    # units, each a met3 plate, the capm with its mimcc, and a met4 pad that
    # runs on over the right margin as the via4 strip
    set reach [dict create]
    set index 0
    foreach row $ringed {
        set y1 [expr {$index * $pitchy}]
        set y2 [expr {$y1 + $l}]
        set middle [snap [expr {$y1 + $l / 2.0}]]
        set column 0
        foreach letter [split $row ""] {
            set x1 [expr {$column * $pitchx}]
            set x2 [expr {$x1 + $w}]
            rect metal3 [expr {$x1 - $margin}] [expr {min($y1 - $surround, $middle - $m2span)}] \
                [expr {$x2 + $margin}] [expr {max($y2 + $surround, $middle + $m2span)}]
            rect metal4 [expr {$x1 + $inset - $cover}] [expr {min($y1 + $inset - $cover, $middle - $m5span)}] \
                [expr {$x2 + $overhang}] [expr {max($y2 - $inset + $cover, $middle + $m5span)}]
            rect mimcap $x1 $y1 $x2 $y2
            rect mimcc [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]

            # the bottom plate's via2 pair over its own met2 bus in the left margin
            set slot [lsearch $bottoms $letter]
            set by [expr {$middle + ($slot - ([llength $bottoms] - 1) / 2.0) * $m2pitch}]
            via2_pair [expr {$x1 - $margin / 2.0}] $by
            dict lappend reach b$letter,$index $x1

            # via3 from a dummy's met4 down to its own plate, or via4 from a
            # capacitor's strip up to its met5 bus
            if {$letter eq "-"} {
                rect via3 [expr {$x2 + 0.09}] [expr {$middle - 0.36}] [expr {$x2 + 0.41}] [expr {$middle - 0.04}]
                rect via3 [expr {$x2 + 0.09}] [expr {$middle + 0.04}] [expr {$x2 + 0.41}] [expr {$middle + 0.36}]
            } else {
                set slot [lsearch $tops $letter]
                set ty [expr {$middle + ($slot - ([llength $tops] - 1) / 2.0) * $m5pitch}]
                rect via4 [expr {$x2 + 0.1}] [expr {$ty - $via4 / 2.0}] [expr {$x2 + 0.1 + $via4}] [expr {$ty + $via4 / 2.0}]
                dict lappend reach t$letter,$index $x2
            }
            incr column
        }
        incr index
    }

    # met2 buses from the left trunks to the last unit of their net in each
    # row, and the met3 trunks that join them
    set slot 0
    foreach letter $bottoms {
        set x2 [expr {-$apart - $slot * ($m3trunk + 0.4)}]
        set x1 [expr {$x2 - $m3trunk}]
        set net [expr {$letter eq "-" ? $dummy : "b[string tolower $letter]"}]
        set low ""
        for {set index 0} {$index < [llength $ringed]} {incr index} {
            if {![dict exists $reach b$letter,$index]} continue
            set middle [snap [expr {$index * $pitchy + $l / 2.0}]]
            set by [expr {$middle + ($slot - ([llength $bottoms] - 1) / 2.0) * $m2pitch}]
            set last [tcl::mathfunc::max {*}[dict get $reach b$letter,$index]]
            rect metal2 $x1 [expr {$by - $m2width / 2.0}] [expr {$last - 0.05}] [expr {$by + $m2width / 2.0}]
            via2_pair [expr {($x1 + $x2) / 2.0}] $by
            if {$low eq ""} { set low $by }
            set high $by
        }
        rect metal3 $x1 [expr {$low - $m2width / 2.0}] $x2 [expr {$high + $m2width / 2.0}]
        pin $net metal3 $x1 [expr {$high - $m2width / 2.0}] $x2 [expr {$high + $m2width / 2.0}]
        incr slot
    }

    # met5 buses from the first unit of their net in each row to the right
    # trunks, and the met4 trunks that join them
    set slot 0
    foreach letter $tops {
        set x1 [expr {$edge + $slot * ($m4trunk + 0.4)}]
        set x2 [expr {$x1 + $m4trunk}]
        set net t[string tolower $letter]
        set low ""
        for {set index 0} {$index < [llength $ringed]} {incr index} {
            if {![dict exists $reach t$letter,$index]} continue
            set middle [snap [expr {$index * $pitchy + $l / 2.0}]]
            set ty [expr {$middle + ($slot - ([llength $tops] - 1) / 2.0) * $m5pitch}]
            set first [tcl::mathfunc::min {*}[dict get $reach t$letter,$index]]
            rect metal5 [expr {$first - 0.11}] [expr {$ty - $m5width / 2.0}] $x2 [expr {$ty + $m5width / 2.0}]
            set centre [expr {($x1 + $x2) / 2.0}]
            rect via4 [expr {$centre - $via4 / 2.0}] [expr {$ty - $via4 / 2.0}] [expr {$centre + $via4 / 2.0}] [expr {$ty + $via4 / 2.0}]
            if {$low eq ""} { set low $ty }
            set high $ty
        }
        rect metal4 $x1 [expr {$low - $m5width / 2.0}] $x2 [expr {$high + $m5width / 2.0}]
        pin $net metal4 $x1 [expr {$high - $m5width / 2.0}] $x2 [expr {$high + $m5width / 2.0}]
        incr slot
    }

    set result [finish $cell [concat $plates $dummy]]
    dict set result pitch [list $pitchx $pitchy]
    return $result
}

# two via2 cuts, one above the other, centred on x y
proc snofloor::via2_pair {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.34}] [expr {$x + 0.14}] [expr {$y - 0.06}]
    rect via2 [expr {$x - 0.14}] [expr {$y + 0.06}] [expr {$x + 0.14}] [expr {$y + 0.34}]
}

# split a unit pattern such as BBB/BAB/BBB into rows and check it
proc snofloor::cap_pattern_rows {generator pattern} {
    variable count_limit
    if {$pattern eq ""} {
        fail "$generator: parameter 'pattern' holds no unit"
    }
    set rows [split $pattern /]
    set length [string length [lindex $rows 0]]
    foreach row $rows {
        if {![regexp {^[A-Z]+$} $row]} {
            fail "$generator: parameter 'pattern' row '$row' must be capital capacitor letters"
        }
        if {[string length $row] != $length} {
            fail "$generator: parameter 'pattern' rows must all have $length units, '$row' does not"
        }
    }
    set count [expr {[llength $rows] * $length}]
    if {$count > $count_limit} {
        fail "$generator: parameter 'pattern' has $count units, more than the $count_limit unit limit"
    }
    return $rows
}
