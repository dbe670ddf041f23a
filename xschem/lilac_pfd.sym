v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {lilac_pfd} -70 -90 0 0 0.3 0.3 {}
T {@name} -70 65 0 0 0.2 0.2 {}
P 4 5 -70 -60 70 -60 70 60 -70 60 -70 -60 {}
L 4 -90 -40 -70 -40 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=ref dir=in}
T {ref} -65 -46 0 0 0.15 0.15 {}
L 4 -90 -20 -70 -20 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=fb dir=in}
T {fb} -65 -26 0 0 0.15 0.15 {}
L 4 -90 0 -70 0 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=en dir=in}
T {en} -65 -6 0 0 0.15 0.15 {}
L 4 70 -40 90 -40 {}
B 5 87.5 -42.5 92.5 -37.5 {name=up dir=out}
T {up} 65 -46 0 1 0.15 0.15 {}
L 4 70 -20 90 -20 {}
B 5 87.5 -22.5 92.5 -17.5 {name=up_b dir=out}
T {up_b} 65 -26 0 1 0.15 0.15 {}
L 4 70 0 90 0 {}
B 5 87.5 -2.5 92.5 2.5 {name=dn dir=out}
T {dn} 65 -6 0 1 0.15 0.15 {}
L 4 70 20 90 20 {}
B 5 87.5 17.5 92.5 22.5 {name=dn_b dir=out}
T {dn_b} 65 14 0 1 0.15 0.15 {}
L 4 70 40 90 40 {}
B 5 87.5 37.5 92.5 42.5 {name=ref_clk dir=out}
T {ref_clk} 65 34 0 1 0.15 0.15 {}
L 4 -90 20 -70 20 {}
B 5 -92.5 17.5 -87.5 22.5 {name=vdd dir=inout}
T {vdd} -65 14 0 0 0.15 0.15 {}
L 4 -90 40 -70 40 {}
B 5 -92.5 37.5 -87.5 42.5 {name=vss dir=inout}
T {vss} -65 34 0 0 0.15 0.15 {}
