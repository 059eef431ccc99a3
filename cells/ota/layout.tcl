# usage: OUT=folder magic -dnull -noconsole -rcfile ... cells/ota/layout.tcl
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
source [file join $root cells ota design.tcl]

# a primitive exactly as cells/prims signs it off, from its parameter file
proc primitive {cell} {
    global root
    lassign [snofloor::params_file [file join $root cells prims $cell.params]] generator options
    snofloor::$generator $cell {*}$options
}

# an array of one design entry or of several that share flavour, W, L and
# source; letters A, B, C follow the order of the names
proc block {cell names pattern} {
    global design
    set first [dict get $design [lindex $names 0]]
    snofloor::mos_block $cell flavour [dict get $first flavour] w [dict get $first w] l [dict get $first l] pattern $pattern
}

# port rectangles of a built cell, from its .mag labels, in um
proc cell_ports {cell} {
    global ports
    if {[info exists ports($cell)]} {
        return $ports($cell)
    }
    set result {}
    set handle [open $cell.mag]
    set unit 0.01
    foreach line [split [read $handle] \n] {
        if {[lindex $line 0] eq "magscale"} {
            set unit [expr {0.01 * [lindex $line 1] / [lindex $line 2]}]
        }
        if {[lindex $line 0] ne "rlabel"} continue
        lassign $line - layer x1 y1 x2 y2 - name
        dict set result $name [list $layer [expr {$x1 * $unit}] [expr {$y1 * $unit}] [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
    }
    close $handle
    set ports($cell) $result
    return $result
}

# an instance with its name, origin and orientation (0, h, v or 180)
proc place_instance {name cell x y {orient 0}} {
    global instances
    box values [snofloor::snap $x] [snofloor::snap $y] [snofloor::snap $x] [snofloor::snap $y]
    if {$orient eq "0"} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orient child 0 0
    }
    identify $name
    set instances($name) [list $cell $x $y $orient]
}

# a port of an instance: layer and rectangle in the top cell
proc port_rect {name net} {
    global instances
    lassign $instances($name) cell ox oy orient
    lassign [dict get [cell_ports $cell] $net] layer x1 y1 x2 y2
    set sx [expr {$orient in {h 180} ? -1 : 1}]
    set sy [expr {$orient in {v 180} ? -1 : 1}]
    set xa [expr {$ox + $sx * $x1}]
    set xb [expr {$ox + $sx * $x2}]
    set ya [expr {$oy + $sy * $y1}]
    set yb [expr {$oy + $sy * $y2}]
    list $layer [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]
}

# centre of a port
proc port_at {name net} {
    lassign [port_rect $name $net] layer x1 y1 x2 y2
    list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
}

# via1 on a trunk end of a port and a met2 stub from it to height y; the via
# sits 0.03 um inside the trunk end and the stub starts 0.03 um past it, the
# enclosures that via1 needs along the trunk
proc stub {name net y} {
    lassign [port_rect $name $net] layer x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    if {$y > $y2} {
        set via [list [expr {$y2 - 0.29}] [expr {$y2 - 0.03}]]
        set from [expr {$y2 - 0.32}]
    } else {
        set via [list [expr {$y1 + 0.03}] [expr {$y1 + 0.29}]]
        set from [expr {$y1 + 0.32}]
    }
    snofloor::rect m2c $x1 [lindex $via 0] $x2 [lindex $via 1]
    snofloor::rect metal2 $x1 [expr {min($from, $y)}] $x2 [expr {max($from, $y)}]
    return $x
}

# via1 in the middle of a met1 port that runs sideways, such as a track of
# the resistor array, and a met2 stub from it to height y
proc side_stub {name net y} {
    lassign [port_at $name $net] x yc
    snofloor::rect m2c [expr {$x - 0.13}] [expr {$yc - 0.13}] [expr {$x + 0.13}] [expr {$yc + 0.13}]
    snofloor::rect metal2 [expr {$x - 0.13}] [expr {min($yc - 0.16, $y)}] [expr {$x + 0.13}] [expr {max($yc + 0.16, $y)}]
    return $x
}

# via1 on a trunk end of a port and a met2 wire sideways from it to x, for a
# port whose stub would meet a strap of its own cell
proc side_exit {name net x} {
    lassign [port_rect $name $net] layer x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2.0}]
    snofloor::rect m2c $x1 [expr {$y1 + 0.03}] $x2 [expr {$y2 + 0.03}]
    snofloor::rect metal2 [expr {min($x1 - 0.03, $x)}] [expr {$y1 + 0.03}] [expr {max($x2 + 0.03, $x)}] [expr {$y2 + 0.03}]
    return [expr {$y + 0.03}]
}

