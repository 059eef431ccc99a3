v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -60 -60 -60 60 {}
L 4 -60 -60 60 0 {}
L 4 -60 60 60 0 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 30 -60 30 {}
L 4 60 0 80 0 {}
L 4 20 -20 20 -80 {}
L 4 20 20 20 80 {}
L 4 -20 -40 -20 -80 {}
L 4 -20 40 -20 80 {}
L 4 -52 -30 -42 -30 {}
L 4 -47 -35 -47 -25 {}
L 4 -52 30 -42 30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=inp dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=inn dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 17.5 77.5 22.5 82.5 {name=ibias dir=in}
B 5 17.5 -82.5 22.5 -77.5 {name=clk dir=in}
B 5 -22.5 -82.5 -17.5 -77.5 {name=vdd dir=inout}
B 5 -22.5 77.5 -17.5 82.5 {name=vss dir=inout}
T {inp} -78 -45 0 0 0.15 0.15 {}
T {inn} -78 15 0 0 0.15 0.15 {}
T {out} 64 -15 0 0 0.15 0.15 {}
T {vdd} -17 -80 0 0 0.15 0.15 {}
T {clk} 23 -80 0 0 0.15 0.15 {}
T {vss} -17 68 0 0 0.15 0.15 {}
T {ibias} 23 68 0 0 0.15 0.15 {}
T {@symname} -36 -8 0 0 0.25 0.25 {}
T {@name} 30 -40 0 0 0.2 0.2 {}
