# run inside Magic by tests/generators.test.tcl
source [file join [file dirname [file normalize [info script]]] session.tcl]

set mirror {flavour nfet_01v8_lvt w 1 l 1 cascode_w 1 cascode_l 0.5 fingers 2 ratio 2}
set cases [list \
    mirror_w_at_minimum          [dict replace $mirror w 0.42] \
    mirror_w_below_minimum       [dict replace $mirror w 0.415] \
    mirror_w_at_finger_limit     [dict replace $mirror w 10] \
    mirror_w_above_limit         [dict replace $mirror w 10.005] \
    mirror_l_at_minimum          [dict replace $mirror l 0.15] \
    mirror_l_below_minimum       [dict replace $mirror l 0.145] \
    mirror_cascode_w_at_minimum  [dict replace $mirror cascode_w 0.42] \
    mirror_cascode_w_below_min   [dict replace $mirror cascode_w 0.415] \
    mirror_cascode_w_at_limit    [dict replace $mirror cascode_w 10] \
    mirror_cascode_w_above_limit [dict replace $mirror cascode_w 10.005] \
    mirror_cascode_l_at_minimum  [dict replace $mirror cascode_l 0.15] \
    mirror_cascode_l_below_min   [dict replace $mirror cascode_l 0.145] \
    mirror_l_off_grid            [dict replace $mirror l 4.002] \
    mirror_w_not_number          [dict replace $mirror w wide] \
    mirror_cascode_l_nan         [dict replace $mirror cascode_l nan] \
    mirror_nfet_standard         [dict replace $mirror flavour nfet_01v8] \
    mirror_pfet_flavour          [dict replace $mirror flavour pfet_01v8_lvt] \
    mirror_unknown_key           [dict replace $mirror width 2] \
    mirror_missing_w             [dict remove $mirror w] \
    mirror_missing_cascode_l     [dict remove $mirror cascode_l] \
    mirror_missing_fingers       [dict remove $mirror fingers] \
    mirror_odd_list              [concat $mirror rows] \
    mirror_fractional_fingers    [dict replace $mirror fingers 2.5] \
    mirror_odd_fingers           [dict replace $mirror fingers 3] \
    mirror_fingers_not_units     [dict replace $mirror fingers 2 rows 2] \
    mirror_ratio_zero            [dict replace $mirror ratio 0] \
    mirror_ratio_not_number      [dict replace $mirror ratio four] \
    mirror_one_to_one            [dict replace $mirror fingers 4 ratio 1] \
    mirror_ratio_four            [dict replace $mirror ratio 4] \
    mirror_two_rows              [dict replace $mirror fingers 4 ratio 1 rows 2] \
    mirror_no_centroid           [dict replace $mirror ratio 1] \
    mirror_three_rows_off        [dict replace $mirror fingers 6 ratio 1 rows 3] \
    mirror_latchup_reach         [dict replace $mirror w 6 l 4 cascode_w 10 cascode_l 1 fingers 4 ratio 1 rows 2] \
    mirror_latchup_one_row       [dict replace $mirror w 10 l 4 fingers 4 ratio 4] \
    mirror_count_at_limit        [dict replace $mirror w 0.42 l 0.15 cascode_w 0.42 cascode_l 0.15 fingers 4 ratio 249] \
    mirror_count_over_limit      [dict replace $mirror fingers 4 ratio 250] \
    mirror_no_dummies            [dict replace $mirror dummies 0] \
    mirror_two_dummies           [dict replace $mirror dummies 2] \
    mirror_ring_too_narrow       [dict replace $mirror ring 0.285] \
    mirror_ring_off_grid         [dict replace $mirror ring 0.292] \
    mirror_bad_net               [dict replace $mirror net 1x] \
]

foreach {name options} $cases {
    report $name [catch {snofloor::mirror_cascode case_$name {*}$options} message] $message
}
report mirror_bad_name [catch {snofloor::mirror_cascode 1mirror {*}$mirror} message] $message

# ports in the schematics' order, the ring net last
report mirror_ports [catch {
    set ports [dict get [snofloor::mirror_cascode case_mirror_ports {*}$mirror] ports]
    if {$ports ne {d1 d2 s1 s2 o1 o2 g gc vss}} { error "ports $ports" }
} message] $message

# the reference leg in the middle of a 1:4 row
report mirror_ratio_four_pattern [catch {
    set pattern [dict get [snofloor::mirror_cascode case_mirror_pattern {*}$mirror ratio 4] pattern]
    if {$pattern ne {BBBBAABBBB}} { error "pattern $pattern" }
} message] $message

puts "cases done"
quit -noprompt
