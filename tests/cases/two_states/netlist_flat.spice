* the stand-in of netlist.spice flattened as an extraction writes it, with each
* inner net named by its path (xclock/slave becomes xclock_slave)
.subckt stand_in p1 p2 in outa outb vdd vss
b0 vss xclock_slaveb i = 1m*0.5*v(vdd,vss)*(1 - tanh(12*(v(xclock_slave,vss) - 0.5*v(vdd,vss))))
r0 xclock_slaveb vss 1k
b1 vss xclock_slave i = 1m*0.5*v(vdd,vss)*(1 - tanh(12*(v(xclock_slaveb,vss) - 0.5*v(vdd,vss))))
r1 xclock_slave vss 1k
b2 vss xclock_master i = 1m*0.5*v(vdd,vss)*(1 - tanh(12*(v(xclock_slave,vss) - 0.5*v(vdd,vss))))
r2 xclock_master vss 1k
b3 vss p1 i = 1m*0.5*v(vdd,vss)*(1 - tanh(12*(v(xclock_master,vss) - 0.5*v(vdd,vss))))
r3 p1 vss 1k
b4 vss p2 i = 1m*0.5*v(vdd,vss)*(1 - tanh(12*(v(xclock_slave,vss) - 0.5*v(vdd,vss))))
r4 p2 vss 1k
b5 outa vss i = v(in,vss)*(1m + 0.5m*v(p1,vss))
r5 outa vss 100k
c0 outa vss 1p
b6 outb vss i = v(in,vss)*(1m + 0.5m*v(p2,vss))
r6 outb vss 100k
c1 outb vss 1p
.ends stand_in
