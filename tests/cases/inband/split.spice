* a flat cell with the pair's gates on g1 and g2, a switch with g1 as its
* drain, and a MOSFET card whose gate is g2
.subckt ota inp inn out vdd vss
X1 d1 g1 tail tail sky130_fd_pr__pfet_01v8_lvt w=9.4 l=1.5 mult=64 m=64
X2 tail g2 d2 tail sky130_fd_pr__pfet_01v8_lvt
+ w=9.4 l=1.5 mult=64 m=64
X3 g1 p1 inp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 mult=2 m=2
M4 d3 g2 vss vss nmos_model w=1 l=1
C1 g1 g2 5e-14
R1 g1 out 1k
.ends ota
.subckt other g1 g2 vss
X5 vss g1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends other
