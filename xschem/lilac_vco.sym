v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -130 -160 130 -160 130 160 -130 160 -130 -160 {}
L 7 -150 -120 -130 -120 {}
B 5 -152.5 -122.5 -147.5 -117.5 {name=vtune dir=in sim_pinnumber=1}
T {vtune} -125 -126 0 0 0.2 0.2 {}
L 7 -150 -80 -130 -80 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=band3 dir=in sim_pinnumber=2}
T {band3} -125 -86 0 0 0.2 0.2 {}
L 7 -150 -40 -130 -40 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=band2 dir=in sim_pinnumber=3}
T {band2} -125 -46 0 0 0.2 0.2 {}
L 7 -150 0 -130 0 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=band1 dir=in sim_pinnumber=4}
T {band1} -125 -6 0 0 0.2 0.2 {}
L 7 -150 40 -130 40 {}
B 5 -152.5 37.5 -147.5 42.5 {name=band0 dir=in sim_pinnumber=5}
T {band0} -125 34 0 0 0.2 0.2 {}
L 7 -150 80 -130 80 {}
B 5 -152.5 77.5 -147.5 82.5 {name=en dir=in sim_pinnumber=6}
T {en} -125 74 0 0 0.2 0.2 {}
L 7 -150 120 -130 120 {}
B 5 -152.5 117.5 -147.5 122.5 {name=ibias dir=in sim_pinnumber=7}
T {ibias} -125 114 0 0 0.2 0.2 {}
L 7 130 -120 150 -120 {}
B 5 147.5 -122.5 152.5 -117.5 {name=lp dir=inout sim_pinnumber=8}
T {lp} 125 -126 0 1 0.2 0.2 {}
L 7 130 -80 150 -80 {}
B 5 147.5 -82.5 152.5 -77.5 {name=ln dir=inout sim_pinnumber=9}
T {ln} 125 -86 0 1 0.2 0.2 {}
L 7 130 0 150 0 {}
B 5 147.5 -2.5 152.5 2.5 {name=outp dir=out sim_pinnumber=10}
T {outp} 125 -6 0 1 0.2 0.2 {}
L 7 130 40 150 40 {}
B 5 147.5 37.5 152.5 42.5 {name=outn dir=out sim_pinnumber=11}
T {outn} 125 34 0 1 0.2 0.2 {}
L 7 0 -180 0 -160 {}
B 5 -2.5 -182.5 2.5 -177.5 {name=vdd dir=inout sim_pinnumber=12}
T {vdd} 5 -155 0 0 0.2 0.2 {}
L 7 0 160 0 180 {}
B 5 -2.5 177.5 2.5 182.5 {name=vss dir=inout sim_pinnumber=13}
T {vss} 5 140 0 0 0.2 0.2 {}
T {@symname} -60 170 0 0 0.25 0.25 {}
T {@name} 135 -180 0 0 0.2 0.2 {}
