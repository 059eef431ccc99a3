* gains of the two stages of the stand-in, which follow the divider state
*@state p1 .nodeset v(xdut.xclock.slave)={vdd} v(xdut.xclock.master)=0
*@state p2 .nodeset v(xdut.xclock.slave)=0 v(xdut.xclock.master)={vdd}
*@worst gain_a_db min
*@worst gain_b_db min
xdut p1 p2 in outa outb vdd vss stand_in
vdd vdd 0 {vdd}
vss vss 0 0
vin in 0 dc 0 ac 1

.control
op
let p1_minus_p2 = v(p1) - v(p2)
print p1_minus_p2
ac dec 10 10 10meg
meas ac gain_a_db find vdb(outa) at=10
meas ac gain_b_db find vdb(outb) at=10
.endc
.end
