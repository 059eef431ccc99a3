# each case script in tests/cases/*_params.tcl runs in a Magic session of its own
set magicrc [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] sky130A libs.tech magic sky130A.magicrc]
set results {}
set sessions {}
foreach script [lsort [glob -directory [file join $root tests cases] *_params.tcl]] {
    lassign [run magic -dnull -noconsole -rcfile $magicrc $script] status output
    dict set sessions [file rootname [file tail $script]] $output
    foreach line [split $output \n] {
        if {[regexp {^result (\S+) (ok|error)(?: (.*))?$} $line -> name verdict message]} {
            dict set results $name [list $verdict $message]
        }
    }
}
set output [join [dict values $sessions] \n]

proc generator_case {name expected} {
    case generator_$name [list generator_result $name $expected]
}

proc generator_result {name expected} {
    global results output
    if {![dict exists $results $name]} {
        error "no result for $name; Magic printed: [string range $output end-400 end]"
    }
    lassign [dict get $results $name] verdict message
    if {$expected eq "ok"} {
        if {$verdict ne "ok"} { error "expected a build, got: $message" }
    } elseif {$verdict ne "error" || ![string match -nocase $expected $message]} {
        error "expected an error matching '$expected', got $verdict: $message"
    }
}

dict for {session text} $sessions {
    case generator_session_$session [list apply {{text} {
        if {![string match "*cases done*" $text]} {
            error "the Magic session did not finish: [string range $text end-400 end]"
        }
    }} $text]
}

# limits of w and l: at the limit builds, one grid step past it stops
generator_case array_w_at_minimum      ok
generator_case array_w_below_minimum   "*'w' = 0.415 um is below the minimum of 0.42 um*"
generator_case array_w_at_finger_limit ok
generator_case array_w_above_limit     "*'w' = 10.005 um is above the 10 um finger limit*"
generator_case array_l_at_lvt_minimum  ok
generator_case array_l_below_lvt_min   "*'l' = 0.345 um is below the minimum of 0.35 um*"
generator_case array_nfet_l_minimum    ok
generator_case array_l_off_grid        "*'l' = 0.502 um is off the 0.005 um grid*"

# types, names and keys
generator_case array_w_not_number      "*'w' must be a number*"
generator_case array_made_up_flavour   "*'flavour' = 'nokit' is no device flavour*"
generator_case array_missing_flavour   "*missing parameter 'flavour'*"
generator_case array_unknown_key       "*unknown parameter 'width'*"
generator_case array_odd_list          "*key-value pairs*"

# finger patterns
generator_case array_unpaired_pattern  "*'pattern' row 'ABBA' must pair its fingers*"
generator_case array_ragged_pattern    "*'pattern' rows must all have 4 fingers*"
generator_case array_lowercase_pattern "*'pattern' row 'aabb' must be capital device letters*"
generator_case array_no_dummies        "*'dummies' must be a whole number of at least 1*"
generator_case array_two_dummies       ok

# pairs
generator_case pair_minimum            ok
generator_case pair_nmos               ok
generator_case pair_odd_rows           "*'rows' = 3 must be even*"
generator_case pair_fingers_not_units  "*'fingers' = 6 must be a multiple of 4*"
generator_case pair_fractional_fingers "*'fingers' must be a whole number*"
generator_case pair_ring_too_narrow    "*'ring' = 0.285 um is below the minimum of 0.29 um*"
generator_case pair_ring_off_grid      "*'ring' = 0.292 um is off the 0.005 um grid*"
generator_case pair_missing_w          "*missing parameter 'w'*"

# guard rings
generator_case ring_minimum            ok
generator_case ring_ntap               ok
generator_case ring_too_narrow         "*'width' = 0.285 um is below the minimum of 0.29 um*"
generator_case ring_made_up_kind       "*'kind' = 'nokit' is not one of*"
generator_case ring_bad_net            "*'net' = '1x' is no net name*"
generator_case ring_bad_name           "*must start with guard_ring*"
generator_case ring_short_box          "*'box' must be four numbers*"
generator_case ring_small_box          "*smaller than 1 um*"
generator_case ring_box_off_grid       "*'box' = 4.0025 um is off the 0.005 um grid*"

# centroid
generator_case centroid_shared         ok
generator_case centroid_apart          "*centroids of A and B apart in x*"
generator_case centroid_apart_in_y     "*centroids of A and B apart in y*"

# values that are not finite or lie past the length and count limits
generator_case array_w_infinite        "*'w' = Inf um is not a finite number*"
generator_case array_w_minus_infinite  "*'w' = -Inf um is not a finite number*"
generator_case array_w_nan             "*'w' = nan um is not a finite number*"
generator_case length_at_limit         ok
generator_case array_at_size_limit     ok
generator_case array_beyond_size_limit "*'pattern', 'w', 'l' and 'dummies' give an array of 10201.960 um by 11.800 um, beyond the 10000 um length limit*"
generator_case array_l_beyond_limit    "*'l' = 10000.005 um is beyond the 10000 um length limit*"
generator_case array_l_huge            "*'l' = 1e300 um is beyond the 10000 um length limit*"
generator_case array_dummies_huge      "*'dummies' must be a whole number of at least 1 and at most 1000, got '2147483647'*"
generator_case pair_fingers_over_limit "*'fingers' must be a whole number of at least 2 and at most 1000, got '1004'*"
generator_case pair_fingers_no_integer "*'fingers' must be a whole number of at least 2 and at most 1000, got '99999999999999999999'*"
generator_case ring_box_nan            "*'box' = nan um is not a finite number*"
generator_case ring_box_infinite       "*'box' = Inf um is not a finite number*"
generator_case ring_box_at_limit       ok
generator_case ring_box_beyond         "*'box' = -10000.005 um is beyond the 10000 um length limit*"
generator_case count_at_limit          ok
