* cap_miller: Miller capacitor of 28 sky130_fd_pr__cap_mim_m3_1 units of W 10 L 10
* in 4 rows of 7, about 5.8 pF, in a ring of 26 dummy units
.subckt cap_miller ta ba vss
xa ta ba sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mult=28 m=28
* the dummy ring, both plates on vss
xdummy vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mult=26 m=26
.ends
