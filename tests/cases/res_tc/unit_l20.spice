* one unit of l 20, the size measured once with the kit's library at -40 C, 27 C and 125 C
.subckt unit_l20 a1 a2 vss
X0 a1 a2 vss sky130_fd_pr__res_xhigh_po_0p69 l=20
.ends unit_l20