# bounding box of an instance in um (the session's units), whose edge is the
# outer edge of the instance's p-tap ring
proc bounds {name} {
    select cell $name
    set box [select bbox]
    select clear
    return $box
}

# via1 onto the middle of one side of an instance's p-tap ring of width 0.29,
# at position along that side; returns the point
proc ring_tap {name side along} {
    lassign [bounds $name] x1 y1 x2 y2
    switch $side {
        top    { set point [list $along [expr {$y2 - 0.145}]] }
        bottom { set point [list $along [expr {$y1 + 0.145}]] }
        left   { set point [list [expr {$x1 + 0.145}] $along] }
        right  { set point [list [expr {$x2 - 0.145}] $along] }
    }
    snofloor::via {*}$point 1 2
    return $point
}

# stubs to one channel track: a via2 onto the track from each stub, or a met2
# bridge to its neighbour where the two are too close for two vias
proc onto_track {y xs} {
    set last ""
    foreach x [lsort -real $xs] {
        if {$last ne "" && $x - $last < 0.8} {
            snofloor::wire 2 [list $last $y $x $y]
        } else {
            snofloor::via $x $y 2 3
            set last $x
        }
    }
}

# a met2 wire from one ring tap to another, up or down first
proc chain {from to} {
    lassign $from x1 y1
    lassign $to x2 y2
    snofloor::wire 2 [list $x1 $y1 $x1 $y2 $x2 $y2]
}

