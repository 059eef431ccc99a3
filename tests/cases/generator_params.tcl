# run inside Magic by tests/generators.test.tcl
source [file join [file dirname [file normalize [info script]]] session.tcl]

set pfet {flavour pfet_01v8_lvt w 2 l 0.5 pattern AABB/BBAA}
set pair {flavour pfet_01v8_lvt w 2 l 0.5 fingers 4 rows 2}
set cases [list \
    array_w_at_minimum      mos_array [dict replace $pfet w 0.42] \
    array_w_below_minimum   mos_array [dict replace $pfet w 0.415] \
    array_w_at_finger_limit mos_array [dict replace $pfet w 10] \
    array_w_above_limit     mos_array [dict replace $pfet w 10.005] \
    array_l_at_lvt_minimum  mos_array [dict replace $pfet l 0.35] \
    array_l_below_lvt_min   mos_array [dict replace $pfet l 0.345] \
    array_nfet_l_minimum    mos_array [dict replace $pfet flavour nfet_01v8 l 0.15] \
    array_l_off_grid        mos_array [dict replace $pfet l 0.502] \
    array_w_not_number      mos_array [dict replace $pfet w wide] \
    array_made_up_flavour   mos_array [dict replace $pfet flavour nokit] \
    array_missing_flavour   mos_array [dict remove $pfet flavour] \
    array_unknown_key       mos_array [dict replace $pfet width 2] \
    array_odd_list          mos_array [concat $pfet dummies] \
    array_unpaired_pattern  mos_array [dict replace $pfet pattern ABBA/BAAB] \
    array_ragged_pattern    mos_array [dict replace $pfet pattern AABB/BB] \
    array_lowercase_pattern mos_array [dict replace $pfet pattern aabb] \
    array_no_dummies        mos_array [dict replace $pfet dummies 0] \
    array_two_dummies       mos_array [dict replace $pfet dummies 2] \
    array_w_infinite        mos_array [dict replace $pfet w Inf] \
    array_w_minus_infinite  mos_array [dict replace $pfet w -Inf] \
    array_w_nan             mos_array [dict replace $pfet w nan] \
    array_at_size_limit     mos_array [dict replace $pfet l 1600] \
    array_beyond_size_limit mos_array [dict replace $pfet l 1700] \
    array_l_beyond_limit    mos_array [dict replace $pfet l 10000.005] \
    array_l_huge            mos_array [dict replace $pfet l 1e300] \
    array_dummies_huge      mos_array [dict replace $pfet dummies 2147483647] \
    pair_minimum            pair_cc $pair \
    pair_nmos               pair_cc [dict replace $pair flavour nfet_01v8_lvt] \
    pair_odd_rows           pair_cc [dict replace $pair rows 3] \
    pair_fingers_not_units  pair_cc [dict replace $pair fingers 6] \
    pair_fractional_fingers pair_cc [dict replace $pair fingers 4.5] \
    pair_ring_too_narrow    pair_cc [dict replace $pair ring 0.285] \
    pair_ring_off_grid      pair_cc [dict replace $pair ring 0.292] \
    pair_missing_w          pair_cc [dict remove $pair w] \
    pair_fingers_over_limit pair_cc [dict replace $pair fingers 1004] \
    pair_fingers_no_integer pair_cc [dict replace $pair fingers 99999999999999999999] \
]

foreach {name generator options} $cases {
    set code [catch {snofloor::$generator case_$name {*}$options} message]
    report $name $code $message
}

# guard rings, whose box comes before the options
set box {0 0 4 4}
foreach {name cell box options} [list \
    ring_minimum      guard_ring_case $box {} \
    ring_ntap         guard_ring_case $box {kind ntap net s} \
    ring_too_narrow   guard_ring_case $box {width 0.285} \
    ring_made_up_kind guard_ring_case $box {kind nokit} \
    ring_bad_net      guard_ring_case $box {net 1x} \
    ring_bad_name     ring_case $box {} \
    ring_short_box    guard_ring_case {0 0 4} {} \
    ring_small_box    guard_ring_case {0 0 0.995 4} {} \
    ring_box_off_grid guard_ring_case {0 0 4.0025 4} {} \
    ring_box_nan      guard_ring_case {0 0 nan 4} {} \
    ring_box_infinite guard_ring_case {0 0 4 Inf} {} \
    ring_box_at_limit guard_ring_case {-10000 -10000 10000 10000} {} \
    ring_box_beyond   guard_ring_case {-10000.005 0 4 4} {} \
] {
    report $name [catch {snofloor::guard_ring $cell $box {*}$options} message] $message
}

# common centroid of a pattern
report centroid_shared [catch {snofloor::centroid_check case {AABB BBAA}} message] $message
report centroid_apart [catch {snofloor::centroid_check case {AABB AABB}} message] $message
report centroid_apart_in_y [catch {snofloor::centroid_check case {AAAA BBBB}} message] $message

# the count limit on the check alone, since a pair of 1000 fingers takes seconds to build
report count_at_limit [catch {snofloor::integer case fingers 1000 2} message] $message
report length_at_limit [catch {snofloor::length case l 10000 0.15} message] $message

puts "cases done"
quit -noprompt
