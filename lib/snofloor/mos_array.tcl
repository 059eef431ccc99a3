proc snofloor::mos_array {cell args} {
    set opts [options mos_array $args {
        flavour REQUIRED w REQUIRED l REQUIRED pattern REQUIRED dummies 1
    }]
    check_name mos_array $cell
    set device [flavour mos_array flavour [dict get $opts flavour]]
    set w [length mos_array w [dict get $opts w] [dict get $device wmin]]
    set l [length mos_array l [dict get $opts l] [dict get $device lmin]]
    if {$w > 10.0} {
        fail "mos_array: parameter 'w' = $w um is above the 10 um finger limit; use more fingers"
    }
    set dummies [integer mos_array dummies [dict get $opts dummies] 1]
    set rows [pattern_rows mos_array [dict get $opts pattern]]
    set names [lsort -unique [split [join $rows ""] ""]]

    # finger pitch: contact strip beside each gate, and room for the gate contact pads
    set strip 0.28
    set pad [expr {max($l, 0.27)}]
    set pitch [snap [expr {max($l + $strip, $pad + 0.21)}]]
    set strip [snap [expr {$pitch - $l}]]
    set busw 0.26
    set busp 0.46
    set diff [dict get $device diff]
    set contact [dict get $device contact]
    set gate [dict get $device gate]

    # bus stacks: gates below each row, source and drains above
    set gatenets [lmap name $names { string cat g [string tolower $name] }]
    set diffnets [concat s [lmap name $names { string cat d [string tolower $name] }]]
    set below [expr {0.7 + [llength $gatenets] * $busp}]
    set above [expr {0.6 + [llength $diffnets] * $busp}]
    set rowpitch [snap [expr {$below + $w + $above + 0.3}]]

    # the drawn size, since values that each pass their own check can add up
    set count [expr {[string length [lindex $rows 0]] + 2 * $dummies}]
    set width [expr {$count * $pitch + $strip}]
    set height [expr {[llength $rows] * $rowpitch}]
    variable length_limit
    if {max($width, $height) > $length_limit} {
        fail "mos_array: parameters 'pattern', 'w', 'l' and 'dummies' give an array of [snap $width] um by [snap $height] um, beyond the $length_limit um length limit"
    }

    newcell $cell

    set buses {}
    set index 0
    foreach row $rows {
        set y0 [expr {$index * $rowpitch + $below}]

        # the bus order of the devices turns over from row to row, so each
        # device has its vias nearest the fingers in half of the rows
        set rowgates $gatenets
        set rowdiffs $diffnets
        if {$index % 2} {
            set rowgates [lreverse $gatenets]
            set rowdiffs [concat s [lreverse [lrange $diffnets 1 end]]]
        }
        set fingers [string cat [string repeat - $dummies] $row [string repeat - $dummies]]

        # net of every contact strip and every gate
        set stripnets {}
        set gatelist {}
        for {set k 0} {$k <= $count} {incr k} {
            set inner [expr {$k - $dummies}]
            if {$inner <= 0 || $inner >= [string length $row] || $inner % 2 == 0} {
                lappend stripnets s
            } else {
                lappend stripnets d[string tolower [string index $row $inner]]
            }
        }
        foreach finger [split $fingers ""] {
            lappend gatelist [expr {$finger eq "-" ? "s" : "g[string tolower $finger]"}]
        }

        # diffusion and gates
        rect $diff 0 $y0 $width [expr {$y0 + $w}]
        for {set k 0} {$k < $count} {incr k} {
            set gx [expr {$k * $pitch + $strip}]
            set cx [expr {$gx + $l / 2.0}]
            rect poly $gx [expr {$y0 - 0.5}] [expr {$gx + $l}] [expr {$y0 + $w + 0.13}]
            rect $gate $gx $y0 [expr {$gx + $l}] [expr {$y0 + $w}]
            rect poly [expr {$cx - $pad / 2.0}] [expr {$y0 - 0.5}] [expr {$cx + $pad / 2.0}] [expr {$y0 - 0.17}]
            rect locali [expr {$cx - 0.085}] [expr {$y0 - 0.5}] [expr {$cx + 0.085}] [expr {$y0 - 0.17}]
            rect pc [expr {$cx - 0.085}] [expr {$y0 - 0.42}] [expr {$cx + 0.085}] [expr {$y0 - 0.25}]
            set net [lindex $gatelist $k]
            if {$net eq "s"} continue
            rect viali [expr {$cx - 0.085}] [expr {$y0 - 0.42}] [expr {$cx + 0.085}] [expr {$y0 - 0.25}]
            set slot [lsearch $rowgates $net]
            set bottom [expr {$y0 - 0.7 - [llength $gatenets] * $busp}]
            rect metal1 [expr {$cx - 0.13}] $bottom [expr {$cx + 0.13}] [expr {$y0 - 0.19}]
            set by [expr {$y0 - 0.7 - ($slot + 1) * $busp + ($busp - $busw)}]
            rect m2c [expr {$cx - 0.13}] $by [expr {$cx + 0.13}] [expr {$by + $busw}]
        }

        # contact strips, each with its met1 strap up through the bus stack
        set top [expr {$y0 + $w + $above - 0.1}]
        for {set k 0} {$k <= $count} {incr k} {
            set sx [expr {$k * $pitch}]
            set cx [expr {$sx + $strip / 2.0}]
            rect locali [expr {$cx - 0.085}] [expr {$y0 + 0.04}] [expr {$cx + 0.085}] [expr {$y0 + $w - 0.04}]
            rect $contact [expr {$cx - 0.085}] [expr {$y0 + 0.12}] [expr {$cx + 0.085}] [expr {$y0 + $w - 0.12}]
            rect viali [expr {$cx - 0.085}] [expr {$y0 + 0.12}] [expr {$cx + 0.085}] [expr {$y0 + $w - 0.12}]
            rect metal1 [expr {$cx - 0.13}] [expr {$y0 + 0.06}] [expr {$cx + 0.13}] $top
            set slot [lsearch $rowdiffs [lindex $stripnets $k]]
            set by [expr {$y0 + $w + 0.6 + $slot * $busp}]
            rect m2c [expr {$cx - 0.13}] $by [expr {$cx + 0.13}] [expr {$by + $busw}]
        }

        # dummy gates tied to the outer source strips in li1; the tie is as
        # tall as the gate pads, so no narrow notch is left beside them
        set left [expr {$strip / 2.0}]
        set right [expr {$count * $pitch + $strip / 2.0}]
        set inner [expr {($dummies - 1) * $pitch + $strip + $l / 2.0}]
        rect locali [expr {$left - 0.085}] [expr {$y0 - 0.5}] [expr {$left + 0.085}] [expr {$y0 + 0.2}]
        rect locali [expr {$left - 0.085}] [expr {$y0 - 0.5}] [expr {$inner + 0.085}] [expr {$y0 - 0.17}]
        set inner [expr {$width - ($dummies - 1) * $pitch - $strip - $l / 2.0}]
        rect locali [expr {$right - 0.085}] [expr {$y0 - 0.5}] [expr {$right + 0.085}] [expr {$y0 + 0.2}]
        rect locali [expr {$inner - 0.085}] [expr {$y0 - 0.5}] [expr {$right + 0.085}] [expr {$y0 - 0.17}]

        # bus levels of this row
        for {set slot 0} {$slot < [llength $gatenets]} {incr slot} {
            lappend buses [lindex $rowgates $slot] [expr {$y0 - 0.7 - ($slot + 1) * $busp + ($busp - $busw)}]
        }
        for {set slot 0} {$slot < [llength $diffnets]} {incr slot} {
            lappend buses [lindex $rowdiffs $slot] [expr {$y0 + $w + 0.6 + $slot * $busp}]
        }
        incr index
    }

    # trunks: the first device, its gate and the source on the left, mirrored on the right
    set leftnets {}
    set rightnets {}
    foreach name $names {
        set lower [string tolower $name]
        if {[lsearch $names $name] % 2 == 0} {
            lappend leftnets g$lower d$lower
        } else {
            lappend rightnets g$lower d$lower
        }
    }
    lappend leftnets s
    lappend rightnets s
    set ymin 0
    set ymax [expr {[llength $rows] * $rowpitch}]
    set trunks {}
    set k 0
    foreach net $leftnets {
        set tx [expr {-0.6 - $k * $busp}]
        lappend trunks $net $tx
        incr k
    }
    set k 0
    foreach net $rightnets {
        set tx [expr {$width + 0.6 + $k * $busp - $busw}]
        lappend trunks $net $tx
        incr k
    }
    set xmin [expr {-0.6 - ([llength $leftnets] - 1) * $busp}]
    set xmax [expr {$width + 0.6 + ([llength $rightnets] - 1) * $busp}]
    foreach {net tx} $trunks {
        rect metal1 $tx $ymin [expr {$tx + $busw}] $ymax
    }
    foreach {net by} $buses {
        rect metal2 [expr {$xmin - 0.05}] $by [expr {$xmax + 0.05}] [expr {$by + $busw}]
        foreach {trunk tx} $trunks {
            if {$trunk eq $net} {
                rect m2c $tx $by [expr {$tx + $busw}] [expr {$by + $busw}]
            }
        }
    }

    # n-well over p-type devices; the owner ties it with an n-tap ring
    if {[dict get $device polarity] eq "p"} {
        rect nwell -0.2 [expr {$below - 0.2}] [expr {$width + 0.2}] \
            [expr {($index - 1) * $rowpitch + $below + $w + 0.2}]
    }

    # port labels at the top of each trunk
    set ports {}
    foreach {net tx} $trunks {
        if {$net in $ports} continue
        box values [snap $tx] [snap [expr {$ymax - $busw}]] [snap [expr {$tx + $busw}]] [snap $ymax]
        label $net c metal1
        lappend ports $net
    }

    set result [finish $cell $ports]
    dict set result trunks $trunks
    dict set result ymax $ymax
    dict set result pitch $pitch
    return $result
}

# split a finger pattern such as AABB/BBAA into rows and check it
proc snofloor::pattern_rows {generator pattern} {
    set rows [split $pattern /]
    set length [string length [lindex $rows 0]]
    foreach row $rows {
        if {![regexp {^[A-Z]+$} $row]} {
            fail "$generator: parameter 'pattern' row '$row' must be capital device letters"
        }
        if {[string length $row] != $length} {
            fail "$generator: parameter 'pattern' rows must all have $length fingers, '$row' does not"
        }
        if {$length % 2} {
            fail "$generator: parameter 'pattern' row '$row' must have an even number of fingers"
        }
        for {set k 0} {$k < $length} {incr k 2} {
            if {[string index $row $k] ne [string index $row [expr {$k + 1}]]} {
                fail "$generator: parameter 'pattern' row '$row' must pair its fingers (AA, BB), since each pair shares its drain strip"
            }
        }
    }
    return $rows
}
