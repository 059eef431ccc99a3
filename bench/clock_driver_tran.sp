* clock_driver divide-by-two, non-overlap, edges and skew into the chopper loads
.param duty=0.5

* Edges of 0.1 ns need a tight truncation error, and reltol 1e-5 agrees with a
* tenfold tighter run within 2 ps on every figure.
.option reltol=1e-5

xclk_dut clk p1 p1b p2 p2b vdd vss clock_driver
vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pulse(0 {vdd} 2.5u 1n 1n {5u*duty - 1n} 5u)

* start in state p2, since without a .nodeset the operating point can leave
* both latches near mid-rail
.nodeset v(xclk_dut.master)=0 v(xclk_dut.slave)=0 v(xclk_dut.nor1)=0 v(xclk_dut.nor2)={vdd}

* gates of CH1, then of CH2 and CH3, on each rail
vmid mid 0 {vdd/2}
xload_p1_in mid p1 mid vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 mult=2 m=2
xload_p1_out mid p1 mid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 mult=4 m=4
xload_p2_in mid p2 mid vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 mult=2 m=2
xload_p2_out mid p2 mid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 mult=4 m=4
xload_p1b_in mid p1b mid vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 mult=2 m=2
xload_p1b_out mid p1b mid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 mult=4 m=4
xload_p2b_in mid p2b mid vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 mult=2 m=2
xload_p2b_out mid p2b mid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 mult=4 m=4

.control
tran 20n 100u
let supply = v(vdd)[0]
let low = 0.1*supply
let half = 0.5*supply
let high = 0.9*supply
define later(first, second) (first + second + abs(first - second))/2
define sooner(first, second) (first + second - abs(first - second))/2

* one phase cycle after 70 us, from the p2 fall at t0
* Intervals come from trig and targ, since a time read with 'when' keeps only
* seven digits (10 ps at 70 us).
meas tran t0 when v(p2)=$&half fall=1 td=70u
let start = t0 - 50n
meas tran tb when v(p1)=$&half fall=1 td=$&start
let middle = tb - 50n

* gap from both switches of one phase off to either switch of the other on
* (nfet rails at 10 %, pfet rails at 90 %)
meas tran gap_21_nn trig v(p2) val=$&low fall=1 td=$&start targ v(p1) val=$&low rise=1 td=$&start
meas tran gap_21_np trig v(p2) val=$&low fall=1 td=$&start targ v(p1b) val=$&high fall=1 td=$&start
meas tran gap_21_pn trig v(p2b) val=$&high rise=1 td=$&start targ v(p1) val=$&low rise=1 td=$&start
meas tran gap_21_pp trig v(p2b) val=$&high rise=1 td=$&start targ v(p1b) val=$&high fall=1 td=$&start
meas tran gap_12_nn trig v(p1) val=$&low fall=1 td=$&middle targ v(p2) val=$&low rise=1 td=$&middle
meas tran gap_12_np trig v(p1) val=$&low fall=1 td=$&middle targ v(p2b) val=$&high fall=1 td=$&middle
meas tran gap_12_pn trig v(p1b) val=$&high rise=1 td=$&middle targ v(p2) val=$&low rise=1 td=$&middle
meas tran gap_12_pp trig v(p1b) val=$&high rise=1 td=$&middle targ v(p2b) val=$&high fall=1 td=$&middle
let gap_21 = sooner(sooner(gap_21_nn, gap_21_np), sooner(gap_21_pn, gap_21_pp))
let gap_12 = sooner(sooner(gap_12_nn, gap_12_np), sooner(gap_12_pn, gap_12_pp))
let gap_ns = 1e9*sooner(gap_21, gap_12)

* 10 % to 90 % edges
meas tran p1_rise trig v(p1) val=$&low rise=1 td=$&start targ v(p1) val=$&high rise=1 td=$&start
meas tran p1_fall trig v(p1) val=$&high fall=1 td=$&middle targ v(p1) val=$&low fall=1 td=$&middle
meas tran p1b_fall trig v(p1b) val=$&high fall=1 td=$&start targ v(p1b) val=$&low fall=1 td=$&start
meas tran p1b_rise trig v(p1b) val=$&low rise=1 td=$&middle targ v(p1b) val=$&high rise=1 td=$&middle
meas tran p2_rise trig v(p2) val=$&low rise=1 td=$&middle targ v(p2) val=$&high rise=1 td=$&middle
meas tran p2_fall trig v(p2) val=$&high fall=1 td=$&start targ v(p2) val=$&low fall=1 td=$&start
meas tran p2b_fall trig v(p2b) val=$&high fall=1 td=$&middle targ v(p2b) val=$&low fall=1 td=$&middle
meas tran p2b_rise trig v(p2b) val=$&low rise=1 td=$&start targ v(p2b) val=$&high rise=1 td=$&start
let edge_p1 = later(later(p1_rise, p1_fall), later(p1b_rise, p1b_fall))
let edge_p2 = later(later(p2_rise, p2_fall), later(p2b_rise, p2b_fall))
let edge_ns = 1e9*later(edge_p1, edge_p2)

* skew of each rail against its complement at half supply
meas tran skew_p1_on trig v(p1) val=$&half rise=1 td=$&start targ v(p1b) val=$&half fall=1 td=$&start
meas tran skew_p1_off trig v(p1) val=$&half fall=1 td=$&middle targ v(p1b) val=$&half rise=1 td=$&middle
meas tran skew_p2_on trig v(p2) val=$&half rise=1 td=$&middle targ v(p2b) val=$&half fall=1 td=$&middle
meas tran skew_p2_off trig v(p2) val=$&half fall=1 td=$&start targ v(p2b) val=$&half rise=1 td=$&start
let skew_p1 = later(abs(skew_p1_on), abs(skew_p1_off))
let skew_p2 = later(abs(skew_p2_on), abs(skew_p2_off))
let skew_ns = 1e9*later(skew_p1, skew_p2)

* phase widths at half supply
meas tran width_p1 trig v(p1) val=$&half rise=1 td=$&start targ v(p1) val=$&half fall=1 td=$&start
meas tran width_p2 trig v(p2) val=$&half rise=1 td=$&middle targ v(p2) val=$&half fall=1 td=$&middle
let balance_ns = 1e9*abs(width_p1 - width_p2)

* p1 rising edges over the 20 clk periods
let p1_high = v(p1) gt half
let samples = length(p1_high)
let p1_rising = (p1_high[1,samples-1] - p1_high[0,samples-2]) gt 0.5
let toggles = mean(p1_rising)*length(p1_rising)

print gap_ns edge_ns skew_ns balance_ns toggles
.endc
.end
