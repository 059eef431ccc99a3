* chopper_in: input chopper CH1, four transmission gates of nfet_01v8_lvt W 12 L 0.15
* (2 fingers of 6) and pfet_01v8_lvt W 20 L 0.35 (4 fingers of 5); a to x and b to y
* while s is high, a to y and b to x while c is high
.subckt chopper_in a b x y s sb c cb vdd vss
xnax a s x vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 mult=2 m=2
xpax a sb x vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 mult=4 m=4
xnby b s y vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 mult=2 m=2
xpby b sb y vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 mult=4 m=4
xnay a c y vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 mult=2 m=2
xpay a cb y vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 mult=4 m=4
xnbx b c x vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 mult=2 m=2
xpbx b cb x vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 mult=4 m=4
.ends
