* ota supply current at the operating point, unity follower, chopper static
xdut inp out out ibias clk vdd vss ota
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 5u
vclk clk 0 0
vcm inp 0 {vdd/2}
cl out 0 10p

*@state p1 .nodeset v(xdut.xclock.master)={vdd} v(xdut.xclock.slave)={vdd} v(xdut.xclock.nor1)={vdd} v(xdut.xclock.nor2)=0
*@state p2 .nodeset v(xdut.xclock.master)=0 v(xdut.xclock.slave)=0 v(xdut.xclock.nor1)=0 v(xdut.xclock.nor2)={vdd}
*@hold 10k
*@worst idd_ua max

* the 5 uA reference comes from vdd too, so it is part of the supply current
.control
op
let p1_minus_p2 = v(xdut.p1) - v(xdut.p2)
let idd_ua = -1e6*i(vdd)
print p1_minus_p2 idd_ua
.endc
.end
