* cap_miller: Miller capacitor of 24 sky130_fd_pr__cap_mim_m3_1 units of W 10 L 10
* in 4 rows of 6, about 4.9 pF, in a ring of 24 dummy units
.subckt cap_miller ta ba vss
xa ta ba sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mult=24 m=24
* the dummy ring, both plates on vss
xdummy vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mult=24 m=24
.ends
