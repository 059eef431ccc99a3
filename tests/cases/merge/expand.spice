* a cell with a kit device of three fingers, a continued line and a cell of its own
.subckt expand a b vss
xa a b vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 mult=3 m=3
xc a b sky130_fd_pr__cap_mim_m3_1 w=10
+ l=10 mult=2 m=2
xone a a vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 mult=1 m=1
xown a b vss other
.ends expand
