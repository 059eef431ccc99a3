proc snofloor::mirror_cascode {cell args} {
    set opts [options mirror_cascode $args {
        flavour REQUIRED w REQUIRED l REQUIRED cascode_w REQUIRED cascode_l REQUIRED
        fingers REQUIRED ratio 1 rows 1 dummies 1 ring 0.29 net vss
    }]
    check_name mirror_cascode $cell
    set flavour [choice mirror_cascode flavour [dict get $opts flavour] {nfet_01v8 nfet_01v8_lvt}]
    set device [flavour mirror_cascode flavour $flavour]
    foreach {name least} [list w [dict get $device wmin] l [dict get $device lmin] \
            cascode_w [dict get $device wmin] cascode_l [dict get $device lmin]] {
        set size($name) [length mirror_cascode $name [dict get $opts $name] $least]
    }
    foreach name {w cascode_w} {
        if {$size($name) > 10.0} {
            fail "mirror_cascode: parameter '$name' = $size($name) um is above the 10 um finger limit; use more fingers"
        }
    }
    set fingers [integer mirror_cascode fingers [dict get $opts fingers] 2]
    set ratio [integer mirror_cascode ratio [dict get $opts ratio] 1]
    set rows [integer mirror_cascode rows [dict get $opts rows] 1]
    set dummies [integer mirror_cascode dummies [dict get $opts dummies] 1]
    set ring [length mirror_cascode ring [dict get $opts ring] 0.29]
    set net [dict get $opts net]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
        fail "mirror_cascode: parameter 'net' = '$net' is no net name"
    }
    if {$fingers % (2 * $rows)} {
        set where [expr {$rows > 1 ? " in each of $rows rows" : ""}]
        fail "mirror_cascode: parameter 'fingers' = $fingers must be a multiple of [expr {2 * $rows}] (two fingers a unit$where)"
    }
    variable count_limit
    if {(1 + $ratio) * $fingers > $count_limit} {
        fail "mirror_cascode: parameters 'fingers' = $fingers and 'ratio' = $ratio give [expr {(1 + $ratio) * $fingers}] fingers a group, more than the $count_limit finger limit"
    }

    # bottom pattern: the reference leg A and the output leg B in two-finger
    # units, each row a palindrome where the unit counts allow one, and every
    # other row turned round
    set units [expr {$fingers / $rows / 2}]
    set row [mirror_row $units [expr {$ratio * $units}]]
    set pattern {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend pattern [expr {$r % 2 ? [string reverse $row] : $row}]
    }
    if {[catch {centroid_check mirror_cascode $pattern}]} {
        fail "mirror_cascode: parameters 'fingers' = $fingers, 'ratio' = $ratio and 'rows' = $rows give the pattern '[join $pattern /]', whose legs share no centroid; use an even number of rows or an even number of units a row"
    }

    # bottom devices on the rail, and each leg's cascodes in an array of its own,
    # since a shared diffusion strip would join the two cascode sources
    set bottom [mos_array ${cell}_bottom flavour $flavour w $size(w) l $size(l) \
        pattern [join $pattern /] dummies $dummies]
    set cascodes {}
    foreach leg {1 2} count [list $fingers [expr {$ratio * $fingers}]] {
        lappend cascodes [mos_array ${cell}_cascode$leg flavour $flavour w $size(cascode_w) \
            l $size(cascode_l) pattern [string repeat A $count] dummies $dummies]
    }

    # cascodes side by side above the bottom array, with a strap channel
    # below and above them
    set channel 1.0
    lassign [dict get $bottom bbox] bx1 by1 bx2 by2
    set bottomtop [dict get $bottom ymax]
    set cy [expr {$bottomtop + $channel}]
    set widths {}
    foreach array $cascodes {
        lassign [dict get $array bbox] x1 y1 x2 y2
        lappend widths [expr {$x2 - $x1}]
    }
    set gap 0.6
    set span [expr {[lindex $widths 0] + $gap + [lindex $widths 1]}]
    set x [expr {($bx1 + $bx2 - $span) / 2.0}]
    set origins {}
    foreach array $cascodes width $widths {
        lassign [dict get $array bbox] x1 y1 x2 y2
        lappend origins [snap [expr {$x - $x1}]]
        set x [expr {$x + $width + $gap}]
    }
    set cascodetop [expr {$cy + [dict get [lindex $cascodes 0] ymax]}]

    # ring box round both groups and the top channel
    set left [expr {min($bx1, [lindex $origins 0] + [lindex [dict get [lindex $cascodes 0] bbox] 0])}]
    set right [expr {max($bx2, [lindex $origins 1] + [lindex [dict get [lindex $cascodes 1] bbox] 2])}]
    set inner [list [expr {$left - 0.4}] [expr {$by1 - 0.4}] [expr {$right + 0.4}] [expr {$cascodetop + $channel + 0.4}]]

    # Magic's LU.2 grows every p-tap contact by 14.915 um, and only the ring
    # holds taps, so the middle of each array must lie within that reach of the
    # ring's contact rows. The bounding box stands in for the diffusion, which
    # errs on the safe side.
    lassign $inner x1 y1 x2 y2
    set inset [expr {($ring - 0.17) / 2.0}]
    set arrays [list $bottom 0 0]
    foreach array $cascodes origin $origins {
        lappend arrays $array $origin $cy
    }
    foreach {array ox oy} $arrays {
        lassign [dict get $array bbox] ax1 ay1 ax2 ay2
        set reach {}
        foreach {low high from to} [list $x1 $x2 [expr {$ax1 + $ox}] [expr {$ax2 + $ox}] \
                $y1 $y2 [expr {$ay1 + $oy}] [expr {$ay2 + $oy}]] {
            set middle [expr {min(max(($low + $high) / 2.0, $from), $to)}]
            lappend reach [expr {min($middle - $low, $high - $middle) + $inset}]
        }
        set far [tcl::mathfunc::min {*}$reach]
        if {$far >= 14.9} {
            fail [format "mirror_cascode: parameter 'rows' = %d puts the middle of array %s %.2f um from the ring's tap contacts, beyond the 14.9 um latch-up reach (LU.2); use fewer rows" \
                $rows [dict get $array cell] $far]
        }
    }
    guard_ring guard_ring_p_$cell $inner width $ring kind ptap net $net

    newcell $cell
    place ${cell}_bottom 0 0
    foreach leg {1 2} origin $origins {
        place ${cell}_cascode$leg $origin $cy
    }
    place guard_ring_p_$cell 0 0

    # trunks in this cell: group, net, x and the y of the trunk top
    set trunks {}
    foreach {name tx} [dict get $bottom trunks] {
        lappend trunks bottom $name $tx $bottomtop
    }
    foreach leg {1 2} array $cascodes origin $origins {
        foreach {name tx} [dict get $array trunks] {
            lappend trunks cascode$leg $name [expr {$origin + $tx}] $cascodetop
        }
    }

    # gate straps in met2 across the channel above each group, the trunk ends
    # past the vias by the enclosure rule; the bottom source bridged onto the
    # ring in met1 below the bottom array
    set straps [dict create g {} gc {}]
    foreach {group name tx top} $trunks {
        if {$group eq "bottom" && $name in {ga gb}} {
            dict lappend straps g $tx $top
        } elseif {$group ne "bottom" && $name eq "ga"} {
            dict lappend straps gc $tx $top
        }
    }
    set pins {}
    dict for {strap ends} $straps {
        set xs {}
        foreach {tx top} $ends {
            rect metal1 $tx [expr {$top - 0.26}] [expr {$tx + 0.26}] [expr {$top + 0.61}]
            rect m2c $tx [expr {$top + 0.3}] [expr {$tx + 0.26}] [expr {$top + 0.56}]
            lappend xs $tx
        }
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.05}] [expr {$top + 0.3}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.31}] [expr {$top + 0.56}]
        lassign $ends tx top
        dict set pins $strap [list $tx [expr {$top - 0.26}]]
    }
    lassign $inner x1 y1 x2 y2
    foreach {group name tx top} $trunks {
        if {$group ne "bottom" || $name ne "s"} continue
        if {$tx < 0} {
            rect metal1 [expr {$x1 - $ring / 2.0}] $by1 [expr {$tx + 0.26}] [expr {$by1 + 0.26}]
        } else {
            rect metal1 $tx $by1 [expr {$x2 + $ring / 2.0}] [expr {$by1 + 0.26}]
        }
    }

    # port pads on the trunk ends, on the straps and on the ring
    set names {bottom,da d1 bottom,db d2 cascode1,s s1 cascode2,s s2 cascode1,da o1 cascode2,da o2}
    foreach {group name tx top} $trunks {
        if {![dict exists $names $group,$name]} continue
        set port [dict get $names $group,$name]
        if {[dict exists $pins $port]} continue
        dict set pins $port [list $tx [expr {$top - 0.26}]]
    }
    set ports {d1 d2 s1 s2 o1 o2 g gc}
    foreach port $ports {
        lassign [dict get $pins $port] tx ty
        pin $port metal1 $tx $ty [expr {$tx + 0.26}] [expr {$ty + 0.26}]
    }
    ring_pin $net $inner $ring
    lappend ports $net

    set result [finish $cell $ports]
    dict set result pattern $pattern
    return $result
}

# one row of two-finger units of legs A and B, spread evenly; a palindrome
# unless both counts are odd
proc snofloor::mirror_row {a b} {
    if {$a % 2 && $b % 2} {
        return [mirror_spread $a $b]
    }
    set half [mirror_spread [expr {$a / 2}] [expr {$b / 2}]]
    set middle [expr {$a % 2 ? "AA" : ($b % 2 ? "BB" : "")}]
    return [string cat $half $middle [string reverse $half]]
}

proc snofloor::mirror_spread {a b} {
    set total [expr {$a + $b}]
    set row ""
    for {set k 0} {$k < $total} {incr k} {
        if {($k + 1) * $a / $total > $k * $a / $total} {
            append row AA
        } else {
            append row BB
        }
    }
    return $row
}
