# run inside Magic by tests/generators.test.tcl
source [file join [file dirname [file normalize [info script]]] session.tcl]

set array {w 0.69 l 3.84 pattern AABBAA}
set cases [list \
    res_w_at_minimum        [dict replace $array w 0.35] \
    res_w_below_minimum     [dict replace $array w 0.345] \
    res_w_above_minimum     [dict replace $array w 0.355] \
    res_w_at_maximum        [dict replace $array w 5.73] \
    res_w_above_maximum     [dict replace $array w 5.735] \
    res_w_between_widths    [dict replace $array w 1.0] \
    res_w_written_long      [dict replace $array w 1.410] \
    res_w_not_number        [dict replace $array w wide] \
    res_w_nan               [dict replace $array w nan] \
    res_l_at_minimum        [dict replace $array l 0.35] \
    res_l_below_minimum     [dict replace $array l 0.345] \
    res_l_off_grid          [dict replace $array l 3.842] \
    res_l_not_number        [dict replace $array l long] \
    res_l_at_size_limit     [dict replace $array l 9992.32] \
    res_l_beyond_size_limit [dict replace $array l 9992.325] \
    res_l_beyond_limit      [dict replace $array l 10000.005] \
    res_missing_w           [dict remove $array w] \
    res_missing_l           [dict remove $array l] \
    res_missing_pattern     [dict remove $array pattern] \
    res_unknown_key         [dict replace $array width 0.69] \
    res_odd_list            [concat $array dummies] \
    res_pattern_lowercase   [dict replace $array pattern aabbaa] \
    res_pattern_two_rows    [dict replace $array pattern AABBAA/AABBAA] \
    res_pattern_apart       [dict replace $array pattern AABB] \
    res_single_b_even_row   [dict replace $array pattern AAABAAAA] \
    res_single_b_odd_row    [dict replace $array pattern AAAABAAAA] \
    res_pattern_at_limit    [dict replace $array pattern [string repeat A 1000]] \
    res_pattern_over_limit  [dict replace $array pattern [string repeat A 1001]] \
    res_parallel            [dict replace $array connect parallel] \
    res_made_up_connect     [dict replace $array connect star] \
    res_no_dummies          [dict replace $array dummies 0] \
    res_two_dummies         [dict replace $array dummies 2] \
    res_ring_too_narrow     [dict replace $array ring 0.285] \
    res_ring_off_grid       [dict replace $array ring 0.292] \
    res_bad_net             [dict replace $array net 1x] \
    res_net_on_an_end       [dict replace $array net b1] \
]

foreach {name options} $cases {
    report $name [catch {snofloor::res_xhigh_array case_$name {*}$options} message] $message
}

puts "cases done"
quit -noprompt
