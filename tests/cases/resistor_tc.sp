* resistor tc1 with a fixed value and with a value written as an expression of its voltage
v1 fixed 0 1
v2 expression 0 1
rfixed fixed 0 body r=1000
rexpression expression 0 body r={1000*(1 + 0*abs(v(expression)))}
.model body r tc1=-2.47e-3 tc2=0 tnom=25

.control
dc temp -40 125 165
let fixed_ratio = i(v1)[0]/i(v1)[1]
let expression_ratio = i(v2)[0]/i(v2)[1]
print fixed_ratio expression_ratio
.endc
.end
