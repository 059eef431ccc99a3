* mirror_ota: cascoded nfet_01v8_lvt load of the first stage, bottom devices W 54 L 3
* (8 fingers of 6.75) at 18 uA a leg, cascodes W 40 L 1 (8 fingers of 5); bottom
* drains, cascode sources and cascode drains are separate ports, and the diode
* connection to g is made outside
.subckt mirror_ota d1 d2 s1 s2 o1 o2 g gc vss
xm3 d1 g vss vss sky130_fd_pr__nfet_01v8_lvt w=6.75 l=3 mult=8 m=8
xm4 d2 g vss vss sky130_fd_pr__nfet_01v8_lvt w=6.75 l=3 mult=8 m=8
xm3c o1 gc s1 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 mult=8 m=8
xm4c o2 gc s2 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 mult=8 m=8
.ends
