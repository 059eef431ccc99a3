* pair_small: pfet_01v8_lvt common-centroid pair, 4 fingers of W 2 L 0.5 a device
* mult repeats m on each line, since the kit sizes its mismatch by mult alone
.subckt pair_small da db ga gb s vss
xa da ga s s sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 mult=4 m=4
xb db gb s s sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 mult=4 m=4
* a dummy finger at each end of the two rows
xdummy s s s s sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 mult=4 m=4
.ends
