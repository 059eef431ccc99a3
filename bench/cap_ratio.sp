* cap_ratio plate capacitances at 1 MHz and the error of the 1:4 ratio
xdut ta ba tb bb vss cap_ratio
vss vss 0 0
vtopa ta 0 dc 0 ac 1
vtopb tb 0 dc 0 ac 0
vbottoma ba 0 0
vbottomb bb 0 0

* one capacitor driven at a time, so the coupling between them stays out
.control
ac lin 1 1meg 1meg
let ca = imag(i(vbottoma))/(2*pi*1e6)
set firstplot = $curplot
alter vtopa acmag = 0
alter vtopb acmag = 1
ac lin 1 1meg 1meg
let cb = imag(i(vbottomb))/(2*pi*1e6)
let ca_pf = 1e12*{$firstplot}.ca
let cb_pf = 1e12*cb
let ratio_error_ppm = 1e6*(cb/(4*{$firstplot}.ca) - 1)
print ca_pf cb_pf ratio_error_ppm
.endc
.end
