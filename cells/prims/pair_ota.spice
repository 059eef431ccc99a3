* pair_ota: pfet_01v8_lvt common-centroid pair, 48 fingers of W 9.4 L 1 a device
* mult repeats m on each line, since the kit sizes its mismatch by mult alone
.subckt pair_ota da db ga gb s vss
xa da ga s s sky130_fd_pr__pfet_01v8_lvt w=9.4 l=1 mult=48 m=48
xb db gb s s sky130_fd_pr__pfet_01v8_lvt w=9.4 l=1 mult=48 m=48
* a dummy finger at each end of the six rows
xdummy s s s s sky130_fd_pr__pfet_01v8_lvt w=9.4 l=1 mult=12 m=12
.ends
