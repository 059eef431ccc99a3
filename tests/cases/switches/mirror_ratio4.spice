* mirror_ratio4 for the tests: 1:4 of nfet_01v8_lvt W 6 L 4, 2 and 8 fingers
.subckt mirror_ratio4 d1 d2 s1 s2 o1 o2 g gc vss
xm1 d1 g vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=4 mult=2 m=2
xm2 d2 g vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=4 mult=8 m=8
xm3c o1 gc s1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 mult=1 m=1
xm4c o2 gc s2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 mult=4 m=4
.ends
