* cap_ratio: common-centroid 1:4 pair of sky130_fd_pr__cap_mim_m3_1 units of W 10 L 10,
* A of 5 units (about 1 pF) and B of 20 units (about 4.1 pF) in 5 rows of 5,
* in a ring of 24 dummy units
.subckt cap_ratio ta ba tb bb vss
xa ta ba sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mult=5 m=5
xb tb bb sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mult=20 m=20
* the dummy ring, both plates on vss
xdummy vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mult=24 m=24
.ends
