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
* headroom: VDS and BSIM4 Vdsat as magnitudes
let m5_vds = abs(@m.xdut.xm5.msky130_fd_pr__pfet_01v8[vds])
let m5_vdsat = abs(@m.xdut.xm5.msky130_fd_pr__pfet_01v8[vdsat])
let m1_vds = abs(@m.xdut.xpair.xa.msky130_fd_pr__pfet_01v8_lvt[vds])
let m1_vdsat = abs(@m.xdut.xpair.xa.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m2_vds = abs(@m.xdut.xpair.xb.msky130_fd_pr__pfet_01v8_lvt[vds])
let m2_vdsat = abs(@m.xdut.xpair.xb.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m1c_vds = abs(@m.xdut.xm1c.msky130_fd_pr__pfet_01v8_lvt[vds])
let m1c_vdsat = abs(@m.xdut.xm1c.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m2c_vds = abs(@m.xdut.xm2c.msky130_fd_pr__pfet_01v8_lvt[vds])
let m2c_vdsat = abs(@m.xdut.xm2c.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m3_vds = abs(@m.xdut.xload.xm3.msky130_fd_pr__nfet_01v8_lvt[vds])
let m3_vdsat = abs(@m.xdut.xload.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let m4_vds = abs(@m.xdut.xload.xm4.msky130_fd_pr__nfet_01v8_lvt[vds])
let m4_vdsat = abs(@m.xdut.xload.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let m3c_vds = abs(@m.xdut.xload.xm3c.msky130_fd_pr__nfet_01v8_lvt[vds])
let m3c_vdsat = abs(@m.xdut.xload.xm3c.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let m4c_vds = abs(@m.xdut.xload.xm4c.msky130_fd_pr__nfet_01v8_lvt[vds])
let m4c_vdsat = abs(@m.xdut.xload.xm4c.msky130_fd_pr__nfet_01v8_lvt[vdsat])
print p1_minus_p2 m1_id m1_gm m2_id m2_gm m3_id m3_gm m4_id m4_gm > op.txt
print m5_vds m5_vdsat m1_vds m1_vdsat m2_vds m2_vdsat m1c_vds m1c_vdsat m2c_vds m2c_vdsat >> op.txt
print m3_vds m3_vdsat m4_vds m4_vdsat m3c_vds m3c_vdsat m4c_vds m4c_vdsat >> op.txt
.endc
.end
