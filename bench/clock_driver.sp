* clock_driver at 200 kHz into one chopper_in and two chopper_out: gap, skew, edges, phase balance, division and hold
.param duty=0.5 start=1 held=0 fclk=200k

* Edges of 0.1 ns need a tight truncation error, and reltol 1e-5 agreed with a
* tenfold tighter run within 2 ps on every time figure.
.option reltol=1e-5

xdut clk p1 p1b p2 p2b vdd vss clock_driver
vdd vdd 0 {vdd}
vss vss 0 0

* 20 rising clk edges from 2.5 us, then clk held at the level 'held' for
* 100 us; a held high clk takes its last rising edge from the step, so that
* every run starts with clk low, where the .ic below is a held state
vclk clk clk_hold pulse(0 {vdd} 2.5u 1n 1n {duty/fclk - 1n} {1/fclk} {20 - held})
vhold clk_hold 0 pwl(0 0 {2.5u + 19/fclk} 0 {2.5u + 19/fclk + 1n} {held*vdd})

* the divider's state at the start: p1 high for start=1, p2 high for start=0
.ic v(xdut.master)={start*vdd} v(xdut.slave)={start*vdd} v(xdut.nor1)={start*vdd} v(xdut.nor2)={(1-start)*vdd}

* the three quads of the OTA, every switch terminal at VDD/2
vmid mid 0 {vdd/2}
xch1 mid mid mid mid p1 p1b p2 p2b vdd vss chopper_in
xch2 mid mid mid mid p1 p1b p2 p2b vdd vss chopper_out
xch3 mid mid mid mid p1 p1b p2 p2b vdd vss chopper_out

.control
define later(first, second) (first + second + abs(first - second))/2
define sooner(first, second) (first + second - abs(first - second))/2

* run 1: 50 % duty from state p1, clk held low afterwards
alterparam duty=0.5
alterparam start=1
alterparam held=0
reset
tran 20n 202.5u
let supply = v(vdd)[0]
let low = 0.1*supply
let half = 0.5*supply
let high = 0.9*supply
let start_p1 = v(p1)[0]/supply

* one phase cycle after 50 us, from the p2 fall at t0
* Intervals come from trig and targ, since a time read with 'when' keeps only
* seven digits (10 ps at 70 us).
meas tran t0 when v(p2)=$&half fall=1 td=50u
let begin = t0 - 50n
meas tran tb when v(p1)=$&half fall=1 td=$&begin
let middle = tb - 50n

* gap from both switches of one phase off to either switch of the other on
* (nfet rails at 10 %, pfet rails at 90 %)
meas tran gap_21_nn trig v(p2) val=$&low fall=1 td=$&begin targ v(p1) val=$&low rise=1 td=$&begin
meas tran gap_21_np trig v(p2) val=$&low fall=1 td=$&begin targ v(p1b) val=$&high fall=1 td=$&begin
meas tran gap_21_pn trig v(p2b) val=$&high rise=1 td=$&begin targ v(p1) val=$&low rise=1 td=$&begin
meas tran gap_21_pp trig v(p2b) val=$&high rise=1 td=$&begin targ v(p1b) val=$&high fall=1 td=$&begin
meas tran gap_12_nn trig v(p1) val=$&low fall=1 td=$&middle targ v(p2) val=$&low rise=1 td=$&middle
meas tran gap_12_np trig v(p1) val=$&low fall=1 td=$&middle targ v(p2b) val=$&high fall=1 td=$&middle
meas tran gap_12_pn trig v(p1b) val=$&high rise=1 td=$&middle targ v(p2) val=$&low rise=1 td=$&middle
meas tran gap_12_pp trig v(p1b) val=$&high rise=1 td=$&middle targ v(p2b) val=$&high fall=1 td=$&middle
let gap_21 = sooner(sooner(gap_21_nn, gap_21_np), sooner(gap_21_pn, gap_21_pp))
let gap_12 = sooner(sooner(gap_12_nn, gap_12_np), sooner(gap_12_pn, gap_12_pp))
let gap_ns = 1e9*sooner(gap_21, gap_12)

* 10 % to 90 % edges
meas tran p1_rise trig v(p1) val=$&low rise=1 td=$&begin targ v(p1) val=$&high rise=1 td=$&begin
meas tran p1_fall trig v(p1) val=$&high fall=1 td=$&middle targ v(p1) val=$&low fall=1 td=$&middle
meas tran p1b_fall trig v(p1b) val=$&high fall=1 td=$&begin targ v(p1b) val=$&low fall=1 td=$&begin
meas tran p1b_rise trig v(p1b) val=$&low rise=1 td=$&middle targ v(p1b) val=$&high rise=1 td=$&middle
meas tran p2_rise trig v(p2) val=$&low rise=1 td=$&middle targ v(p2) val=$&high rise=1 td=$&middle
meas tran p2_fall trig v(p2) val=$&high fall=1 td=$&begin targ v(p2) val=$&low fall=1 td=$&begin
meas tran p2b_fall trig v(p2b) val=$&high fall=1 td=$&middle targ v(p2b) val=$&low fall=1 td=$&middle
meas tran p2b_rise trig v(p2b) val=$&low rise=1 td=$&begin targ v(p2b) val=$&high rise=1 td=$&begin
let edge_p1 = later(later(p1_rise, p1_fall), later(p1b_rise, p1b_fall))
let edge_p2 = later(later(p2_rise, p2_fall), later(p2b_rise, p2b_fall))
let edge_ns = 1e9*later(edge_p1, edge_p2)

