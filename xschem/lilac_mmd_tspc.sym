v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -20 100 -20 100 100 -100 100 -100 -20 {}
T {@symname} -90 105 0 0 0.3 0.3 {}
T {@name} -90 -45 0 0 0.3 0.3 {}
L 4 -120 0 -100 0 {}
T {d} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=d dir=in}
L 4 -120 20 -100 20 {}
T {clk} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=clk dir=in}
L 4 -120 80 -100 80 {}
T {rb} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=rb dir=in}
L 4 100 0 120 0 {}
T {q} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=q dir=out}
L 4 100 20 120 20 {}
T {qb} 95 14 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=qb dir=out}
L 4 -120 40 -100 40 {}
T {vdd} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=vdd dir=inout}
L 4 -120 60 -100 60 {}
T {vss} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=vss dir=inout}
