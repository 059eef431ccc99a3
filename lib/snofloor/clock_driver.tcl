proc snofloor::clock_driver {cell args} {
    set opts [options clock_driver $args {delay_l 4 cap_side 4 ring 0.29}]
    check_name clock_driver $cell
    set nfet [flavour clock_driver flavour nfet_01v8]
    set pfet [flavour clock_driver flavour pfet_01v8]
    set delay_l [length clock_driver delay_l [dict get $opts delay_l] [dict get $nfet lmin]]
    set side [length clock_driver cap_side [dict get $opts cap_side] 1.0]
    if {$side > 30.0} {
        fail "clock_driver: parameter 'cap_side' = $side um is above the 30 um limit of one MIM unit"
    }
    set ring [length clock_driver ring [dict get $opts ring] 0.29]

    # columns of an n-type and a p-type island, each island its W, its L and
    # the nets of its strips and gates in turn
    set columns {
        {{0.42 0.18 {clkb clk vss clkb clkbb}} {1 0.15 {clkb clk vdd clkb clkbb}}}
        {{0.42 0.18 {slave_fb clkb master clkbb master_fb}} {0.42 0.15 {slave_fb clkbb master clkb master_fb}}}
        {{0.42 0.18 {master_b master vss master_b master_fb}} {1 0.15 {master_b master vdd master_b master_fb}}}
        {{0.42 0.18 {master_b clkbb slave clkb slave_fb}} {0.42 0.15 {master_b clkb slave clkbb slave_fb}}}
        {{0.42 0.18 {master_fb clkbb slave_n clkb slave_b}} {0.42 0.15 {master_fb clkb slave_n clkbb slave_b}}}
        {{0.42 0.18 {vss slave_n slave_n_load}} {1 0.15 {vdd slave_n slave_n_load}}}
        {{0.42 0.18 {slave_b slave vss slave_b slave_fb}} {1 0.15 {slave_b slave vdd slave_b slave_fb}}}
    }
    # the arm of each phase, @ its number and % the other phase's
    set arm {
        {{0.42 0.18 {vss IN nor@ delay% vss}} {1.5 0.15 {vdd IN nor@_stack delay% nor@}}}
        {{1 0.18 {nor@_b nor@ vss nor@_b nor@_bb}} {2.5 0.15 {nor@_b nor@ vdd nor@_b nor@_bb}}}
        {{0.42 LONG {vss nor@_b delay@}} {0.42 0.15 {vdd nor@_b delay@}}}
        {{2.5 0.18 {vss nor@_b p@}} {5 0.15 {vdd nor@_b p@}}}
        {{4 0.18 {vss nor@_bb p@b}} {8 0.15 {vdd nor@_bb p@b}}}
    }
    foreach phase {1 2} other {2 1} input {slave_n slave} {
        foreach column $arm {
            lappend columns [string map [list @ $phase % $other IN $input LONG $delay_l] $column]
        }
    }

    # a track for every net on two strips or more, since a net on one strip
    # only is the inner node of a stack and gets no contact
    set uses [dict create]
    foreach column $columns {
        foreach island $column {
            foreach net [lindex $island 2] {
                dict incr uses $net
            }
        }
    }
    set tracks {}
    dict for {net count} $uses {
        if {$count > 1 && $net ni {vdd vss}} {
            lappend tracks $net
        }
    }

    # Every strap of both rows sits on one grid of 0.64 um slots, which keeps
    # the met3 straps at their width and space. An n-type and a p-type via on
    # one track then either stack exactly or stand a slot apart.
    set slot 0.64
    set islands {n {} p {}}
    set next 0
    foreach column $columns {
        set last $next
        foreach type {n p} island $column {
            set placed [clock_island $island $next $slot $uses]
            dict lappend islands $type $placed
            set last [expr {max($last, [dict get $placed last])}]
        }
        set next [expr {$last + 1}]
    }

    # strap positions of each track net
    set straps [dict create]
    foreach placed [concat [dict get $islands n] [dict get $islands p]] {
        foreach {x net} [dict get $placed strips] {
            if {$net in $tracks} { dict lappend straps $net $x }
        }
        foreach gate [dict get $placed gates] {
            dict lappend straps [lindex $gate 3] [lindex $gate 2]
        }
    }

    # heights: n-type diffusion tops at y = 0, the track channel above them,
    # then the n-tap ring and the p-type diffusion bottoms at yp
    set pitch 0.46
    set half 0.14
    set levels [dict create]
    set index 0
    foreach net $tracks {
        dict set levels $net [expr {0.94 + $index * $pitch}]
        incr index
    }
    set top [expr {0.94 + ($index - 1) * $pitch}]
    set widest {n 0 p 0}
    set xmin {}
    set xmax {}
    foreach type {n p} {
        foreach placed [dict get $islands $type] {
            dict set widest $type [expr {max([dict get $widest $type], [dict get $placed w])}]
            dict lappend xmin $type [dict get $placed x1]
            dict lappend xmax $type [dict get $placed x2]
        }
    }
    set ny1 [expr {$top + 0.78 + $ring}]
    set yp [expr {$ny1 + 0.95}]
    set ny2 [expr {$yp + [dict get $widest p] + 0.58}]
    set nx1 [expr {[tcl::mathfunc::min {*}[dict get $xmin p]] - 0.5}]
    set nx2 [expr {[tcl::mathfunc::max {*}[dict get $xmax p]] + 0.5}]
    set well [expr {$ring + 0.18}]

    # MIM capacitors to the right in the order of their tracks, each centred
    # on its track, whose end lands a straight met4 arm on the top plate
    set capacitors [lsort -real -index 1 [lmap net {delay1 delay2} { list $net [dict get $levels $net] }]]
    set landing [expr {max($nx2 + $well, [tcl::mathfunc::max {*}[dict get $xmax n]]) + 0.6}]
    set caps {}
    foreach item $capacitors {
        lassign $item net level
        set cx [expr {$landing + 1.0 + 1.4}]
        set cy [snap [expr {$level - $side / 2.0}]]
        lappend caps [list $net $level $landing $cx $cy]
        set landing [expr {$cx + $side + 1.4}]
    }
    set py1 [expr {min(-[dict get $widest n] - 0.58, [lindex $caps 0 4] - 1.2, [lindex $caps 1 4] - 1.2)}]
    set py2 [expr {max($ny2 + $well + 0.6, [lindex $caps 1 4] + $side + 0.8, [lindex $caps 0 4] + $side + 0.8)}]
    set px1 [expr {min([tcl::mathfunc::min {*}[dict get $xmin n]] - 0.5, $nx1 - $well - 0.5)}]
    set px2 [expr {[lindex $caps 1 3] + $side + 0.8}]

    variable length_limit
    if {max($px2 - $px1, $py2 - $py1) + 2 * $ring > $length_limit} {
        fail "clock_driver: parameters 'delay_l', 'cap_side' and 'ring' give a cell of [snap [expr {$px2 - $px1 + 2 * $ring}]] um by [snap [expr {$py2 - $py1 + 2 * $ring}]] um, beyond the $length_limit um length limit"
    }

    set inner [list $nx1 $ny1 $nx2 $ny2]
    set outer [list $px1 $py1 $px2 $py2]
    guard_ring guard_ring_n_$cell $inner width $ring kind ntap net vdd
    guard_ring guard_ring_p_$cell $outer width $ring kind ptap net vss

    newcell $cell
    place guard_ring_n_$cell 0 0
    place guard_ring_p_$cell 0 0
    rect nwell [expr {$nx1 - $well}] [expr {$ny1 - $well}] [expr {$nx2 + $well}] [expr {$ny2 + $well}]

    # rows, whose rail straps run into the middle of their ring's near side
    set rails [dict create n [expr {$py1 - $ring / 2.0}] p [expr {$ny2 + $ring / 2.0}]]
    foreach type {n p} device [list $nfet $pfet] y0 [list 0 $yp] {
        foreach placed [dict get $islands $type] {
            clock_island_draw $placed $type $device $y0 [dict get $rails $type] $levels
        }
    }

    # tracks, from the first to the last strap of their net
    set spans [dict create]
    foreach net $tracks {
        set xs [dict get $straps $net]
        dict set spans $net [list [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]]
    }
    foreach item $caps {
        lassign $item net level landing
        dict set spans $net [list [lindex [dict get $spans $net] 0] [expr {$landing + 0.6}]]
    }
    foreach net $tracks {
        lassign [dict get $spans $net] x1 x2
        set level [dict get $levels $net]
        rect metal2 $x1 [expr {$level - $half}] $x2 [expr {$level + $half}]
    }

    foreach item $caps {
        clock_cap {*}[lrange $item 1 end] $side [dict get $rails n]
    }

    # ports in the schematic's order on pads that lengthen their tracks past
    # the vias, then plain labels on the storage nodes so that the extracted
    # netlist keeps their names for .nodeset and .ic
    set level [dict get $levels clk]
    set x1 [lindex [dict get $spans clk] 0]
    pin clk metal2 [expr {$x1 - 0.4}] [expr {$level - $half}] $x1 [expr {$level + $half}]
    foreach net {p1 p1b p2 p2b} {
        set level [dict get $levels $net]
        set x2 [lindex [dict get $spans $net] 1]
        pin $net metal2 $x2 [expr {$level - $half}] [expr {$x2 + 0.4}] [expr {$level + $half}]
    }
    ring_pin vdd $inner $ring
    ring_pin vss $outer $ring
    foreach net {master slave nor1 nor2} {
        set level [dict get $levels $net]
        set x1 [lindex [dict get $spans $net] 0]
        box values [snap [expr {$x1 + 0.02}]] [snap [expr {$level - $half}]] [snap [expr {$x1 + 0.14}]] [snap [expr {$level + $half}]]
        label $net c metal2
    }

    set result [finish $cell {clk p1 p1b p2 p2b vdd vss}]
    dict set result tracks $tracks
    return $result
}