if {[catch {
    package require snofloor
    set out [file normalize $env(OUT)]
    file mkdir $out
    cd $out
    units microns
    snap internal
    drc off

    # primitives
    foreach cell {pair_ota mirror_ota chopper_in chopper_out clock_driver cap_miller} {
        primitive $cell
    }

    # device arrays of the bias, the tail, the cascodes and the second stage
    block ota_bias_n {mb1 mb2} AABB
    block ota_bias_lvt mb5 AA
    block ota_bias_p {mb3 mb4 mb6} AABBCC
    block ota_tail m5 AAAAAA/AAAAAA/AAAAAA
    block ota_cascode m1c AAAAAAAAAA/AAAAAAAAAA/AAAAAAAAAA
    block ota_branch mbc [string repeat A [dict get $design mbc fingers]]
    block ota_m7 m7 [string repeat A [dict get $design m7 fingers]]
    block ota_m6 m6 [string repeat A [dict get $design m6 fingers]]
    block ota_rz rz AA
    block ota_mza mza AA
    block ota_mzb mzb AA
    dict with divider {}
    set units [expr {$top + $bottom}]
    set half [expr {$top / 2}]
    snofloor::res_xhigh_array ota_divider w 0.69 l 3.84 \
        pattern [string repeat A $half][string repeat B $bottom][string repeat A $half] connect series

    snofloor::newcell ota

    # inner edges of the outer ring, which the side straps, pins and columns follow
    set left_edge -154.0
    set right_edge 172.0

    # placement
    place_instance xpair pair_ota -9.04 10
    place_instance xch1 chopper_in 0 256 v
    place_instance xch2 chopper_out 0 269
    place_instance xch3 chopper_out 0 310 v
    place_instance xload mirror_ota -29.66 340.45 v
    place_instance xcasc1 ota_cascode -14.62 230.05 h
    place_instance xcasc2 ota_cascode 14.62 230.05
    place_instance xclock clock_driver -38.02 251.2 h
    place_instance xtail ota_tail -21.62 152.05 h

    # input legs: CH1 to the pair gates, mirror images
    foreach in {x y} gate {ga gb} {
        set x1 [stub xch1 $in 228.0]
        set x2 [stub xpair $gate 228.0]
        snofloor::wire 2 [list $x1 228.0 $x2 228.0]
    }

    # inputs from the bottom edge beside the pair to CH1
    foreach side {-1 1} leg {a b} net {inp inn} {
        set x [stub xch1 $leg 231.0]
        set turn [expr {$side * 6.3}]
        set column [expr {$side * 16.5}]
        snofloor::wire 2 [list $x 231.0 $turn 231.0]
        snofloor::via $turn 231.0 2 3
        snofloor::wire 3 [list $turn 231.0 $column 231.0 $column 3.0 [expr {$side * 2.0}] 3.0]
        snofloor::pin $net metal3 [expr {$side * 2.0 - 0.5}] 2.5 [expr {$side * 2.0 + 0.5}] 3.5
    }

    # pair drains to the cascode sources, on the n-tap ring under each cascode
    foreach side {-1 1} drain {da db} {
        set x [stub xpair $drain 226.3]
        set column [expr {$side * 13.0}]
        snofloor::wire 2 [list $x 226.3 $column 226.3 $column 229.5]
        snofloor::via $column 229.5 1 2
    }

    # tail onto the pair's n-tap ring
    set x [stub xtail da 185.0]
    snofloor::wire 2 [list $x 185.0 -11.15 185.0]
    snofloor::via -11.15 185.0 1 2

    # cascode drains to CH2
    foreach side {-1 1} cascode {xcasc1 xcasc2} leg {a b} {
        set x [stub $cascode da 270.2]
        set column [expr {$side * 12.3}]
        set turn [expr {$side * 2.2}]
        snofloor::wire 2 [list $x 270.2 $column 270.2]
        snofloor::via $column 270.2 2 3
        snofloor::wire 3 [list $column 270.2 $column 287.0 $turn 287.0]
        snofloor::via $turn 287.0 2 3
        set x [stub xch2 $leg 287.0]
        snofloor::wire 2 [list $x 287.0 $turn 287.0]
    }

    # nodes a and b from CH2 to CH3
    foreach pin {x y} {
        stub xch2 $pin 295.0
        stub xch3 $pin 284.0
    }

    # bias row under the left channel, the divider and the vbpc diode over it
    place_instance xbias_p ota_bias_p -52 178.06
    place_instance xbias_n ota_bias_n -88.3 185.23
    place_instance xbias_lvt ota_bias_lvt -121 185.85
    place_instance xdivider ota_divider -51 212.73
    place_instance xbranch ota_branch -78 218 v

    # left channel: met3 tracks, met2 stubs from the ports above and below
    set track [dict create vss 194.5 vdd 195.5 ibias 196.5 vbp 197.5 vz 198.5 vbd 199.5 vbpc 200.5 vbnc 201.5]
    set taps {
        xbias_p {ga vbp da vbp gc vbp dc vz s vdd gb vbp db vbnc}
        xbias_n {ga ibias da ibias gb ibias db vbp s vss}
        xbias_lvt {ga vbnc da vbnc s vss}
        xtail {ga vbp}
        xbranch {ga vbd da vbd s vdd}
    }
    set reach [dict create]
    dict for {name list} $taps {
        foreach {pin net} $list {
            dict lappend reach $net [stub $name $pin [dict get $track $net]]
        }
    }
    foreach {pin net} {a1 vbd a2 vbpc b1 vbpc b2 vss} {
        dict lappend reach $net [side_stub xdivider $pin [dict get $track $net]]
    }

    dict for {net xs} $reach {
        set y [dict get $track $net]
        onto_track $y $xs
    }

    # track ends past the channel
    dict lappend reach vbpc -18.5
    dict lappend reach vbnc -34.3
    dict lappend reach ibias [expr {$left_edge + 1.0}]
    dict lappend reach vbp -19.5
    dict lappend reach vz -18.5
    dict for {net xs} $reach {
        set y [dict get $track $net]
        snofloor::wire 3 [list [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y]
    }

    # vbpc up beside the cascodes and across to both gates in met4
    snofloor::wire 3 {-18.5 200.5 -18.5 273.0}
    snofloor::via -18.5 273.0 3 4
    snofloor::wire 4 {-18.5 273.0 14.15 273.0}
    foreach name {xcasc1 xcasc2} {
        set x [stub $name ga 273.0]
        snofloor::via $x 273.0 2 4
    }

    # second stage: M6, Rz and the vz diodes under the right channel, M7 over it
    place_instance xcc cap_miller 41 205
    place_instance xm6 ota_m6 41 279.5
    place_instance xrz ota_rz 78.26 280.7
    place_instance xmza ota_mza 91 280.7
    place_instance xmzb ota_mzb 104 280.7
    place_instance xm7 ota_m7 47 311.35 v

    set track [dict create b 289.3 vbp 290.3 vz 291.3 z 292.3 vz2 293.3 vss 294.3 vdd 295.3 out 296.3]
    set taps {
        xm6 {ga b da out s vss}
        xrz {s b da z ga vz}
        xmza {ga vz da vz s vz2}
        xmzb {ga vz2 da vz2 s vss}
        xm7 {ga vbp da out s vdd}
    }
    set reach [dict create]
    dict for {name list} $taps {
        foreach {pin net} $list {
            dict lappend reach $net [stub $name $pin [dict get $track $net]]
        }
    }
    dict for {net xs} $reach {
        onto_track [dict get $track $net] $xs
    }

    # b from the straps between CH2 and CH3, a to the load's gate
    foreach pin {x y} net {a b} side {-1 1} {
        set x [expr {$side * 4.44}]
        snofloor::via $x 289.3 2 3
    }
    dict lappend reach b 4.44
    snofloor::wire 3 {-4.44 289.3 -25.0 289.3}

    # track ends: vbp and vz up from the bottom on the right, z down to Cc's top
    # plate in met4, out to its pin and down to Cc's bottom plate
    dict lappend reach vbp [expr {$right_edge - 6.0}]
    dict lappend reach vz [expr {$right_edge - 5.0}]
    dict lappend reach z [expr {$right_edge - 8.5}]
    dict lappend reach out 36.5 [expr {$right_edge - 2.0}]
    dict for {net xs} $reach {
        set y [dict get $track $net]
        snofloor::wire 3 [list [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y]
    }
    set column [expr {$right_edge - 8.5}]
    snofloor::via $column 292.3 3 4
    lassign [port_at xcc ta] x y
    snofloor::wire 4 [list $column 292.3 $column $y $x $y]
    snofloor::via 36.5 296.3 3 4
    lassign [port_at xcc ba] x y
    snofloor::wire 4 [list 36.5 296.3 36.5 $y $x $y]
    snofloor::via $x $y 3 4
    snofloor::pin out metal3 [expr {$right_edge - 2.5}] 295.8 [expr {$right_edge - 1.5}] 296.8

    # clock: each output of the driver lifted to met4 for the rails of CH1 and
    # CH2, and its own met3 strap carried north for the rails of CH3
    set rails [dict create p1 259.5 p1b 260.7 p2 261.8 p2b 262.8]
    set upper [dict create p1 314.5 p1b 315.5 p2 316.5 p2b 317.5]
    foreach net {p1 p1b p2 p2b} {
        lassign [port_rect xclock $net] layer x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        set y [expr {($y1 + $y2) / 2.0}]
        set strap [expr {$x + 0.5}]
        snofloor::rect m3c [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
        snofloor::rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$strap + 0.17}] [expr {$y + 0.25}]
        snofloor::rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        snofloor::rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        dict set start $net [list $x $y]

        # the strap runs 0.5 um east of the pad, from its own top up to the rail
        set rail [dict get $upper $net]
        snofloor::rect metal3 [expr {$strap - 0.17}] $y [expr {$strap + 0.17}] [expr {$rail + 0.25}]
        snofloor::via $strap $rail 3 4
        dict set north $net $strap
    }

    # rails of CH1 and CH2 east from the driver, each tap a met3 drop or rise
    # onto a gate bus of its chopper, with a jog where two would meet; the
    # tap of p2 on CH1 drops east of its pin and turns back, which brings
    # the extra length that p2 needs on CH1 nearer to that on CH2
    foreach net {p1 p1b p2 p2b} {
        lassign [dict get $start $net] x y
        set rail [dict get $rails $net]
        snofloor::wire 4 [list $x $y $x $rail] 0.6
    }
    set lower_taps {
        p1  {{xch1 s -3.27} {xch2 c 2.31}}
        p1b {{xch1 sb -6.46} {xch2 cb 4.2}}
        p2  {{xch1 c 5.5} {xch2 s -2.31}}
        p2b {{xch1 cb 6.46} {xch2 sb -4.2}}
    }

    # rails of CH3 along the top of the stack
    set upper_taps {
        p1  {{xch3 s -2.31}}
        p1b {{xch3 sb -3.6}}
        p2  {{xch3 c 2.31}}
        p2b {{xch3 cb 3.6}}
    }

    # Each rail and its complement reach a chopper over paths of equal length.
    # The complements' gate buses sit in the middle of each chopper, so the
    # rails p1 and p2 take a U of met3 down from their met4, over the left
    # cascode for CH1 and CH2 and over the clock driver for CH3, whose depth
    # is half the mean shortfall of the rail to its choppers.
    set detours {lower {p1 -30.0 p2 -26.0} upper {p1 -50.0 p2 -56.0}}
    foreach level {lower upper} {
        set levels [expr {$level eq "lower" ? $rails : $upper}]
        foreach net {p1 p1b p2 p2b} {
            lassign [dict get $start $net] xs ys
            set rail [dict get $levels $net]
            if {$level eq "lower"} {
                set from [list $xs [expr {abs($rail - $ys)}]]
            } else {
                set from [list [dict get $north $net] [expr {0.5 + $rail - $ys}]]
            }
            foreach tap [dict get [set ${level}_taps] $net] {
                lassign $tap name pin column
                lassign [port_at $name $pin] x y
                dict set length $level $net $name [expr {[lindex $from 1] + abs([lindex $from 0] - $column)
                    + abs($rail - $y) + abs($column - $x)}]
            }
        }
        dict for {net x} [dict get $detours $level] {
            set shortfall 0.0
            set names [dict keys [dict get $length $level $net]]
            foreach name $names {
                set shortfall [expr {$shortfall + [dict get $length $level ${net}b $name] - [dict get $length $level $net $name]}]
            }
            dict set depth $level $net [expr {max(0.0, $shortfall / [llength $names] / 2.0)}]
        }
    }

    foreach level {lower upper} {
        set levels [expr {$level eq "lower" ? $rails : $upper}]
        dict for {net list} [set ${level}_taps] {
            set rail [dict get $levels $net]
            set east -1e9
            foreach tap $list {
                lassign $tap name pin column
                lassign [port_at $name $pin] x y
                snofloor::via $column $rail 3 4
                snofloor::wire 3 [list $column $rail $column $y $x $y]
                snofloor::via $x $y 2 3
                set east [expr {max($east, $column)}]
            }
            set west [expr {$level eq "lower" ? [lindex [dict get $start $net] 0] : [dict get $north $net]}]
            if {[dict exists $detours $level $net]} {
                set x [dict get $detours $level $net]
                set bottom [expr {$rail - [dict get $depth $level $net]}]
                snofloor::wire 4 [list $west $rail $x $rail]
                snofloor::via $x $rail 3 4
                snofloor::wire 3 [list $x $rail $x $bottom [expr {$x + 1.0}] $bottom [expr {$x + 1.0}] $rail]
                snofloor::via [expr {$x + 1.0}] $rail 3 4
                snofloor::wire 4 [list [expr {$x + 1.0}] $rail $east $rail]
            } else {
                snofloor::wire 4 [list $west $rail $east $rail]
            }
        }
    }
    dict for {level nets} $length {
        dict for {net paths} $nets {
            dict for {name value} $paths {
                set extra [expr {[dict exists $depth $level $net] ? 2.0 * [dict get $depth $level $net] : 0.0}]
                puts [format "rail %s to %s: %.2f um" $net $name [expr {$value + $extra}]]
            }
        }
    }

    # CH3 to the load: o1 and o2 under CH3 and up beside it; the gate strap of
    # the load's cascodes closes over o2, which is lifted to met3 on its trunk end
    foreach pin {a b} side {-1 1} {
        set x [stub xch3 $pin 291.5]
        set turn [expr {$side * 1.5}]
        snofloor::wire 2 [list $x 291.5 $turn 291.5]
        snofloor::via $turn 291.5 2 3
    }
    set x [stub xload o1 319.2]
    snofloor::wire 3 [list -1.5 291.5 -10.0 291.5 -10.0 319.2 $x 319.2] 0.5
    snofloor::via $x 319.2 2 3
    lassign [port_rect xload o2] layer x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    snofloor::rect m2c $x1 [expr {$y1 + 0.03}] $x2 [expr {$y1 + 0.29}]
    snofloor::rect metal2 [expr {$x - 0.14}] [expr {$y1 - 0.03}] [expr {$x + 0.14}] [expr {$y1 + 0.35}]
    snofloor::rect m3c [expr {$x - 0.14}] [expr {$y1 + 0.02}] [expr {$x + 0.14}] [expr {$y1 + 0.30}]
    set y [expr {$y1 + 0.16}]
    snofloor::wire 3 [list 1.5 291.5 1.5 $y $x $y] 0.5

    # load legs: each bottom drain to its cascode source in met4 under the load;
    # the right cascode's source is taken on its outer trunk, clear of the strap
    set outer [expr {[lindex [port_at xload s2] 0] + 14.94}]
    foreach drain {d1 d2} side {-1 1} turn {-17.0 17.0} {
        set column [expr {$side * 33.0}]
        set y [side_exit xload $drain $column]
        snofloor::via $column $y 2 4
        snofloor::wire 4 [list $column $y $column 320.0 $turn 320.0]
        snofloor::via $turn 320.0 2 4
    }
    set x [stub xload s1 320.0]
    snofloor::wire 2 [list $x 320.0 -17.0 320.0]
    lassign [port_rect xload s2] layer x1 y1 x2 y2
    snofloor::rect m2c [expr {$x1 + 14.94}] [expr {$y1 + 0.03}] [expr {$x2 + 14.94}] [expr {$y1 + 0.29}]
    snofloor::rect metal2 [expr {$x1 + 14.94}] 320.0 [expr {$x2 + 14.94}] [expr {$y1 + 0.32}]
    snofloor::wire 2 [list $outer 320.0 17.0 320.0]

    # node a up to the load's gate strap
    snofloor::wire 3 {-25.0 289.3 -25.0 329.37}
    snofloor::rect m3c -25.14 329.23 -24.86 329.51
    snofloor::rect metal2 -25.185 329.23 -24.815 329.51
    snofloor::rect metal3 -25.25 329.12 -24.75 329.62

    # vbnc up the left of the cascode and across to the load's cascode gates
    snofloor::wire 3 {-34.3 201.5 -34.3 318.4}
    snofloor::via -34.3 318.4 3 4
    set x [stub xload gc 318.4]
    snofloor::wire 4 [list -34.3 318.4 $x 318.4]
    snofloor::via $x 318.4 2 4

    # ibias and clk to their pins on the left edge
    snofloor::pin ibias metal3 [expr {$left_edge + 0.5}] 196.0 [expr {$left_edge + 1.5}] 197.0
    lassign [port_rect xclock clk] layer x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2.0}]
    snofloor::wire 2 [list [expr {($x1 + $x2) / 2.0}] $y -35.3 $y -35.3 244.0]
    snofloor::via -35.3 244.0 2 4
    snofloor::wire 4 [list -35.3 244.0 [expr {$left_edge + 1.0}] 244.0]
    snofloor::via [expr {$left_edge + 1.0}] 244.0 3 4
    snofloor::pin clk metal3 [expr {$left_edge + 0.5}] 243.5 [expr {$left_edge + 1.5}] 244.5

    # vbp and vz down the right of the left channel, under the pair in met4 and
    # up the right edge to the right channel; vbp also to the vbp filter
    place_instance xcbp cap_miller [expr {$left_edge + 8.0}] 10
    foreach net {vbp vz} column {-19.5 -18.5} low {-2.5 -4.0} rise [list [expr {$right_edge - 6.0}] [expr {$right_edge - 5.0}]] {
        set y [dict get {vbp 197.5 vz 198.5} $net]
        set top [dict get $track $net]
        snofloor::wire 3 [list $column $y $column $low]
        snofloor::via $column $low 3 4
        snofloor::wire 4 [list $column $low $rise $low]
        snofloor::via $rise $low 3 4
        snofloor::wire 3 [list $rise $low $rise $top]
    }
    lassign [port_at xcbp ta] x y
    snofloor::via -19.5 $y 3 4
    snofloor::wire 4 [list -19.5 $y $x $y]

    # outer p-tap ring of the block
    snofloor::guard_ring guard_ring_p_ota [list $left_edge -8.0 $right_edge 346.0] kind ptap net vss
    load ota
    edit
    place_instance xring guard_ring_p_ota 0 0

    # vss: the centre stack's rings chained on the axis in met2 down to the outer
    # ring, and CH3 onto the load's ring
    chain [ring_tap xpair bottom 0.0] [ring_tap xring bottom 0.0]
    chain [ring_tap xpair top 0.0] [ring_tap xch1 bottom 0.0]
    chain [ring_tap xch1 top 0.0] [ring_tap xch2 bottom 0.0]
    chain [ring_tap xch2 top 0.0] [ring_tap xch3 bottom 0.0]
    chain [ring_tap xch3 top 0.0] [ring_tap xload bottom 0.0]

    # the cascodes' rings onto CH1's
    foreach name {xcasc1 xcasc2} side {right left} other {left right} {
        lassign [ring_tap $name $side 248.0] x1 y
        lassign [ring_tap xch1 $other 248.0] x2 y
        snofloor::wire 2 [list $x1 $y $x2 $y]
    }

    # rings of the bias row up to the left channel's vss track, the divider's
    # and the vbpc diode's down to it
    set y [dict get {vss 194.5} vss]
    foreach {name side along} {
        xbias_p top -48.0 xbias_n top -75.0 xbias_lvt top -108.0 xtail top -28.0
        xdivider bottom -45.0 xbranch bottom -70.0
    } {
        lassign [ring_tap $name $side $along] x ring
        snofloor::wire 2 [list $x $ring $x 194.5]
        snofloor::via $x 194.5 2 3
    }
    snofloor::wire 3 [list [expr {$left_edge - 0.145}] 194.5 -28.0 194.5]
    snofloor::via [expr {$left_edge - 0.145}] 194.5 1 3

    # rings of the right row up to the right channel's vss track, M7's down to it,
    # Cc's plate ring up to it in met4, and the track out to the outer ring
    foreach {name side along} {xm6 top 70.0 xrz top 83.0 xmza top 95.0 xmzb top 108.0 xm7 bottom 70.0} {
        lassign [ring_tap $name $side $along] x ring
        snofloor::wire 2 [list $x $ring $x 294.3]
        snofloor::via $x 294.3 2 3
    }
    lassign [port_at xcc vss] x y
    snofloor::via $x $y 3 4
    snofloor::wire 4 [list $x $y $x 294.3]
    snofloor::via $x 294.3 3 4
    snofloor::wire 3 [list $x 294.3 [expr {$right_edge + 0.145}] 294.3]
    snofloor::via [expr {$right_edge + 0.145}] 294.3 1 3

    # the vbp filter's plate ring and the clock driver's ring to the outer ring
    lassign [port_at xcbp vss] x y
    snofloor::wire 3 [list $x $y [expr {$left_edge - 0.145}] $y]
    snofloor::via [expr {$left_edge - 0.145}] $y 1 3
    lassign [ring_tap xclock left 260.0] x y
    snofloor::wire 2 [list $x $y [expr {$left_edge - 0.145}] $y]
    snofloor::via [expr {$left_edge - 0.145}] $y 1 2

    # vdd: a met5 spine on the axis over the choppers' n-tap rings, a strap
    # along the top with the vdd pin, and straps down each side
    foreach name {xch1 xch2 xch3} {
        lassign [port_at $name vdd] x y
        snofloor::via $x $y 1 5
    }
    snofloor::wire 5 {0.0 245.85 0.0 343.0}
    set strap [expr {$left_edge + 3.0}]
    set other [expr {$right_edge - 3.0}]
    snofloor::wire 5 [list $strap 55.0 $strap 343.0 $other 343.0 $other 290.0]
    snofloor::pin vdd metal5 -0.8 342.2 0.8 343.8

    # left users: the bias row's vdd track, the vbp filter's lower plate, the
    # clock driver's n-tap ring, and the tail's n-tap ring onto the track
    snofloor::wire 3 [list $strap 195.5 -78.0 195.5]
    snofloor::via $strap 195.5 3 5
    lassign [port_at xcbp ba] x y
    snofloor::via $x $y 3 4
    snofloor::wire 4 [list $x $y $strap $y]
    snofloor::via $strap $y 4 5
    snofloor::via -60.0 273.005 1 2
    snofloor::wire 2 [list -60.0 273.005 -60.0 278.0 $strap 278.0]
    snofloor::via $strap 278.0 2 5
    # the n-tap ring's top strip lies 1.36 um inside the p-tap ring's outer edge
    set ring [expr {[lindex [bounds xtail] 3] - 1.505}]
    snofloor::via -30.0 $ring 1 2
    snofloor::wire 2 [list -30.0 $ring -30.0 195.5]
    snofloor::via -30.0 195.5 2 3
    snofloor::wire 3 {-78.0 195.5 -30.0 195.5}

    # right users: M7 through the right channel's vdd track
    snofloor::wire 3 [list 45.61 295.3 $other 295.3]
    snofloor::via $other 295.3 3 5

    # vss pin on the outer ring
    snofloor::pin vss metal1 -0.2 -8.29 0.2 -8.0

    # names of the inner nets in the top cell, which the benches probe and the
    # extraction keeps: a and b on their straps, the phases on their rails
    foreach {net x y} {a -4.44 289.3 b 4.44 289.3} {
        snofloor::rect metal2 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        box values [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        label $net c metal2
    }
    foreach net {p1 p1b p2 p2b} {
        lassign [dict get $start $net] x y
        box values [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        label $net c metal4
    }
    foreach net {master slave nor1 nor2} {
        lassign [port_rect xclock $net] layer x1 y1 x2 y2
        snofloor::rect metal2 $x1 $y1 [expr {$x1 + 0.14}] $y2
        box values $x1 $y1 [expr {$x1 + 0.14}] $y2
        label xclock_$net c metal2
    }

    save ota
    select top cell
    gds write [file join $out ota.gds]
} message]} {
    puts stderr "build of ota failed: $message\n$::errorInfo"
    exit 1
}
quit -noprompt
