proc snofloor::guard_ring {cell box args} {
    set opts [options guard_ring $args {width 0.29 kind ptap net vss}]
    check_name guard_ring $cell
    if {![string match guard_ring* $cell]} {
        fail "guard_ring: cell name '$cell' must start with guard_ring, which the ring check looks for"
    }
    if {[llength $box] != 4} {
        fail "guard_ring: parameter 'box' must be four numbers, got '$box'"
    }
    lassign [lmap value $box { length guard_ring box $value -1e9 }] x1 y1 x2 y2
    set width [length guard_ring width [dict get $opts width] 0.29]
    set kind [choice guard_ring kind [dict get $opts kind] {ptap ntap}]
    set net [dict get $opts net]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
        fail "guard_ring: parameter 'net' = '$net' is no net name"
    }
    if {$x2 - $x1 < 1.0 || $y2 - $y1 < 1.0} {
        fail "guard_ring: inner box '$box' is smaller than 1 um on a side"
    }
    set tap [dict get {ptap psd ntap nsd} $kind]
    set contact [dict get {ptap psc ntap nsc} $kind]

    newcell $cell

    # the ring is drawn as four overlapping strips, bottom, top, left and right
    set strips [list \
        [list [expr {$x1 - $width}] [expr {$y1 - $width}] [expr {$x2 + $width}] $y1] \
        [list [expr {$x1 - $width}] $y2 [expr {$x2 + $width}] [expr {$y2 + $width}]] \
        [list [expr {$x1 - $width}] [expr {$y1 - $width}] $x1 [expr {$y2 + $width}]] \
        [list $x2 [expr {$y1 - $width}] [expr {$x2 + $width}] [expr {$y2 + $width}]]]

    # tap, then a centred line of contacts, li1, mcon and met1 along every
    # strip; the bottom and top contact lines stop at least 0.12 short of the
    # outer corners, where the tap must overlap them by that much in one direction,
    # and the side lines keep the mcon spacing from them, since contacts that
    # meet at a corner leave a step that fails the width rule
    set inset [expr {($width - 0.17) / 2.0}]
    set metal [expr {($width - 0.29) / 2.0}]
    set cutback [expr {max(0.12, $metal + 0.06)}]
    foreach strip $strips {
        lassign $strip sx1 sy1 sx2 sy2
        rect $tap $sx1 $sy1 $sx2 $sy2
    }
    foreach strip $strips horizontal {1 1 0 0} {
        lassign $strip sx1 sy1 sx2 sy2
        if {$horizontal} {
            set cut [list [expr {$sx1 + $cutback}] [expr {$sy1 + $inset}] [expr {$sx2 - $cutback}] [expr {$sy2 - $inset}]]
            set li [list $sx1 [expr {$sy1 + $inset}] $sx2 [expr {$sy2 - $inset}]]
        } else {
            set cut [list [expr {$sx1 + $inset}] [expr {$sy1 + $width - $inset + 0.2}] [expr {$sx2 - $inset}] [expr {$sy2 - $width + $inset - 0.2}]]
            set li [list [expr {$sx1 + $inset}] $sy1 [expr {$sx2 - $inset}] $sy2]
        }
        rect locali {*}$li
        rect $contact {*}$cut
        rect viali {*}$cut
        rect metal1 [expr {$sx1 + $metal}] [expr {$sy1 + $metal}] [expr {$sx2 - $metal}] [expr {$sy2 - $metal}]
    }

    # an n-tap ring sits in its own n-well, which the owner's well meets inside
    if {$kind eq "ntap"} {
        set enclosure 0.18
        foreach strip $strips {
            lassign $strip sx1 sy1 sx2 sy2
            rect nwell [expr {$sx1 - $enclosure}] [expr {$sy1 - $enclosure}] \
                [expr {$sx2 + $enclosure}] [expr {$sy2 + $enclosure}]
        }
    }

    # net label on the bottom strip
    lassign [lindex $strips 0] sx1 sy1 sx2 sy2
    box values [snap [expr {($sx1 + $sx2) / 2.0 - 0.1}]] [snap [expr {$sy1 + $metal}]] \
        [snap [expr {($sx1 + $sx2) / 2.0 + 0.1}]] [snap [expr {$sy2 - $metal}]]
    label $net c metal1

    return [finish $cell [list $net]]
}

# a port pad of the ring's net on the middle of the bottom strip, for the
# owner of a ring of the given width round the inner box
proc snofloor::ring_pin {net box width} {
    lassign $box x1 y1 x2 y2
    set middle [expr {($x1 + $x2) / 2.0}]
    set metal [expr {($width - 0.29) / 2.0}]
    pin $net metal1 [expr {$middle - 0.2}] [expr {$y1 - $width + $metal}] [expr {$middle + 0.2}] [expr {$y1 - $metal}]
}
