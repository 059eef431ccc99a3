#!/usr/bin/env tclsh
# The offset terms' fit: for each corner, group and half, the offset against
# the millivolts in series with the group's gate, fitted by least squares to
# offset = c + a mv + b mv^2. Prints c, a (uV/mV), b (uV/mV^2) and the largest
# residual, and fails on a missing or garbled run, on a group without its
# seven voltages, and on a residual over its limit.
set usage "usage: tclsh checks/offset_fit.tcl RUNS_CSV"

# residual limit: 0.5 uV (the bench's accepted step error) plus 2 % of the
# group's largest shift from its own zero run
set residual_floor 0.5
set residual_share 0.02
set voltages {-5 -2 -1 0 1 2 5}

proc fail {message} {
    puts "offset_fit: $message"
    exit 1
}

source [file join [file dirname [file normalize [info script]]] values.tcl]

# least squares of y = c + a x + b x^2; returns {c a b largest_residual}
proc fit_square {xs ys} {
    set n [llength $xs]
    if {$n < 4 || $n != [llength $ys]} { error "a fit needs at least four points" }
    foreach k {0 1 2 3 4} { set s($k) 0.0 }
    foreach k {0 1 2} { set t($k) 0.0 }
    foreach x $xs y $ys {
        set x [expr {double($x)}]
        for {set k 0} {$k <= 4} {incr k} { set s($k) [expr {$s($k) + pow($x, $k)}] }
        for {set k 0} {$k <= 2} {incr k} { set t($k) [expr {$t($k) + $y * pow($x, $k)}] }
    }
    # normal equations M [c a b] = t, by Cramer's rule
    set m [list [list $s(0) $s(1) $s(2)] [list $s(1) $s(2) $s(3)] [list $s(2) $s(3) $s(4)]]
    set det [det3 $m]
    if {abs($det) < 1e-12} { error "the voltages do not determine a square fit" }
    set solution {}
    foreach column {0 1 2} {
        set mc $m
        foreach row {0 1 2} { lset mc $row $column $t($row) }
        lappend solution [expr {[det3 $mc] / $det}]
    }
    lassign $solution c a b
    set largest 0.0
    foreach x $xs y $ys {
        set residual [expr {abs($y - ($c + $a * $x + $b * $x * $x))}]
        if {$residual > $largest} { set largest $residual }
    }
    return [list $c $a $b $largest]
}

proc det3 {m} {
    lassign $m r0 r1 r2
    lassign $r0 a b c
    lassign $r1 d e f
    lassign $r2 g h i
    expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}
}

# the residual limit of one group and half, from its shifts over its zero run
proc residual_limit {xs ys} {
    variable residual_floor
    variable residual_share
    set zero [lindex $ys [lsearch -exact $xs 0]]
    set largest 0.0
    foreach y $ys {
        if {abs($y - $zero) > $largest} { set largest [expr {abs($y - $zero)}] }
    }
    expr {$residual_floor + $residual_share * $largest}
}

# the fit of one group and half over the study's voltages; {c a b residual limit}
proc group_fit {runs corner group half} {
    variable voltages
    set xs {}
    set ys {}
    foreach mv $voltages {
        if {![dict exists $runs $corner $group $half $mv]} { fail "$corner $group has no run at $mv mV" }
        lappend xs $mv
        lappend ys [dict get $runs $corner $group $half $mv]
    }
    return [list {*}[fit_square $xs $ys] [residual_limit $xs $ys]]
}

# runs keyed by corner, group, half and mv
proc read_runs {path} {
    variable voltages
    if {![file isfile $path]} { fail "no runs file $path" }
    set handle [open $path]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    set header "corner,group,device,mv,vos_uv,vos_swapped_uv,settled_first,settled_second"
    if {[lindex $lines 0] ne $header} { fail "$path is no runs file (header '[lindex $lines 0]')" }
    set runs {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != 8} { fail "$path line $number is garbled: [llength $fields] fields, 8 expected" }
        lassign $fields corner group device mv first second
        foreach value [list $mv $first $second] {
            if {![is_number $value]} { fail "$path line $number is garbled: '$value' is no number" }
        }
        if {$mv ni $voltages} { fail "$path line $number: $mv mV is not one of the study's voltages" }
        foreach half {first second} value [list $first $second] {
            if {[dict exists $runs $corner $group $half $mv]} {
                fail "$path line $number repeats $corner $group $mv mV"
            }
            dict set runs $corner $group $half $mv $value
        }
    }
    if {![dict size $runs]} { fail "$path holds no runs" }
    return $runs
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} { fail $usage }
    set runs [read_runs [lindex $argv 0]]

    set poor 0
    puts [format "%-11s %-9s %-6s %10s %12s %12s %10s %8s" corner group half c_uv a_uv_mv b_uv_mv2 residual limit]
    dict for {corner by_group} $runs {
        dict for {group by_half} $by_group {
            foreach half [dict keys $by_half] {
                lassign [group_fit $runs $corner $group $half] c a b residual limit
                set mark ""
                if {$residual > $limit} {
                    set mark " poor fit"
                    incr poor
                }
                puts [format "%-11s %-9s %-6s %10.3f %12.4f %12.4f %10.3f %8.3f%s" $corner $group $half $c $a $b $residual $limit $mark]
            }
        }
    }
    if {$poor} { fail "$poor fits leave a residual over their limit" }
    puts "offset_fit: every fit within its residual limit"
}
