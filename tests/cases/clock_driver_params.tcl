# run inside Magic by tests/generators.test.tcl
source [file join [file dirname [file normalize [info script]]] session.tcl]

set stages {delay_l 4 cap_side 4 ring 0.29}
set cases [list \
    clock_defaults             {} \
    clock_delay_l_at_minimum   [dict replace $stages delay_l 0.15] \
    clock_delay_l_below_min    [dict replace $stages delay_l 0.145] \
    clock_delay_l_odd_steps    [dict replace $stages delay_l 0.155] \
    clock_delay_l_centred      [dict replace $stages delay_l 1] \
    clock_delay_l_past_centred [dict replace $stages delay_l 1.005] \
    clock_delay_l_off_grid     [dict replace $stages delay_l 4.002] \
    clock_delay_l_not_number   [dict replace $stages delay_l long] \
    clock_delay_l_nan          [dict replace $stages delay_l nan] \
    clock_delay_l_infinite     [dict replace $stages delay_l Inf] \
    clock_delay_l_beyond_limit [dict replace $stages delay_l 10000.005] \
    clock_at_size_limit        [dict replace $stages delay_l 4968.5] \
    clock_beyond_size_limit    [dict replace $stages delay_l 4969] \
    clock_cap_at_minimum       [dict replace $stages cap_side 1] \
    clock_cap_below_min        [dict replace $stages cap_side 0.995] \
    clock_cap_at_limit         [dict replace $stages cap_side 30] \
    clock_cap_above_limit      [dict replace $stages cap_side 30.005] \
    clock_cap_odd_steps        [dict replace $stages cap_side 4.005] \
    clock_cap_not_number       [dict replace $stages cap_side big] \
    clock_ring_at_minimum      [dict replace $stages ring 0.29] \
    clock_ring_too_narrow      [dict replace $stages ring 0.285] \
    clock_ring_off_grid        [dict replace $stages ring 0.292] \
    clock_ring_wide            [dict replace $stages ring 0.5] \
    clock_unknown_key          [dict replace $stages delay_w 1] \
    clock_odd_list             [concat $stages ring] \
]

foreach {name options} $cases {
    report $name [catch {snofloor::clock_driver case_$name {*}$options} message] $message
}
report clock_bad_name [catch {snofloor::clock_driver 1clock {*}$stages} message] $message

# ports in the schematic's order, and a track for each storage node, whose
# label Magic finds in the top cell
report clock_ports [catch {
    set result [snofloor::clock_driver case_clock_ports {*}$stages]
    set ports [dict get $result ports]
    if {$ports ne {clk p1 p1b p2 p2b vdd vss}} { error "ports $ports" }
    foreach net {master slave nor1 nor2} {
        if {$net ni [dict get $result tracks]} { error "no track for $net" }
        load case_clock_ports
        if {[catch {findlabel $net} message]} { error "no label $net: $message" }
    }
} message] $message

puts "cases done"
quit -noprompt
