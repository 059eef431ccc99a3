# run inside Magic by tests/generators.test.tcl
source [file join [file dirname [file normalize [info script]]] session.tcl]

set quad {nmos_w 2 nmos_l 0.15 nmos_fingers 1 pmos_w 4 pmos_l 0.35 pmos_fingers 1}
set cases [list \
    chop_nmos_w_at_minimum   [dict replace $quad nmos_w 0.42] \
    chop_nmos_w_below_min    [dict replace $quad nmos_w 0.415] \
    chop_pmos_w_at_minimum   [dict replace $quad pmos_w 0.42] \
    chop_pmos_w_below_min    [dict replace $quad pmos_w 0.415] \
    chop_nmos_w_at_limit     [dict replace $quad nmos_w 10] \
    chop_nmos_w_above_limit  [dict replace $quad nmos_w 10.005] \
    chop_pmos_w_at_limit     [dict replace $quad pmos_w 10] \
    chop_pmos_w_above_limit  [dict replace $quad pmos_w 10.005] \
    chop_nmos_l_at_minimum   [dict replace $quad nmos_l 0.15] \
    chop_nmos_l_below_min    [dict replace $quad nmos_l 0.145] \
    chop_pmos_l_at_minimum   [dict replace $quad pmos_l 0.35] \
    chop_pmos_l_below_min    [dict replace $quad pmos_l 0.345] \
    chop_nmos_l_off_grid     [dict replace $quad nmos_l 0.152] \
    chop_pmos_w_not_number   [dict replace $quad pmos_w wide] \
    chop_nmos_l_nan          [dict replace $quad nmos_l nan] \
    chop_fingers_fraction    [dict replace $quad nmos_fingers 1.5] \
    chop_fingers_zero        [dict replace $quad pmos_fingers 0] \
    chop_fingers_over_limit  [dict replace $quad nmos_fingers 1001] \
    chop_fingers_even        [dict replace $quad nmos_fingers 2 pmos_fingers 4] \
    chop_nmos_fingers_odd    [dict replace $quad nmos_fingers 3] \
    chop_pmos_fingers_odd    [dict replace $quad pmos_fingers 5] \
    chop_no_dummies          [dict replace $quad dummies 0] \
    chop_two_dummies         [dict replace $quad dummies 2] \
    chop_ring_at_minimum     [dict replace $quad ring 0.29] \
    chop_ring_too_narrow     [dict replace $quad ring 0.285] \
    chop_ring_off_grid       [dict replace $quad ring 0.292] \
    chop_ring_wide           [dict replace $quad ring 0.5] \
    chop_at_size_limit       [dict replace $quad pmos_l 1600] \
    chop_beyond_size_limit   [dict replace $quad pmos_l 2000] \
    chop_unknown_key         [dict replace $quad fingers 2] \
    chop_missing_pmos_l      [dict remove $quad pmos_l] \
    chop_missing_fingers     [dict remove $quad nmos_fingers] \
    chop_odd_list            [concat $quad dummies] \
]

foreach {name options} $cases {
    report $name [catch {snofloor::chopper case_$name {*}$options} message] $message
}
report chop_bad_name [catch {snofloor::chopper 1chopper {*}$quad} message] $message

# ports in the schematic's order, an even row mirrored about its centre, and the p-type row starting on b
report chop_ports [catch {
    set result [snofloor::chopper case_chop_ports {*}[dict replace $quad nmos_fingers 2]]
    set ports [dict get $result ports]
    if {$ports ne {a b x y s sb c cb vdd vss}} { error "ports $ports" }
    set strips [dict get $result rows]
    if {$strips ne {nmos {a x b y a y b x a} pmos {b y a x b}}} { error "strips $strips" }
} message] $message

puts "cases done"
quit -noprompt
