proc snofloor::pair_cc {cell args} {
    set opts [options pair_cc $args {
        flavour REQUIRED w REQUIRED l REQUIRED fingers REQUIRED rows 2 dummies 1
        ring 0.29 net vss
    }]
    check_name pair_cc $cell
    set device [flavour pair_cc flavour [dict get $opts flavour]]
    set fingers [integer pair_cc fingers [dict get $opts fingers] 2]
    set rows [integer pair_cc rows [dict get $opts rows] 2]
    if {$rows % 2} {
        fail "pair_cc: parameter 'rows' = $rows must be even, so that both devices share one centroid"
    }
    if {$fingers % (2 * $rows)} {
        fail "pair_cc: parameter 'fingers' = $fingers must be a multiple of [expr {2 * $rows}] (two fingers a unit in each of $rows rows)"
    }
    set ring [length pair_cc ring [dict get $opts ring] 0.29]

    # checkerboard of two-finger units: row r, unit i holds A where r + i is even
    set units [expr {$fingers / $rows}]
    set pattern {}
    for {set r 0} {$r < $rows} {incr r} {
        set row ""
        for {set i 0} {$i < $units} {incr i} {
            append row [expr {($r + $i) % 2 ? "BB" : "AA"}]
        }
        lappend pattern $row
    }
    centroid_check pair_cc $pattern

    set result [ringed_array $cell [dict get $opts flavour] [dict get $opts w] [dict get $opts l] \
        [join $pattern /] [dict get $opts dummies] $ring [dict get $opts net]]
    dict set result pattern $pattern
    return $result
}
