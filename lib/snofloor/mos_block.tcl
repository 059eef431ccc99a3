proc snofloor::mos_block {cell args} {
    set opts [options mos_block $args {
        flavour REQUIRED w REQUIRED l REQUIRED pattern REQUIRED dummies 1 ring 0.29 net vss
    }]
    check_name mos_block $cell
    flavour mos_block flavour [dict get $opts flavour]
    set ring [length mos_block ring [dict get $opts ring] 0.29]
    set net [dict get $opts net]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
        fail "mos_block: parameter 'net' = '$net' is no net name"
    }
    ringed_array $cell [dict get $opts flavour] [dict get $opts w] [dict get $opts l] \
        [dict get $opts pattern] [dict get $opts dummies] $ring $net
}

# a mos_array in its rings: a p-type array gets an n-tap ring in its own
# n-well tied to its source strips, and every array an outer p-tap ring
proc snofloor::ringed_array {cell flavour w l pattern dummies ring substrate} {
    set device [flavour $cell flavour $flavour]
    set array [mos_array ${cell}_array flavour $flavour w $w l $l pattern $pattern dummies $dummies]
    lassign [dict get $array bbox] ax1 ay1 ax2 ay2

    # rings: an n-tap ring in the array's own n-well, tied to the source,
    # inside a p-tap ring on the substrate net; an n-type array has the
    # p-tap ring only
    set gap 0.4
    set inner [list [expr {$ax1 - $gap}] [expr {$ay1 - $gap}] [expr {$ax2 + $gap}] [expr {$ay2 + $gap}]]
    set rings {}
    if {[dict get $device polarity] eq "p"} {
        guard_ring guard_ring_n_$cell $inner width $ring kind ntap net s
        lappend rings guard_ring_n_$cell
        lassign $inner x1 y1 x2 y2
        set well [expr {$ring + 0.18}]
        set space [expr {$well + 0.6}]
        set outer [list [expr {$x1 - $ring - $space}] [expr {$y1 - $ring - $space}] \
            [expr {$x2 + $ring + $space}] [expr {$y2 + $ring + $space}]]
    } else {
        set outer $inner
    }
    guard_ring guard_ring_p_$cell $outer width $ring kind ptap net $substrate
    lappend rings guard_ring_p_$cell

    newcell $cell
    place ${cell}_array 0 0
    foreach name $rings {
        place $name 0 0
    }

    # the array's n-well, from the n-tap ring's outer edge inwards, and the
    # source trunks bridged onto that ring in met1
    if {[dict get $device polarity] eq "p"} {
        lassign $inner x1 y1 x2 y2
        rect nwell [expr {$x1 - $ring - 0.18}] [expr {$y1 - $ring - 0.18}] \
            [expr {$x2 + $ring + 0.18}] [expr {$y2 + $ring + 0.18}]
        foreach {net tx} [dict get $array trunks] {
            if {$net ne "s"} continue
            if {$tx < 0} {
                rect metal1 [expr {$x1 - $ring / 2.0}] $ay1 [expr {$tx + 0.26}] [expr {$ay1 + 0.26}]
            } else {
                rect metal1 $tx $ay1 [expr {$x2 + $ring / 2.0}] [expr {$ay1 + 0.26}]
            }
        }
    }

    # port pads over the trunk ends and on the outer ring
    set ports {}
    foreach {net tx} [dict get $array trunks] {
        if {$net in $ports} continue
        pin $net metal1 $tx [expr {$ay2 - 0.26}] [expr {$tx + 0.26}] $ay2
        lappend ports $net
    }
    ring_pin $substrate $outer $ring
    lappend ports $substrate

    set result [finish $cell $ports]
    dict set result trunks [dict get $array trunks]
    dict set result top $ay2
    dict set result outer $outer
    return $result
}
