v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota loop gain, unity feedback broken by a two-injection probe, 10 pF load} -560 -440 0 0 0.4 0.4 {}
T {divider held in state p1 through 10 kohm} 520 -440 0 0 0.3 0.3 {}
N -80 -30 -140 -30 {lab=inp}
N -140 -30 -200 -30 {lab=inp}
N 80 0 200 0 {lab=out}
N 200 0 300 0 {lab=out}
N 300 0 400 0 {lab=out}
N 400 60 400 200 {lab=inn}
N 400 200 -120 200 {lab=inn}
N -120 200 -120 30 {lab=inn}
N -120 30 -80 30 {lab=inn}
N 560 -70 560 -40 {lab=hold1}
N 680 -70 680 -40 {lab=hold2}
N 800 -70 800 -40 {lab=hold3}
N 920 -70 920 -40 {lab=hold4}
C {ota.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} -20 -80 1 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -80 1 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} -20 80 3 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 80 3 0 {name=l4 lab=ibias}
C {devices/lab_pin.sym} -140 -30 0 0 {name=l5 lab=inp}
C {devices/lab_pin.sym} -120 30 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 400 0 0 1 {name=l7 lab=out}
C {devices/vsource.sym} -200 0 0 0 {name=vcm value=\{vdd/2\}}
C {devices/gnd.sym} -200 30 0 0 {name=l8 lab=0}
C {devices/capa.sym} 200 30 0 0 {name=cl value=10p}
C {devices/gnd.sym} 200 60 0 0 {name=l9 lab=0}
C {devices/isource.sym} 300 30 2 1 {name=iprobe value="dc 0 ac 0"}
C {devices/gnd.sym} 300 60 0 0 {name=l10 lab=0}
C {devices/vsource.sym} 400 30 2 1 {name=vprobe value="dc 0 ac 1"}
C {devices/vsource.sym} -520 -260 0 0 {name=vdd value=\{vdd\}}
C {devices/lab_pin.sym} -520 -290 0 0 {name=l11 lab=vdd}
C {devices/gnd.sym} -520 -230 0 0 {name=l12 lab=0}
C {devices/vsource.sym} -420 -260 0 0 {name=vss value=0}
C {devices/lab_pin.sym} -420 -290 0 0 {name=l13 lab=vss}
C {devices/gnd.sym} -420 -230 0 0 {name=l14 lab=0}
C {devices/isource.sym} -320 -260 0 0 {name=iref value=5u}
C {devices/lab_pin.sym} -320 -290 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} -320 -230 0 0 {name=l16 lab=ibias}
C {devices/vsource.sym} -220 -260 0 0 {name=vclk value=0}
C {devices/lab_pin.sym} -220 -290 0 0 {name=l17 lab=clk}
C {devices/gnd.sym} -220 -230 0 0 {name=l18 lab=0}
C {devices/res.sym} 560 -100 0 0 {name=rhold1 value=10k}
C {devices/lab_pin.sym} 560 -130 1 0 {name=l19 lab=xdut.xclock_master}
C {devices/lab_pin.sym} 560 -40 0 1 {name=l20 lab=hold1}
C {devices/vsource.sym} 560 -10 0 0 {name=vhold1 value="dc \{vdd\}"}
C {devices/gnd.sym} 560 20 0 0 {name=l21 lab=0}
C {devices/res.sym} 680 -100 0 0 {name=rhold2 value=10k}
C {devices/lab_pin.sym} 680 -130 1 0 {name=l22 lab=xdut.xclock_slave}
C {devices/lab_pin.sym} 680 -40 0 1 {name=l23 lab=hold2}
C {devices/vsource.sym} 680 -10 0 0 {name=vhold2 value="dc \{vdd\}"}
C {devices/gnd.sym} 680 20 0 0 {name=l24 lab=0}
C {devices/res.sym} 800 -100 0 0 {name=rhold3 value=10k}
C {devices/lab_pin.sym} 800 -130 1 0 {name=l25 lab=xdut.xclock_nor1}
C {devices/lab_pin.sym} 800 -40 0 1 {name=l26 lab=hold3}
C {devices/vsource.sym} 800 -10 0 0 {name=vhold3 value="dc \{vdd\}"}
C {devices/gnd.sym} 800 20 0 0 {name=l27 lab=0}
C {devices/res.sym} 920 -100 0 0 {name=rhold4 value=10k}
C {devices/lab_pin.sym} 920 -130 1 0 {name=l28 lab=xdut.xclock_nor2}
C {devices/lab_pin.sym} 920 -40 0 1 {name=l29 lab=hold4}
C {devices/vsource.sym} 920 -10 0 0 {name=vhold4 value="dc 0"}
C {devices/gnd.sym} 920 20 0 0 {name=l30 lab=0}
C {devices/code_shown.sym} -560 300 0 0 {name=under_test only_toplevel=false value="
* the kit header and the netlist under test, in a file beside this netlist
.include under_test.spice
"}
C {devices/code_shown.sym} 520 120 0 0 {name=state_p1 only_toplevel=false value="
.nodeset v(xdut.xclock_master)=\{vdd\} v(xdut.xclock_slave)=\{vdd\} v(xdut.xclock_nor1)=\{vdd\} v(xdut.xclock_nor2)=0
"}
C {devices/code_shown.sym} -560 440 0 0 {name=loop_gain only_toplevel=false value="
* T = (Tv Ti - 1)/(Tv + Ti + 2), Tv = -v(out)/v(inn) under the probe's voltage
* and Ti = (1 - i)/i under its current, i the current from out to inn
.control
op
let p1_minus_p2 = v(xdut.p1) - v(xdut.p2)
print p1_minus_p2

ac dec 20 10 1g
let tv = -v(out)/v(inn)
set voltage_plot = $curplot
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 10 1g
let ti = (1 + i(vprobe))/(-i(vprobe))
let tv = \{$voltage_plot\}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let magnitude = abs(t)
let phase = 180/pi*cph(t)

let dc_gain_db = db(magnitude[0])
print dc_gain_db

* gt, lt and and, since > and < in a let redirect its output to a file
let crossing = magnitude[0] gt 1 and vecmin(magnitude) lt 1
if crossing
  meas ac ugb when magnitude=1 fall=1
  let ugb_mhz = ugb/1e6
  meas ac phase_at_ugb find phase at=ugb
  let pm_deg = 180 + phase_at_ugb
  print ugb_mhz pm_deg
end
.endc
"}
