v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {lilac_cp} -70 -150 0 0 0.3 0.3 {}
T {@name} -70 125 0 0 0.2 0.2 {}
P 4 5 -70 -120 70 -120 70 120 -70 120 -70 -120 {}
L 4 -90 -100 -70 -100 {}
B 5 -92.5 -102.5 -87.5 -97.5 {name=up dir=in}
T {up} -65 -106 0 0 0.15 0.15 {}
L 4 -90 -80 -70 -80 {}
B 5 -92.5 -82.5 -87.5 -77.5 {name=up_b dir=in}
T {up_b} -65 -86 0 0 0.15 0.15 {}
L 4 -90 -60 -70 -60 {}
B 5 -92.5 -62.5 -87.5 -57.5 {name=dn dir=in}
T {dn} -65 -66 0 0 0.15 0.15 {}
L 4 -90 -40 -70 -40 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=dn_b dir=in}
T {dn_b} -65 -46 0 0 0.15 0.15 {}
L 4 -90 -20 -70 -20 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=icp5 dir=in}
T {icp5} -65 -26 0 0 0.15 0.15 {}
L 4 -90 0 -70 0 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=icp4 dir=in}
T {icp4} -65 -6 0 0 0.15 0.15 {}
L 4 -90 20 -70 20 {}
B 5 -92.5 17.5 -87.5 22.5 {name=icp3 dir=in}
T {icp3} -65 14 0 0 0.15 0.15 {}
L 4 -90 40 -70 40 {}
B 5 -92.5 37.5 -87.5 42.5 {name=icp2 dir=in}
T {icp2} -65 34 0 0 0.15 0.15 {}
L 4 -90 60 -70 60 {}
B 5 -92.5 57.5 -87.5 62.5 {name=icp1 dir=in}
T {icp1} -65 54 0 0 0.15 0.15 {}
L 4 -90 80 -70 80 {}
B 5 -92.5 77.5 -87.5 82.5 {name=icp0 dir=in}
T {icp0} -65 74 0 0 0.15 0.15 {}
L 4 -90 100 -70 100 {}
B 5 -92.5 97.5 -87.5 102.5 {name=ibias dir=in}
T {ibias} -65 94 0 0 0.15 0.15 {}
L 4 70 -100 90 -100 {}
B 5 87.5 -102.5 92.5 -97.5 {name=vctrl dir=inout}
T {vctrl} 65 -106 0 1 0.15 0.15 {}
L 4 70 -80 90 -80 {}
B 5 87.5 -82.5 92.5 -77.5 {name=vdd dir=inout}
T {vdd} 65 -86 0 1 0.15 0.15 {}
L 4 70 -60 90 -60 {}
B 5 87.5 -62.5 92.5 -57.5 {name=vss dir=inout}
T {vss} 65 -66 0 1 0.15 0.15 {}
