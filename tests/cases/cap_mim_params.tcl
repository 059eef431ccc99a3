# run inside Magic by tests/generators.test.tcl
source [file join [file dirname [file normalize [info script]]] session.tcl]

set pair {w 2 l 2 pattern AB/BA}
set cases [list \
    mim_w_at_minimum      [dict replace $pair w 1] \
    mim_w_below_minimum   [dict replace $pair w 0.995] \
    mim_l_at_minimum      [dict replace $pair l 1] \
    mim_l_below_minimum   [dict replace $pair l 0.995] \
    mim_w_at_limit        [dict replace $pair w 30] \
    mim_w_above_limit     [dict replace $pair w 30.005] \
    mim_l_at_limit        [dict replace $pair l 30] \
    mim_l_above_limit     [dict replace $pair l 30.005] \
    mim_w_off_grid        [dict replace $pair w 2.002] \
    mim_w_not_number      [dict replace $pair w wide] \
    mim_l_nan             [dict replace $pair l nan] \
    mim_unknown_key       [dict replace $pair units 4] \
    mim_missing_w         [dict remove $pair w] \
    mim_missing_pattern   [dict remove $pair pattern] \
    mim_odd_list          [concat $pair dummy] \
    mim_one_unit          [dict replace $pair pattern A] \
    mim_three_capacitors  [dict replace $pair pattern ABC/CBA] \
    mim_ragged_pattern    [dict replace $pair pattern AB/B] \
    mim_lowercase_pattern [dict replace $pair pattern ab/ba] \
    mim_empty_pattern     [dict replace $pair pattern {}] \
    mim_apart_in_x        [dict replace $pair pattern AB/AB] \
    mim_apart_in_y        [dict replace $pair pattern AA/BB] \
    mim_one_of_three_off  [dict replace $pair pattern ABC/BCA] \
    mim_count_at_limit    [dict replace $pair w 1 l 1 pattern [join [lrepeat 25 [string repeat A 40]] /]] \
    mim_count_over_limit  [dict replace $pair pattern [join [lrepeat 7 [string repeat A 143]] /]] \
    mim_beyond_size_limit [dict replace $pair w 30 pattern [string repeat A 320]] \
    mim_dummy_gnd         [dict replace $pair dummy gnd] \
    mim_dummy_no_net      [dict replace $pair dummy 1x] \
    mim_dummy_on_plate    [dict replace $pair dummy TB] \
]

foreach {name options} $cases {
    report $name [catch {snofloor::cap_mim_array case_$name {*}$options} message] $message
}
report mim_bad_name [catch {snofloor::cap_mim_array 1cap {*}$pair} message] $message

# each plate and the dummy net are ports, top plate first
report mim_ports [catch {
    set ports [dict get [snofloor::cap_mim_array case_mim_ports {*}$pair] ports]
    if {$ports ne {ta ba tb bb vss}} { error "ports $ports" }
} message] $message

puts "cases done"
quit -noprompt
