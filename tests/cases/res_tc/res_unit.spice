* two units of l 4 in series and a dummy, laid out as Magic extracts res_unit
.subckt res_unit a1 a2 vss
X0 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4
X1 a1 mid vss sky130_fd_pr__res_xhigh_po_0p69 l=4
X2 mid a2 vss sky130_fd_pr__res_xhigh_po_0p69 l=4
Cw0 a1 vss 6.0e-16
Cw1 mid vss 8.5e-16
.ends res_unit
