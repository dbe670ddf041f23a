v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lilac_bias.sch  bandgap, bias mirror and force references} -400 -760 0 0 0.4 0.4 {}
T {---------------------------------------------------------------} -400 -720 0 0 0.4 0.4 {}
C {ipin.sym} -360 -600 0 0 {name=p1 lab=en}
C {opin.sym} -360 -560 0 0 {name=p2 lab=ibias_cp}
C {opin.sym} -360 -520 0 0 {name=p3 lab=ibias_vco}
C {opin.sym} -360 -480 0 0 {name=p4 lab=ibias_mmd}
C {opin.sym} -360 -440 0 0 {name=p5 lab=ibias_ob}
C {opin.sym} -360 -400 0 0 {name=p6 lab=v_lo}
C {opin.sym} -360 -360 0 0 {name=p7 lab=v_mid}
C {opin.sym} -360 -320 0 0 {name=p8 lab=v_hi}
C {iopin.sym} -360 -280 0 0 {name=p9 lab=vdd}
C {iopin.sym} -360 -240 0 0 {name=p10 lab=vss}
T {Enable} 0 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -660 0 0 {name=MEN1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -690 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -630 0 0 {name=l2 lab=en_b}
C {lab_pin.sym} -20 -660 0 0 {name=l3 lab=en}
C {lab_pin.sym} 20 -660 0 0 {name=l4 lab=vdd}
T {min size, static} 40 -620 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -440 0 0 {name=MEN2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -470 0 0 {name=l5 lab=en_b}
C {lab_pin.sym} 20 -410 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -20 -440 0 0 {name=l7 lab=en}
C {lab_pin.sym} 20 -440 0 0 {name=l8 lab=vss}
T {min size, static} 40 -400 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -660 0 0 {name=MEN3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -690 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 440 -630 0 0 {name=l10 lab=pbg}
C {lab_pin.sym} 400 -660 0 0 {name=l11 lab=en}
C {lab_pin.sym} 440 -660 0 0 {name=l12 lab=vdd}
T {W 1u: holds core off} 460 -620 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -660 0 0 {name=MEN4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -690 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 860 -630 0 0 {name=l14 lab=pb}
C {lab_pin.sym} 820 -660 0 0 {name=l15 lab=en}
C {lab_pin.sym} 860 -660 0 0 {name=l16 lab=vdd}
T {W 1u: holds mirror off} 880 -620 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -660 0 0 {name=MEN5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -690 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1280 -630 0 0 {name=l18 lab=xh}
C {lab_pin.sym} 1240 -660 0 0 {name=l19 lab=en}
C {lab_pin.sym} 1280 -660 0 0 {name=l20 lab=vdd}
T {W 1u: v_hi driver off} 1300 -620 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -660 0 0 {name=MEN6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -690 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1700 -630 0 0 {name=l22 lab=xm}
C {lab_pin.sym} 1660 -660 0 0 {name=l23 lab=en}
C {lab_pin.sym} 1700 -660 0 0 {name=l24 lab=vdd}
T {W 1u: v_mid driver off} 1720 -620 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -660 0 0 {name=MEN7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -690 0 0 {name=l25 lab=xl}
C {lab_pin.sym} 2120 -630 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 2080 -660 0 0 {name=l27 lab=en_b}
C {lab_pin.sym} 2120 -660 0 0 {name=l28 lab=vss}
T {W 1u: v_lo driver off} 2140 -620 0 0 0.15 0.15 {}
T {Bandgap core} 0 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MB1 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l30 lab=vref}
C {lab_pin.sym} -20 0 0 0 {name=l31 lab=pbg}
C {lab_pin.sym} 20 0 0 0 {name=l32 lab=vdd}
T {W 8u L 2u: 6 uA, low Vov, matching} 40 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 0 0 0 {name=MB2 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 440 30 0 0 {name=l34 lab=vb}
C {lab_pin.sym} 400 0 0 0 {name=l35 lab=pbg}
C {lab_pin.sym} 440 0 0 0 {name=l36 lab=vdd}
T {W 8u L 2u: matches MB1} 460 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=MB3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 860 30 0 0 {name=l38 lab=rt}
C {lab_pin.sym} 820 0 0 0 {name=l39 lab=en_b}
C {lab_pin.sym} 860 0 0 0 {name=l40 lab=vdd}
T {W 1u: cuts the tail reference when off} 880 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 840 220 0 0 {name=RT L=866.59 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 840 190 0 0 {name=l41 lab=rt}
C {lab_pin.sym} 840 250 0 0 {name=l42 lab=vbn_amp}
C {lab_pin.sym} 820 220 0 0 {name=l43 lab=vss}
T {199.9 kOhm: 5 uA amp tails, independent of the core} 880 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 220 0 0 {name=RB2A L=361.22 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 190 0 0 {name=l44 lab=vref}
C {lab_pin.sym} 0 250 0 0 {name=l45 lab=ve1}
C {lab_pin.sym} -20 220 0 0 {name=l46 lab=vss}
T {83.5 kOhm: sets Vbe + PTAT sum} 40 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 420 220 0 0 {name=RB2B L=361.22 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 420 190 0 0 {name=l47 lab=vb}
C {lab_pin.sym} 420 250 0 0 {name=l48 lab=vr1}
C {lab_pin.sym} 400 220 0 0 {name=l49 lab=vss}
T {matches RB2A} 460 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 420 440 0 0 {name=RB1 L=38.48 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 420 410 0 0 {name=l50 lab=vr1}
C {lab_pin.sym} 420 470 0 0 {name=l51 lab=ve2}
C {lab_pin.sym} 400 440 0 0 {name=l52 lab=vss}
T {9.14 kOhm: dVbe / 6 uA} 460 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 660 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 spiceprefix=X m=1}
C {lab_pin.sym} 20 630 0 0 {name=l53 lab=ve1}
C {lab_pin.sym} -20 660 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 20 690 0 0 {name=l55 lab=vss}
T {1 unit} 40 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/pnp_05v5.sym} 420 660 0 0 {name=Q2 model=pnp_05v5_W3p40L3p40 spiceprefix=X m=8}
C {lab_pin.sym} 440 630 0 0 {name=l56 lab=ve2}
C {lab_pin.sym} 400 660 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 440 690 0 0 {name=l58 lab=vss}
T {8 units: 54 mV dVbe} 460 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 440 0 0 {name=MB4 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 410 0 0 {name=l59 lab=vbn_amp}
C {lab_pin.sym} 860 470 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 820 440 0 0 {name=l61 lab=vbn_amp}
C {lab_pin.sym} 860 440 0 0 {name=l62 lab=vss}
T {W 2u L 2u: tail reference} 880 480 0 0 0.15 0.15 {}
T {Core amplifier} 1260 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 220 0 0 {name=MA1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 190 0 0 {name=l63 lab=ea}
C {lab_pin.sym} 1280 250 0 0 {name=l64 lab=ta}
C {lab_pin.sym} 1240 220 0 0 {name=l65 lab=vb}
C {lab_pin.sym} 1280 220 0 0 {name=l66 lab=vss}
T {W 4u L 1u: offset x10 at vref} 1300 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 220 0 0 {name=MA2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 190 0 0 {name=l67 lab=pbg}
C {lab_pin.sym} 1700 250 0 0 {name=l68 lab=ta}
C {lab_pin.sym} 1660 220 0 0 {name=l69 lab=vref}
C {lab_pin.sym} 1700 220 0 0 {name=l70 lab=vss}
T {matches MA1} 1720 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 0 0 0 {name=MA3 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1280 30 0 0 {name=l72 lab=ea}
C {lab_pin.sym} 1240 0 0 0 {name=l73 lab=ea}
C {lab_pin.sym} 1280 0 0 0 {name=l74 lab=vdd}
T {L 2u: load matching} 1300 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 0 0 0 {name=MA4 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1700 30 0 0 {name=l76 lab=pbg}
C {lab_pin.sym} 1660 0 0 0 {name=l77 lab=ea}
C {lab_pin.sym} 1700 0 0 0 {name=l78 lab=vdd}
T {matches MA3} 1720 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 440 0 0 {name=MA5 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 410 0 0 {name=l79 lab=ta}
C {lab_pin.sym} 1280 470 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 1240 440 0 0 {name=l81 lab=vbn_amp}
C {lab_pin.sym} 1280 440 0 0 {name=l82 lab=vss}
T {mirrors MB4, 5 uA} 1300 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=CB1 model=cap_mim_m3_1 W=30 L=33 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 2100 30 0 0 {name=l84 lab=pbg}
T {2 pF: dominant pole on pbg} 2140 40 0 0 0.15 0.15 {}
T {Start-up} 2520 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 0 0 0 {name=MS1 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 -30 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 2540 30 0 0 {name=l86 lab=st}
C {lab_pin.sym} 2500 0 0 0 {name=l87 lab=en_b}
C {lab_pin.sym} 2540 0 0 0 {name=l88 lab=vdd}
T {L 20u: sub-uA pull-up} 2560 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 220 0 0 {name=MS2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 190 0 0 {name=l89 lab=st}
C {lab_pin.sym} 2540 250 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 2500 220 0 0 {name=l91 lab=vref}
C {lab_pin.sym} 2540 220 0 0 {name=l92 lab=vss}
T {W 1u: releases once vref is up} 2560 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 220 0 0 {name=MS3 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 190 0 0 {name=l93 lab=pbg}
C {lab_pin.sym} 2960 250 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 2920 220 0 0 {name=l95 lab=st}
C {lab_pin.sym} 2960 220 0 0 {name=l96 lab=vss}
T {L 2u: kick limited to tens of uA} 2980 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 0 0 0 {name=MS4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 -30 0 0 {name=l97 lab=st}
C {lab_pin.sym} 2960 30 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 2920 0 0 0 {name=l99 lab=en_b}
C {lab_pin.sym} 2960 0 0 0 {name=l100 lab=vss}
T {min size: start-up off when disabled} 2980 40 0 0 0.15 0.15 {}
T {Current loop} 0 820 0 0 0.3 0.3 {}
T {R_b is RS2 to RS4, 246 kOhm of high_po 1.41u, the poly and width of R1 in lilac_lf} 1680 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=MI1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 850 0 0 {name=l101 lab=ei}
C {lab_pin.sym} 20 910 0 0 {name=l102 lab=ti}
C {lab_pin.sym} -20 880 0 0 {name=l103 lab=vref_fb}
C {lab_pin.sym} 20 880 0 0 {name=l104 lab=vss}
T {W 4u L 1u: matches core pair} 40 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 880 0 0 {name=MI2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 850 0 0 {name=l105 lab=pb}
C {lab_pin.sym} 440 910 0 0 {name=l106 lab=ti}
C {lab_pin.sym} 400 880 0 0 {name=l107 lab=vref}
C {lab_pin.sym} 440 880 0 0 {name=l108 lab=vss}
T {matches MI1} 460 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1100 0 0 {name=MI3 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 20 1130 0 0 {name=l110 lab=ei}
C {lab_pin.sym} -20 1100 0 0 {name=l111 lab=ei}
C {lab_pin.sym} 20 1100 0 0 {name=l112 lab=vdd}
T {L 2u: load matching} 40 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1100 0 0 {name=MI4 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 1070 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 440 1130 0 0 {name=l114 lab=pb}
C {lab_pin.sym} 400 1100 0 0 {name=l115 lab=ei}
C {lab_pin.sym} 440 1100 0 0 {name=l116 lab=vdd}
T {matches MI3} 460 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 880 0 0 {name=MI5 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 850 0 0 {name=l117 lab=ti}
C {lab_pin.sym} 860 910 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 820 880 0 0 {name=l119 lab=vbn_amp}
C {lab_pin.sym} 860 880 0 0 {name=l120 lab=vss}
T {mirrors MB4, 5 uA} 880 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 880 0 0 {name=MR L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 850 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 1280 910 0 0 {name=l122 lab=hi_raw}
C {lab_pin.sym} 1240 880 0 0 {name=l123 lab=pb}
C {lab_pin.sym} 1280 880 0 0 {name=l124 lab=vdd}
T {1 unit: 5 uA into string} 1300 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1680 880 0 0 {name=RS1 L=58.00 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1680 850 0 0 {name=l125 lab=hi_raw}
C {lab_pin.sym} 1680 910 0 0 {name=l126 lab=vref_fb}
C {lab_pin.sym} 1660 880 0 0 {name=l127 lab=vss}
T {13.6 kOhm: 1.3 V tap} 1720 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1680 1100 0 0 {name=RS2 L=287.04 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1680 1070 0 0 {name=l128 lab=vref_fb}
C {lab_pin.sym} 1680 1130 0 0 {name=l129 lab=mid_raw}
C {lab_pin.sym} 1660 1100 0 0 {name=l130 lab=vss}
T {66.4 kOhm: R_b top, vref tap} 1720 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1680 1320 0 0 {name=RS3A L=172.52 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1680 1290 0 0 {name=l131 lab=mid_raw}
C {lab_pin.sym} 1680 1350 0 0 {name=l132 lab=casc}
C {lab_pin.sym} 1660 1320 0 0 {name=l133 lab=vss}
T {40.0 kOhm: 0.9 V tap} 1720 1360 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1680 1540 0 0 {name=RS3B L=172.52 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1680 1510 0 0 {name=l134 lab=casc}
C {lab_pin.sym} 1680 1570 0 0 {name=l135 lab=lo_raw}
C {lab_pin.sym} 1660 1540 0 0 {name=l136 lab=vss}
T {40.0 kOhm: 0.7 V cascode tap} 1720 1580 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1680 1660 0 0 {name=RS4 L=432.80 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1680 1630 0 0 {name=l137 lab=lo_raw}
C {lab_pin.sym} 1680 1690 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 1660 1660 0 0 {name=l139 lab=vss}
T {100.0 kOhm: 0.5 V tap} 1720 1700 0 0 0.15 0.15 {}
T {Bias outputs} 2100 820 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 880 0 0 {name=MO1 L=2 W=8 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 850 0 0 {name=l140 lab=vdd}
C {lab_pin.sym} 2120 910 0 0 {name=l141 lab=c_cp}
C {lab_pin.sym} 2080 880 0 0 {name=l142 lab=pb}
C {lab_pin.sym} 2120 880 0 0 {name=l143 lab=vdd}
T {5 units: 25 uA} 2140 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1200 0 0 {name=MC1 L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 0 {name=l144 lab=c_cp}
C {lab_pin.sym} 2120 1230 0 0 {name=l145 lab=ibias_cp}
C {lab_pin.sym} 2080 1200 0 0 {name=l146 lab=casc}
C {lab_pin.sym} 2120 1200 0 0 {name=l147 lab=c_cp}
T {W 16u L 0.5u: holds MO drain near MR drain} 2140 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2520 880 0 0 {name=MO2 L=2 W=8 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2540 850 0 0 {name=l148 lab=vdd}
C {lab_pin.sym} 2540 910 0 0 {name=l149 lab=c_vco}
C {lab_pin.sym} 2500 880 0 0 {name=l150 lab=pb}
C {lab_pin.sym} 2540 880 0 0 {name=l151 lab=vdd}
T {5 units: 25 uA} 2560 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2520 1200 0 0 {name=MC2 L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2540 1170 0 0 {name=l152 lab=c_vco}
C {lab_pin.sym} 2540 1230 0 0 {name=l153 lab=ibias_vco}
C {lab_pin.sym} 2500 1200 0 0 {name=l154 lab=casc}
C {lab_pin.sym} 2540 1200 0 0 {name=l155 lab=c_vco}
T {W 16u L 0.5u: holds MO drain near MR drain} 2560 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2940 880 0 0 {name=MO3 L=2 W=8 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2960 850 0 0 {name=l156 lab=vdd}
C {lab_pin.sym} 2960 910 0 0 {name=l157 lab=c_mmd}
C {lab_pin.sym} 2920 880 0 0 {name=l158 lab=pb}
C {lab_pin.sym} 2960 880 0 0 {name=l159 lab=vdd}
T {5 units: 25 uA} 2980 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2940 1200 0 0 {name=MC3 L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2960 1170 0 0 {name=l160 lab=c_mmd}
C {lab_pin.sym} 2960 1230 0 0 {name=l161 lab=ibias_mmd}
C {lab_pin.sym} 2920 1200 0 0 {name=l162 lab=casc}
C {lab_pin.sym} 2960 1200 0 0 {name=l163 lab=c_mmd}
T {W 16u L 0.5u: holds MO drain near MR drain} 2980 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3360 880 0 0 {name=MO4 L=2 W=8 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3380 850 0 0 {name=l164 lab=vdd}
C {lab_pin.sym} 3380 910 0 0 {name=l165 lab=c_ob}
C {lab_pin.sym} 3340 880 0 0 {name=l166 lab=pb}
C {lab_pin.sym} 3380 880 0 0 {name=l167 lab=vdd}
T {5 units: 25 uA} 3400 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3360 1200 0 0 {name=MC4 L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3380 1170 0 0 {name=l168 lab=c_ob}
C {lab_pin.sym} 3380 1230 0 0 {name=l169 lab=ibias_ob}
C {lab_pin.sym} 3340 1200 0 0 {name=l170 lab=casc}
C {lab_pin.sym} 3380 1200 0 0 {name=l171 lab=c_ob}
T {W 16u L 0.5u: holds MO drain near MR drain} 3400 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1320 0 0 {name=MO5 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 1290 0 0 {name=l172 lab=vdd}
C {lab_pin.sym} 2120 1350 0 0 {name=l173 lab=vbn}
C {lab_pin.sym} 2080 1320 0 0 {name=l174 lab=pb}
C {lab_pin.sym} 2120 1320 0 0 {name=l175 lab=vdd}
T {1 unit: 5 uA buffer bias} 2140 1360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 1320 0 0 {name=MO6 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 1290 0 0 {name=l176 lab=vbn}
C {lab_pin.sym} 2540 1350 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 2500 1320 0 0 {name=l178 lab=vbn}
C {lab_pin.sym} 2540 1320 0 0 {name=l179 lab=vss}
T {W 2u L 2u: 5 uA unit} 2560 1360 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2940 1320 0 0 {name=CB2 model=cap_mim_m3_1 W=30 L=33 MF=1 spiceprefix=X}
C {lab_pin.sym} 2940 1290 0 0 {name=l180 lab=vdd}
C {lab_pin.sym} 2940 1350 0 0 {name=l181 lab=pb}
T {2 pF: dominant pole on pb} 2980 1360 0 0 0.15 0.15 {}
T {v_hi buffer} 0 1700 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1760 0 0 {name=MH1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1730 0 0 {name=l182 lab=h1}
C {lab_pin.sym} 20 1790 0 0 {name=l183 lab=th}
C {lab_pin.sym} -20 1760 0 0 {name=l184 lab=v_hi}
C {lab_pin.sym} 20 1760 0 0 {name=l185 lab=vss}
T {W 4u L 1u: input pair at 1.3 V} 40 1800 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1760 0 0 {name=MH2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1730 0 0 {name=l186 lab=xh}
C {lab_pin.sym} 440 1790 0 0 {name=l187 lab=th}
C {lab_pin.sym} 400 1760 0 0 {name=l188 lab=hi_raw}
C {lab_pin.sym} 440 1760 0 0 {name=l189 lab=vss}
T {matches MH1} 460 1800 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1980 0 0 {name=MH3 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1950 0 0 {name=l190 lab=vdd}
C {lab_pin.sym} 20 2010 0 0 {name=l191 lab=h1}
C {lab_pin.sym} -20 1980 0 0 {name=l192 lab=h1}
C {lab_pin.sym} 20 1980 0 0 {name=l193 lab=vdd}
T {L 0.5u: same L as output MH6} 40 2020 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1980 0 0 {name=MH4 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 1950 0 0 {name=l194 lab=vdd}
C {lab_pin.sym} 440 2010 0 0 {name=l195 lab=xh}
C {lab_pin.sym} 400 1980 0 0 {name=l196 lab=h1}
C {lab_pin.sym} 440 1980 0 0 {name=l197 lab=vdd}
T {matches MH3} 460 2020 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1760 0 0 {name=MH5 L=2 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1730 0 0 {name=l198 lab=th}
C {lab_pin.sym} 860 1790 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 820 1760 0 0 {name=l200 lab=vbn}
C {lab_pin.sym} 860 1760 0 0 {name=l201 lab=vss}
T {2 units: 10 uA tail} 880 1800 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 1980 0 0 {name=MH6 L=0.5 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 1950 0 0 {name=l202 lab=vdd}
C {lab_pin.sym} 1280 2010 0 0 {name=l203 lab=v_hi}
C {lab_pin.sym} 1240 1980 0 0 {name=l204 lab=xh}
C {lab_pin.sym} 1280 1980 0 0 {name=l205 lab=vdd}
T {W 32u: sources 0.3 mA on a step} 1300 2020 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1760 0 0 {name=MH7 L=2 W=2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1730 0 0 {name=l206 lab=v_hi}
C {lab_pin.sym} 1280 1790 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 1240 1760 0 0 {name=l208 lab=vbn}
C {lab_pin.sym} 1280 1760 0 0 {name=l209 lab=vss}
T {8 units: 40 uA sink} 1300 1800 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 1760 0 0 {name=CH model=cap_mim_m3_1 W=30 L=33 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 1730 0 0 {name=l210 lab=xh}
C {lab_pin.sym} 1680 1790 0 0 {name=l211 lab=v_hi}
T {2 pF Miller} 1720 1800 0 0 0.15 0.15 {}
T {v_mid buffer} 2100 1700 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 1760 0 0 {name=MM1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 1730 0 0 {name=l212 lab=m1}
C {lab_pin.sym} 2120 1790 0 0 {name=l213 lab=tm}
C {lab_pin.sym} 2080 1760 0 0 {name=l214 lab=v_mid}
C {lab_pin.sym} 2120 1760 0 0 {name=l215 lab=vss}
T {W 4u L 1u: input pair at 0.9 V} 2140 1800 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2520 1760 0 0 {name=MM2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2540 1730 0 0 {name=l216 lab=xm}
C {lab_pin.sym} 2540 1790 0 0 {name=l217 lab=tm}
C {lab_pin.sym} 2500 1760 0 0 {name=l218 lab=mid_raw}
C {lab_pin.sym} 2540 1760 0 0 {name=l219 lab=vss}
T {matches MM1} 2560 1800 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1980 0 0 {name=MM3 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 1950 0 0 {name=l220 lab=vdd}
C {lab_pin.sym} 2120 2010 0 0 {name=l221 lab=m1}
C {lab_pin.sym} 2080 1980 0 0 {name=l222 lab=m1}
C {lab_pin.sym} 2120 1980 0 0 {name=l223 lab=vdd}
T {L 0.5u: same L as output MM6} 2140 2020 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2520 1980 0 0 {name=MM4 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2540 1950 0 0 {name=l224 lab=vdd}
C {lab_pin.sym} 2540 2010 0 0 {name=l225 lab=xm}
C {lab_pin.sym} 2500 1980 0 0 {name=l226 lab=m1}
C {lab_pin.sym} 2540 1980 0 0 {name=l227 lab=vdd}
T {matches MM3} 2560 2020 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 1760 0 0 {name=MM5 L=2 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 1730 0 0 {name=l228 lab=tm}
C {lab_pin.sym} 2960 1790 0 0 {name=l229 lab=vss}
C {lab_pin.sym} 2920 1760 0 0 {name=l230 lab=vbn}
C {lab_pin.sym} 2960 1760 0 0 {name=l231 lab=vss}
T {2 units: 10 uA tail} 2980 1800 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3360 1980 0 0 {name=MM6 L=0.5 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3380 1950 0 0 {name=l232 lab=vdd}
C {lab_pin.sym} 3380 2010 0 0 {name=l233 lab=v_mid}
C {lab_pin.sym} 3340 1980 0 0 {name=l234 lab=xm}
C {lab_pin.sym} 3380 1980 0 0 {name=l235 lab=vdd}
T {W 48u: balances 60 uA sink} 3400 2020 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3360 1760 0 0 {name=MM7 L=2 W=2 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 1730 0 0 {name=l236 lab=v_mid}
C {lab_pin.sym} 3380 1790 0 0 {name=l237 lab=vss}
C {lab_pin.sym} 3340 1760 0 0 {name=l238 lab=vbn}
C {lab_pin.sym} 3380 1760 0 0 {name=l239 lab=vss}
T {12 units: 60 uA sink} 3400 1800 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3780 1760 0 0 {name=CM model=cap_mim_m3_1 W=30 L=33 MF=1 spiceprefix=X}
C {lab_pin.sym} 3780 1730 0 0 {name=l240 lab=xm}
C {lab_pin.sym} 3780 1790 0 0 {name=l241 lab=v_mid}
T {2 pF Miller} 3820 1800 0 0 0.15 0.15 {}
T {v_lo buffer} 0 2360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2420 0 0 {name=ML1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2390 0 0 {name=l242 lab=tl}
C {lab_pin.sym} 20 2450 0 0 {name=l243 lab=l1}
C {lab_pin.sym} -20 2420 0 0 {name=l244 lab=v_lo}
C {lab_pin.sym} 20 2420 0 0 {name=l245 lab=tl}
T {W 4u L 1u: pair at 0.5 V, own well} 40 2460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 2420 0 0 {name=ML2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 2390 0 0 {name=l246 lab=tl}
C {lab_pin.sym} 440 2450 0 0 {name=l247 lab=xl}
C {lab_pin.sym} 400 2420 0 0 {name=l248 lab=lo_raw}
C {lab_pin.sym} 440 2420 0 0 {name=l249 lab=tl}
T {matches ML1} 460 2460 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2640 0 0 {name=ML3 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2610 0 0 {name=l250 lab=l1}
C {lab_pin.sym} 20 2670 0 0 {name=l251 lab=vss}
C {lab_pin.sym} -20 2640 0 0 {name=l252 lab=l1}
C {lab_pin.sym} 20 2640 0 0 {name=l253 lab=vss}
T {L 0.5u: same L as output ML6} 40 2680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2640 0 0 {name=ML4 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2610 0 0 {name=l254 lab=xl}
C {lab_pin.sym} 440 2670 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 400 2640 0 0 {name=l256 lab=l1}
C {lab_pin.sym} 440 2640 0 0 {name=l257 lab=vss}
T {matches ML3} 460 2680 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 2420 0 0 {name=ML5 L=2 W=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 2390 0 0 {name=l258 lab=vdd}
C {lab_pin.sym} 860 2450 0 0 {name=l259 lab=tl}
C {lab_pin.sym} 820 2420 0 0 {name=l260 lab=pb}
C {lab_pin.sym} 860 2420 0 0 {name=l261 lab=vdd}
T {2 units: 10 uA tail} 880 2460 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2640 0 0 {name=ML6 L=0.5 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2610 0 0 {name=l262 lab=v_lo}
C {lab_pin.sym} 1280 2670 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 1240 2640 0 0 {name=l264 lab=xl}
C {lab_pin.sym} 1280 2640 0 0 {name=l265 lab=vss}
T {W 32u: sinks 0.3 mA hot within gate headroom} 1300 2680 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 2420 0 0 {name=ML7 L=2 W=8 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 2390 0 0 {name=l266 lab=vdd}
C {lab_pin.sym} 1280 2450 0 0 {name=l267 lab=v_lo}
C {lab_pin.sym} 1240 2420 0 0 {name=l268 lab=pb}
C {lab_pin.sym} 1280 2420 0 0 {name=l269 lab=vdd}
T {8 units: 40 uA source} 1300 2460 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 2420 0 0 {name=CL model=cap_mim_m3_1 W=30 L=33 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 2390 0 0 {name=l270 lab=xl}
C {lab_pin.sym} 1680 2450 0 0 {name=l271 lab=v_lo}
T {2 pF Miller} 1720 2460 0 0 0.15 0.15 {}
T {Estimated wire loads} 4400 -760 0 0 0.3 0.3 {}
T {Removed when the block is drawn. Signal routes are met2 at minimum width, 0.1 fF/um; tank routes are 2 um met3, 0.15 fF/um.} 4400 -720 0 0 0.15 0.15 {}
C {capa.sym} 4400 -600 0 0 {name=Cw_ibias_cp value=4f m=1}
C {lab_pin.sym} 4400 -630 0 0 {name=lw901 lab=ibias_cp}
C {lab_pin.sym} 4400 -570 0 0 {name=lw902 lab=vss}
T {40 um} 4430 -560 0 0 0.15 0.15 {}
C {capa.sym} 4700 -600 0 0 {name=Cw_ibias_vco value=4f m=1}
C {lab_pin.sym} 4700 -630 0 0 {name=lw903 lab=ibias_vco}
C {lab_pin.sym} 4700 -570 0 0 {name=lw904 lab=vss}
T {40 um} 4730 -560 0 0 0.15 0.15 {}
C {capa.sym} 5000 -600 0 0 {name=Cw_ibias_mmd value=4f m=1}
C {lab_pin.sym} 5000 -630 0 0 {name=lw905 lab=ibias_mmd}
C {lab_pin.sym} 5000 -570 0 0 {name=lw906 lab=vss}
T {40 um} 5030 -560 0 0 0.15 0.15 {}
C {capa.sym} 5300 -600 0 0 {name=Cw_ibias_ob value=4f m=1}
C {lab_pin.sym} 5300 -630 0 0 {name=lw907 lab=ibias_ob}
C {lab_pin.sym} 5300 -570 0 0 {name=lw908 lab=vss}
T {40 um} 5330 -560 0 0 0.15 0.15 {}
C {capa.sym} 4400 -440 0 0 {name=Cw_v_lo value=4f m=1}
C {lab_pin.sym} 4400 -470 0 0 {name=lw909 lab=v_lo}
C {lab_pin.sym} 4400 -410 0 0 {name=lw910 lab=vss}
T {40 um} 4430 -400 0 0 0.15 0.15 {}
C {capa.sym} 4700 -440 0 0 {name=Cw_v_mid value=4f m=1}
C {lab_pin.sym} 4700 -470 0 0 {name=lw911 lab=v_mid}
C {lab_pin.sym} 4700 -410 0 0 {name=lw912 lab=vss}
T {40 um} 4730 -400 0 0 0.15 0.15 {}
C {capa.sym} 5000 -440 0 0 {name=Cw_v_hi value=4f m=1}
C {lab_pin.sym} 5000 -470 0 0 {name=lw913 lab=v_hi}
C {lab_pin.sym} 5000 -410 0 0 {name=lw914 lab=vss}
T {40 um} 5030 -400 0 0 0.15 0.15 {}
C {capa.sym} 5300 -440 0 0 {name=Cw_vref value=6f m=1}
C {lab_pin.sym} 5300 -470 0 0 {name=lw915 lab=vref}
C {lab_pin.sym} 5300 -410 0 0 {name=lw916 lab=vss}
T {60 um} 5330 -400 0 0 0.15 0.15 {}
C {capa.sym} 4400 -280 0 0 {name=Cw_pb value=15f m=1}
C {lab_pin.sym} 4400 -310 0 0 {name=lw917 lab=pb}
C {lab_pin.sym} 4400 -250 0 0 {name=lw918 lab=vss}
T {150 um} 4430 -240 0 0 0.15 0.15 {}
C {capa.sym} 4700 -280 0 0 {name=Cw_casc value=15f m=1}
C {lab_pin.sym} 4700 -310 0 0 {name=lw919 lab=casc}
C {lab_pin.sym} 4700 -250 0 0 {name=lw920 lab=vss}
T {150 um} 4730 -240 0 0 0.15 0.15 {}
C {capa.sym} 5000 -280 0 0 {name=Cw_vbn value=8f m=1}
C {lab_pin.sym} 5000 -310 0 0 {name=lw921 lab=vbn}
C {lab_pin.sym} 5000 -250 0 0 {name=lw922 lab=vss}
T {80 um} 5030 -240 0 0 0.15 0.15 {}
C {capa.sym} 5300 -280 0 0 {name=Cw_en value=10f m=1}
C {lab_pin.sym} 5300 -310 0 0 {name=lw923 lab=en}
C {lab_pin.sym} 5300 -250 0 0 {name=lw924 lab=vss}
T {100 um} 5330 -240 0 0 0.15 0.15 {}
C {capa.sym} 4400 -120 0 0 {name=Cw_en_b value=10f m=1}
C {lab_pin.sym} 4400 -150 0 0 {name=lw925 lab=en_b}
C {lab_pin.sym} 4400 -90 0 0 {name=lw926 lab=vss}
T {100 um} 4430 -80 0 0 0.15 0.15 {}
