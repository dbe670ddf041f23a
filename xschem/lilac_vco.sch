v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=vtune}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=band3}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=band2}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=band1}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=band0}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=en}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=ibias}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=lp}
C {iopin.sym} -400 -280 0 0 {name=p9 lab=ln}
C {opin.sym} -400 -240 0 0 {name=p10 lab=outp}
C {opin.sym} -400 -200 0 0 {name=p11 lab=outn}
C {iopin.sym} -400 -160 0 0 {name=p12 lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p13 lab=vss}
T {------------------------------------------------------------
lilac_vco.sch    complementary LC oscillator with switched bank
------------------------------------------------------------} -400 -900 0 0 0.3 0.3 {}
T {Cross-coupled core} 0 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MP1 L=0.15 W=160 nf=80 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=ln}
C {lab_pin.sym} 20 -570 0 0 {name=l3 lab=lp}
C {lab_pin.sym} 20 -600 0 0 {name=l4 lab=vdd}
T {W 160u: Vsg near 0.9 V at 1.75 mA leaves tail headroom} 60 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -600 0 0 {name=MP2 L=0.15 W=160 nf=80 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -630 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 880 -600 0 0 {name=l6 lab=lp}
C {lab_pin.sym} 920 -570 0 0 {name=l7 lab=ln}
C {lab_pin.sym} 920 -600 0 0 {name=l8 lab=vdd}
T {W 160u: same as MP1} 960 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -450 0 0 {name=MN1 L=0.15 W=64 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -480 0 0 {name=l9 lab=lp}
C {lab_pin.sym} -20 -450 0 0 {name=l10 lab=ln}
C {lab_pin.sym} 20 -420 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 20 -450 0 0 {name=l12 lab=vss}
T {W 64u lvt: low Vgs keeps tail out of deep triode} 60 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -450 0 0 {name=MN2 L=0.15 W=64 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -480 0 0 {name=l13 lab=ln}
C {lab_pin.sym} 880 -450 0 0 {name=l14 lab=lp}
C {lab_pin.sym} 920 -420 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 920 -450 0 0 {name=l16 lab=vss}
T {W 64u: same as MN1} 960 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -500 0 0 {name=CF1 model=cap_mim_m3_1 W=17.3 L=17.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 -530 0 0 {name=l17 lab=lp}
C {lab_pin.sym} 1800 -470 0 0 {name=l18 lab=ln}
T {612 fF: band 0 at vdd - 0.4 V settles at 3.078 GHz at ff with high passives, the range's tightest top} 1860 -510 0 0 0.2 0.2 {}
T {Tail mirror} 0 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=MB1 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -280 0 0 {name=l19 lab=ibias}
C {lab_pin.sym} -20 -250 0 0 {name=l20 lab=ibias}
C {lab_pin.sym} 20 -220 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 20 -250 0 0 {name=l22 lab=vss}
T {W 10u L 0.5u: 25 uA reference unit} 60 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 -250 0 0 {name=RF1 W=0.35 L=210 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 -280 0 0 {name=l23 lab=ibias}
C {lab_pin.sym} 900 -220 0 0 {name=l24 lab=ngate}
C {lab_pin.sym} 880 -250 0 0 {name=l25 lab=vss}
T {210 kOhm: with MT1 and MCF1, about 55 pF, corner 14 kHz} 960 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -250 0 0 {name=MT1 L=0.5 W=10 nf=1 mult=140 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -280 0 0 {name=l26 lab=tail}
C {lab_pin.sym} 1780 -250 0 0 {name=l27 lab=ngate}
C {lab_pin.sym} 1820 -220 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 1820 -250 0 0 {name=l29 lab=vss}
T {140 units: 3.5 mA from 25 uA, gate area filters RF1 noise} 1860 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -250 0 0 {name=MEN1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -280 0 0 {name=l30 lab=ngate}
C {lab_pin.sym} 2680 -250 0 0 {name=l31 lab=en_b}
C {lab_pin.sym} 2720 -220 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 2720 -250 0 0 {name=l33 lab=vss}
T {L 0.5u: grounds tail gate when disabled, leaks little through RF1} 2760 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -250 0 0 {name=MCF1 L=10 W=10 nf=1 mult=72 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -280 0 0 {name=l184 lab=vss}
C {lab_pin.sym} 3580 -250 0 0 {name=l185 lab=ngate}
C {lab_pin.sym} 3620 -220 0 0 {name=l186 lab=vss}
C {lab_pin.sym} 3620 -250 0 0 {name=l187 lab=vss}
T {72 x 10u x 10u, 49 pF at 0.65 V: holds the tail gate against the start kick through MT1 Cgd} 3660 -260 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 -120 0 0 {name=XEN1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 -120 0 0 {name=l34 lab=en}
C {lab_pin.sym} 40 -120 0 0 {name=l35 lab=en_b}
T {enable inverter} 60 -110 0 0 0.2 0.2 {}
T {Varactor bias ladder, vb1 to vb4 at 0.47, 0.90, 1.34 and 1.78 V at tt} 0 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 80 0 0 {name=MPL1 L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 50 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} -20 80 0 0 {name=l37 lab=en_b}
C {lab_pin.sym} 20 110 0 0 {name=l38 lab=vb4}
C {lab_pin.sym} 20 80 0 0 {name=l39 lab=vdd}
T {W 16u: ladder off when disabled, drop under 10 mV at 100 uA} 60 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 80 0 0 {name=RL1 W=0.35 L=3.85 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 50 0 0 {name=l40 lab=vb1}
C {lab_pin.sym} 900 110 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 880 80 0 0 {name=l42 lab=vss}
T {ladder segment 1, 4.8 kOhm} 960 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 80 0 0 {name=RL2 W=0.35 L=3.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 50 0 0 {name=l43 lab=vb2}
C {lab_pin.sym} 1800 110 0 0 {name=l44 lab=vb1}
C {lab_pin.sym} 1780 80 0 0 {name=l45 lab=vss}
T {ladder segment 2, 4.45 kOhm} 1860 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2700 80 0 0 {name=RL3 W=0.35 L=3.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2700 50 0 0 {name=l46 lab=vb3}
C {lab_pin.sym} 2700 110 0 0 {name=l47 lab=vb2}
C {lab_pin.sym} 2680 80 0 0 {name=l48 lab=vss}
T {ladder segment 3, 4.45 kOhm} 2760 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3600 80 0 0 {name=RL4 W=0.35 L=3.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3600 50 0 0 {name=l49 lab=vb4}
C {lab_pin.sym} 3600 110 0 0 {name=l50 lab=vb3}
C {lab_pin.sym} 3580 80 0 0 {name=l51 lab=vss}
T {ladder segment 4, 4.45 kOhm} 3660 70 0 0 0.2 0.2 {}
T {Varactor slices, gates biased at staggered offsets} 0 200 0 0 0.2 0.2 {}
T {Varactor format drops m. The kit symbol passes VM as both vm and m, which squares the unit count in ngspice.} 0 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=CCP1 model=cap_mim_m3_1 W=20.3 L=20.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l52 lab=lp}
C {lab_pin.sym} 0 330 0 0 {name=l53 lab=gp1}
T {840 fF: two to three times the slice maximum, keeps most of the tuning range} 60 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 450 0 0 {name=CCN1 model=cap_mim_m3_1 W=20.3 L=20.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 420 0 0 {name=l54 lab=ln}
C {lab_pin.sym} 0 480 0 0 {name=l55 lab=gn1}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 600 0 0 {name=RBP1 W=0.35 L=3.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 0 0 {name=l56 lab=gp1}
C {lab_pin.sym} 0 630 0 0 {name=l57 lab=vb1}
C {lab_pin.sym} -20 600 0 0 {name=l58 lab=vss}
T {4.25 kOhm: gate bias settles within a few ns of start-up} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 750 0 0 {name=RBN1 W=0.35 L=3.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 720 0 0 {name=l59 lab=gn1}
C {lab_pin.sym} 0 780 0 0 {name=l60 lab=vb1}
C {lab_pin.sym} -20 750 0 0 {name=l61 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 0 900 0 0 {name=CVP1 model=cap_var_hvt W=2 L=0.35 VM=66 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
C {lab_pin.sym} 0 870 0 0 {name=l62 lab=gp1}
C {lab_pin.sym} 0 930 0 0 {name=l63 lab=vtune}
C {lab_pin.sym} -40 920 0 0 {name=l64 lab=vss}
T {W 2u L 0.35u hvt: Q over 13 at 3 GHz, VM 66 weights slice for flat gain} 60 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_hvt.sym} 0 1050 0 0 {name=CVN1 model=cap_var_hvt W=2 L=0.35 VM=66 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
C {lab_pin.sym} 0 1020 0 0 {name=l65 lab=gn1}
C {lab_pin.sym} 0 1080 0 0 {name=l66 lab=vtune}
C {lab_pin.sym} -40 1070 0 0 {name=l67 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 300 0 0 {name=CCP2 model=cap_mim_m3_1 W=20.3 L=20.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 270 0 0 {name=l68 lab=lp}
C {lab_pin.sym} 900 330 0 0 {name=l69 lab=gp2}
T {840 fF: two to three times the slice maximum, keeps most of the tuning range} 960 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 450 0 0 {name=CCN2 model=cap_mim_m3_1 W=20.3 L=20.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 420 0 0 {name=l70 lab=ln}
C {lab_pin.sym} 900 480 0 0 {name=l71 lab=gn2}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 600 0 0 {name=RBP2 W=0.35 L=3.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 570 0 0 {name=l72 lab=gp2}
C {lab_pin.sym} 900 630 0 0 {name=l73 lab=vb2}
C {lab_pin.sym} 880 600 0 0 {name=l74 lab=vss}
T {4.25 kOhm: gate bias settles within a few ns of start-up} 960 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 750 0 0 {name=RBN2 W=0.35 L=3.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 720 0 0 {name=l75 lab=gn2}
C {lab_pin.sym} 900 780 0 0 {name=l76 lab=vb2}
C {lab_pin.sym} 880 750 0 0 {name=l77 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 900 900 0 0 {name=CVP2 model=cap_var_hvt W=2 L=0.35 VM=42 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
C {lab_pin.sym} 900 870 0 0 {name=l78 lab=gp2}
C {lab_pin.sym} 900 930 0 0 {name=l79 lab=vtune}
C {lab_pin.sym} 860 920 0 0 {name=l80 lab=vss}
T {W 2u L 0.35u hvt: Q over 13 at 3 GHz, VM 42 weights slice for flat gain} 960 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_hvt.sym} 900 1050 0 0 {name=CVN2 model=cap_var_hvt W=2 L=0.35 VM=42 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
C {lab_pin.sym} 900 1020 0 0 {name=l81 lab=gn2}
C {lab_pin.sym} 900 1080 0 0 {name=l82 lab=vtune}
C {lab_pin.sym} 860 1070 0 0 {name=l83 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 300 0 0 {name=CCP3 model=cap_mim_m3_1 W=20.3 L=20.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 270 0 0 {name=l84 lab=lp}
C {lab_pin.sym} 1800 330 0 0 {name=l85 lab=gp3}
T {840 fF: two to three times the slice maximum, keeps most of the tuning range} 1860 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 450 0 0 {name=CCN3 model=cap_mim_m3_1 W=20.3 L=20.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 420 0 0 {name=l86 lab=ln}
C {lab_pin.sym} 1800 480 0 0 {name=l87 lab=gn3}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 600 0 0 {name=RBP3 W=0.35 L=3.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 570 0 0 {name=l88 lab=gp3}
C {lab_pin.sym} 1800 630 0 0 {name=l89 lab=vb3}
C {lab_pin.sym} 1780 600 0 0 {name=l90 lab=vss}
T {4.25 kOhm: gate bias settles within a few ns of start-up} 1860 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 750 0 0 {name=RBN3 W=0.35 L=3.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 720 0 0 {name=l91 lab=gn3}
C {lab_pin.sym} 1800 780 0 0 {name=l92 lab=vb3}
C {lab_pin.sym} 1780 750 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 1800 900 0 0 {name=CVP3 model=cap_var_hvt W=2 L=0.35 VM=40 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
C {lab_pin.sym} 1800 870 0 0 {name=l94 lab=gp3}
C {lab_pin.sym} 1800 930 0 0 {name=l95 lab=vtune}
C {lab_pin.sym} 1760 920 0 0 {name=l96 lab=vss}
T {W 2u L 0.35u hvt: Q over 13 at 3 GHz, VM 40 weights slice for flat gain} 1860 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_hvt.sym} 1800 1050 0 0 {name=CVN3 model=cap_var_hvt W=2 L=0.35 VM=40 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
C {lab_pin.sym} 1800 1020 0 0 {name=l97 lab=gn3}
C {lab_pin.sym} 1800 1080 0 0 {name=l98 lab=vtune}
C {lab_pin.sym} 1760 1070 0 0 {name=l99 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 300 0 0 {name=CCP4 model=cap_mim_m3_1 W=20.3 L=20.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 270 0 0 {name=l100 lab=lp}
C {lab_pin.sym} 2700 330 0 0 {name=l101 lab=gp4}
T {840 fF: two to three times the slice maximum, keeps most of the tuning range} 2760 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 450 0 0 {name=CCN4 model=cap_mim_m3_1 W=20.3 L=20.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 420 0 0 {name=l102 lab=ln}
C {lab_pin.sym} 2700 480 0 0 {name=l103 lab=gn4}
C {sky130_fd_pr/res_high_po_0p35.sym} 2700 600 0 0 {name=RBP4 W=0.35 L=3.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2700 570 0 0 {name=l104 lab=gp4}
C {lab_pin.sym} 2700 630 0 0 {name=l105 lab=vb4}
C {lab_pin.sym} 2680 600 0 0 {name=l106 lab=vss}
T {4.25 kOhm: gate bias settles within a few ns of start-up} 2760 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2700 750 0 0 {name=RBN4 W=0.35 L=3.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2700 720 0 0 {name=l107 lab=gn4}
C {lab_pin.sym} 2700 780 0 0 {name=l108 lab=vb4}
C {lab_pin.sym} 2680 750 0 0 {name=l109 lab=vss}
C {sky130_fd_pr/cap_var_hvt.sym} 2700 900 0 0 {name=CVP4 model=cap_var_hvt W=2 L=0.35 VM=44 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
C {lab_pin.sym} 2700 870 0 0 {name=l110 lab=gp4}
C {lab_pin.sym} 2700 930 0 0 {name=l111 lab=vtune}
C {lab_pin.sym} 2660 920 0 0 {name=l112 lab=vss}
T {W 2u L 0.35u hvt: Q over 13 at 3 GHz, VM 44 weights slice for flat gain} 2760 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_hvt.sym} 2700 1050 0 0 {name=CVN4 model=cap_var_hvt W=2 L=0.35 VM=44 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
C {lab_pin.sym} 2700 1020 0 0 {name=l113 lab=gn4}
C {lab_pin.sym} 2700 1080 0 0 {name=l114 lab=vtune}
C {lab_pin.sym} 2660 1070 0 0 {name=l115 lab=vss}
T {Switched MIM bank, band bit high adds capacitance, step about 26.9 MHz near 3 GHz at slow. Band 15 at 0.4 V settles at 2.877 GHz at ss with low passives, the range's tightest bottom.} 0 1200 0 0 0.2 0.2 {}
T {Band code 0 is the highest frequency.} 0 1230 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 1300 0 0 {name=XB0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 1300 0 0 {name=l116 lab=band0}
C {lab_pin.sym} 40 1300 0 0 {name=l117 lab=bandb0}
T {bit 0 inverter} 60 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1450 0 0 {name=CBP0 model=cap_mim_m3_1 W=4.83 L=4.83 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1420 0 0 {name=l118 lab=lp}
C {lab_pin.sym} 0 1480 0 0 {name=l119 lab=sa0}
T {MF 1: binary weight, 50 fF unit} 60 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1600 0 0 {name=CBN0 model=cap_mim_m3_1 W=4.83 L=4.83 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=l120 lab=ln}
C {lab_pin.sym} 0 1630 0 0 {name=l121 lab=sb0}
C {sky130_fd_pr/nfet_01v8.sym} 0 1750 0 0 {name=MS0 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1720 0 0 {name=l122 lab=sa0}
C {lab_pin.sym} -20 1750 0 0 {name=l123 lab=band0}
C {lab_pin.sym} 20 1780 0 0 {name=l124 lab=sb0}
C {lab_pin.sym} 20 1750 0 0 {name=l125 lab=vss}
T {1 x 5u: wider fingers stall the transients} 60 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1900 0 0 {name=RPA0 W=0.35 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1870 0 0 {name=l126 lab=sa0}
C {lab_pin.sym} 0 1930 0 0 {name=l127 lab=bandb0}
C {lab_pin.sym} -20 1900 0 0 {name=l128 lab=vss}
T {50.7 kOhm: holds open switch plates at vdd} 60 1890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 2050 0 0 {name=RPB0 W=0.35 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 2020 0 0 {name=l129 lab=sb0}
C {lab_pin.sym} 0 2080 0 0 {name=l130 lab=bandb0}
C {lab_pin.sym} -20 2050 0 0 {name=l131 lab=vss}
C {sky130_stdcells/inv_1.sym} 900 1300 0 0 {name=XB1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 860 1300 0 0 {name=l132 lab=band1}
C {lab_pin.sym} 940 1300 0 0 {name=l133 lab=bandb1}
T {bit 1 inverter} 960 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1450 0 0 {name=CBP1 model=cap_mim_m3_1 W=4.83 L=4.83 MF=2 spiceprefix=X}
C {lab_pin.sym} 900 1420 0 0 {name=l134 lab=lp}
C {lab_pin.sym} 900 1480 0 0 {name=l135 lab=sa1}
T {MF 2: binary weight, 50 fF unit} 960 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1600 0 0 {name=CBN1 model=cap_mim_m3_1 W=4.83 L=4.83 MF=2 spiceprefix=X}
C {lab_pin.sym} 900 1570 0 0 {name=l136 lab=ln}
C {lab_pin.sym} 900 1630 0 0 {name=l137 lab=sb1}
C {sky130_fd_pr/nfet_01v8.sym} 900 1750 0 0 {name=MS1 L=0.15 W=5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1720 0 0 {name=l138 lab=sa1}
C {lab_pin.sym} 880 1750 0 0 {name=l139 lab=band1}
C {lab_pin.sym} 920 1780 0 0 {name=l140 lab=sb1}
C {lab_pin.sym} 920 1750 0 0 {name=l141 lab=vss}
T {2 x 5u: wider fingers stall the transients} 960 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 1900 0 0 {name=RPA1 W=0.35 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 1870 0 0 {name=l142 lab=sa1}
C {lab_pin.sym} 900 1930 0 0 {name=l143 lab=bandb1}
C {lab_pin.sym} 880 1900 0 0 {name=l144 lab=vss}
T {50.7 kOhm: holds open switch plates at vdd} 960 1890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 2050 0 0 {name=RPB1 W=0.35 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 2020 0 0 {name=l145 lab=sb1}
C {lab_pin.sym} 900 2080 0 0 {name=l146 lab=bandb1}
C {lab_pin.sym} 880 2050 0 0 {name=l147 lab=vss}
C {sky130_stdcells/inv_1.sym} 1800 1300 0 0 {name=XB2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1760 1300 0 0 {name=l148 lab=band2}
C {lab_pin.sym} 1840 1300 0 0 {name=l149 lab=bandb2}
T {bit 2 inverter} 1860 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1450 0 0 {name=CBP2 model=cap_mim_m3_1 W=4.83 L=4.83 MF=4 spiceprefix=X}
C {lab_pin.sym} 1800 1420 0 0 {name=l150 lab=lp}
C {lab_pin.sym} 1800 1480 0 0 {name=l151 lab=sa2}
T {MF 4: binary weight, 50 fF unit} 1860 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1600 0 0 {name=CBN2 model=cap_mim_m3_1 W=4.83 L=4.83 MF=4 spiceprefix=X}
C {lab_pin.sym} 1800 1570 0 0 {name=l152 lab=ln}
C {lab_pin.sym} 1800 1630 0 0 {name=l153 lab=sb2}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1750 0 0 {name=MS2 L=0.15 W=5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1720 0 0 {name=l154 lab=sa2}
C {lab_pin.sym} 1780 1750 0 0 {name=l155 lab=band2}
C {lab_pin.sym} 1820 1780 0 0 {name=l156 lab=sb2}
C {lab_pin.sym} 1820 1750 0 0 {name=l157 lab=vss}
T {4 x 5u: wider fingers stall the transients} 1860 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 1900 0 0 {name=RPA2 W=0.35 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1870 0 0 {name=l158 lab=sa2}
C {lab_pin.sym} 1800 1930 0 0 {name=l159 lab=bandb2}
C {lab_pin.sym} 1780 1900 0 0 {name=l160 lab=vss}
T {50.7 kOhm: holds open switch plates at vdd} 1860 1890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 2050 0 0 {name=RPB2 W=0.35 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 2020 0 0 {name=l161 lab=sb2}
C {lab_pin.sym} 1800 2080 0 0 {name=l162 lab=bandb2}
C {lab_pin.sym} 1780 2050 0 0 {name=l163 lab=vss}
C {sky130_stdcells/inv_1.sym} 2700 1300 0 0 {name=XB3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2660 1300 0 0 {name=l164 lab=band3}
C {lab_pin.sym} 2740 1300 0 0 {name=l165 lab=bandb3}
T {bit 3 inverter} 2760 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 1450 0 0 {name=CBP3 model=cap_mim_m3_1 W=4.83 L=4.83 MF=8 spiceprefix=X}
C {lab_pin.sym} 2700 1420 0 0 {name=l166 lab=lp}
C {lab_pin.sym} 2700 1480 0 0 {name=l167 lab=sa3}
T {MF 8: binary weight, 50 fF unit} 2760 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 1600 0 0 {name=CBN3 model=cap_mim_m3_1 W=4.83 L=4.83 MF=8 spiceprefix=X}
C {lab_pin.sym} 2700 1570 0 0 {name=l168 lab=ln}
C {lab_pin.sym} 2700 1630 0 0 {name=l169 lab=sb3}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1750 0 0 {name=MS3 L=0.15 W=5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 1720 0 0 {name=l170 lab=sa3}
C {lab_pin.sym} 2680 1750 0 0 {name=l171 lab=band3}
C {lab_pin.sym} 2720 1780 0 0 {name=l172 lab=sb3}
C {lab_pin.sym} 2720 1750 0 0 {name=l173 lab=vss}
T {8 x 5u: wider fingers stall the transients} 2760 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2700 1900 0 0 {name=RPA3 W=0.35 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2700 1870 0 0 {name=l174 lab=sa3}
C {lab_pin.sym} 2700 1930 0 0 {name=l175 lab=bandb3}
C {lab_pin.sym} 2680 1900 0 0 {name=l176 lab=vss}
T {50.7 kOhm: holds open switch plates at vdd} 2760 1890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2700 2050 0 0 {name=RPB3 W=0.35 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2700 2020 0 0 {name=l177 lab=sb3}
C {lab_pin.sym} 2700 2080 0 0 {name=l178 lab=bandb3}
C {lab_pin.sym} 2680 2050 0 0 {name=l179 lab=vss}
T {Outputs to divider and output buffer} 0 2200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m1.sym} 0 2300 0 0 {name=RWP1 W=1 L=3 model=res_generic_m1 mult=1}
C {lab_pin.sym} 0 2270 0 0 {name=l180 lab=lp}
C {lab_pin.sym} 0 2330 0 0 {name=l181 lab=outp}
T {3 squares of metal 1} 60 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m1.sym} 900 2300 0 0 {name=RWN1 W=1 L=3 model=res_generic_m1 mult=1}
C {lab_pin.sym} 900 2270 0 0 {name=l182 lab=ln}
C {lab_pin.sym} 900 2330 0 0 {name=l183 lab=outn}
T {3 squares of metal 1} 960 2290 0 0 0.2 0.2 {}
T {Estimated wire loads} 3800 -700 0 0 0.3 0.3 {}
T {Removed when the block is drawn. Signal routes are met2 at minimum width, 0.1 fF/um; tank routes are 2 um met3, 0.15 fF/um.} 3800 -660 0 0 0.15 0.15 {}
C {capa.sym} 3800 -540 0 0 {name=Cw_lp value=15f m=1}
C {lab_pin.sym} 3800 -570 0 0 {name=lw901 lab=lp}
C {lab_pin.sym} 3800 -510 0 0 {name=lw902 lab=vss}
T {100 um} 3830 -500 0 0 0.15 0.15 {}
C {capa.sym} 4100 -540 0 0 {name=Cw_ln value=15f m=1}
C {lab_pin.sym} 4100 -570 0 0 {name=lw903 lab=ln}
C {lab_pin.sym} 4100 -510 0 0 {name=lw904 lab=vss}
T {100 um} 4130 -500 0 0 0.15 0.15 {}
C {capa.sym} 4400 -540 0 0 {name=Cw_vtune value=12f m=1}
C {lab_pin.sym} 4400 -570 0 0 {name=lw905 lab=vtune}
C {lab_pin.sym} 4400 -510 0 0 {name=lw906 lab=vss}
T {120 um} 4430 -500 0 0 0.15 0.15 {}
C {capa.sym} 4700 -540 0 0 {name=Cw_vb1 value=6f m=1}
C {lab_pin.sym} 4700 -570 0 0 {name=lw907 lab=vb1}
C {lab_pin.sym} 4700 -510 0 0 {name=lw908 lab=vss}
T {60 um} 4730 -500 0 0 0.15 0.15 {}
C {capa.sym} 3800 -380 0 0 {name=Cw_vb2 value=6f m=1}
C {lab_pin.sym} 3800 -410 0 0 {name=lw909 lab=vb2}
C {lab_pin.sym} 3800 -350 0 0 {name=lw910 lab=vss}
T {60 um} 3830 -340 0 0 0.15 0.15 {}
C {capa.sym} 4100 -380 0 0 {name=Cw_vb3 value=6f m=1}
C {lab_pin.sym} 4100 -410 0 0 {name=lw911 lab=vb3}
C {lab_pin.sym} 4100 -350 0 0 {name=lw912 lab=vss}
T {60 um} 4130 -340 0 0 0.15 0.15 {}
C {capa.sym} 4400 -380 0 0 {name=Cw_vb4 value=6f m=1}
C {lab_pin.sym} 4400 -410 0 0 {name=lw913 lab=vb4}
C {lab_pin.sym} 4400 -350 0 0 {name=lw914 lab=vss}
T {60 um} 4430 -340 0 0 0.15 0.15 {}
C {capa.sym} 4700 -380 0 0 {name=Cw_ibias value=6f m=1}
C {lab_pin.sym} 4700 -410 0 0 {name=lw915 lab=ibias}
C {lab_pin.sym} 4700 -350 0 0 {name=lw916 lab=vss}
T {60 um} 4730 -340 0 0 0.15 0.15 {}
C {capa.sym} 3800 -220 0 0 {name=Cw_band0 value=10f m=1}
C {lab_pin.sym} 3800 -250 0 0 {name=lw917 lab=band0}
C {lab_pin.sym} 3800 -190 0 0 {name=lw918 lab=vss}
T {100 um} 3830 -180 0 0 0.15 0.15 {}
C {capa.sym} 4100 -220 0 0 {name=Cw_band1 value=10f m=1}
C {lab_pin.sym} 4100 -250 0 0 {name=lw919 lab=band1}
C {lab_pin.sym} 4100 -190 0 0 {name=lw920 lab=vss}
T {100 um} 4130 -180 0 0 0.15 0.15 {}
C {capa.sym} 4400 -220 0 0 {name=Cw_band2 value=10f m=1}
C {lab_pin.sym} 4400 -250 0 0 {name=lw921 lab=band2}
C {lab_pin.sym} 4400 -190 0 0 {name=lw922 lab=vss}
T {100 um} 4430 -180 0 0 0.15 0.15 {}
C {capa.sym} 4700 -220 0 0 {name=Cw_band3 value=10f m=1}
C {lab_pin.sym} 4700 -250 0 0 {name=lw923 lab=band3}
C {lab_pin.sym} 4700 -190 0 0 {name=lw924 lab=vss}
T {100 um} 4730 -180 0 0 0.15 0.15 {}
T {Tail gate start-up} 5400 -700 0 0 0.2 0.2 {}
T {Both pulses start at the rising edge of en. While charge is high the replica pulls the gate near its final voltage. Then settle closes MSS1 and MB1 trims the rest.} 5400 -670 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 5400 -550 0 0 {name=RD1 W=0.35 L=315 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 5400 -580 0 0 {name=l1001 lab=en}
C {lab_pin.sym} 5400 -520 0 0 {name=l1002 lab=delay1}
C {lab_pin.sym} 5380 -550 0 0 {name=l1003 lab=vss}
T {314 kOhm on CD1, 1.0 us: charge ends about 0.6 us after en} 5460 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6300 -550 0 0 {name=CD1 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 6300 -580 0 0 {name=l1004 lab=delay1}
C {lab_pin.sym} 6300 -520 0 0 {name=l1005 lab=vss}
T {3.2 pF} 6360 -560 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 7200 -550 0 0 {name=XD1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 7160 -550 0 0 {name=l1006 lab=delay1}
C {lab_pin.sym} 7240 -550 0 0 {name=l1007 lab=delay1_b}
C {sky130_stdcells/inv_1.sym} 7600 -550 0 0 {name=XD2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 7560 -550 0 0 {name=l1008 lab=delay1_b}
C {lab_pin.sym} 7640 -550 0 0 {name=l1009 lab=delay1_out}
C {sky130_fd_pr/res_high_po_0p35.sym} 5400 -400 0 0 {name=RD2 W=0.35 L=505 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 5400 -430 0 0 {name=l1010 lab=delay1_out}
C {lab_pin.sym} 5400 -370 0 0 {name=l1011 lab=delay2}
C {lab_pin.sym} 5380 -400 0 0 {name=l1012 lab=vss}
T {503 kOhm on CD2, 3.3 us: settle ends about 2.6 us after en} 5460 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6300 -400 0 0 {name=CD2 model=cap_mim_m3_1 W=57 L=57 MF=1 spiceprefix=X}
C {lab_pin.sym} 6300 -430 0 0 {name=l1013 lab=delay2}
C {lab_pin.sym} 6300 -370 0 0 {name=l1014 lab=vss}
T {6.5 pF} 6360 -410 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 7200 -400 0 0 {name=XD3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 7160 -400 0 0 {name=l1015 lab=delay2}
C {lab_pin.sym} 7240 -400 0 0 {name=l1016 lab=delay2_b}
C {sky130_stdcells/inv_1.sym} 7600 -400 0 0 {name=XD4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 7560 -400 0 0 {name=l1017 lab=delay2_b}
C {lab_pin.sym} 7640 -400 0 0 {name=l1018 lab=delay2_out}
C {sky130_stdcells/nor2_1.sym} 5400 -250 0 0 {name=XCH1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 5340 -270 0 0 {name=l1019 lab=en_b}
C {lab_pin.sym} 5340 -230 0 0 {name=l1020 lab=delay1_out}
C {lab_pin.sym} 5460 -250 0 0 {name=l1021 lab=charge}
T {high from en rising until delay1 crosses} 5480 -240 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 6300 -250 0 0 {name=XCH2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 6260 -250 0 0 {name=l1022 lab=charge}
C {lab_pin.sym} 6340 -250 0 0 {name=l1023 lab=charge_b}
C {sky130_stdcells/nor3_1.sym} 7200 -250 0 0 {name=XST1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 7140 -290 0 0 {name=l1024 lab=en_b}
C {lab_pin.sym} 7140 -250 0 0 {name=l1025 lab=delay2_out}
C {lab_pin.sym} 7140 -210 0 0 {name=l1090 lab=charge}
C {lab_pin.sym} 7260 -250 0 0 {name=l1026 lab=settle}
T {high from the end of charge until delay2 crosses} 7280 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5400 -100 0 0 {name=MCP1 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 -130 0 0 {name=l1027 lab=vdd}
C {lab_pin.sym} 5380 -100 0 0 {name=l1028 lab=charge_b}
C {lab_pin.sym} 5420 -70 0 0 {name=l1029 lab=charge_top}
C {lab_pin.sym} 5420 -100 0 0 {name=l1030 lab=vdd}
T {W 8u: drops little at 0.2 mA} 5460 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7200 -100 0 0 {name=MCR1 L=0.5 W=10 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7220 -130 0 0 {name=l1034 lab=replica}
C {lab_pin.sym} 7180 -100 0 0 {name=l1035 lab=replica}
C {lab_pin.sym} 7220 -70 0 0 {name=l1036 lab=vss}
C {lab_pin.sym} 7220 -100 0 0 {name=l1037 lab=vss}
T {8 units of MB1 at about 8 times its current, near the gate voltage} 7260 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 50 0 0 {name=MCS1 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 20 0 0 {name=l1038 lab=replica}
C {lab_pin.sym} 5380 50 0 0 {name=l1039 lab=charge}
C {lab_pin.sym} 5420 80 0 0 {name=l1040 lab=ngate}
C {lab_pin.sym} 5420 50 0 0 {name=l1041 lab=vss}
T {W 8u L 0.5u: about 0.5 kOhm on, reverse-biased by the replica when off} 5460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6300 50 0 0 {name=MSS1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6320 20 0 0 {name=l1042 lab=ibias}
C {lab_pin.sym} 6280 50 0 0 {name=l1043 lab=settle}
C {lab_pin.sym} 6320 80 0 0 {name=l1044 lab=ngate}
C {lab_pin.sym} 6320 50 0 0 {name=l1045 lab=vss}
T {W 2u: about 0.7 kOhm on against 4 kOhm of MB1, small charge injected into the gate when it opens} 6360 40 0 0 0.2 0.2 {}
C {capa.sym} 7200 50 0 0 {name=Cw_charge value=5f m=1}
C {lab_pin.sym} 7200 20 0 0 {name=l1046 lab=charge}
C {lab_pin.sym} 7200 80 0 0 {name=l1047 lab=vss}
T {50 um} 7230 90 0 0 0.15 0.15 {}
C {capa.sym} 7500 50 0 0 {name=Cw_settle value=5f m=1}
C {lab_pin.sym} 7500 20 0 0 {name=l1048 lab=settle}
C {lab_pin.sym} 7500 80 0 0 {name=l1049 lab=vss}
T {50 um} 7530 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 6300 -100 0 0 {name=RCH1 W=0.35 L=4.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 6300 -130 0 0 {name=l1031 lab=charge_top}
C {lab_pin.sym} 6300 -70 0 0 {name=l1032 lab=replica}
C {lab_pin.sym} 6280 -100 0 0 {name=l1033 lab=vss}
T {4.95 kOhm: about 210 uA, so the replica lands within 2 mV at every corner} 6360 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6800 -550 0 0 {name=MDR1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6820 -580 0 0 {name=l1091 lab=delay1}
C {lab_pin.sym} 6780 -550 0 0 {name=l1092 lab=en_b}
C {lab_pin.sym} 6820 -520 0 0 {name=l1093 lab=vss}
C {lab_pin.sym} 6820 -550 0 0 {name=l1094 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 6800 -400 0 0 {name=MDR2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6820 -430 0 0 {name=l1095 lab=delay2}
C {lab_pin.sym} 6780 -400 0 0 {name=l1096 lab=en_b}
C {lab_pin.sym} 6820 -370 0 0 {name=l1097 lab=vss}
C {lab_pin.sym} 6820 -400 0 0 {name=l1098 lab=vss}
T {W 4u: empties the delay within a few ns when en falls, so a short disable still restarts both pulses} 6860 -480 0 0 0.2 0.2 {}