* skew of each rail against its complement at half supply
meas tran skew_p1_on trig v(p1) val=$&half rise=1 td=$&begin targ v(p1b) val=$&half fall=1 td=$&begin
meas tran skew_p1_off trig v(p1) val=$&half fall=1 td=$&middle targ v(p1b) val=$&half rise=1 td=$&middle
meas tran skew_p2_on trig v(p2) val=$&half rise=1 td=$&middle targ v(p2b) val=$&half fall=1 td=$&middle
meas tran skew_p2_off trig v(p2) val=$&half fall=1 td=$&begin targ v(p2b) val=$&half rise=1 td=$&begin
let skew_p1 = later(abs(skew_p1_on), abs(skew_p1_off))
let skew_p2 = later(abs(skew_p2_on), abs(skew_p2_off))
let skew_ns = 1e9*later(skew_p1, skew_p2)

* phase widths at half supply, and their difference
meas tran width_p1 trig v(p1) val=$&half rise=1 td=$&begin targ v(p1) val=$&half fall=1 td=$&begin
meas tran width_p2 trig v(p2) val=$&half rise=1 td=$&middle targ v(p2) val=$&half fall=1 td=$&middle
let width_p1_ns = 1e9*width_p1
let width_p2_ns = 1e9*width_p2
let balance_ns = 1e9*abs(width_p1 - width_p2)

* rising edges of p1 while clk runs, and any crossing of p1 while clk is held
let p1_high = v(p1) gt half
let count = length(p1_high)
let p1_rising = (p1_high[1,count-1] - p1_high[0,count-2]) gt 0.5
let p1_moves = abs(p1_high[1,count-1] - p1_high[0,count-2]) gt 0.5
let running = time[1,count-1] le 102.5u
let holding = time[1,count-1] gt 103.5u
let toggles_p1 = mean(p1_rising*running)*length(p1_rising)
let held_low_moves = mean(p1_moves*holding)*length(p1_moves)
print start_p1 gap_ns edge_ns skew_ns width_p1_ns width_p2_ns balance_ns toggles_p1 held_low_moves

* run 2: 40 % duty from state p2, clk held high afterwards
alterparam duty=0.4
alterparam start=0
alterparam held=1
reset
tran 20n 202.5u
let supply = v(vdd)[0]
let half = 0.5*supply
let start_p2 = v(p1)[0]/supply
meas tran t0 when v(p2)=$&half fall=1 td=50u
let begin = t0 - 50n
meas tran tb when v(p1)=$&half fall=1 td=$&begin
let middle = tb - 50n
meas tran width_p1 trig v(p1) val=$&half rise=1 td=$&begin targ v(p1) val=$&half fall=1 td=$&begin
meas tran width_p2 trig v(p2) val=$&half rise=1 td=$&middle targ v(p2) val=$&half fall=1 td=$&middle
let balance_40_ns = 1e9*abs(width_p1 - width_p2)
let p1_high = v(p1) gt half
let count = length(p1_high)
let p1_rising = (p1_high[1,count-1] - p1_high[0,count-2]) gt 0.5
let p1_moves = abs(p1_high[1,count-1] - p1_high[0,count-2]) gt 0.5
let running = time[1,count-1] le 102.5u
let holding = time[1,count-1] gt 103.5u
let toggles_p2 = mean(p1_rising*running)*length(p1_rising)
let held_high_moves = mean(p1_moves*holding)*length(p1_moves)
print start_p2 balance_40_ns toggles_p2 held_high_moves

* run 3: 60 % duty
alterparam duty=0.6
alterparam start=1
alterparam held=0
reset
tran 20n 72.5u
let half = 0.5*v(vdd)[0]
meas tran t0 when v(p2)=$&half fall=1 td=50u
let begin = t0 - 50n
meas tran tb when v(p1)=$&half fall=1 td=$&begin
let middle = tb - 50n
meas tran width_p1 trig v(p1) val=$&half rise=1 td=$&begin targ v(p1) val=$&half fall=1 td=$&begin
meas tran width_p2 trig v(p2) val=$&half rise=1 td=$&middle targ v(p2) val=$&half fall=1 td=$&middle
let balance_60_ns = 1e9*abs(width_p1 - width_p2)
print balance_60_ns
.endc
.end
