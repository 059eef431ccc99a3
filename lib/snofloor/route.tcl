# top-level wiring: straight segments and via stacks between metal levels

namespace eval snofloor {
    variable metals {1 metal1 2 metal2 3 metal3 4 metal4 5 metal5}
    # contact between a level and the one above, and its square size
    variable vias {1 {m2c 0.26} 2 {m3c 0.28} 3 {via3 0.32} 4 {via4 1.18}}
    # landing pad on each level, large enough for the area rules of met3 and met4
    variable pads {1 0.36 2 0.38 3 0.5 4 0.6 5 1.6}
    variable widths {1 0.26 2 0.26 3 0.4 4 0.4 5 1.6}
}

# a wire along the points, each leg horizontal or vertical, of the level's
# default width or the given one, with square ends half a width past each point
proc snofloor::wire {level points {width {}}} {
    variable metals
    variable widths
    if {$width eq ""} {
        set width [dict get $widths $level]
    }
    set half [expr {$width / 2.0}]
    set layer [dict get $metals $level]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} break
        if {abs($x1 - $x2) > 1e-6 && abs($y1 - $y2) > 1e-6} {
            fail "wire: leg from $x1 $y1 to $x2 $y2 is neither horizontal nor vertical"
        }
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# contacts from level low up to level high at x y, each level with its pad
proc snofloor::via {x y low high} {
    variable metals
    variable vias
    variable pads
    for {set level $low} {$level <= $high} {incr level} {
        set half [expr {[dict get $pads $level] / 2.0}]
        rect [dict get $metals $level] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    for {set level $low} {$level < $high} {incr level} {
        lassign [dict get $vias $level] type size
        set half [expr {$size / 2.0}]
        rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}
