# The open row res_unit_tc rests on this behaviour of ngspice: a resistor whose
# value is an expression of its voltage loses the model's tc1. Should a newer
# ngspice apply it, this case fails, and the row and its reason need a new look.
case simulator_expression_resistor_drops_tc {
    global root build
    set work [file join $build simulator]
    file delete -force $work
    file mkdir $work
    file copy [file join $root tests cases resistor_tc.sp] $work
    set handle [open [file join $work .spiceinit] w]
    puts $handle "set num_threads=1"
    close $handle
    set output [expect_pass sh -c {cd "$1" && exec ngspice -b resistor_tc.sp} sh $work]
    foreach name {fixed_ratio expression_ratio} {
        if {![regexp -line "^$name = (\\S+)\\s*$" $output -> value($name)]} {
            error "ngspice printed no $name: [string range $output end-400 end]"
        }
    }

    # R(125 C)/R(-40 C) with tc1 = -2.47e-3/K about 25 C
    set expected [expr {(1 - 2.47e-3 * 100) / (1 + 2.47e-3 * 65)}]
    if {abs($value(fixed_ratio) - $expected) > 1e-4} {
        error "the fixed resistor gave $value(fixed_ratio), $expected expected"
    }
    if {abs($value(expression_ratio) - 1.0) > 1e-6} {
        error "the expression resistor gave $value(expression_ratio): ngspice now applies tc1, so the row res_unit_tc and its pending reason need a new look"
    }
}
