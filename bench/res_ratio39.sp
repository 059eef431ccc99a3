* res_ratio39 resistances and the error of the 39:1 ratio, both in one series string
xdut a1 a2 b1 b2 vss res_ratio39
vss vss 0 0

* the string as the divider of the amplifier uses it, 0.5 V across both
vdrive a1 0 0.5
vjoin a2 b1 0
vend b2 0 0

.control
op
let current = i(vend)
let ra_kohm = (v(a1) - v(a2))/current/1000
let rb_kohm = (v(b1) - v(b2))/current/1000
let ratio_error_ppm = 1e6*((v(a1) - v(a2))/(39*(v(b1) - v(b2))) - 1)
print ra_kohm rb_kohm ratio_error_ppm
.endc
.end
