* pair, in the form of Magic's extraction
.subckt pair da db ga gb s vss
X0 db gb s s sky130_fd_pr__pfet_01v8_lvt ad=1.316 pd=9.68 as=1.316 ps=9.68 w=9.4 l=1.5
X1 s ga da s sky130_fd_pr__pfet_01v8_lvt ad=0.658 pd=5.17 as=1.316 ps=9.68 w=9.4 l=1.5
X2 s s s s sky130_fd_pr__pfet_01v8_lvt ad=1.316 pd=9.68 as=294.784 ps=2.16832k w=9.4 l=1.5
X3 s s s s sky130_fd_pr__pfet_01v8_lvt ad=2.632 pd=19.36 as=0 ps=0 w=9.4 l=1.5
X4 da ga s s sky130_fd_pr__pfet_01v8_lvt ad=1.316 pd=9.68 as=2.632
+ ps=19.36 w=9.4 l=1.5
X5 s gb db s sky130_fd_pr__pfet_01v8_lvt ad=1.316 pd=9.68 as=1.316 ps=9.68 w=9.4 l=1.5
X6 db gb s s sky130_fd_pr__pfet_01v8_lvt ad=1.316 pd=9.68 as=0.658 ps=5.17 w=9.4 l=1.5
X7 s s s s sky130_fd_pr__pfet_01v8_lvt ad=1.316 pd=9.68 as=0 ps=0 w=9.4 l=1.5
Cw0 da db 2.84576e-15
Cw1 ga s 3.98719e-15
Cw2 s vss 1.50616e-14
.ends pair
