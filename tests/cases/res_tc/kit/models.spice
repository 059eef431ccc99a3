* the xhigh_po 0p69 unit on a base cell as in the kit, its head of the value
* of a body of l 4, and tc1 and tc2 on the instance lines
.subckt sky130_fd_pr__res_xhigh_po_0p69 r0 r1 b
.param w = 0.69 l = 5 mult = 1.0
xbase r0 r1 b sky130_fd_pr__res_xhigh_po__base w = {w} l = {l} mult = {mult}
.ends sky130_fd_pr__res_xhigh_po_0p69

.subckt sky130_fd_pr__res_xhigh_po__base r1 r2 b
+ w=1 l=1 mult=1
.param rsheet = 2000.0
+ rcon = {4*rsheet/w}
+ rbody = {l*rsheet*(1+sky130_fd_pr__res_xhigh_po__var_mult)*(1+mc_mm_switch*agauss(0,1,1))/w}
rbody ra r2 r = {rbody*(1+1e-4*abs(v(r1,r2)))}
+ tc1 = -4.74e-3
+ tc2 = 0
rend r1 ra r = {rcon}
+ tc1 = 0
+ tc2 = 0
.ends sky130_fd_pr__res_xhigh_po__base
