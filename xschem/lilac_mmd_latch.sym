v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -20 100 -20 100 160 -100 160 -100 -20 {}
T {@symname} -90 165 0 0 0.3 0.3 {}
T {@name} -90 -45 0 0 0.3 0.3 {}
L 4 -120 0 -100 0 {}
T {dp} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=dp dir=in}
L 4 -120 20 -100 20 {}
T {dn} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=dn dir=in}
L 4 -120 40 -100 40 {}
T {ckp} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=ckp dir=in}
L 4 -120 60 -100 60 {}
T {ckn} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=ckn dir=in}
L 4 100 0 120 0 {}
T {qp} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=qp dir=out}
L 4 100 20 120 20 {}
T {qn} 95 14 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=qn dir=out}
L 4 -120 80 -100 80 {}
T {nbias} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=nbias dir=in}
L 4 -120 100 -100 100 {}
T {vdd} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=vdd dir=inout}
L 4 -120 120 -100 120 {}
T {vss} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=vss dir=inout}
