* chopper_out: demodulator CH2 and mirror chopper CH3, four transmission gates of
* nfet_01v8_lvt W 2 L 0.15 and pfet_01v8_lvt W 4 L 0.35; a to x and b to y while
* s is high, a to y and b to x while c is high
.subckt chopper_out a b x y s sb c cb vdd vss
xnax a s x vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 mult=1 m=1
xpax a sb x vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 mult=1 m=1
xnby b s y vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 mult=1 m=1
xpby b sb y vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 mult=1 m=1
xnay a c y vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 mult=1 m=1
xpay a cb y vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 mult=1 m=1
xnbx b c x vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 mult=1 m=1
xpbx b cb x vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 mult=1 m=1
.ends
