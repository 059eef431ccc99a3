* a netlist of known wiring: a has 3 fF, 2 fF of it to b, b has 5.5 fF
.subckt small a b c vss
X0 a b c vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 a b 2f
C1 a vss 1e-15
C2 b c
+ 3.5e-15
.ends
