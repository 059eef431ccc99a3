* pair_ota: pfet_01v8_lvt common-centroid pair, 64 fingers of W 9.4 L 1.5 a device
* mult repeats m on each line, since the kit sizes its mismatch by mult alone
.subckt pair_ota da db ga gb s vss
xa da ga s s sky130_fd_pr__pfet_01v8_lvt w=9.4 l=1.5 mult=64 m=64
xb db gb s s sky130_fd_pr__pfet_01v8_lvt w=9.4 l=1.5 mult=64 m=64
* a dummy finger at each end of the sixteen rows
xdummy s s s s sky130_fd_pr__pfet_01v8_lvt w=9.4 l=1.5 mult=32 m=32
.ends
