# The open row res_unit_tc rests on this behaviour of ngspice: a resistor whose
# value is an expression of its voltage loses the model's tc1. Should a newer
# ngspice apply it, this case fails, and the row and its reason need a new look.
case simulator_expression_resistor_drops_tc {
    set figures [ngspice_figures resistor_tc.sp {fixed_ratio expression_ratio}]
    set value(fixed_ratio) [dict get $figures fixed_ratio]
    set value(expression_ratio) [dict get $figures expression_ratio]

    # R(125 C)/R(-40 C) with tc1 = -2.47e-3/K about 25 C
    set expected [expr {(1 - 2.47e-3 * 100) / (1 + 2.47e-3 * 65)}]
    if {abs($value(fixed_ratio) - $expected) > 1e-4} {
        error "the fixed resistor gave $value(fixed_ratio), $expected expected"
    }
    if {abs($value(expression_ratio) - 1.0) > 1e-6} {
        error "the expression resistor gave $value(expression_ratio): ngspice now applies tc1, so the row res_unit_tc and its pending reason need a new look"
    }
}
