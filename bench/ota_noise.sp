* ota input-referred noise, unity follower, chopper static
xdut inp out out ibias clk vdd vss ota
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 5u
vclk clk 0 0
vcm cm 0 {vdd/2}
vin inp cm dc 0 ac 1
cl out 0 10p

*@state p1 .nodeset v(xdut.xclock.master)={vdd} v(xdut.xclock.slave)={vdd} v(xdut.xclock.nor1)={vdd} v(xdut.xclock.nor2)=0
*@state p2 .nodeset v(xdut.xclock.master)=0 v(xdut.xclock.slave)=0 v(xdut.xclock.nor1)=0 v(xdut.xclock.nor2)={vdd}
*@hold 10k
*@worst vn_1mhz_nv max
*@worst corner_khz max

* 20 points a decade from 1 Hz put 1 MHz at index 120; the flicker corner is
* where the density squared falls to twice its value at 1 MHz
.control
op
let p1_minus_p2 = v(xdut.p1) - v(xdut.p2)
print p1_minus_p2

noise v(out) vin dec 20 1 100meg
setplot noise1
let density = inoise_spectrum
wrdata noise.txt density
let white = density[120]
let vn_1mhz_nv = 1e9*white
let k = 1
let corner_khz = 0
while k < 120
  if density[k]*density[k] < 2*white*white
    let above = density[k-1]*density[k-1] - 2*white*white
    let below = 2*white*white - density[k]*density[k]
    let corner_khz = 1e-3*frequency[k-1]*(frequency[k]/frequency[k-1])^(above/(above + below))
    let k = 120
  end
  let k = k + 1
end
print vn_1mhz_nv
if corner_khz > 0
  print corner_khz
end
.endc
.end
