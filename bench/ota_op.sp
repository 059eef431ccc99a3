* ota operating point of the input pair and the load, unity follower, chopper static
xdut inp out out ibias clk vdd vss ota
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 5u
vclk clk 0 0
vcm inp 0 {vdd/2}
cl out 0 10p

* the figures go to op.txt in the run folder, one name = number line each
.control
op
let p1_minus_p2 = v(xdut.p1) - v(xdut.p2)
let m1_id = abs(@m.xdut.xpair.xa.msky130_fd_pr__pfet_01v8_lvt[id])
let m1_gm = @m.xdut.xpair.xa.msky130_fd_pr__pfet_01v8_lvt[gm]
let m2_id = abs(@m.xdut.xpair.xb.msky130_fd_pr__pfet_01v8_lvt[id])
let m2_gm = @m.xdut.xpair.xb.msky130_fd_pr__pfet_01v8_lvt[gm]
let m3_id = abs(@m.xdut.xload.xm3.msky130_fd_pr__nfet_01v8_lvt[id])
let m3_gm = @m.xdut.xload.xm3.msky130_fd_pr__nfet_01v8_lvt[gm]
let m4_id = abs(@m.xdut.xload.xm4.msky130_fd_pr__nfet_01v8_lvt[id])
let m4_gm = @m.xdut.xload.xm4.msky130_fd_pr__nfet_01v8_lvt[gm]
print p1_minus_p2 m1_id m1_gm m2_id m2_gm m3_id m3_gm m4_id m4_gm > op.txt
.endc
.end
