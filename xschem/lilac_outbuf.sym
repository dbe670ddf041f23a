v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -100 130 -100 {}
L 4 130 -100 130 100 {}
L 4 130 100 -130 100 {}
L 4 -130 100 -130 -100 {}
L 7 -150 -60 -130 -60 {}
L 7 -150 -20 -130 -20 {}
L 7 -150 20 -130 20 {}
L 7 -150 60 -130 60 {}
L 7 130 -20 150 -20 {}
L 7 130 20 150 20 {}
L 7 0 -120 0 -100 {}
L 7 0 100 0 120 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=inp dir=in pinnumber=1}
B 5 -152.5 -22.5 -147.5 -17.5 {name=inn dir=in pinnumber=2}
B 5 -152.5 17.5 -147.5 22.5 {name=en dir=in pinnumber=3}
B 5 -152.5 57.5 -147.5 62.5 {name=ibias dir=in pinnumber=4}
B 5 147.5 -22.5 152.5 -17.5 {name=clk_p dir=out pinnumber=5}
B 5 147.5 17.5 152.5 22.5 {name=clk_n dir=out pinnumber=6}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout pinnumber=7}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout pinnumber=8}
T {inp} -125 -67 0 0 0.2 0.2 {}
T {inn} -125 -27 0 0 0.2 0.2 {}
T {en} -125 13 0 0 0.2 0.2 {}
T {ibias} -125 53 0 0 0.2 0.2 {}
T {clk_p} 125 -27 0 1 0.2 0.2 {}
T {clk_n} 125 13 0 1 0.2 0.2 {}
T {vdd} 5 -95 0 0 0.2 0.2 {}
T {vss} 5 80 0 0 0.2 0.2 {}
T {@symname} -60 -10 0 0 0.25 0.25 {}
T {@name} 135 -115 0 0 0.2 0.2 {}
