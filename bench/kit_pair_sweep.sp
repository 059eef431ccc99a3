* pfet_01v8_lvt kit device biased as one side of pair_ota at tt
* the check that runs this deck puts in the kit's tt models and the size
* of one device of pair_ota (w, l, fingers)
.temp 27
xm d g s s sky130_fd_pr__pfet_01v8_lvt w={w} l={l} m={fingers}
vdd vdd 0 1.8
isource vdd s 18u
vd d 0 0.4
vg g 0 0.9

.control
op
let gm = @m.xm.msky130_fd_pr__pfet_01v8_lvt[gm]
let id = @m.xm.msky130_fd_pr__pfet_01v8_lvt[id]
let id_ua = 1e6*id
let vsd = v(s) - v(d)
let gm_id = gm/id
print id_ua vsd gm_id
.endc
.end
