* ota chopped offset, non-inverting gain of 100, 2.5 kohm on inp and then on inn, clk at 2 fch and 45 % duty
.param rinp=2.5k rinn=1m

xdut inp inn out ibias clk vdd vss ota
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 5u
cl out 0 10p

* the bridge at VDD/2, and the feedback network that inn sees as 99 ohm
vcm cm 0 {vdd/2}
vsense cm source 0
rsource source inp {rinp}
rf out fb 9.9k
rg fb cm 100
rseries fb inn {rinn}

* clk at 2 fch = 200 kHz (fch of cells/ota/design.tcl), 45 % duty; each
* chopper period is two clk periods, 10 us
vclk clk 0 pulse(0 {vdd} 2.5u 1n 1n 1.249u 5u)

* the divider's storage nodes in the p1 state of the static benches, so that
* dynamic gmin stepping completes; without them it failed, true gmin stepping
* followed, and one run fell back to source stepping and a transient
.nodeset v(xdut.xclock.master)={vdd} v(xdut.xclock.slave)={vdd} v(xdut.xclock.nor1)={vdd} v(xdut.xclock.nor2)=0

* Each half runs from its own operating point one chopper period at a time
* and stops at the first period whose average agrees with the one before it
* within 10 uV at the output (0.1 uV at the input), after five periods at
* most. A half that never settles prints nothing, so its row fails. The step
* is left to the truncation-error control with the clock edges as
* breakpoints. At reltol 3e-5 the period averages scatter by nearly the
* 0.1 uV of the rule, and at 1e-4 a half never settled.
.control
let gain = 100
let period = 10u

foreach half 1 2
  if $half eq 2
    alterparam rinp=1m
    alterparam rinn=2.5k
    reset
  end

  * A stop whose condition has been met halts every later step, so each
  * stop is deleted before the next is set. Both delete and reset drop the
  * saves, which are therefore given again for each half.
  delete all
  save v(out) v(cm) i(vsense)
  option reltol=1e-5
  let start = 2.5u
  let finish = start + period
  stop when time > $&finish
  tran 1u 52.5u
  meas tran average avg v(out) from=$&start to=$&finish

  * later periods until settled
  let count = 1
  let settled = 0
  while count lt 5
    let previous = average
    let start = finish
    let finish = start + period
    delete all
    stop when time > $&finish
    resume
    meas tran average avg v(out) from=$&start to=$&finish
    let count = count + 1
    if abs(average - previous) lt 10u
      let settled = count
      break
    end
  end

  * figures
  let middle = v(cm)[0]
  if settled eq 0
    echo "offset: half $half did not settle within five periods"
  else
    let vos = 1e6*(average - middle)/gain
    if $half eq 1
      meas tran into avg i(vsense) from=$&start to=$&finish
      let vos_uv = vos
      let ib_na = 1e9*into
      let settled_first = settled
      print vos_uv ib_na settled_first
    else
      let vos_swapped_uv = vos
      let settled_second = settled
      print vos_swapped_uv settled_second
    end
  end
end
.endc
.end
