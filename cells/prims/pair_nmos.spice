* pair_nmos: nfet_01v8 common-centroid pair, 8 fingers of W 4 L 0.5 a device
* mult repeats m on each line, since the kit sizes its mismatch by mult alone
.subckt pair_nmos da db ga gb s vss
xa da ga s vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 mult=8 m=8
xb db gb s vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 mult=8 m=8
* a dummy finger at each end of the two rows
xdummy s s s vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 mult=4 m=4
.ends
