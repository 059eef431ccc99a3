* pair_ota offset and gm/ID at 18 uA a side
xdut da db ga gb s vss pair_ota
vdd vdd 0 {vdd}
vss vss 0 0
itail vdd s 36u
vda da 0 0.4
vdb db 0 0.4

* balancing loop
* The difference of the drain currents drives the differential gate voltage
* through 1 Gohm, a loop gain near 3e5. The 1 F capacitor shorts that node at
* the 1 Hz of the .ac, so gm is read with the loop open.
vcm cm 0 {vdd/2}
fa 0 err vda 1
fb err 0 vdb 1
rloop err 0 1g
cloop err 0 1
vsignal drive err dc 0 ac 1
ega ga cm drive 0 0.5
egb gb cm drive 0 -0.5

.control
op
let vos_uv = 1e6*(v(ga) - v(gb))
let id = i(vda)
let id_ua = 1e6*id
set opplot = $curplot
print vos_uv id_ua

ac lin 1 1 1
let gm = -real(i(vda))/real(v(ga) - v(s))
let gm_id = gm/{$opplot}.id
print gm_id
.endc
.end