# Place one island from the slot first on: each strip contact and each gate
# strap takes a slot, at least one slot after the strap before it. A gate
# of L up to 1 um is centred on its slot. A longer one starts 0.14 um past
# its contact and carries its strap on the slot nearest its centre.
proc snofloor::clock_island {island first slot uses} {
    lassign $island w l nets
    set at [expr {$first * $slot}]
    set strips [list [snap $at] [lindex $nets 0]]
    set gates {}
    set current $first
    set least [expr {$at + 0.14}]
    foreach {gate net} [lrange $nets 1 end] {
        if {$l <= 1.0} {
            set strap [expr {$current + 1}]
            while {$strap * $slot - $l / 2.0 < $least - 1e-9} {
                incr strap
            }
            set gl [snap [expr {$strap * $slot - $l / 2.0}]]
        } else {
            set gl [snap $least]
            set strap [expr {max($current + 1, round(($gl + $l / 2.0) / $slot))}]
        }
        set gr [snap [expr {$gl + $l}]]
        lappend gates [list $gl $gr [snap [expr {$strap * $slot}]] $gate]
        if {[dict get $uses $net] > 1} {
            set current [expr {$strap + 1}]
            while {$current * $slot < $gr + 0.14 - 1e-9} {
                incr current
            }
            lappend strips [snap [expr {$current * $slot}]] $net
            set least [expr {$current * $slot + 0.14}]
        } else {
            set current $strap
            set least [expr {$gr + 0.21}]
        }
    }
    return [dict create w $w l $l strips $strips gates $gates last $current \
        x1 [snap [expr {$at - 0.14}]] x2 [snap [expr {$current * $slot + 0.14}]]]
}

