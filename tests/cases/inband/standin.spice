* Hand-written stand-in of the OTA for the failure cases of the in-band
* bench: an ideal amplifier in unity feedback whose input noise is that of a
* 1 Mohm resistor low-passed at 10 kHz, so that no white and 1/f part fits
* its .noise spectrum. It holds the divider's storage nodes that the bench
* names in its .nodeset and rails p1 and p2 in phase 1, and no MOSFET.
.subckt clock clk vdd vss
rmaster master vss 1meg
rslave slave vss 1meg
rnor1 nor1 vss 1meg
rnor2 nor2 vss 1meg
.ends clock

.subckt ota inp inn out ibias clk vdd vss
xclock clk vdd vss clock
rp1 p1 vdd 1k
rp2 p2 vss 1k
rbias ibias vss 10k
rin inp g1 1k
rinn inn g2 1k
rnoise n1 vss 1meg
cnoise n1 vss 16p
bamp out vss v=1e5*(v(g1)+v(n1)-v(g2))
.ends ota
