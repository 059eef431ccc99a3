* ota loop gain, unity feedback broken by a two-injection probe, 10 pF load
xdut inp inn out ibias clk vdd vss ota
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 5u
vclk clk 0 0
vcm inp 0 {vdd/2}
cl out 0 10p

* probe: a voltage in series from out to inn and a current into out
vprobe inn out dc 0 ac 1
iprobe 0 out dc 0 ac 0

*@state p1 .nodeset v(xdut.xclock.master)={vdd} v(xdut.xclock.slave)={vdd} v(xdut.xclock.nor1)={vdd} v(xdut.xclock.nor2)=0
*@state p2 .nodeset v(xdut.xclock.master)=0 v(xdut.xclock.slave)=0 v(xdut.xclock.nor1)=0 v(xdut.xclock.nor2)={vdd}
*@hold 10k
*@worst dc_gain_db min
*@worst ugb_mhz min
*@worst pm_deg min
*@worst polarity min
*@worst a1_db min
*@worst ugb min
*@worst phase_at_ugb min
*@may_lack ugb_mhz pm_deg ugb phase_at_ugb

* T = (Tv Ti - 1)/(Tv + Ti + 2), with Tv = -v(out)/v(inn) under the voltage
* and Ti = (1 - i)/i under the current, i the current from out to inn
.control
op
let p1_minus_p2 = v(xdut.p1) - v(xdut.p2)
print p1_minus_p2

ac dec 20 10 1g
let tv = -v(out)/v(inn)
let a1 = v(xdut.b)/v(inn)
set voltage_plot = $curplot
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 10 1g
let ti = (1 + i(vprobe))/(-i(vprobe))
let tv = {$voltage_plot}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let magnitude = abs(t)
let phase = 180/pi*cph(t)
wrdata loop.txt magnitude phase

let dc_gain_db = db(magnitude[0])
let a1_db = db(abs({$voltage_plot}.a1[0]))
* In a let, > and < would redirect the output to a file, so gt, lt and and.
let polarity = real(t[0]) gt 1000 ? 1 : -1
print dc_gain_db polarity a1_db

* A loop whose gain never falls through 1 (a latched or inverted loop) has
* no UGB and no phase margin, and leaves both unprinted, so their rows fail.
let crossing = magnitude[0] gt 1 and vecmin(magnitude) lt 1
if crossing
  meas ac ugb when magnitude=1 fall=1
  let ugb_mhz = ugb/1e6
  meas ac phase_at_ugb find phase at=ugb
  let pm_deg = 180 + phase_at_ugb
  print ugb_mhz pm_deg
end
.endc
.end
