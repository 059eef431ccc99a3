# run inside Magic by tests/generators.test.tcl
source [file join [file dirname [file normalize [info script]]] session.tcl]

set block {flavour pfet_01v8 w 2 l 1 pattern AABB}
foreach {name options} [list \
    block_pmos             $block \
    block_nmos             [dict replace $block flavour nfet_01v8_lvt] \
    block_made_up_flavour  [dict replace $block flavour nokit] \
    block_missing_pattern  [dict remove $block pattern] \
    block_unpaired         [dict replace $block pattern AB] \
    block_net_no_name      [dict replace $block net 1vss] \
    block_ring_too_narrow  [dict replace $block ring 0.285] \
    block_unknown_key      [dict replace $block rows 2] \
] {
    report $name [catch {snofloor::mos_block case_$name {*}$options} message] $message
}

# wires and via stacks of the top-level routing
snofloor::newcell case_route
report wire_straight [catch {snofloor::wire 3 {0 0 0 5 4 5}} message] $message
report wire_diagonal [catch {snofloor::wire 3 {0 0 1 1}} message] $message
report via_stack [catch {snofloor::via 10 10 1 5} message] $message

puts "cases done"
quit -noprompt
