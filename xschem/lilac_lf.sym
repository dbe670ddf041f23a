v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -60 80 80 {}
B 5 97.5 -42.5 102.5 -37.5 {name=vctrl dir=inout}
L 4 80 -40 100 -40 {}
T {vctrl} 75 -46 0 1 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=force1 dir=in}
L 4 -100 -40 -80 -40 {}
T {force1} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=force0 dir=in}
L 4 -100 -20 -80 -20 {}
T {force0} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=v_lo dir=in}
L 4 -100 0 -80 0 {}
T {v_lo} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=v_mid dir=in}
L 4 -100 20 -80 20 {}
T {v_mid} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=v_hi dir=in}
L 4 -100 40 -80 40 {}
T {v_hi} -75 34 0 0 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=vtune dir=out}
L 4 80 -20 100 -20 {}
T {vtune} 75 -26 0 1 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=vctrl_low dir=out}
L 4 80 0 100 0 {}
T {vctrl_low} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=vctrl_high dir=out}
L 4 80 20 100 20 {}
T {vctrl_high} 75 14 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=vdd dir=inout}
L 4 80 40 100 40 {}
T {vdd} 75 34 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=vss dir=inout}
L 4 80 60 100 60 {}
T {vss} 75 54 0 1 0.15 0.15 {}
T {@symname} -40 -80 0 0 0.2 0.2 {}
T {@name} -40 85 0 0 0.2 0.2 {}
