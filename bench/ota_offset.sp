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

* Each half runs five chopper periods from the static operating point and
* takes the average of the first period that agrees with the one before it
* within 10 uV at the output (0.1 uV at the input). A half that never
* settles prints nothing, so its row fails. The step is left to the
* truncation-error control, with the clock edges as breakpoints; reltol 1e-5
* read a ff_cold_hv sample within 0.1 uV of 1e-6 in both halves, where 1e-4
* was 9 uV off and its period averages alternated.
.control
save v(out) v(cm) i(vsense)

foreach half 1 2
  if $half eq 2
    alterparam rinp=1m
    alterparam rinn=2.5k
    reset
  end
  option reltol=1e-5
  tran 1u 52.5u
  let gain = 100
  meas tran out1 avg v(out) from=2.5u to=12.5u
  meas tran out2 avg v(out) from=12.5u to=22.5u
  meas tran out3 avg v(out) from=22.5u to=32.5u
  meas tran out4 avg v(out) from=32.5u to=42.5u
  meas tran out5 avg v(out) from=42.5u to=52.5u
  meas tran into avg i(vsense) from=42.5u to=52.5u
  let middle = v(cm)[0]
  let settled = 0
  if abs(out2 - out1) lt 10u
    let settled = 2
    let average = out2
  else
    if abs(out3 - out2) lt 10u
      let settled = 3
      let average = out3
    else
      if abs(out4 - out3) lt 10u
        let settled = 4
        let average = out4
      else
        if abs(out5 - out4) lt 10u
          let settled = 5
          let average = out5
        end
      end
    end
  end
  if settled eq 0
    echo "offset: half $half did not settle within five periods"
  else
    let vos = 1e6*(average - middle)/gain
    if $half eq 1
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
