proc snofloor::res_xhigh_array {cell args} {
    set opts [options res_xhigh_array $args {
        w REQUIRED l REQUIRED pattern REQUIRED connect series dummies 1
        ring 0.29 net vss
    }]
    check_name res_xhigh_array $cell

    # the kit draws this resistor in five widths only, and Magic extracts each
    # width as its own device
    set w [number res_xhigh_array w [dict get $opts w]]
    set device ""
    foreach {width suffix} {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73} {
        if {abs($w - $width) < 1e-9} {
            set w $width
            set device sky130_fd_pr__res_xhigh_po_$suffix
        }
    }
    if {$device eq ""} {
        fail "res_xhigh_array: parameter 'w' = $w um is no width of sky130_fd_pr__res_xhigh_po (known: 0.35 0.69 1.41 2.85 5.73)"
    }

    # The kit's least device length of 0.5 um counts the 0.08 um under each
    # head that Magic adds to the drawn body on extraction, which would allow a
    # body of 0.34 um. Magic's 0.35 um width rule of uhrpoly holds along the
    # body too, so that is the minimum.
    set l [length res_xhigh_array l [dict get $opts l] 0.35]

    set pattern [dict get $opts pattern]
    variable count_limit
    if {![regexp {^[A-Z]+$} $pattern]} {
        fail "res_xhigh_array: parameter 'pattern' = '$pattern' must be one row of capital resistor letters"
    }
    if {[string length $pattern] > $count_limit} {
        fail "res_xhigh_array: parameter 'pattern' has [string length $pattern] units, more than the $count_limit unit limit"
    }
    set connect [choice res_xhigh_array connect [dict get $opts connect] {series parallel}]
    set dummies [integer res_xhigh_array dummies [dict get $opts dummies] 1]
    set ring [length res_xhigh_array ring [dict get $opts ring] 0.29]
    set net [dict get $opts net]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
        fail "res_xhigh_array: parameter 'net' = '$net' is no net name"
    }

    # units of each resistor, counted along the whole row with the dummies
    set names [lsort -unique [split $pattern ""]]
    set units [dict create]
    set row [string cat [string repeat - $dummies] $pattern [string repeat - $dummies]]
    set index 0
    foreach letter [split $row ""] {
        if {$letter ne "-"} {
            dict lappend units $letter $index
        }
        incr index
    }
    set count [string length $row]
    centroid_check res_xhigh_array [list $pattern]

    # wires: side, net, units joined and whether the net is a port
    set wires {}
    set ports {}
    foreach name $names {
        set lower [string tolower $name]
        set list [dict get $units $name]
        lappend ports ${lower}1 ${lower}2
        if {$connect eq "parallel"} {
            lappend wires [list bottom ${lower}1 $list 1] [list top ${lower}2 $list 1]
            continue
        }
        lappend wires [list bottom ${lower}1 [lrange $list 0 0] 1]
        for {set k 1} {$k < [llength $list]} {incr k} {
            set side [expr {$k % 2 ? "top" : "bottom"}]
            lappend wires [list $side ${lower}_$k [lrange $list $k-1 $k] 0]
        }
        set side [expr {([llength $list] - 1) % 2 ? "bottom" : "top"}]
        lappend wires [list $side ${lower}2 [lrange $list end end] 1]
    }
    if {$net in $ports} {
        fail "res_xhigh_array: parameter 'net' = '$net' is also the name of a resistor end"
    }

    # Each side stacks its met1 tracks in levels, and a wire takes the level
    # nearest the heads that is free over its whole span. Short wires are
    # placed first, so a wire that crosses other units passes outside them and
    # the units it crosses keep the shortest li1 straps.
    set levels {bottom 0 top 0}
    set placed {}
    foreach side {bottom top} {
        set taken {}
        set list [lsearch -all -inline -index 0 $wires $side]
        set spans [lmap wire $list { expr {[lindex $wire 2 end] - [lindex $wire 2 0]} }]
        foreach order [lsort -integer -indices $spans] {
            set wire [lindex $list $order]
            set first [lindex $wire 2 0]
            set last [lindex $wire 2 end]
            set level 0
            while {$level < [llength $taken]} {
                set free 1
                foreach {low high} [lindex $taken $level] {
                    if {$low <= $last && $high >= $first} {
                        set free 0
                        break
                    }
                }
                if {$free} break
                incr level
            }
            if {$level == [llength $taken]} {
                lappend taken {}
            }
            lset taken $level [concat [lindex $taken $level] $first $last]
            lappend placed [concat $wire $level]
        }
        dict set levels $side [llength $taken]
    }

    # unit pitch at the spacing of precision resistors; tracks of 0.26 um at
    # 0.46 um, 0.3 um off the heads, and 0.6 um of clearance to the ring
    set head 2.16
    set pitch [snap [expr {$w + 0.21}]]
    set track 0.26
    set trackpitch 0.46
    set offset 0.3
    set clearance 0.6
    set width [expr {$count * $pitch - 0.21}]
    set bottom [expr {-$head - ([dict get $levels bottom] ? $offset + ([dict get $levels bottom] - 1) * $trackpitch + $track : 0)}]
    set top [expr {$l + $head + ([dict get $levels top] ? $offset + ([dict get $levels top] - 1) * $trackpitch + $track : 0)}]
    set inner [list [expr {-$clearance}] [expr {$bottom - $clearance}] \
        [expr {$width + $clearance}] [expr {$top + $clearance}]]
    variable length_limit
    set outer [expr {max($width, $top - $bottom) + 2 * ($clearance + $ring)}]
    if {$outer > $length_limit} {
        fail "res_xhigh_array: parameters 'pattern', 'w', 'l' and 'dummies' give an array [snap $outer] um long, beyond the $length_limit um length limit"
    }

    guard_ring guard_ring_p_$cell $inner width $ring kind ptap net $net

    newcell $cell
    place guard_ring_p_$cell 0 0

    # bodies and heads
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$k * $pitch}]
        rect xpc $x -$head [expr {$x + $w}] 0
        rect uhrpoly $x 0 [expr {$x + $w}] $l
        rect xpc $x $l [expr {$x + $w}] [expr {$l + $head}]
    }

    # tracks, each with an li1 strap from every head it joins
    foreach wire $placed {
        lassign $wire side name list port level
        if {$side eq "bottom"} {
            set y2 [expr {-$head - $offset - $level * $trackpitch}]
            set y1 [expr {$y2 - $track}]
            set from $y1
            set to -$head
        } else {
            set y1 [expr {$l + $head + $offset + $level * $trackpitch}]
            set y2 [expr {$y1 + $track}]
            set from [expr {$l + $head}]
            set to $y2
        }
        set x1 [expr {[lindex $list 0] * $pitch}]
        set x2 [expr {[lindex $list end] * $pitch + $w}]
        rect metal1 $x1 $y1 $x2 $y2
        foreach unit $list {
            set x [expr {$unit * $pitch}]
            rect locali $x $from [expr {$x + $w}] $to
            rect viali [expr {$x + 0.06}] [expr {$y1 + 0.045}] [expr {$x + $w - 0.06}] [expr {$y2 - 0.045}]
        }
        if {$port} {
            pin $name metal1 $x1 $y1 [expr {$x1 + $w}] $y2
        }
    }

    # dummy heads tied in li1 to the middle of the ring's li1
    lassign $inner rx1 ry1 rx2 ry2
    set middle [expr {$ring / 2.0}]
    for {set k 0} {$k < $count} {incr k} {
        if {[string index $row $k] ne "-"} continue
        set x [expr {$k * $pitch}]
        rect locali $x [expr {$ry1 - $middle}] [expr {$x + $w}] -$head
        rect locali $x [expr {$l + $head}] [expr {$x + $w}] [expr {$ry2 + $middle}]
    }

    # ring net pad on the bottom strip
    ring_pin $net $inner $ring
    lappend ports $net

    set result [finish $cell $ports]
    dict set result device $device
    dict set result units $units
    return $result
}
