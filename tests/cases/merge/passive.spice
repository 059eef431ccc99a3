* lines other than transistors pass unchanged
.subckt passive a b vss
X0 a b sky130_fd_pr__cap_mim_m3_1 w=30 l=30
X1 a b sky130_fd_pr__cap_mim_m3_1 w=30 l=30
X2 a b vss sky130_fd_pr__res_xhigh_po_0p69 l=20
X3 a vss a vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=1 l=0.5
X4 a vss a vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=1 l=0.5
Cw0 a vss 1.2e-15
.ends passive
