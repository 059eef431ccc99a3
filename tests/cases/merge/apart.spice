* devices that differ in one thing each from the first, so none merges
.subckt apart d g s b g2 d2 b2
X0 d g s b sky130_fd_pr__nfet_01v8_lvt ad=1 pd=5 as=1 ps=5 w=9 l=2
X1 d g s b sky130_fd_pr__nfet_01v8_lvt ad=1 pd=5 as=1 ps=5 w=9.005 l=2
X2 d g s b sky130_fd_pr__nfet_01v8_lvt ad=1 pd=5 as=1 ps=5 w=9 l=1
X3 d g s b sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=1 ps=5 w=9 l=2
X4 d g2 s b sky130_fd_pr__nfet_01v8_lvt ad=1 pd=5 as=1 ps=5 w=9 l=2
X5 d2 g s b sky130_fd_pr__nfet_01v8_lvt ad=1 pd=5 as=1 ps=5 w=9 l=2
X6 d g s b2 sky130_fd_pr__nfet_01v8_lvt ad=1 pd=5 as=1 ps=5 w=9 l=2
X7 d g d2 b sky130_fd_pr__nfet_01v8_lvt ad=1 pd=5 as=1 ps=5 w=9 l=2
X8 d g s b sky130_fd_pr__nfet_01v8_lvt ad=1 pd=5 as=1 ps=5 w=9 l=2 nf=2
.ends apart
