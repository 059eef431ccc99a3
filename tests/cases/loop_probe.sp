* two-injection loop probe on a loop of known gain
vcm inp 0 0
g1 0 x inp inn 1m
r1 x 0 1meg
c1 x 0 1p
e1 drive 0 x 0 1
rout drive out 1k
cl out 0 10p
cin inn 0 1p

vprobe inn out dc 0 ac 1
iprobe 0 out dc 0 ac 0

.control
ac dec 1 10 10meg
let tv = -v(out)/v(inn)
set voltage_plot = $curplot
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 1 10 10meg
let ti = (1 + i(vprobe))/(-i(vprobe))
let tv = {$voltage_plot}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let magnitude_10hz = abs(t[0])
let phase_10hz = 180/pi*cph(t)[0]
let magnitude_10mhz = abs(t[6])
let phase_10mhz = 180/pi*cph(t)[6]
print magnitude_10hz phase_10hz magnitude_10mhz phase_10mhz
.endc
.end
