* res_unit resistance at the corner and its temperature coefficient from -40 C to 125 C
xdut a1 a2 vss res_unit
vss vss 0 0
vdrive a1 0 0.1
vend a2 0 0

* the slope from -40 C to 125 C, as a fraction of the resistance at 27 C
.control
op
let r_kohm = 0.1/i(vend)/1000
print r_kohm
dc temp -40 125 1
let resistance = 0.1/i(vend)
let tc_ppm_k = 1e6*(resistance[165] - resistance[0])/(165*resistance[67])
print tc_ppm_k
.endc
.end