# Draw one island. The n-type row hangs below y0 with its gate pads above,
# the p-type row stands on y0 with its pads below, so both face the channel.
# A p-type strap drops through a stacked via1 and via2 beside its row into a
# met3 strap, which crosses the n-tap ring and the tracks above its own.
proc snofloor::clock_island_draw {placed type device y0 rail levels} {
    set w [dict get $placed w]
    set diff [dict get $device diff]
    set contact [dict get $device contact]
    set gate [dict get $device gate]
    if {$type eq "n"} {
        set yb [expr {$y0 - $w}]
        set yt $y0
    } else {
        set yb $y0
        set yt [expr {$y0 + $w}]
    }
    set via [expr {$y0 - 0.375}]
    rect $diff [dict get $placed x1] $yb [dict get $placed x2] $yt

    foreach item [dict get $placed gates] {
        lassign $item gl gr x net
        if {$type eq "n"} {
            set pad [list [expr {$y0 + 0.17}] [expr {$y0 + 0.5}]]
            rect poly $gl [expr {$yb - 0.13}] $gr [expr {$y0 + 0.5}]
        } else {
            set pad [list [expr {$y0 - 0.5}] [expr {$y0 - 0.17}]]
            rect poly $gl [expr {$y0 - 0.5}] $gr [expr {$yt + 0.13}]
        }
        lassign $pad p1 p2
        rect $gate $gl $yb $gr $yt
        rect poly [expr {min($gl, $x - 0.135)}] $p1 [expr {max($gr, $x + 0.135)}] $p2
        rect locali [expr {$x - 0.085}] $p1 [expr {$x + 0.085}] $p2
        rect pc [expr {$x - 0.085}] [expr {$p1 + 0.08}] [expr {$x + 0.085}] [expr {$p2 - 0.08}]
        rect viali [expr {$x - 0.085}] [expr {$p1 + 0.08}] [expr {$x + 0.085}] [expr {$p2 - 0.08}]
        if {$type eq "n"} {
            clock_strap_n $x [expr {$y0 + 0.19}] [dict get $levels $net]
        } else {
            rect metal1 [expr {$x - 0.13}] [expr {$y0 - 0.56}] [expr {$x + 0.13}] [expr {$y0 - 0.19}]
            clock_strap_p $x $via [dict get $levels $net]
        }
    }

    foreach {x net} [dict get $placed strips] {
        rect locali [expr {$x - 0.085}] [expr {$yb + 0.04}] [expr {$x + 0.085}] [expr {$yt - 0.04}]
        rect $contact [expr {$x - 0.085}] [expr {$yb + 0.12}] [expr {$x + 0.085}] [expr {$yt - 0.12}]
        rect viali [expr {$x - 0.085}] [expr {$yb + 0.12}] [expr {$x + 0.085}] [expr {$yt - 0.12}]
        if {$net in {vdd vss}} {
            if {$type eq "n"} {
                rect metal1 [expr {$x - 0.13}] $rail [expr {$x + 0.13}] [expr {$yt - 0.06}]
            } else {
                rect metal1 [expr {$x - 0.13}] [expr {$yb + 0.06}] [expr {$x + 0.13}] $rail
            }
        } elseif {$type eq "n"} {
            clock_strap_n $x [expr {$yb + 0.06}] [dict get $levels $net]
        } else {
            rect metal1 [expr {$x - 0.13}] [expr {$y0 - 0.56}] [expr {$x + 0.13}] [expr {$yt - 0.06}]
            clock_strap_p $x $via [dict get $levels $net]
        }
    }
}

