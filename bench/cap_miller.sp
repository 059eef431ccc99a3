* cap_miller capacitance between the plates at 1 MHz
xdut ta ba vss cap_miller
vss vss 0 0

* the bottom plate's source takes only the current through the capacitor,
* not that of the top plate's wiring to the substrate
vtop ta 0 dc 0 ac 1
vbottom ba 0 0

.control
ac lin 1 1meg 1meg
let c_pf = 1e12*imag(i(vbottom))/(2*pi*1e6)
print c_pf
.endc
.end
