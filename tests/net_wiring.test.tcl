# cases of checks/net_wiring.tcl

proc net_wiring {args} {
    global root
    list [info nameofexecutable] [file join $root checks net_wiring.tcl] {*}$args
}
set cases [file join $root tests cases net_wiring]

# totals at both ends of each capacitor, the partners largest first
case net_wiring_totals {
    set output [expect_pass {*}[net_wiring [file join $cases small.spice] a b]]
    if {![string match "*a 3.0 fF: b 2.0, vss 1.0*" $output]} { error "a: $output" }
    if {![string match "*b 5.5 fF: c 3.5, a 2.0*" $output]} { error "b: $output" }
}

# the partner order does not follow the order of the lines
case net_wiring_partner_order {
    set path [file join $build net_wiring reversed.spice]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle "* reversed\nC1 b c 3.5f\nC0 a b 2f"
    close $handle
    set output [expect_pass {*}[net_wiring $path b]]
    if {![string match "*b 5.5 fF: c 3.5, a 2.0*" $output]} { error "b: $output" }
}

# a missing file, a capacitor with no value, a netlist without capacitors,
# and a net that no capacitor touches all fail
case net_wiring_missing_file {
    expect_fail "*cannot read*" {*}[net_wiring [file join $cases absent.spice] a]
}
case net_wiring_garbled {
    expect_fail "*line 3 is garbled*" {*}[net_wiring [file join $cases garbled.spice] a]
}
case net_wiring_no_capacitor {
    expect_fail "*holds no capacitor*" {*}[net_wiring [file join $cases empty.spice] a]
}
case net_wiring_unknown_net {
    expect_fail "*no capacitor touches net d*" {*}[net_wiring [file join $cases small.spice] d]
}
case net_wiring_no_net {
    expect_fail "*usage*" {*}[net_wiring [file join $cases small.spice]]
}
