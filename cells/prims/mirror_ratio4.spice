* mirror_ratio4: cascoded nfet_01v8_lvt mirror of ratio 1:4, bottom devices W 6 L 4
* a finger with 2 fingers in the reference leg and 8 in the output leg, cascodes
* W 10 L 1 a finger in the same ratio; the dummy fingers of the layout are
* shorted and left out, as LVS drops them
.subckt mirror_ratio4 d1 d2 s1 s2 o1 o2 g gc vss
xm1 d1 g vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=4 mult=2 m=2
xm2 d2 g vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=4 mult=8 m=8
xm1c o1 gc s1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 mult=2 m=2
xm2c o2 gc s2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 mult=8 m=8
.ends
