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
generator_case centroid_apart          "*'pattern' = 'AABB/AABB' puts the centroid of A off the centre in x*"
generator_case centroid_apart_in_y     "*'pattern' = 'AAAA/BBBB' puts the centroid of A off the centre in y*"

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

# res_xhigh_array: the kit's widths and the least body length
generator_case res_w_at_minimum        ok
generator_case res_w_below_minimum     "*'w' = 0.345 um is no width of sky130_fd_pr__res_xhigh_po*"
generator_case res_w_above_minimum     "*'w' = 0.355 um is no width of sky130_fd_pr__res_xhigh_po*"
generator_case res_w_at_maximum        ok
generator_case res_w_above_maximum     "*'w' = 5.735 um is no width of sky130_fd_pr__res_xhigh_po*"
generator_case res_w_between_widths    "*'w' = 1.0 um is no width of sky130_fd_pr__res_xhigh_po*"
generator_case res_w_written_long      ok
generator_case res_l_at_minimum        ok
generator_case res_l_below_minimum     "*'l' = 0.345 um is below the minimum of 0.35 um*"
generator_case res_l_off_grid          "*'l' = 3.842 um is off the 0.005 um grid*"

# res_xhigh_array: types, keys and limits
generator_case res_w_not_number        "*'w' must be a number*"
generator_case res_w_nan               "*'w' = nan um is not a finite number*"
generator_case res_l_not_number        "*'l' must be a number*"
generator_case res_l_at_size_limit     ok
generator_case res_l_beyond_size_limit "*'pattern', 'w', 'l' and 'dummies' give an array 10000.005 um long, beyond the 10000 um length limit*"
generator_case res_l_beyond_limit      "*'l' = 10000.005 um is beyond the 10000 um length limit*"
generator_case res_missing_w           "*missing parameter 'w'*"
generator_case res_missing_l           "*missing parameter 'l'*"
generator_case res_missing_pattern     "*missing parameter 'pattern'*"
generator_case res_unknown_key         "*unknown parameter 'width'*"
generator_case res_odd_list            "*key-value pairs*"
generator_case res_made_up_connect     "*'connect' = 'star' is not one of*"
generator_case res_no_dummies          "*'dummies' must be a whole number of at least 1*"
generator_case res_two_dummies         ok
generator_case res_ring_too_narrow     "*'ring' = 0.285 um is below the minimum of 0.29 um*"
generator_case res_ring_off_grid       "*'ring' = 0.292 um is off the 0.005 um grid*"
generator_case res_bad_net             "*'net' = '1x' is no net name*"
generator_case res_net_on_an_end       "*'net' = 'b1' is also the name of a resistor end*"

# res_xhigh_array: patterns and the common centroid
generator_case res_pattern_lowercase   "*'pattern' = 'aabbaa' must be one row of capital resistor letters*"
generator_case res_pattern_two_rows    "*'pattern' = 'AABBAA/AABBAA' must be one row*"
generator_case res_pattern_apart       "*'pattern' = 'AABB' puts the centroid of A off the centre in x (0.5 against 1.5)*"
generator_case res_single_b_even_row   "*'pattern' = 'AAABAAAA' puts the centroid of A off the centre in x (* against 3.5)*"
generator_case res_single_b_odd_row    ok
generator_case res_pattern_at_limit    ok
generator_case res_pattern_over_limit  "*'pattern' has 1001 units, more than the 1000 unit limit*"
generator_case res_parallel            ok

# cap_mim_array: unit size at the kit minimum and the unit limit
generator_case mim_w_at_minimum        ok
generator_case mim_w_below_minimum     "*'w' = 0.995 um is below the minimum of 1.0 um*"
generator_case mim_l_at_minimum        ok
generator_case mim_l_below_minimum     "*'l' = 0.995 um is below the minimum of 1.0 um*"
generator_case mim_w_at_limit          ok
generator_case mim_w_above_limit       "*'w' = 30.005 um is above the 30 um unit limit*"
generator_case mim_l_at_limit          ok
generator_case mim_l_above_limit       "*'l' = 30.005 um is above the 30 um unit limit*"

