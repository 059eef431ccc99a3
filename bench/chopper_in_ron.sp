* chopper on-resistance of one transmission gate at VDD/2, straight phase
xdut a b x y s sb c cb vdd vss chopper_in
vdd vdd 0 {vdd}
vss vss 0 0
vs s 0 {vdd}
vsb sb 0 0
vc c 0 0
vcb cb 0 {vdd}

* 1 mV across a to x, every other terminal at mid-rail
va a 0 {vdd/2}
vx x 0 {vdd/2 - 1m}
vb b 0 {vdd/2}
vy y 0 {vdd/2}

.control
op
let ron_ohm = 1e-3/i(vx)
print ron_ohm
.endc
.end
