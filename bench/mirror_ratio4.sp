* mirror_ratio4 current ratio at 4.5 uA in and 18 uA out and output resistance of the cascoded leg
xdut n1 n2 n1 n2 o1 o2 o1 gc vss mirror_ratio4
vss vss 0 0
vdd vdd 0 {vdd}

* reference leg as a diode through its cascode, output leg held at 0.6 V and
* the cascode gate at 0.85 V
iref vdd o1 4.5u
vgc gc 0 0.85
vout o2 0 dc 0.6 ac 1

.control
op
let iout = -i(vout)
let ratio_error_ppm = 1e6*(iout/(4*4.5e-6) - 1)
print ratio_error_ppm
ac lin 1 1 1
let rout_mohm = 1e-6/real(-i(vout))
print rout_mohm
.endc
.end