# cap_mim_array: types, keys and names
generator_case mim_w_off_grid          "*'w' = 2.002 um is off the 0.005 um grid*"
generator_case mim_w_not_number        "*'w' must be a number*"
generator_case mim_l_nan               "*'l' = nan um is not a finite number*"
generator_case mim_unknown_key         "*unknown parameter 'units'*"
generator_case mim_missing_w           "*missing parameter 'w'*"
generator_case mim_missing_pattern     "*missing parameter 'pattern'*"
generator_case mim_odd_list            "*key-value pairs*"
generator_case mim_bad_name            "*cell name '1cap' must be letters*"
generator_case mim_dummy_gnd           ok
generator_case mim_dummy_no_net        "*'dummy' = '1x' is no net name*"
generator_case mim_dummy_on_plate      "*'dummy' = 'TB' is also the name of a capacitor plate*"
generator_case mim_ports               ok

# cap_mim_array: patterns and the common centroid
generator_case mim_one_unit            ok
generator_case mim_three_capacitors    ok
generator_case mim_ragged_pattern      "*'pattern' rows must all have 2 units, 'B' does not*"
generator_case mim_lowercase_pattern   "*'pattern' row 'ab' must be capital capacitor letters*"
generator_case mim_empty_pattern       "*'pattern' holds no unit*"
generator_case mim_apart_in_x          "*'pattern' = 'AB/AB' puts the centroid of A off the centre in x*"
generator_case mim_apart_in_y          "*'pattern' = 'AA/BB' puts the centroid of A off the centre in y*"
generator_case mim_one_of_three_off    "*'pattern' = 'ABC/BCA' puts the centroid of B off the centre in x*"
generator_case mim_count_at_limit      ok
generator_case mim_count_over_limit    "*'pattern' has 1001 units, more than the 1000 unit limit*"
generator_case mim_beyond_size_limit   "*'pattern', 'w' and 'l' give an array of 10257.260 um by 10.650 um, beyond the 10000 um length limit*"

# chopper: switch sizes at the kit minimum and the finger limit
generator_case chop_nmos_w_at_minimum  ok
generator_case chop_nmos_w_below_min   "*'nmos_w' = 0.415 um is below the minimum of 0.42 um*"
generator_case chop_pmos_w_at_minimum  ok
generator_case chop_pmos_w_below_min   "*'pmos_w' = 0.415 um is below the minimum of 0.42 um*"
generator_case chop_nmos_w_at_limit    ok
generator_case chop_nmos_w_above_limit "*'nmos_w' = 10.005 um is above the 10 um finger limit*"
generator_case chop_pmos_w_at_limit    ok
generator_case chop_pmos_w_above_limit "*'pmos_w' = 10.005 um is above the 10 um finger limit*"
generator_case chop_nmos_l_at_minimum  ok
generator_case chop_nmos_l_below_min   "*'nmos_l' = 0.145 um is below the minimum of 0.15 um*"
generator_case chop_pmos_l_at_minimum  ok
generator_case chop_pmos_l_below_min   "*'pmos_l' = 0.345 um is below the minimum of 0.35 um*"
generator_case chop_at_size_limit      ok
generator_case chop_beyond_size_limit  "*give a cell of 12007.840 um by 17.800 um, beyond the 10000 um length limit*"

# chopper: types, keys and names
generator_case chop_nmos_l_off_grid    "*'nmos_l' = 0.152 um is off the 0.005 um grid*"
generator_case chop_pmos_w_not_number  "*'pmos_w' must be a number*"
generator_case chop_nmos_l_nan         "*'nmos_l' = nan um is not a finite number*"
generator_case chop_fingers_fraction   "*'nmos_fingers' must be a whole number of at least 1*"
generator_case chop_fingers_zero       "*'pmos_fingers' must be a whole number of at least 1*"
generator_case chop_fingers_over_limit "*'nmos_fingers' must be a whole number of at least 1 and at most 1000*"
generator_case chop_no_dummies         "*'dummies' must be a whole number of at least 1*"
generator_case chop_two_dummies        ok
generator_case chop_ring_at_minimum    ok
generator_case chop_ring_too_narrow    "*'ring' = 0.285 um is below the minimum of 0.29 um*"
generator_case chop_ring_off_grid      "*'ring' = 0.292 um is off the 0.005 um grid*"
generator_case chop_ring_wide          ok
generator_case chop_unknown_key        "*unknown parameter 'fingers'*"
generator_case chop_missing_pmos_l     "*missing parameter 'pmos_l'*"
generator_case chop_missing_fingers    "*missing parameter 'nmos_fingers'*"
generator_case chop_odd_list           "*key-value pairs*"
generator_case chop_bad_name           "*cell name '1chopper' must be letters*"
generator_case chop_ports              ok

