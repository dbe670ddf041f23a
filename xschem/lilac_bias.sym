v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -100 80 100 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=en dir=in}
L 4 -100 -80 -80 -80 {}
T {en} -75 -86 0 0 0.15 0.15 {}
B 5 97.5 -82.5 102.5 -77.5 {name=ibias_cp dir=out}
L 4 80 -80 100 -80 {}
T {ibias_cp} 75 -86 0 1 0.15 0.15 {}
B 5 97.5 -62.5 102.5 -57.5 {name=ibias_vco dir=out}
L 4 80 -60 100 -60 {}
T {ibias_vco} 75 -66 0 1 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=ibias_mmd dir=out}
L 4 80 -40 100 -40 {}
T {ibias_mmd} 75 -46 0 1 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=ibias_ob dir=out}
L 4 80 -20 100 -20 {}
T {ibias_ob} 75 -26 0 1 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=v_lo dir=out}
L 4 80 0 100 0 {}
T {v_lo} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=v_mid dir=out}
L 4 80 20 100 20 {}
T {v_mid} 75 14 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=v_hi dir=out}
L 4 80 40 100 40 {}
T {v_hi} 75 34 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=vdd dir=inout}
L 4 80 60 100 60 {}
T {vdd} 75 54 0 1 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=vss dir=inout}
L 4 80 80 100 80 {}
T {vss} 75 74 0 1 0.15 0.15 {}
T {@symname} -40 -120 0 0 0.2 0.2 {}
T {@name} -40 105 0 0 0.2 0.2 {}