# met1 strap from y up to its track, via1 on the track
proc snofloor::clock_strap_n {x y level} {
    rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$level + 0.18}]
    rect m2c [expr {$x - 0.13}] [expr {$level - 0.13}] [expr {$x + 0.13}] [expr {$level + 0.13}]
}

# via1 and via2 stacked at y, met3 strap down to its track, via2 on the track
proc snofloor::clock_strap_p {x y level} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m2c [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m3c [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.17}] [expr {$level - 0.19}] [expr {$x + 0.17}] [expr {$y + 0.185}]
    rect m3c [expr {$x - 0.14}] [expr {$level - 0.14}] [expr {$x + 0.14}] [expr {$level + 0.14}]
}

# One sky130_fd_pr__cap_mim_m3_1 whose top plate is the track's net and whose
# bottom plate is on vss. The track ends in a met3 landing 1.4 um left of the
# capm, clear of capm.11, and a met4 arm runs from its via3 to the plate.
# The bottom plate drops through via2 and a met2 strip onto the p-tap ring.
proc snofloor::clock_cap {level landing cx cy side rail} {
    rect metal3 $landing [expr {$level - 0.3}] [expr {$landing + 1.0}] [expr {$level + 0.3}]
    rect m3c [expr {$landing + 0.1}] [expr {$level - 0.14}] [expr {$landing + 0.38}] [expr {$level + 0.14}]
    rect via3 [expr {$landing + 0.58}] [expr {$level - 0.16}] [expr {$landing + 0.9}] [expr {$level + 0.16}]
    rect metal4 [expr {$landing + 0.5}] [expr {$level - 0.3}] [expr {$cx + 0.5}] [expr {$level + 0.3}]

    rect metal3 [expr {$cx - 0.2}] [expr {$cy - 0.6}] [expr {$cx + $side + 0.2}] [expr {$cy + $side + 0.2}]
    rect metal4 [expr {$cx + 0.15}] [expr {$cy + 0.15}] [expr {$cx + $side - 0.15}] [expr {$cy + $side - 0.15}]
    rect mimcap $cx $cy [expr {$cx + $side}] [expr {$cy + $side}]
    rect mimcc [expr {$cx + 0.2}] [expr {$cy + 0.2}] [expr {$cx + $side - 0.2}] [expr {$cy + $side - 0.2}]

    set middle [snap [expr {$cx + $side / 2.0}]]
    rect metal2 [expr {$middle - 0.4}] [expr {$rail - 0.15}] [expr {$middle + 0.4}] [expr {$cy - 0.155}]
    foreach offset {-0.2 0.2} {
        set x [expr {$middle + $offset}]
        rect m3c [expr {$x - 0.14}] [expr {$cy - 0.48}] [expr {$x + 0.14}] [expr {$cy - 0.2}]
        rect m2c [expr {$x - 0.13}] [expr {$rail - 0.13}] [expr {$x + 0.13}] [expr {$rail + 0.13}]
    }
}