# chopper: the common centroid of the four switches
generator_case chop_fingers_even       ok
generator_case chop_nmos_fingers_odd   "*'nmos_fingers' = 3 must be 1 or even*the row 'ADBCCBDAADBC' puts the centroid of A off the centre in x (5 against 5.5)*"
generator_case chop_pmos_fingers_odd   "*'pmos_fingers' = 5 must be 1 or even*puts the centroid of A off the centre in x*"

# clock_driver: the delay stage's L, the MIM side and the ring at their limits
generator_case clock_defaults             ok
generator_case clock_delay_l_at_minimum   ok
generator_case clock_delay_l_below_min    "*'delay_l' = 0.145 um is below the minimum of 0.15 um*"
generator_case clock_delay_l_odd_steps    ok
generator_case clock_delay_l_centred      ok
generator_case clock_delay_l_past_centred ok
generator_case clock_delay_l_beyond_limit "*'delay_l' = 10000.005 um is beyond the 10000 um length limit*"
generator_case clock_at_size_limit        ok
generator_case clock_beyond_size_limit    "*'delay_l', 'cap_side' and 'ring' give a cell of 10000.340 um by 27.890 um, beyond the 10000 um length limit*"
generator_case clock_cap_at_minimum       ok
generator_case clock_cap_below_min        "*'cap_side' = 0.995 um is below the minimum of 1.0 um*"
generator_case clock_cap_at_limit         ok
generator_case clock_cap_above_limit      "*'cap_side' = 30.005 um is above the 30 um limit of one MIM unit*"
generator_case clock_cap_odd_steps        ok
generator_case clock_ring_at_minimum      ok
generator_case clock_ring_too_narrow      "*'ring' = 0.285 um is below the minimum of 0.29 um*"
generator_case clock_ring_off_grid        "*'ring' = 0.292 um is off the 0.005 um grid*"
generator_case clock_ring_wide            ok

# clock_driver: types, keys, names and ports
generator_case clock_delay_l_off_grid     "*'delay_l' = 4.002 um is off the 0.005 um grid*"
generator_case clock_delay_l_not_number   "*'delay_l' must be a number*"
generator_case clock_delay_l_nan          "*'delay_l' = nan um is not a finite number*"
generator_case clock_delay_l_infinite     "*'delay_l' = Inf um is not a finite number*"
generator_case clock_cap_not_number       "*'cap_side' must be a number*"
generator_case clock_unknown_key          "*unknown parameter 'delay_w'*"
generator_case clock_odd_list             "*key-value pairs*"
generator_case clock_bad_name             "*cell name '1clock' must be letters*"
generator_case clock_ports                ok

# mirror_cascode: bottom and cascode sizes at the kit minimum and the finger limit
generator_case mirror_w_at_minimum          ok
generator_case mirror_w_below_minimum       "*'w' = 0.415 um is below the minimum of 0.42 um*"
generator_case mirror_w_at_finger_limit     ok
generator_case mirror_w_above_limit         "*'w' = 10.005 um is above the 10 um finger limit*"
generator_case mirror_l_at_minimum          ok
generator_case mirror_l_below_minimum       "*'l' = 0.145 um is below the minimum of 0.15 um*"
generator_case mirror_cascode_w_at_minimum  ok
generator_case mirror_cascode_w_below_min   "*'cascode_w' = 0.415 um is below the minimum of 0.42 um*"
generator_case mirror_cascode_w_at_limit    ok
generator_case mirror_cascode_w_above_limit "*'cascode_w' = 10.005 um is above the 10 um finger limit*"
generator_case mirror_cascode_l_at_minimum  ok
generator_case mirror_cascode_l_below_min   "*'cascode_l' = 0.145 um is below the minimum of 0.15 um*"

