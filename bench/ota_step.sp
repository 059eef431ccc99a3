* ota slew, chopped unity follower, 0.4 V falling input step with a 50 ns edge, 10 pF load
xdut inp out out ibias clk vdd vss ota
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 5u
cl out 0 10p

* clk at 2 fch = 200 kHz rises at 2.5 us and every 5 us after; the step
* falls at 10 us, in the middle of a phase
vclk clk 0 pulse(0 {vdd} 2.5u 1n 1n 2.499u 5u)

* the divider's storage nodes in the p1 state of the static benches, so that
* dynamic gmin stepping completes; without them it failed, true gmin stepping
* followed, and one run fell back to source stepping and a transient
.nodeset v(xdut.xclock.master)={vdd} v(xdut.xclock.slave)={vdd} v(xdut.xclock.nor1)={vdd} v(xdut.xclock.nor2)=0
vin inp 0 pwl(0 {vdd/2 + 0.2} 10u {vdd/2 + 0.2} 10.05u {vdd/2 - 0.2})

.control
tran 2n 11.5u
wrdata step.txt v(inp) v(out)
meas tran top find v(out) at=9.9u
meas tran bottom find v(out) at=11.5u
let upper = top - 0.2*(top - bottom)
let lower = top - 0.8*(top - bottom)
meas tran fall trig v(out) val=$&upper fall=1 td=9.9u targ v(out) val=$&lower fall=1 td=9.9u
let slew_vus = 1e-6*(upper - lower)/fall
let swing_v = top - bottom
print swing_v slew_vus
.endc
.end
