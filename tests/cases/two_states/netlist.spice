* stand-in for the OTA, with a divider whose slave latch holds the state while
* clk is low and two gain stages whose transconductance follows p1 and p2
.subckt inverter in out vdd vss
bpull vss out i = 1m*0.5*v(vdd,vss)*(1 - tanh(12*(v(in,vss) - 0.5*v(vdd,vss))))
rload out vss 1k
.ends inverter

* The master latch is transparent, so its node follows the slave and holds nothing.
.subckt divider p1 p2 vdd vss
xstore slave slaveb vdd vss inverter
xrestore slaveb slave vdd vss inverter
xmaster slave master vdd vss inverter
xp1 master p1 vdd vss inverter
xp2 slave p2 vdd vss inverter
.ends divider

.subckt stage in out select vss
bgm out vss i = v(in,vss)*(1m + 0.5m*v(select,vss))
rout out vss 100k
cout out vss 1p
.ends stage

.subckt stand_in p1 p2 in outa outb vdd vss
xclock p1 p2 vdd vss divider
xa in outa p1 vss stage
xb in outb p2 vss stage
.ends stand_in