# mirror_cascode: types, keys and names
generator_case mirror_l_off_grid            "*'l' = 4.002 um is off the 0.005 um grid*"
generator_case mirror_w_not_number          "*'w' must be a number*"
generator_case mirror_cascode_l_nan         "*'cascode_l' = nan um is not a finite number*"
generator_case mirror_nfet_standard         ok
generator_case mirror_pfet_flavour          "*'flavour' = 'pfet_01v8_lvt' is not one of: nfet_01v8 nfet_01v8_lvt*"
generator_case mirror_unknown_key           "*unknown parameter 'width'*"
generator_case mirror_missing_w             "*missing parameter 'w'*"
generator_case mirror_missing_cascode_l     "*missing parameter 'cascode_l'*"
generator_case mirror_missing_fingers       "*missing parameter 'fingers'*"
generator_case mirror_odd_list              "*key-value pairs*"
generator_case mirror_fractional_fingers    "*'fingers' must be a whole number*"
generator_case mirror_ratio_zero            "*'ratio' must be a whole number of at least 1*"
generator_case mirror_ratio_not_number      "*'ratio' must be a whole number*"
generator_case mirror_no_dummies            "*'dummies' must be a whole number of at least 1*"
generator_case mirror_two_dummies           ok
generator_case mirror_ring_too_narrow       "*'ring' = 0.285 um is below the minimum of 0.29 um*"
generator_case mirror_ring_off_grid         "*'ring' = 0.292 um is off the 0.005 um grid*"
generator_case mirror_bad_net               "*'net' = '1x' is no net name*"
generator_case mirror_bad_name              "*cell name '1mirror' must be letters*"
generator_case mirror_ports                 ok

# mirror_cascode: ratios, rows and the common centroid of the bottom devices
generator_case mirror_one_to_one            ok
generator_case mirror_ratio_four            ok
generator_case mirror_ratio_four_pattern    ok
generator_case mirror_two_rows              ok
generator_case mirror_odd_fingers           "*'fingers' = 3 must be a multiple of 2*"
generator_case mirror_fingers_not_units     "*'fingers' = 2 must be a multiple of 4 (two fingers a unit in each of 2 rows)*"
generator_case mirror_no_centroid           "*'fingers' = 2, 'ratio' = 1 and 'rows' = 1 give the pattern 'BBAA', whose legs share no centroid*"
generator_case mirror_three_rows_off        "*'rows' = 3 give the pattern 'BBAA/AABB/BBAA', whose legs share no centroid*"
generator_case mirror_count_at_limit        ok
generator_case mirror_count_over_limit      "*'fingers' = 4 and 'ratio' = 250 give 1004 fingers a group, more than the 1000 finger limit*"
generator_case mirror_latchup_reach         "*'rows' = 2 puts the middle of array case_mirror_latchup_reach_bottom 15.01 um from the ring's tap contacts, beyond the 14.9 um latch-up reach (LU.2)*"
generator_case mirror_latchup_one_row       ok

# ringed arrays of the OTA's own devices, and the top-level wiring
generator_case block_pmos            ok
generator_case block_nmos            ok
generator_case block_made_up_flavour "*'flavour' = 'nokit' is no device flavour*"
generator_case block_missing_pattern "*missing parameter 'pattern'*"
generator_case block_unpaired        "*'pattern' row 'AB' must pair its fingers*"
generator_case block_net_no_name     "*'net' = '1vss' is no net name*"
generator_case block_ring_too_narrow "*'ring' = 0.285 um is below the minimum of 0.29 um*"
generator_case block_unknown_key     "*unknown parameter 'rows'*"
generator_case wire_straight         ok
generator_case wire_diagonal         "*neither horizontal nor vertical*"
generator_case via_stack             ok
