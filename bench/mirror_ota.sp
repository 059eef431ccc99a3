* mirror_ota current ratio at 18 uA and output resistance of the cascoded leg
xdut n1 n2 n1 n2 o1 o2 o1 gc vss mirror_ota
vss vss 0 0
vdd vdd 0 {vdd}

* reference leg as a diode through its cascode, output leg held at 0.52 V and
* the cascode gate at 0.745 V, the OTA's a and vbnc at tt
iref vdd o1 18u
vgc gc 0 0.745
vout o2 0 dc 0.52 ac 1

.control
op
let iout = -i(vout)
let ratio_error_ppm = 1e6*(iout/18e-6 - 1)
print ratio_error_ppm
ac lin 1 1 1
let rout_mohm = 1e-6/real(-i(vout))
print rout_mohm
.endc
.end
