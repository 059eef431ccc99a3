proc snofloor::chopper {cell args} {
    set opts [options chopper $args {
        nmos_w REQUIRED nmos_l REQUIRED nmos_fingers REQUIRED
        pmos_w REQUIRED pmos_l REQUIRED pmos_fingers REQUIRED
        ring 0.29 dummies 1
    }]
    check_name chopper $cell
    set ring [length chopper ring [dict get $opts ring] 0.29]
    set dummies [integer chopper dummies [dict get $opts dummies] 1]

    # one row for each type
    set gap 0.27
    set rows {}
    foreach type {nmos pmos} name {nfet_01v8_lvt pfet_01v8_lvt} gates {{s c} {sb cb}} rail {vss vdd} {
        set device [flavour chopper flavour $name]
        set w [length chopper ${type}_w [dict get $opts ${type}_w] [dict get $device wmin]]
        if {$w > 10.0} {
            fail "chopper: parameter '${type}_w' = $w um is above the 10 um finger limit; use more fingers"
        }
        set l [length chopper ${type}_l [dict get $opts ${type}_l] [dict get $device lmin]]
        set fingers [integer chopper ${type}_fingers [dict get $opts ${type}_fingers]]

        # The n-type strips run a x b y a, then mirrored a y b x a, so
        # neighbouring fingers belong to different switches and share the
        # strip between them. The switches are A (a to x) and B (b to y) on
        # the straight gate, C (a to y) and D (b to x) on the crossed gate. An
        # even count makes the row a palindrome, with every switch on the
        # centre and as many fingers one way round as the other. One finger a
        # switch can share no centroid and is drawn as one segment alone. The
        # row ends on one strip more of its first net than of the others, so
        # the p-type row starts on b where the n-type row starts on a.
        lassign [expr {$type eq "nmos" ? {a x b y} : {b y a x}}] first second third fourth
        set strips [list $first]
        for {set k 0} {$k < $fingers} {incr k} {
            if {$k % 2} {
                lappend strips $fourth $third $second $first
            } else {
                lappend strips $second $third $fourth $first
            }
        }
        set letters ""
        foreach from [lrange $strips 0 end-1] to [lrange $strips 1 end] {
            append letters [dict get {ax A xa A by B yb B ay C ya C bx D xb D} $from$to]
        }
        if {$fingers > 1 && [catch {centroid_check chopper [list $letters]} message]} {
            regsub {^chopper: parameter 'pattern' = } $message {the row } message
            fail "chopper: parameter '${type}_fingers' = $fingers must be 1 or even, so that the four switches share one centroid ($message)"
        }
        set gatenets [lmap letter [split $letters ""] {
            lindex $gates [expr {$letter in {A B} ? 0 : 1}]
        }]

        set pad [expr {max($l, 0.27)}]
        set pitch [snap [expr {max($l + 0.28, $pad + 0.21)}]]

        # Magic merges the npc round neighbouring gate contacts only where the
        # gap is under 0.26 um, so a pitch of 0.635 um, whose gap of 0.265 um
        # stays open against the 0.27 um npc spacing, is widened to 0.64 um.
        if {abs($pitch - 0.635) < 1e-6} {
            set pitch 0.640
        }
        set strip [snap [expr {$pitch - $l}]]
        set island [expr {$dummies * $pitch + $strip}]
        set width [expr {2 * $island + 2 * $gap + [llength $gatenets] * $pitch + $strip}]
        dict set rows $type [dict merge $device [dict create w $w l $l pad $pad \
            pitch $pitch strip $strip gap $gap dummies $dummies width $width rail $rail \
            strips $strips gatenets $gatenets gatebuses $gates diffbuses [list a b x y $rail]]]
    }

    # n-type row below, p-type row above it in the n-tap ring
    set busp 0.46
    set busw 0.26
    set below [expr {0.7 + 2 * $busp}]
    set above [expr {0.6 + 5 * $busp}]
    set wn [dict get $rows nmos w]
    set wp [dict get $rows pmos w]
    set ny1 [expr {$wn + $above + 0.3 + $ring}]
    set y0p [expr {$ny1 + 0.4 + $below}]
    set ny2 [expr {$y0p + $wp + $above + 0.3}]
    set py1 [expr {-$below - 0.4}]
    set py2 [expr {$ny2 + $ring + 0.18 + 0.6}]

    # rows centred on x = 0, trunks outside the n-tap ring
    set x0n [snap [expr {-[dict get $rows nmos width] / 2.0}]]
    set x0p [snap [expr {-[dict get $rows pmos width] / 2.0}]]
    set x1n [expr {$x0n + [dict get $rows nmos width]}]
    set x1p [expr {$x0p + [dict get $rows pmos width]}]
    set nx1 [expr {$x0p - 0.5}]
    set nx2 [expr {$x1p + 0.5}]
    set left [expr {min($x0n - 0.4, $nx1 - $ring - 0.48)}]
    set right [expr {max($x1n + 0.4, $nx2 + $ring + 0.48)}]
    set trunks [list a [expr {$left - $busw}] x [expr {$left - $busp - $busw}] \
        b $right y [expr {$right + $busp}]]
    set bx1 [expr {$left - $busp - $busw - 0.05}]
    set bx2 [expr {$right + $busp + $busw + 0.05}]
    set px1 [expr {$left - $busp - $busw - 0.4}]
    set px2 [expr {$right + $busp + $busw + 0.4}]

    variable length_limit
    if {max($px2 - $px1, $py2 - $py1) > $length_limit} {
        fail "chopper: parameters 'nmos_l', 'pmos_l', 'nmos_fingers', 'pmos_fingers' and 'dummies' give a cell of [snap [expr {$px2 - $px1}]] um by [snap [expr {$py2 - $py1}]] um, beyond the $length_limit um length limit"
    }

    set inner [list $nx1 $ny1 $nx2 $ny2]
    set outer [list $px1 $py1 $px2 $py2]
    guard_ring guard_ring_n_$cell $inner width $ring kind ntap net vdd
    guard_ring guard_ring_p_$cell $outer width $ring kind ptap net vss

    newcell $cell
    place guard_ring_n_$cell 0 0
    place guard_ring_p_$cell 0 0
    rect nwell [expr {$nx1 - $ring - 0.18}] [expr {$ny1 - $ring - 0.18}] \
        [expr {$nx2 + $ring + 0.18}] [expr {$ny2 + $ring + 0.18}]

    set buses {}
    foreach type {nmos pmos} x0 [list $x0n $x0p] y0 [list 0 $y0p] {
        set row [dict get $rows $type]
        chopper_row $row $x0 $y0
        set w [dict get $row w]
        set xend [expr {$x0 + [dict get $row width]}]

        # gate buses, the straight one labelled on the left and the crossed one on the right
        foreach net [dict get $row gatebuses] slot {0 1} {
            set by [expr {$y0 - 0.7 - ($slot + 1) * $busp + ($busp - $busw)}]
            rect metal2 [expr {$x0 - 0.3}] $by [expr {$xend + 0.3}] [expr {$by + $busw}]
            if {$slot == 0} {
                pin $net metal2 [expr {$x0 - 0.3}] $by [expr {$x0 + 0.1}] [expr {$by + $busw}]
            } else {
                pin $net metal2 [expr {$xend - 0.1}] $by [expr {$xend + 0.3}] [expr {$by + $busw}]
            }
        }

        # diffusion buses out to the trunks, and the rail bus onto its ring
        foreach net [dict get $row diffbuses] slot {0 1 2 3 4} {
            set by [expr {$y0 + $w + 0.6 + $slot * $busp}]
            if {$net eq "vss"} {
                set ends [list [expr {$px1 - $ring / 2.0}] [expr {$px2 + $ring / 2.0}]]
            } elseif {$net eq "vdd"} {
                set ends [list [expr {$nx1 - $ring / 2.0}] [expr {$nx2 + $ring / 2.0}]]
            } else {
                rect metal2 $bx1 $by $bx2 [expr {$by + $busw}]
                lappend buses $net $by
                continue
            }
            lassign $ends end1 end2
            rect metal2 [expr {$end1 - 0.18}] $by [expr {$end2 + 0.18}] [expr {$by + $busw}]
            foreach end $ends {
                rect m2c [expr {$end - 0.13}] $by [expr {$end + 0.13}] [expr {$by + $busw}]
            }
        }
    }

    # trunks join the buses of both rows
    set ty1 [expr {[lindex $buses 1] - 0.2}]
    set ty2 [expr {[lindex $buses end] + $busw + 0.5}]
    foreach {net tx} $trunks {
        rect metal1 $tx $ty1 [expr {$tx + $busw}] $ty2
        foreach {bus by} $buses {
            if {$bus eq $net} {
                rect m2c $tx $by [expr {$tx + $busw}] [expr {$by + $busw}]
            }
        }
    }

    foreach net {a b x y} {
        set tx [dict get $trunks $net]
        pin $net metal1 $tx [expr {$ty2 - $busw}] [expr {$tx + $busw}] $ty2
    }
    ring_pin vdd $inner $ring
    ring_pin vss $outer $ring

    set result [finish $cell {a b x y s sb c cb vdd vss}]
    dict set result rows [dict map {type row} $rows { dict get $row strips }]
    return $result
}

