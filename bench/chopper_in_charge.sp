* chopper_in charge into each input per edge, chopping at 100 kHz from equal 2.5 kohm sources into 4 pF
xdut a b x y s sb c cb vdd vss chopper_in
vdd vdd 0 {vdd}
vss vss 0 0
vcm cm 0 {vdd/2}
vsensea cm na 0
vsenseb cm nb 0
rinp na a 2.5k
rinn nb b 2.5k
cx x 0 4p
cy y 0 4p

* break-before-make phases of 10 us with 2 ns gaps, 0.3 ns from 10 % to 90 %
vs s 0 pulse(0 {vdd} 2n 0.375n 0.375n 4.996u 10u)
vsb sb 0 pulse({vdd} 0 2n 0.375n 0.375n 4.996u 10u)
vc c 0 pulse(0 {vdd} 5.002u 0.375n 0.375n 4.996u 10u)
vcb cb 0 pulse({vdd} 0 5.002u 0.375n 0.375n 4.996u 10u)

* the average over two whole periods after one, and the charge of one edge; a
* step of 0.25 ns agreed with 0.1 ns within 0.1 % on the charge into either input
.control
option reltol=1e-5
tran 0.25n 30u
meas tran charge_a integ i(vsensea) from=10u to=30u
meas tran charge_b integ i(vsenseb) from=10u to=30u
let charge_mismatch_fc = 1e15*(charge_a - charge_b)/4
let charge_fc = 1e15*charge_a/4
let charge_b_fc = 1e15*charge_b/4
print charge_mismatch_fc charge_fc charge_b_fc
.endc
.end
