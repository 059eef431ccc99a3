namespace eval snofloor {
    variable grid 0.005

    # Lengths are held to 10000 um, far inside the 5.37e6 um (2^30 internal
    # units of 5 nm) past which Magic crashes. Counts are held to 1000, at
    # which a pair still builds in a few seconds.
    variable length_limit 10000
    variable count_limit 1000

    # device flavours: Magic diffusion, contact and gate types, minimum W and L
    variable flavours {
        nfet_01v8     {diff ndiff contact ndc gate nfet    polarity n wmin 0.42 lmin 0.15}
        nfet_01v8_lvt {diff ndiff contact ndc gate nfetlvt polarity n wmin 0.42 lmin 0.15}
        pfet_01v8     {diff pdiff contact pdc gate pfet    polarity p wmin 0.42 lmin 0.15}
        pfet_01v8_lvt {diff pdiff contact pdc gate pfetlvt polarity p wmin 0.42 lmin 0.35}
    }
}

# parameter parsing and checks

proc snofloor::fail {message} {
    return -code error -errorcode {SNOFLOOR PARAMETER} $message
}

# merge a key-value list into defaults; every key must be known
proc snofloor::options {generator given defaults} {
    if {[llength $given] % 2} {
        fail "$generator: parameters must be key-value pairs, got '$given'"
    }
    set result $defaults
    dict for {key value} $given {
        if {![dict exists $defaults $key]} {
            fail "$generator: unknown parameter '$key' (known: [lsort [dict keys $defaults]])"
        }
        dict set result $key $value
    }
    dict for {key value} $result {
        if {$value eq "REQUIRED"} {
            fail "$generator: missing parameter '$key'"
        }
    }
    return $result
}

# a finite length in um within the length limit
proc snofloor::number {generator name value} {
    variable length_limit
    if {![string is double -strict $value]} {
        fail "$generator: parameter '$name' must be a number, got '$value'"
    }

    # stop nan and Inf here, since string is double passes them and abs() fails on nan
    if {[catch {expr {abs($value)}} size] || $size == "Inf"} {
        fail "$generator: parameter '$name' = $value um is not a finite number"
    }
    if {$size > $length_limit} {
        fail "$generator: parameter '$name' = $value um is beyond the $length_limit um length limit"
    }
    return $value
}

proc snofloor::integer {generator name value {least 1}} {
    variable count_limit
    if {![string is integer -strict $value] || $value < $least || $value > $count_limit} {
        fail "$generator: parameter '$name' must be a whole number of at least $least and at most $count_limit, got '$value'"
    }
    return $value
}

# a length in um on the 5 nm grid and at least the given minimum
proc snofloor::length {generator name value {least 0}} {
    variable grid
    number $generator $name $value
    set steps [expr {$value / $grid}]
    if {abs($steps - round($steps)) > 1e-6} {
        fail "$generator: parameter '$name' = $value um is off the $grid um grid"
    }
    if {$value < $least - 1e-9} {
        fail "$generator: parameter '$name' = $value um is below the minimum of $least um"
    }
    return [snap $value]
}

proc snofloor::flavour {generator name value} {
    variable flavours
    if {![dict exists $flavours $value]} {
        fail "$generator: parameter '$name' = '$value' is no device flavour of sky130 (known: [lsort [dict keys $flavours]])"
    }
    return [dict get $flavours $value]
}

proc snofloor::choice {generator name value allowed} {
    if {$value ni $allowed} {
        fail "$generator: parameter '$name' = '$value' is not one of: $allowed"
    }
    return $value
}

proc snofloor::check_name {generator value} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
        fail "$generator: cell name '$value' must be letters, digits and underscores"
    }
    return $value
}

# the centroid of every letter of a pattern must lie on its centre, which
# makes the devices or capacitors of a common-centroid pattern share it
proc snofloor::centroid_check {generator rows} {
    set sums [dict create]
    set y 0
    foreach row $rows {
        set x 0
        foreach letter [split $row ""] {
            dict incr sums $letter,n
            dict incr sums $letter,x $x
            dict incr sums $letter,y $y
            incr x
        }
        incr y
    }
    set size [dict create x [string length [lindex $rows 0]] y [llength $rows]]
    foreach letter [lsort -unique [split [join $rows ""] ""]] {
        set count [dict get $sums $letter,n]
        foreach axis {x y} {
            set sum [dict get $sums $letter,$axis]
            set last [expr {[dict get $size $axis] - 1}]
            if {2 * $sum != $count * $last} {
                fail [format "%s: parameter 'pattern' = '%s' puts the centroid of %s off the centre in %s (%g against %g)" \
                    $generator [join $rows /] $letter $axis [expr {double($sum) / $count}] [expr {$last / 2.0}]]
            }
        }
    }
}

# a cell's parameter file: a generator name and its parameter list
proc snofloor::params_file {path} {
    set handle [open $path]
    set params [read $handle]
    close $handle
    if {[catch {llength $params} count] || $count != 2} {
        error "$path: expected a generator name and a parameter list"
    }
    return $params
}

# geometry on the grid

proc snofloor::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

# start a new, empty cell and make it the edit cell; a copy already in
# memory or on disk is dropped, since load would otherwise bring back its
# old instances
proc snofloor::newcell {cell} {
    catch {cellname delete $cell}
    cellname create $cell
    load $cell -silent
    edit
}

proc snofloor::rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

# a metal pad carrying a port label
proc snofloor::pin {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    label $net c $layer
    port make
}

# place an instance of cell with its origin at x y
proc snofloor::place {cell x y} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    getcell $cell child 0 0
}

# finish a cell: save it and return its description
proc snofloor::finish {cell ports} {
    select top cell
    set box [box values]
    select clear
    save $cell
    return [dict create cell $cell ports $ports bbox $box]
}
