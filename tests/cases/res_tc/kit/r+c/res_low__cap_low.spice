* resistor corner
.param
+ sky130_fd_pr__res_xhigh_po__var_mult = -0.15