# one row of switch fingers with a dummy island at each end, gate straps
# down through the gate buses and strip straps up through the diffusion buses
proc snofloor::chopper_row {row x0 y0} {
    dict with row {}
    set busp 0.46
    set busw 0.26
    set island [expr {$dummies * $pitch + $strip}]
    set active [expr {[llength $gatenets] * $pitch + $strip}]
    set right [expr {$x0 + $island + 2 * $gap + $active}]
    set bottom [expr {$y0 - 0.7 - [llength $gatebuses] * $busp}]
    set top [expr {$y0 + $w + 0.6 + [llength $diffbuses] * $busp - 0.1}]

    # Centres are snapped before the contacts are drawn round them, so a
    # length of an odd number of grid steps puts each contact half a step off
    # centre, all the same way, instead of leaving a shape one step narrow.
    set half [snap [expr {$l / 2.0}]]
    set halfstrip [snap [expr {$strip / 2.0}]]

    # The dummies sit on diffusion of their own, one diffusion space away,
    # since a dummy finger beside a switch would join a signal strip to the
    # rail through an off device, which the schematic does not have.
    set dummystrips [lrepeat [expr {$dummies + 1}] $rail]
    set dummygates [lrepeat $dummies -]
    foreach {x1 stripnets fingernets} [list \
        $x0 $dummystrips $dummygates \
        [expr {$x0 + $island + $gap}] $strips $gatenets \
        $right $dummystrips $dummygates] {
        set count [llength $fingernets]
        rect $diff $x1 $y0 [expr {$x1 + $count * $pitch + $strip}] [expr {$y0 + $w}]

        for {set k 0} {$k < $count} {incr k} {
            set gx [expr {$x1 + $k * $pitch + $strip}]
            set cx [snap [expr {$gx + $half}]]
            rect poly $gx [expr {$y0 - 0.5}] [expr {$gx + $l}] [expr {$y0 + $w + 0.13}]
            rect $gate $gx $y0 [expr {$gx + $l}] [expr {$y0 + $w}]
            rect poly [expr {$cx - $pad / 2.0}] [expr {$y0 - 0.5}] [expr {$cx + $pad / 2.0}] [expr {$y0 - 0.17}]
            rect locali [expr {$cx - 0.085}] [expr {$y0 - 0.5}] [expr {$cx + 0.085}] [expr {$y0 - 0.17}]
            rect pc [expr {$cx - 0.085}] [expr {$y0 - 0.42}] [expr {$cx + 0.085}] [expr {$y0 - 0.25}]
            set net [lindex $fingernets $k]
            if {$net eq "-"} continue
            rect viali [expr {$cx - 0.085}] [expr {$y0 - 0.42}] [expr {$cx + 0.085}] [expr {$y0 - 0.25}]
            rect metal1 [expr {$cx - 0.13}] $bottom [expr {$cx + 0.13}] [expr {$y0 - 0.19}]
            set slot [lsearch $gatebuses $net]
            set by [expr {$y0 - 0.7 - ($slot + 1) * $busp + ($busp - $busw)}]
            rect m2c [expr {$cx - 0.13}] $by [expr {$cx + 0.13}] [expr {$by + $busw}]
        }

        for {set k 0} {$k <= $count} {incr k} {
            set cx [snap [expr {$x1 + $k * $pitch + $halfstrip}]]
            rect locali [expr {$cx - 0.085}] [expr {$y0 + 0.04}] [expr {$cx + 0.085}] [expr {$y0 + $w - 0.04}]
            rect $contact [expr {$cx - 0.085}] [expr {$y0 + 0.12}] [expr {$cx + 0.085}] [expr {$y0 + $w - 0.12}]
            rect viali [expr {$cx - 0.085}] [expr {$y0 + 0.12}] [expr {$cx + 0.085}] [expr {$y0 + $w - 0.12}]
            rect metal1 [expr {$cx - 0.13}] [expr {$y0 + 0.06}] [expr {$cx + 0.13}] $top
            set slot [lsearch $diffbuses [lindex $stripnets $k]]
            set by [expr {$y0 + $w + 0.6 + $slot * $busp}]
            rect m2c [expr {$cx - 0.13}] $by [expr {$cx + 0.13}] [expr {$by + $busw}]
        }
    }

    # dummy gates tied in li1 to the outer strip of their island, as tall
    # as the gate pads
    set outer [snap [expr {$x0 + $halfstrip}]]
    set inner [snap [expr {$x0 + ($dummies - 1) * $pitch + $strip + $half}]]
    rect locali [expr {$outer - 0.085}] [expr {$y0 - 0.5}] [expr {$outer + 0.085}] [expr {$y0 + 0.2}]
    rect locali [expr {$outer - 0.085}] [expr {$y0 - 0.5}] [expr {$inner + 0.085}] [expr {$y0 - 0.17}]
    set outer [snap [expr {$right + $dummies * $pitch + $halfstrip}]]
    set inner [snap [expr {$right + $strip + $half}]]
    rect locali [expr {$outer - 0.085}] [expr {$y0 - 0.5}] [expr {$outer + 0.085}] [expr {$y0 + 0.2}]
    rect locali [expr {$inner - 0.085}] [expr {$y0 - 0.5}] [expr {$outer + 0.085}] [expr {$y0 - 0.17}]
}
