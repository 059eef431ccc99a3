* cap_miller: Miller capacitor of 32 sky130_fd_pr__cap_mim_m3_1 units of W 10 L 10
* in 4 rows of 8, about 6.6 pF, in a ring of 28 dummy units
.subckt cap_miller ta ba vss
xa ta ba sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mult=32 m=32
* the dummy ring, both plates on vss
xdummy vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mult=28 m=28
.ends
