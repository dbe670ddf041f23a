v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
lilac_mmd.sch      multi-modulus divider, ratios 16 to 31
------------------------------------------------------------} -400 -520 0 0 0.3 0.3 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=p3}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=p2}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=p1}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=p0}
C {ipin.sym} -440 -200 0 0 {name=p11 lab=en}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=ibias}
C {opin.sym} -400 -120 0 0 {name=p8 lab=fb}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 -40 0 0 {name=p10 lab=vss}
T {Bias termination} 0 -60 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=M1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 120 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 150 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 120 0 0 {name=l4 sig_type=std_logic lab=vss}
T {W 2u L 0.5u: unit of every tail mirror} -90 175 0 0 0.2 0.2 {}
T {Enable: en low parks every stage} 800 -60 0 0 0.5 0.5 {}
C {sky130_stdcells/inv_1.sym} 800 120 0 0 {name=x26 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 760 120 0 0 {name=lx26a sig_type=std_logic lab=en}
C {lab_pin.sym} 840 120 0 0 {name=lx26y sig_type=std_logic lab=enb}
T {_1: two switch gates} 710 175 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 1200 120 0 0 {name=x27 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1160 120 0 0 {name=lx27a sig_type=std_logic lab=enb}
C {lab_pin.sym} 1240 120 0 0 {name=lx27y sig_type=std_logic lab=run}
T {_2: ten flop resets, four TSPC} 1110 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 120 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 90 0 0 {name=lM25d sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1580 120 0 0 {name=lM25g sig_type=std_logic lab=enb}
C {lab_pin.sym} 1620 150 0 0 {name=lM25s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 120 0 0 {name=lM25b sig_type=std_logic lab=vss}
T {W 1u: tails off, CML outputs at vdd} 1510 175 0 0 0.2 0.2 {}
T {Cell 1 (CML): Q flip-flop} 0 240 0 0 0.5 0.5 {}
C {xschem/lilac_mmd_latch.sym} 0 420 0 0 {name=x1}
C {lab_pin.sym} -120 420 0 0 {name=l5 sig_type=std_logic lab=q1n}
C {lab_pin.sym} -120 440 0 0 {name=l6 sig_type=std_logic lab=q1p}
C {lab_pin.sym} -120 460 0 0 {name=l7 sig_type=std_logic lab=inn}
C {lab_pin.sym} -120 480 0 0 {name=l8 sig_type=std_logic lab=inp}
C {lab_pin.sym} 120 420 0 0 {name=l9 sig_type=std_logic lab=m1p}
C {lab_pin.sym} 120 440 0 0 {name=l10 sig_type=std_logic lab=m1n}
C {lab_pin.sym} -120 500 0 0 {name=l11 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -120 520 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120 540 0 0 {name=l13 sig_type=std_logic lab=vss}
T {master, D = not Q, 200 uA tail} -90 475 0 0 0.2 0.2 {}
C {xschem/lilac_mmd_latch.sym} 400 420 0 0 {name=x2}
C {lab_pin.sym} 280 420 0 0 {name=l14 sig_type=std_logic lab=m1p}
C {lab_pin.sym} 280 440 0 0 {name=l15 sig_type=std_logic lab=m1n}
C {lab_pin.sym} 280 460 0 0 {name=l16 sig_type=std_logic lab=inp}
C {lab_pin.sym} 280 480 0 0 {name=l17 sig_type=std_logic lab=inn}
C {lab_pin.sym} 520 420 0 0 {name=l18 sig_type=std_logic lab=q1p}
C {lab_pin.sym} 520 440 0 0 {name=l19 sig_type=std_logic lab=q1n}
C {lab_pin.sym} 280 500 0 0 {name=l20 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 280 520 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 540 0 0 {name=l22 sig_type=std_logic lab=vss}
T {slave, 200 uA tail} 310 475 0 0 0.2 0.2 {}
T {Cell 1 (CML): R flip-flop, R = Q delayed} 0 540 0 0 0.5 0.5 {}
C {xschem/lilac_mmd_latch.sym} 0 720 0 0 {name=x3}
C {lab_pin.sym} -120 720 0 0 {name=l23 sig_type=std_logic lab=q1p}
C {lab_pin.sym} -120 740 0 0 {name=l24 sig_type=std_logic lab=q1n}
C {lab_pin.sym} -120 760 0 0 {name=l25 sig_type=std_logic lab=inn}
C {lab_pin.sym} -120 780 0 0 {name=l26 sig_type=std_logic lab=inp}
C {lab_pin.sym} 120 720 0 0 {name=l27 sig_type=std_logic lab=m2p}
C {lab_pin.sym} 120 740 0 0 {name=l28 sig_type=std_logic lab=m2n}
C {lab_pin.sym} -120 800 0 0 {name=l29 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -120 820 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120 840 0 0 {name=l31 sig_type=std_logic lab=vss}
T {master, 200 uA tail} -90 775 0 0 0.2 0.2 {}
C {xschem/lilac_mmd_latch.sym} 400 720 0 0 {name=x4}
C {lab_pin.sym} 280 720 0 0 {name=l32 sig_type=std_logic lab=m2p}
C {lab_pin.sym} 280 740 0 0 {name=l33 sig_type=std_logic lab=m2n}
C {lab_pin.sym} 280 760 0 0 {name=l34 sig_type=std_logic lab=inp}
C {lab_pin.sym} 280 780 0 0 {name=l35 sig_type=std_logic lab=inn}
C {lab_pin.sym} 520 720 0 0 {name=l36 sig_type=std_logic lab=r1p}
C {lab_pin.sym} 520 740 0 0 {name=l37 sig_type=std_logic lab=r1n}
C {lab_pin.sym} 280 800 0 0 {name=l38 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 280 820 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 840 0 0 {name=l40 sig_type=std_logic lab=vss}
T {slave, 200 uA tail} 310 775 0 0 0.2 0.2 {}
T {Cell 1 (CML): swallow injection into the Q master} 0 840 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1020 0 0 {name=M2 L=0.5 W=2 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 990 0 0 {name=l41 sig_type=std_logic lab=xt}
C {lab_pin.sym} -20 1020 0 0 {name=l42 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 1050 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1020 0 0 {name=l44 sig_type=std_logic lab=vss}
T {x20: 500 uA, twice the master input pair} -90 1075 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1020 0 0 {name=M3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 990 0 0 {name=l45 sig_type=std_logic lab=xc}
C {lab_pin.sym} 380 1020 0 0 {name=l46 sig_type=std_logic lab=sw}
C {lab_pin.sym} 420 1050 0 0 {name=l47 sig_type=std_logic lab=xt}
C {lab_pin.sym} 420 1020 0 0 {name=l48 sig_type=std_logic lab=vss}
T {W 4u: low drop switch, CMOS gate} 310 1075 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1020 0 0 {name=M4 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 990 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 1020 0 0 {name=l50 sig_type=std_logic lab=swb}
C {lab_pin.sym} 820 1050 0 0 {name=l51 sig_type=std_logic lab=xt}
C {lab_pin.sym} 820 1020 0 0 {name=l52 sig_type=std_logic lab=vss}
T {W 4u: dumps the current when idle} 710 1075 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1020 0 0 {name=M5 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 990 0 0 {name=l53 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1180 1020 0 0 {name=l54 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1220 1050 0 0 {name=l55 sig_type=std_logic lab=xc}
C {lab_pin.sym} 1220 1020 0 0 {name=l56 sig_type=std_logic lab=vss}
T {W 6u: twice the latch clock pair} 1110 1075 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1020 0 0 {name=M6 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 990 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 1020 0 0 {name=l58 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1620 1050 0 0 {name=l59 sig_type=std_logic lab=xc}
C {lab_pin.sym} 1620 1020 0 0 {name=l60 sig_type=std_logic lab=vss}
T {W 6u: twice the latch clock pair} 1510 1075 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1020 0 0 {name=M7 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 990 0 0 {name=l61 sig_type=std_logic lab=m1p}
C {lab_pin.sym} 1980 1020 0 0 {name=l62 sig_type=std_logic lab=r1p}
C {lab_pin.sym} 2020 1050 0 0 {name=l63 sig_type=std_logic lab=xa}
C {lab_pin.sym} 2020 1020 0 0 {name=l64 sig_type=std_logic lab=vss}
T {W 6u: steers 500 uA with 0.4 V input} 1910 1075 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1020 0 0 {name=M8 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 990 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 1020 0 0 {name=l66 sig_type=std_logic lab=r1n}
C {lab_pin.sym} 2420 1050 0 0 {name=l67 sig_type=std_logic lab=xa}
C {lab_pin.sym} 2420 1020 0 0 {name=l68 sig_type=std_logic lab=vss}
T {W 6u: steers 500 uA with 0.4 V input} 2310 1075 0 0 0.2 0.2 {}
T {CML to CMOS converter} 0 1140 0 0 0.5 0.5 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1320 0 0 {name=C1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1290 0 0 {name=l69 sig_type=std_logic lab=q1p}
C {lab_pin.sym} 0 1350 0 0 {name=l70 sig_type=std_logic lab=a1}
T {W 8u L 8u: 133 fF at tt, 10x the inverter gate} -90 1375 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1320 0 0 {name=C2 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1290 0 0 {name=l71 sig_type=std_logic lab=q1n}
C {lab_pin.sym} 400 1350 0 0 {name=l72 sig_type=std_logic lab=a2}
T {W 8u L 8u: matched on the other side} 310 1375 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 1320 0 0 {name=R1 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 1290 0 0 {name=l73 sig_type=std_logic lab=b1}
C {lab_pin.sym} 800 1350 0 0 {name=l74 sig_type=std_logic lab=a1}
C {lab_pin.sym} 780 1320 0 0 {name=l75 sig_type=std_logic lab=vss}
T {40.9k at tt: self-bias, 30 MHz corner with C1} 710 1375 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 1320 0 0 {name=R2 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1290 0 0 {name=l76 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1200 1350 0 0 {name=l77 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1180 1320 0 0 {name=l78 sig_type=std_logic lab=vss}
T {40.9k at tt: self-bias, 30 MHz corner with C1} 1110 1375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1320 0 0 {name=M9 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1350 0 0 {name=l79 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1580 1320 0 0 {name=l80 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1620 1290 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 1320 0 0 {name=l82 sig_type=std_logic lab=vdd}
T {W 5u: gain 2 at 2 GHz at ss, -40 C, 1.71 V} 1510 1375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1320 0 0 {name=M10 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1290 0 0 {name=l83 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1980 1320 0 0 {name=l84 sig_type=std_logic lab=a1}
C {lab_pin.sym} 2020 1350 0 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1320 0 0 {name=l86 sig_type=std_logic lab=vss}
T {W 2.5u: half the PMOS} 1910 1375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1320 0 0 {name=M11 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1350 0 0 {name=l87 sig_type=std_logic lab=b2}
C {lab_pin.sym} 2380 1320 0 0 {name=l88 sig_type=std_logic lab=a2}
C {lab_pin.sym} 2420 1290 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 1320 0 0 {name=l90 sig_type=std_logic lab=vdd}
T {W 5u: gain 2 at 2 GHz at ss, -40 C, 1.71 V} 2310 1375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1320 0 0 {name=M12 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1290 0 0 {name=l91 sig_type=std_logic lab=b2}
C {lab_pin.sym} 2780 1320 0 0 {name=l92 sig_type=std_logic lab=a2}
C {lab_pin.sym} 2820 1350 0 0 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 1320 0 0 {name=l94 sig_type=std_logic lab=vss}
T {W 2.5u: half the PMOS} 2710 1375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1620 0 0 {name=M13 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1650 0 0 {name=l95 sig_type=std_logic lab=c1}
C {lab_pin.sym} -20 1620 0 0 {name=l96 sig_type=std_logic lab=b1}
C {lab_pin.sym} 20 1590 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1620 0 0 {name=l98 sig_type=std_logic lab=vdd}
T {W 3u: second stage} -90 1675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1620 0 0 {name=M14 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1590 0 0 {name=l99 sig_type=std_logic lab=c1}
C {lab_pin.sym} 380 1620 0 0 {name=l100 sig_type=std_logic lab=b1}
C {lab_pin.sym} 420 1650 0 0 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1620 0 0 {name=l102 sig_type=std_logic lab=vss}
T {W 1.5u: second stage} 310 1675 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1620 0 0 {name=M15 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1650 0 0 {name=l103 sig_type=std_logic lab=c2}
C {lab_pin.sym} 780 1620 0 0 {name=l104 sig_type=std_logic lab=b2}
C {lab_pin.sym} 820 1590 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1620 0 0 {name=l106 sig_type=std_logic lab=vdd}
T {W 3u: second stage} 710 1675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1620 0 0 {name=M16 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1590 0 0 {name=l107 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1180 1620 0 0 {name=l108 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1220 1650 0 0 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1620 0 0 {name=l110 sig_type=std_logic lab=vss}
T {W 1.5u: second stage} 1110 1675 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1620 0 0 {name=M17 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1650 0 0 {name=l111 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1580 1620 0 0 {name=l112 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1620 1590 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 1620 0 0 {name=l114 sig_type=std_logic lab=vdd}
T {W 2u: third stage, full swing at ss, -40 C} 1510 1675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1620 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1590 0 0 {name=l115 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1980 1620 0 0 {name=l116 sig_type=std_logic lab=c1}
C {lab_pin.sym} 2020 1650 0 0 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1620 0 0 {name=l118 sig_type=std_logic lab=vss}
T {W 1u: third stage, full swing at ss, -40 C} 1910 1675 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1920 0 0 {name=M21 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1950 0 0 {name=l127 sig_type=std_logic lab=clk2}
C {lab_pin.sym} -20 1920 0 0 {name=l128 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 1890 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1920 0 0 {name=l130 sig_type=std_logic lab=vdd}
T {W 4u: drives four TSPC clocks} -90 1975 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1920 0 0 {name=M22 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1890 0 0 {name=l131 sig_type=std_logic lab=clk2}
C {lab_pin.sym} 380 1920 0 0 {name=l132 sig_type=std_logic lab=d1}
C {lab_pin.sym} 420 1950 0 0 {name=l133 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1920 0 0 {name=l134 sig_type=std_logic lab=vss}
T {W 2u: drives four TSPC clocks} 310 1975 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1920 0 0 {name=M23 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1950 0 0 {name=l135 sig_type=std_logic lab=c2x}
C {lab_pin.sym} 780 1920 0 0 {name=l136 sig_type=std_logic lab=c2}
C {lab_pin.sym} 820 1890 0 0 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1920 0 0 {name=l138 sig_type=std_logic lab=vdd}
T {W 2u: dummy, balances c1 and c2 load} 710 1975 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1920 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1890 0 0 {name=l139 sig_type=std_logic lab=c2x}
C {lab_pin.sym} 1180 1920 0 0 {name=l140 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1220 1950 0 0 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1920 0 0 {name=l142 sig_type=std_logic lab=vss}
T {W 1u: dummy, balances c1 and c2 load} 1110 1975 0 0 0.2 0.2 {}
C {capa.sym} 1600 1920 0 0 {name=Cw1 value=4f m=1}
C {lab_pin.sym} 1600 1890 0 0 {name=l143 sig_type=std_logic lab=clk2}
C {lab_pin.sym} 1600 1950 0 0 {name=l144 sig_type=std_logic lab=vss}
T {40 um} 1630 1960 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1920 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1890 0 0 {name=lM26d sig_type=std_logic lab=a1}
C {lab_pin.sym} 1980 1920 0 0 {name=lM26g sig_type=std_logic lab=enb}
C {lab_pin.sym} 2020 1950 0 0 {name=lM26s sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1920 0 0 {name=lM26b sig_type=std_logic lab=vss}
T {W 0.42u: parks c1 low, clk2 low} 1910 1975 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1920 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1950 0 0 {name=lM27d sig_type=std_logic lab=a2}
C {lab_pin.sym} 2380 1920 0 0 {name=lM27g sig_type=std_logic lab=run}
C {lab_pin.sym} 2420 1890 0 0 {name=lM27s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 1920 0 0 {name=lM27b sig_type=std_logic lab=vdd}
T {W 0.42u: parks c2 high} 2310 1975 0 0 0.2 0.2 {}
T {Cell 2 (TSPC)} 0 2040 0 0 0.5 0.5 {}
C {sky130_stdcells/a31oi_1.sym} 0 2220 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -80 2160 0 0 {name=l145 sig_type=std_logic lab=r2}
C {lab_pin.sym} -80 2200 0 0 {name=l146 sig_type=std_logic lab=mod2}
C {lab_pin.sym} -80 2240 0 0 {name=l147 sig_type=std_logic lab=p1i}
C {lab_pin.sym} -80 2280 0 0 {name=l148 sig_type=std_logic lab=q2}
C {lab_pin.sym} 80 2220 0 0 {name=l149 sig_type=std_logic lab=d2q}
T {_1: fast enough inside the 2-period loop} -90 2275 0 0 0.2 0.2 {}
C {xschem/lilac_mmd_tspc.sym} 400 2220 0 0 {name=x6}
C {lab_pin.sym} 280 2220 0 0 {name=l150 sig_type=std_logic lab=d2q}
C {lab_pin.sym} 280 2240 0 0 {name=l151 sig_type=std_logic lab=clk2}
C {lab_pin.sym} 520 2220 0 0 {name=l152 sig_type=std_logic lab=q2}
C {lab_pin.sym} 520 2240 0 0 {name=l153 sig_type=std_logic lab=q2b}
C {lab_pin.sym} 280 2260 0 0 {name=l154 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 2280 0 0 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 2300 0 0 {name=lrx6 sig_type=std_logic lab=run}
T {TSPC: loop fits 2 input periods} 310 2275 0 0 0.2 0.2 {}
C {xschem/lilac_mmd_tspc.sym} 800 2220 0 0 {name=x7}
C {lab_pin.sym} 680 2220 0 0 {name=l156 sig_type=std_logic lab=q2}
C {lab_pin.sym} 680 2240 0 0 {name=l157 sig_type=std_logic lab=clk2}
C {lab_pin.sym} 920 2220 0 0 {name=l158 sig_type=std_logic lab=r2}
C {lab_pin.sym} 920 2240 0 0 {name=l159 sig_type=std_logic lab=r2b}
C {lab_pin.sym} 680 2260 0 0 {name=l160 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 2280 0 0 {name=l161 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 2300 0 0 {name=lrx7 sig_type=std_logic lab=run}
T {TSPC: same timing as Q} 710 2275 0 0 0.2 0.2 {}
C {sky130_stdcells/and3_1.sym} 1200 2220 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1140 2180 0 0 {name=l162 sig_type=std_logic lab=mod2}
C {lab_pin.sym} 1140 2220 0 0 {name=l163 sig_type=std_logic lab=r2}
C {lab_pin.sym} 1140 2260 0 0 {name=l164 sig_type=std_logic lab=p0i}
C {lab_pin.sym} 1260 2220 0 0 {name=l165 sig_type=std_logic lab=d2s}
T {_1: one flip-flop load} 1110 2275 0 0 0.2 0.2 {}
C {xschem/lilac_mmd_tspc.sym} 1600 2220 0 0 {name=x9}
C {lab_pin.sym} 1480 2220 0 0 {name=l166 sig_type=std_logic lab=d2s}
C {lab_pin.sym} 1480 2240 0 0 {name=l167 sig_type=std_logic lab=clk2}
C {lab_pin.sym} 1720 2220 0 0 {name=l168 sig_type=std_logic lab=sw}
C {lab_pin.sym} 1720 2240 0 0 {name=l169 sig_type=std_logic lab=swb}
C {lab_pin.sym} 1480 2260 0 0 {name=l170 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 2280 0 0 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 2300 0 0 {name=lrx9 sig_type=std_logic lab=run}
T {TSPC: sw within 2 input periods of Q1} 1510 2275 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 2000 2220 0 0 {name=x20 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1940 2200 0 0 {name=l172 sig_type=std_logic lab=mod2}
C {lab_pin.sym} 1940 2240 0 0 {name=l173 sig_type=std_logic lab=r2}
C {lab_pin.sym} 2060 2220 0 0 {name=l174 sig_type=std_logic lab=d2m}
T {_1: one flip-flop load} 1910 2275 0 0 0.2 0.2 {}
C {xschem/lilac_mmd_tspc.sym} 2400 2220 0 0 {name=x21}
C {lab_pin.sym} 2280 2220 0 0 {name=l175 sig_type=std_logic lab=d2m}
C {lab_pin.sym} 2280 2240 0 0 {name=l176 sig_type=std_logic lab=clk2}
C {lab_pin.sym} 2520 2220 0 0 {name=l177 sig_type=std_logic lab=mod1}
C {lab_pin.sym} 2520 2240 0 0 {name=l178 sig_type=std_logic lab=mod1b}
C {lab_pin.sym} 2280 2260 0 0 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 2280 0 0 {name=l180 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 2300 0 0 {name=lrx21 sig_type=std_logic lab=run}
T {TSPC: retimed fb, low jitter} 2310 2275 0 0 0.2 0.2 {}
C {capa.sym} 2800 2220 0 0 {name=Cw2 value=3f m=1}
C {lab_pin.sym} 2800 2190 0 0 {name=l181 sig_type=std_logic lab=sw}
C {lab_pin.sym} 2800 2250 0 0 {name=l182 sig_type=std_logic lab=vss}
T {30 um} 2830 2260 0 0 0.15 0.15 {}
C {capa.sym} 0 2520 0 0 {name=Cw3 value=3f m=1}
C {lab_pin.sym} 0 2490 0 0 {name=l183 sig_type=std_logic lab=swb}
C {lab_pin.sym} 0 2550 0 0 {name=l184 sig_type=std_logic lab=vss}
T {30 um} 30 2560 0 0 0.15 0.15 {}
T {Cell 3 (static)} 0 2640 0 0 0.5 0.5 {}
C {sky130_stdcells/a31oi_1.sym} 0 2820 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -80 2760 0 0 {name=l185 sig_type=std_logic lab=r3}
C {lab_pin.sym} -80 2800 0 0 {name=l186 sig_type=std_logic lab=mod3}
C {lab_pin.sym} -80 2840 0 0 {name=l187 sig_type=std_logic lab=p2i}
C {lab_pin.sym} -80 2880 0 0 {name=l188 sig_type=std_logic lab=q3}
C {lab_pin.sym} 80 2820 0 0 {name=l189 sig_type=std_logic lab=d3q}
T {_1: one flip-flop load} -90 2875 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 400 2820 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 310 2840 0 0 {name=lrx11 sig_type=std_logic lab=run}
C {lab_pin.sym} 310 2800 0 0 {name=l190 sig_type=std_logic lab=q2}
C {lab_pin.sym} 310 2820 0 0 {name=l191 sig_type=std_logic lab=d3q}
C {lab_pin.sym} 490 2800 0 0 {name=l192 sig_type=std_logic lab=q3}
T {kit flop: loop fits 4 input periods} 310 2875 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 800 2820 0 0 {name=x12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 710 2840 0 0 {name=lrx12 sig_type=std_logic lab=run}
C {lab_pin.sym} 710 2800 0 0 {name=l193 sig_type=std_logic lab=q2}
C {lab_pin.sym} 710 2820 0 0 {name=l194 sig_type=std_logic lab=q3}
C {lab_pin.sym} 890 2800 0 0 {name=l195 sig_type=std_logic lab=r3}
T {_1: light load} 710 2875 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 1200 2820 0 0 {name=x13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1140 2800 0 0 {name=l196 sig_type=std_logic lab=mod3}
C {lab_pin.sym} 1140 2840 0 0 {name=l197 sig_type=std_logic lab=r3}
C {lab_pin.sym} 1260 2820 0 0 {name=l198 sig_type=std_logic lab=d3m}
T {_1: one flip-flop load} 1110 2875 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 1600 2820 0 0 {name=x14 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1510 2840 0 0 {name=lrx14 sig_type=std_logic lab=run}
C {lab_pin.sym} 1510 2800 0 0 {name=l199 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1510 2820 0 0 {name=l200 sig_type=std_logic lab=d3m}
C {lab_pin.sym} 1690 2800 0 0 {name=l201 sig_type=std_logic lab=mod2}
T {_1: three gate loads} 1510 2875 0 0 0.2 0.2 {}
T {Cell 4 (static), modulus input tied high} 0 2940 0 0 0.5 0.5 {}
C {sky130_stdcells/a21oi_1.sym} 0 3120 0 0 {name=x15 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -80 3080 0 0 {name=l202 sig_type=std_logic lab=r4}
C {lab_pin.sym} -80 3120 0 0 {name=l203 sig_type=std_logic lab=p3i}
C {lab_pin.sym} -80 3160 0 0 {name=l204 sig_type=std_logic lab=q4}
C {lab_pin.sym} 80 3120 0 0 {name=l205 sig_type=std_logic lab=d4q}
T {_1: one flip-flop load} -90 3175 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 400 3120 0 0 {name=x16 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 310 3140 0 0 {name=lrx16 sig_type=std_logic lab=run}
C {lab_pin.sym} 310 3100 0 0 {name=l206 sig_type=std_logic lab=q3}
C {lab_pin.sym} 310 3120 0 0 {name=l207 sig_type=std_logic lab=d4q}
C {lab_pin.sym} 490 3100 0 0 {name=l208 sig_type=std_logic lab=q4}
T {kit flop: loop fits 8 input periods} 310 3175 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 800 3120 0 0 {name=x17 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 710 3140 0 0 {name=lrx17 sig_type=std_logic lab=run}
C {lab_pin.sym} 710 3100 0 0 {name=l209 sig_type=std_logic lab=q3}
C {lab_pin.sym} 710 3120 0 0 {name=l210 sig_type=std_logic lab=q4}
C {lab_pin.sym} 890 3100 0 0 {name=l211 sig_type=std_logic lab=r4}
T {_1: light load} 710 3175 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 1200 3120 0 0 {name=x18 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1110 3140 0 0 {name=lrx18 sig_type=std_logic lab=run}
C {lab_pin.sym} 1110 3100 0 0 {name=l212 sig_type=std_logic lab=q3}
C {lab_pin.sym} 1110 3120 0 0 {name=l213 sig_type=std_logic lab=r4}
C {lab_pin.sym} 1290 3100 0 0 {name=l214 sig_type=std_logic lab=mod3}
T {_1: two gate loads} 1110 3175 0 0 0.2 0.2 {}
T {Ratio register, loaded once per output cycle} 0 3240 0 0 0.5 0.5 {}
C {sky130_stdcells/dfrtp_1.sym} 0 3420 0 0 {name=x22 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -90 3440 0 0 {name=lrx22 sig_type=std_logic lab=run}
C {lab_pin.sym} -90 3400 0 0 {name=l215 sig_type=std_logic lab=mod1}
C {lab_pin.sym} -90 3420 0 0 {name=l216 sig_type=std_logic lab=p3}
C {lab_pin.sym} 90 3400 0 0 {name=l217 sig_type=std_logic lab=p3i}
T {_1: one gate load} -90 3475 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 400 3420 0 0 {name=x23 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 310 3440 0 0 {name=lrx23 sig_type=std_logic lab=run}
C {lab_pin.sym} 310 3400 0 0 {name=l218 sig_type=std_logic lab=mod1}
C {lab_pin.sym} 310 3420 0 0 {name=l219 sig_type=std_logic lab=p2}
C {lab_pin.sym} 490 3400 0 0 {name=l220 sig_type=std_logic lab=p2i}
T {_1: one gate load} 310 3475 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 800 3420 0 0 {name=x24 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 710 3440 0 0 {name=lrx24 sig_type=std_logic lab=run}
C {lab_pin.sym} 710 3400 0 0 {name=l221 sig_type=std_logic lab=mod1}
C {lab_pin.sym} 710 3420 0 0 {name=l222 sig_type=std_logic lab=p1}
C {lab_pin.sym} 890 3400 0 0 {name=l223 sig_type=std_logic lab=p1i}
T {_1: one gate load} 710 3475 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 1200 3420 0 0 {name=x25 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1110 3440 0 0 {name=lrx25 sig_type=std_logic lab=run}
C {lab_pin.sym} 1110 3400 0 0 {name=l224 sig_type=std_logic lab=mod1}
C {lab_pin.sym} 1110 3420 0 0 {name=l225 sig_type=std_logic lab=p0}
C {lab_pin.sym} 1290 3400 0 0 {name=l226 sig_type=std_logic lab=p0i}
T {_1: one gate load} 1110 3475 0 0 0.2 0.2 {}
T {Output} 0 3540 0 0 0.5 0.5 {}
C {sky130_stdcells/clkbuf_4.sym} 0 3720 0 0 {name=x19 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 3720 0 0 {name=l227 sig_type=std_logic lab=mod1}
C {lab_pin.sym} 40 3720 0 0 {name=l228 sig_type=std_logic lab=fb}
T {_4: 15 fF detector and logic load} -90 3775 0 0 0.2 0.2 {}
T {Estimated wire loads} 4000 0 0 0 0.3 0.3 {}
T {Removed when the block is drawn. Signal routes are met2 at minimum width, 0.1 fF/um, in a floorplan of about 120 by 60 um: cell 1 and the converter in one row, cell 2 beside them, cells 3 and 4 and the P register in a row of kit cells below.} 4000 40 0 0 0.15 0.15 {}
C {capa.sym} 4000 160 0 0 {name=Cw_inp value=3f m=1}
C {lab_pin.sym} 4000 130 0 0 {name=lw901 lab=inp}
C {lab_pin.sym} 4000 190 0 0 {name=lw902 lab=vss}
T {30 um} 4030 200 0 0 0.15 0.15 {}
C {capa.sym} 4300 160 0 0 {name=Cw_inn value=3f m=1}
C {lab_pin.sym} 4300 130 0 0 {name=lw903 lab=inn}
C {lab_pin.sym} 4300 190 0 0 {name=lw904 lab=vss}
T {30 um} 4330 200 0 0 0.15 0.15 {}
C {capa.sym} 4600 160 0 0 {name=Cw_mod1 value=6f m=1}
C {lab_pin.sym} 4600 130 0 0 {name=lw905 lab=mod1}
C {lab_pin.sym} 4600 190 0 0 {name=lw906 lab=vss}
T {60 um} 4630 200 0 0 0.15 0.15 {}
C {capa.sym} 4900 160 0 0 {name=Cw_mod2 value=6f m=1}
C {lab_pin.sym} 4900 130 0 0 {name=lw907 lab=mod2}
C {lab_pin.sym} 4900 190 0 0 {name=lw908 lab=vss}
T {60 um} 4930 200 0 0 0.15 0.15 {}
C {capa.sym} 4000 320 0 0 {name=Cw_mod3 value=6f m=1}
C {lab_pin.sym} 4000 290 0 0 {name=lw909 lab=mod3}
C {lab_pin.sym} 4000 350 0 0 {name=lw910 lab=vss}
T {60 um} 4030 360 0 0 0.15 0.15 {}
C {capa.sym} 4300 320 0 0 {name=Cw_p0 value=8f m=1}
C {lab_pin.sym} 4300 290 0 0 {name=lw911 lab=p0}
C {lab_pin.sym} 4300 350 0 0 {name=lw912 lab=vss}
T {80 um} 4330 360 0 0 0.15 0.15 {}
C {capa.sym} 4600 320 0 0 {name=Cw_p1 value=8f m=1}
C {lab_pin.sym} 4600 290 0 0 {name=lw913 lab=p1}
C {lab_pin.sym} 4600 350 0 0 {name=lw914 lab=vss}
T {80 um} 4630 360 0 0 0.15 0.15 {}
C {capa.sym} 4900 320 0 0 {name=Cw_p2 value=8f m=1}
C {lab_pin.sym} 4900 290 0 0 {name=lw915 lab=p2}
C {lab_pin.sym} 4900 350 0 0 {name=lw916 lab=vss}
T {80 um} 4930 360 0 0 0.15 0.15 {}
C {capa.sym} 4000 480 0 0 {name=Cw_p3 value=8f m=1}
C {lab_pin.sym} 4000 450 0 0 {name=lw917 lab=p3}
C {lab_pin.sym} 4000 510 0 0 {name=lw918 lab=vss}
T {80 um} 4030 520 0 0 0.15 0.15 {}
C {capa.sym} 4300 480 0 0 {name=Cw_p0i value=6f m=1}
C {lab_pin.sym} 4300 450 0 0 {name=lw919 lab=p0i}
C {lab_pin.sym} 4300 510 0 0 {name=lw920 lab=vss}
T {60 um} 4330 520 0 0 0.15 0.15 {}
C {capa.sym} 4600 480 0 0 {name=Cw_p1i value=6f m=1}
C {lab_pin.sym} 4600 450 0 0 {name=lw921 lab=p1i}
C {lab_pin.sym} 4600 510 0 0 {name=lw922 lab=vss}
T {60 um} 4630 520 0 0 0.15 0.15 {}
C {capa.sym} 4900 480 0 0 {name=Cw_p2i value=6f m=1}
C {lab_pin.sym} 4900 450 0 0 {name=lw923 lab=p2i}
C {lab_pin.sym} 4900 510 0 0 {name=lw924 lab=vss}
T {60 um} 4930 520 0 0 0.15 0.15 {}
C {capa.sym} 4000 640 0 0 {name=Cw_p3i value=6f m=1}
C {lab_pin.sym} 4000 610 0 0 {name=lw925 lab=p3i}
C {lab_pin.sym} 4000 670 0 0 {name=lw926 lab=vss}
T {60 um} 4030 680 0 0 0.15 0.15 {}
C {capa.sym} 4300 640 0 0 {name=Cw_fb value=6f m=1}
C {lab_pin.sym} 4300 610 0 0 {name=lw927 lab=fb}
C {lab_pin.sym} 4300 670 0 0 {name=lw928 lab=vss}
T {60 um} 4330 680 0 0 0.15 0.15 {}
C {capa.sym} 4600 640 0 0 {name=Cw_ibias value=8f m=1}
C {lab_pin.sym} 4600 610 0 0 {name=lw929 lab=ibias}
C {lab_pin.sym} 4600 670 0 0 {name=lw930 lab=vss}
T {80 um} 4630 680 0 0 0.15 0.15 {}
C {capa.sym} 4000 800 0 0 {name=Cw_q1p value=4f m=1}
C {lab_pin.sym} 4000 770 0 0 {name=lw931 lab=q1p}
C {lab_pin.sym} 4000 830 0 0 {name=lw932 lab=vss}
T {40 um} 4030 840 0 0 0.15 0.15 {}
C {capa.sym} 4300 800 0 0 {name=Cw_q1n value=4f m=1}
C {lab_pin.sym} 4300 770 0 0 {name=lw933 lab=q1n}
C {lab_pin.sym} 4300 830 0 0 {name=lw934 lab=vss}
T {40 um} 4330 840 0 0 0.15 0.15 {}
C {capa.sym} 4600 800 0 0 {name=Cw_m1p value=2f m=1}
C {lab_pin.sym} 4600 770 0 0 {name=lw935 lab=m1p}
C {lab_pin.sym} 4600 830 0 0 {name=lw936 lab=vss}
T {20 um} 4630 840 0 0 0.15 0.15 {}
C {capa.sym} 4900 800 0 0 {name=Cw_m1n value=1.5f m=1}
C {lab_pin.sym} 4900 770 0 0 {name=lw937 lab=m1n}
C {lab_pin.sym} 4900 830 0 0 {name=lw938 lab=vss}
T {15 um} 4930 840 0 0 0.15 0.15 {}
C {capa.sym} 4000 960 0 0 {name=Cw_m2p value=1.5f m=1}
C {lab_pin.sym} 4000 930 0 0 {name=lw939 lab=m2p}
C {lab_pin.sym} 4000 990 0 0 {name=lw940 lab=vss}
T {15 um} 4030 1000 0 0 0.15 0.15 {}
C {capa.sym} 4300 960 0 0 {name=Cw_m2n value=1.5f m=1}
C {lab_pin.sym} 4300 930 0 0 {name=lw941 lab=m2n}
C {lab_pin.sym} 4300 990 0 0 {name=lw942 lab=vss}
T {15 um} 4330 1000 0 0 0.15 0.15 {}
C {capa.sym} 4600 960 0 0 {name=Cw_r1p value=2.5f m=1}
C {lab_pin.sym} 4600 930 0 0 {name=lw943 lab=r1p}
C {lab_pin.sym} 4600 990 0 0 {name=lw944 lab=vss}
T {25 um} 4630 1000 0 0 0.15 0.15 {}
C {capa.sym} 4900 960 0 0 {name=Cw_r1n value=2.5f m=1}
C {lab_pin.sym} 4900 930 0 0 {name=lw945 lab=r1n}
C {lab_pin.sym} 4900 990 0 0 {name=lw946 lab=vss}
T {25 um} 4930 1000 0 0 0.15 0.15 {}
C {capa.sym} 4000 1120 0 0 {name=Cw_xt value=1f m=1}
C {lab_pin.sym} 4000 1090 0 0 {name=lw947 lab=xt}
C {lab_pin.sym} 4000 1150 0 0 {name=lw948 lab=vss}
T {10 um} 4030 1160 0 0 0.15 0.15 {}
C {capa.sym} 4300 1120 0 0 {name=Cw_xc value=0.8f m=1}
C {lab_pin.sym} 4300 1090 0 0 {name=lw949 lab=xc}
C {lab_pin.sym} 4300 1150 0 0 {name=lw950 lab=vss}
T {8 um} 4330 1160 0 0 0.15 0.15 {}
C {capa.sym} 4600 1120 0 0 {name=Cw_xa value=0.8f m=1}
C {lab_pin.sym} 4600 1090 0 0 {name=lw951 lab=xa}
C {lab_pin.sym} 4600 1150 0 0 {name=lw952 lab=vss}
T {8 um} 4630 1160 0 0 0.15 0.15 {}
C {capa.sym} 4900 1120 0 0 {name=Cw_a1 value=1f m=1}
C {lab_pin.sym} 4900 1090 0 0 {name=lw953 lab=a1}
C {lab_pin.sym} 4900 1150 0 0 {name=lw954 lab=vss}
T {10 um} 4930 1160 0 0 0.15 0.15 {}
C {capa.sym} 4000 1280 0 0 {name=Cw_a2 value=1f m=1}
C {lab_pin.sym} 4000 1250 0 0 {name=lw955 lab=a2}
C {lab_pin.sym} 4000 1310 0 0 {name=lw956 lab=vss}
T {10 um} 4030 1320 0 0 0.15 0.15 {}
C {capa.sym} 4300 1280 0 0 {name=Cw_b1 value=0.8f m=1}
C {lab_pin.sym} 4300 1250 0 0 {name=lw957 lab=b1}
C {lab_pin.sym} 4300 1310 0 0 {name=lw958 lab=vss}
T {8 um} 4330 1320 0 0 0.15 0.15 {}
C {capa.sym} 4600 1280 0 0 {name=Cw_b2 value=0.8f m=1}
C {lab_pin.sym} 4600 1250 0 0 {name=lw959 lab=b2}
C {lab_pin.sym} 4600 1310 0 0 {name=lw960 lab=vss}
T {8 um} 4630 1320 0 0 0.15 0.15 {}
C {capa.sym} 4900 1280 0 0 {name=Cw_c1 value=1.2f m=1}
C {lab_pin.sym} 4900 1250 0 0 {name=lw961 lab=c1}
C {lab_pin.sym} 4900 1310 0 0 {name=lw962 lab=vss}
T {12 um} 4930 1320 0 0 0.15 0.15 {}
C {capa.sym} 4000 1440 0 0 {name=Cw_c2 value=1.2f m=1}
C {lab_pin.sym} 4000 1410 0 0 {name=lw963 lab=c2}
C {lab_pin.sym} 4000 1470 0 0 {name=lw964 lab=vss}
T {12 um} 4030 1480 0 0 0.15 0.15 {}
C {capa.sym} 4300 1440 0 0 {name=Cw_c2x value=0.3f m=1}
C {lab_pin.sym} 4300 1410 0 0 {name=lw965 lab=c2x}
C {lab_pin.sym} 4300 1470 0 0 {name=lw966 lab=vss}
T {3 um} 4330 1480 0 0 0.15 0.15 {}
C {capa.sym} 4600 1440 0 0 {name=Cw_d2q value=1f m=1}
C {lab_pin.sym} 4600 1410 0 0 {name=lw967 lab=d2q}
C {lab_pin.sym} 4600 1470 0 0 {name=lw968 lab=vss}
T {10 um} 4630 1480 0 0 0.15 0.15 {}
C {capa.sym} 4900 1440 0 0 {name=Cw_q2 value=4f m=1}
C {lab_pin.sym} 4900 1410 0 0 {name=lw969 lab=q2}
C {lab_pin.sym} 4900 1470 0 0 {name=lw970 lab=vss}
T {40 um} 4930 1480 0 0 0.15 0.15 {}
C {capa.sym} 4000 1600 0 0 {name=Cw_q2b value=0.2f m=1}
C {lab_pin.sym} 4000 1570 0 0 {name=lw971 lab=q2b}
C {lab_pin.sym} 4000 1630 0 0 {name=lw972 lab=vss}
T {2 um} 4030 1640 0 0 0.15 0.15 {}
C {capa.sym} 4300 1600 0 0 {name=Cw_r2 value=2f m=1}
C {lab_pin.sym} 4300 1570 0 0 {name=lw973 lab=r2}
C {lab_pin.sym} 4300 1630 0 0 {name=lw974 lab=vss}
T {20 um} 4330 1640 0 0 0.15 0.15 {}
C {capa.sym} 4600 1600 0 0 {name=Cw_r2b value=0.2f m=1}
C {lab_pin.sym} 4600 1570 0 0 {name=lw975 lab=r2b}
C {lab_pin.sym} 4600 1630 0 0 {name=lw976 lab=vss}
T {2 um} 4630 1640 0 0 0.15 0.15 {}
C {capa.sym} 4900 1600 0 0 {name=Cw_d2s value=1f m=1}
C {lab_pin.sym} 4900 1570 0 0 {name=lw977 lab=d2s}
C {lab_pin.sym} 4900 1630 0 0 {name=lw978 lab=vss}
T {10 um} 4930 1640 0 0 0.15 0.15 {}
C {capa.sym} 4000 1760 0 0 {name=Cw_d2m value=1f m=1}
C {lab_pin.sym} 4000 1730 0 0 {name=lw979 lab=d2m}
C {lab_pin.sym} 4000 1790 0 0 {name=lw980 lab=vss}
T {10 um} 4030 1800 0 0 0.15 0.15 {}
C {capa.sym} 4300 1760 0 0 {name=Cw_mod1b value=0.2f m=1}
C {lab_pin.sym} 4300 1730 0 0 {name=lw981 lab=mod1b}
C {lab_pin.sym} 4300 1790 0 0 {name=lw982 lab=vss}
T {2 um} 4330 1800 0 0 0.15 0.15 {}
C {capa.sym} 4600 1760 0 0 {name=Cw_d3q value=0.8f m=1}
C {lab_pin.sym} 4600 1730 0 0 {name=lw983 lab=d3q}
C {lab_pin.sym} 4600 1790 0 0 {name=lw984 lab=vss}
T {8 um} 4630 1800 0 0 0.15 0.15 {}
C {capa.sym} 4900 1760 0 0 {name=Cw_q3 value=4f m=1}
C {lab_pin.sym} 4900 1730 0 0 {name=lw985 lab=q3}
C {lab_pin.sym} 4900 1790 0 0 {name=lw986 lab=vss}
T {40 um} 4930 1800 0 0 0.15 0.15 {}
C {capa.sym} 4000 1920 0 0 {name=Cw_r3 value=1.5f m=1}
C {lab_pin.sym} 4000 1890 0 0 {name=lw987 lab=r3}
C {lab_pin.sym} 4000 1950 0 0 {name=lw988 lab=vss}
T {15 um} 4030 1960 0 0 0.15 0.15 {}
C {capa.sym} 4300 1920 0 0 {name=Cw_d3m value=0.8f m=1}
C {lab_pin.sym} 4300 1890 0 0 {name=lw989 lab=d3m}
C {lab_pin.sym} 4300 1950 0 0 {name=lw990 lab=vss}
T {8 um} 4330 1960 0 0 0.15 0.15 {}
C {capa.sym} 4600 1920 0 0 {name=Cw_d4q value=0.8f m=1}
C {lab_pin.sym} 4600 1890 0 0 {name=lw991 lab=d4q}
C {lab_pin.sym} 4600 1950 0 0 {name=lw992 lab=vss}
T {8 um} 4630 1960 0 0 0.15 0.15 {}
C {capa.sym} 4900 1920 0 0 {name=Cw_q4 value=1.5f m=1}
C {lab_pin.sym} 4900 1890 0 0 {name=lw993 lab=q4}
C {lab_pin.sym} 4900 1950 0 0 {name=lw994 lab=vss}
T {15 um} 4930 1960 0 0 0.15 0.15 {}
C {capa.sym} 4000 2080 0 0 {name=Cw_r4 value=1.5f m=1}
C {lab_pin.sym} 4000 2050 0 0 {name=lw995 lab=r4}
C {lab_pin.sym} 4000 2110 0 0 {name=lw996 lab=vss}
T {15 um} 4030 2120 0 0 0.15 0.15 {}
C {capa.sym} 4300 2080 0 0 {name=Cw_enb value=3f m=1}
C {lab_pin.sym} 4300 2050 0 0 {name=lw997 lab=enb}
C {lab_pin.sym} 4300 2110 0 0 {name=lw998 lab=vss}
T {30 um} 4330 2120 0 0 0.15 0.15 {}
C {capa.sym} 4600 2080 0 0 {name=Cw_run value=12f m=1}
C {lab_pin.sym} 4600 2050 0 0 {name=lw999 lab=run}
C {lab_pin.sym} 4600 2110 0 0 {name=lw1000 lab=vss}
T {120 um} 4630 2120 0 0 0.15 0.15 {}
C {capa.sym} 4900 2240 0 0 {name=Cw_d1 value=1f m=1}
C {lab_pin.sym} 4900 2210 0 0 {name=lw1001 lab=d1}
C {lab_pin.sym} 4900 2270 0 0 {name=lw1002 lab=vss}
T {10 um} 4930 2280 0 0 0.15 0.15 {}
