* Hand-written stand-in of the OTA whose rails p1 and p2 are both low,
* as when the divider does not take phase 1: the in-band bench must stop.
.subckt clock clk vdd vss
rmaster master vss 1meg
rslave slave vss 1meg
rnor1 nor1 vss 1meg
rnor2 nor2 vss 1meg
.ends clock

.subckt ota inp inn out ibias clk vdd vss
xclock clk vdd vss clock
rp1 p1 vss 1k
rp2 p2 vss 1k
rbias ibias vss 10k
rin inp g1 1k
rinn inn g2 1k
bamp out vss v=1e5*(v(g1)-v(g2))
.ends ota
