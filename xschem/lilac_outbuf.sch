v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lilac_outbuf.sch  CML pre-amplifier and CMOS clock drivers} -500 -900 0 0 0.5 0.5 {}
L 4 -500 -910 4600 -910 {}
L 4 -500 -850 4600 -850 {}
C {ipin.sym} -500 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} -500 -560 0 0 {name=p2 lab=inn}
C {ipin.sym} -500 -520 0 0 {name=p3 lab=en}
C {ipin.sym} -500 -480 0 0 {name=p4 lab=ibias}
C {opin.sym} -500 -440 0 0 {name=p5 lab=clk_p}
C {opin.sym} -500 -400 0 0 {name=p6 lab=clk_n}
C {iopin.sym} -500 -360 0 0 {name=p7 lab=vdd}
C {iopin.sym} -500 -320 0 0 {name=p8 lab=vss}
T {Bias and enable} 0 -700 0 0 0.4 0.4 {}
T {CML pre-amplifier} 1400 -700 0 0 0.4 0.4 {}
T {CML to CMOS, clk_p side} 0 300 0 0 0.4 0.4 {}
T {CML to CMOS, clk_n side} 0 1300 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -550 0 0 {name=MB0 L=0.5 W=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -580 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -520 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -550 0 0 {name=l3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -550 0 1 {name=l4 sig_type=std_logic lab=vss}
T {MB0: W 2u L 0.5u: unit of the tail mirror, Vdsat near 0.15 V} 140 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -390 0 0 {name=MB1 L=0.15 W=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -420 0 1 {name=l5 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -360 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -390 0 0 {name=l7 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 20 -390 0 1 {name=l8 sig_type=std_logic lab=vss}
T {MB1: W 1u: pulls the mirror gate to vss when disabled} 140 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -230 0 0 {name=MB2 L=0.15 W=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -260 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -200 0 1 {name=l10 sig_type=std_logic lab=en_b}
C {lab_pin.sym} -20 -230 0 0 {name=l11 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -230 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {MB2: W 1u: enable inverter} 140 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -70 0 0 {name=MB3 L=0.15 W=0.5 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -100 0 1 {name=l13 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 20 -40 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -70 0 0 {name=l15 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -70 0 1 {name=l16 sig_type=std_logic lab=vss}
T {MB3: W 0.5u: enable inverter} 140 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 -550 0 0 {name=RB1 L=19.58 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 700 -580 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 -520 0 1 {name=l18 sig_type=std_logic lab=vgate}
C {lab_pin.sym} 680 -550 0 0 {name=l19 sig_type=std_logic lab=vss}
T {RB1: 20.4 kOhm: vgate near 0.65 vdd, 30 uA with RB2} 820 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 -390 0 0 {name=RB2 L=38.11 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 700 -420 0 1 {name=l20 sig_type=std_logic lab=vgate}
C {lab_pin.sym} 700 -360 0 1 {name=l21 sig_type=std_logic lab=vgate_foot}
C {lab_pin.sym} 680 -390 0 0 {name=l22 sig_type=std_logic lab=vss}
T {RB2: 38.9 kOhm: sets vgate with RB1} 820 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 -230 0 0 {name=MB4 L=0.15 W=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 -260 0 1 {name=l23 sig_type=std_logic lab=vgate_foot}
C {lab_pin.sym} 700 -200 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 -230 0 0 {name=l25 sig_type=std_logic lab=en}
C {lab_pin.sym} 700 -230 0 1 {name=l26 sig_type=std_logic lab=vss}
T {MB4: W 1u: cuts the divider current when disabled} 820 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -70 0 0 {name=CB0 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 700 -100 0 1 {name=l27 sig_type=std_logic lab=vgate}
C {lab_pin.sym} 700 -40 0 1 {name=l28 sig_type=std_logic lab=vss}
T {CB0: 200 fF: quiet gate bias} 820 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -550 0 0 {name=CI1 W=8 L=8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1400 -580 0 1 {name=l29 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1400 -520 0 1 {name=l30 sig_type=std_logic lab=gate_p}
T {CI1: 128 fF: with CS1 passes half the tank swing} 1520 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -390 0 0 {name=CI2 W=8 L=8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1400 -420 0 1 {name=l31 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1400 -360 0 1 {name=l32 sig_type=std_logic lab=gate_n}
T {CI2: 128 fF: matches CI1} 1520 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -550 0 0 {name=CS1 W=8 L=8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2100 -580 0 1 {name=l33 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 2100 -520 0 1 {name=l34 sig_type=std_logic lab=vss}
T {CS1: 128 fF: smaller gate swing keeps the tail node quiet} 2220 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -390 0 0 {name=CS2 W=8 L=8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2100 -420 0 1 {name=l35 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 2100 -360 0 1 {name=l36 sig_type=std_logic lab=vss}
T {CS2: 128 fF: matches CS1} 2220 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 -230 0 0 {name=RG1 L=28.47 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -260 0 1 {name=l37 sig_type=std_logic lab=vgate}
C {lab_pin.sym} 1400 -200 0 1 {name=l38 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 1380 -230 0 0 {name=l39 sig_type=std_logic lab=vss}
T {RG1: 29.3 kOhm: input corner near 20 MHz} 1520 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 -70 0 0 {name=RG2 L=28.47 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -100 0 1 {name=l40 sig_type=std_logic lab=vgate}
C {lab_pin.sym} 1400 -40 0 1 {name=l41 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 1380 -70 0 0 {name=l42 sig_type=std_logic lab=vss}
T {RG2: 29.3 kOhm: matches RG1} 1520 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2800 -550 0 0 {name=RL1 L=2.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 -580 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2800 -520 0 1 {name=l44 sig_type=std_logic lab=pre_n}
C {lab_pin.sym} 2780 -550 0 0 {name=l45 sig_type=std_logic lab=vss}
T {RL1: 780 Ohm: 0.75 V swing per side, pole above 6 GHz} 2920 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2800 -390 0 0 {name=RL2 L=2.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 -420 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2800 -360 0 1 {name=l47 sig_type=std_logic lab=pre_p}
C {lab_pin.sym} 2780 -390 0 0 {name=l48 sig_type=std_logic lab=vss}
T {RL2: 780 Ohm: matches RL1} 2920 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -230 0 0 {name=MI1 L=0.15 W=8 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -260 0 1 {name=l49 sig_type=std_logic lab=pre_n}
C {lab_pin.sym} 2820 -200 0 1 {name=l50 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2780 -230 0 0 {name=l51 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 2820 -230 0 1 {name=l52 sig_type=std_logic lab=vss}
T {MI1: W 8u: switches the full tail at 0.3 V differential} 2940 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -70 0 0 {name=MI2 L=0.15 W=8 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -100 0 1 {name=l53 sig_type=std_logic lab=pre_p}
C {lab_pin.sym} 2820 -40 0 1 {name=l54 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2780 -70 0 0 {name=l55 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 2820 -70 0 1 {name=l56 sig_type=std_logic lab=vss}
T {MI2: W 8u: matches MI1} 2940 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 90 0 0 {name=MT0 L=0.5 W=2 mult=40 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 60 0 1 {name=l57 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2820 120 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2780 90 0 0 {name=l59 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2820 90 0 1 {name=l60 sig_type=std_logic lab=vss}
T {MT0: m 40: 1 mA tail from 25 uA} 2940 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=CCP W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l61 sig_type=std_logic lab=pre_p}
C {lab_pin.sym} 0 430 0 1 {name=l62 sig_type=std_logic lab=in1_p}
T {CCP: 200 fF: about 10x the stage 1 gate load} 120 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 560 0 0 {name=RFP L=50.71 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 530 0 1 {name=l63 sig_type=std_logic lab=in1_p}
C {lab_pin.sym} 0 590 0 1 {name=l64 sig_type=std_logic lab=out1_p}
C {lab_pin.sym} -20 560 0 0 {name=l65 sig_type=std_logic lab=vss}
T {RFP: 51.4 kOhm: holds stage 1 at its own threshold} 120 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 400 0 0 {name=MP1P L=0.15 W=12 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 370 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 430 0 1 {name=l67 sig_type=std_logic lab=out1_p}
C {lab_pin.sym} 680 400 0 0 {name=l68 sig_type=std_logic lab=in1_p}
C {lab_pin.sym} 720 400 0 1 {name=l69 sig_type=std_logic lab=vdd}
T {MP1P: W 12u: full swing at ss -40 C 1.71 V, P/N 2} 840 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 560 0 0 {name=MQ1P L=0.15 W=0.42 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 530 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 590 0 1 {name=l71 sig_type=std_logic lab=out1_p}
C {lab_pin.sym} 680 560 0 0 {name=l72 sig_type=std_logic lab=en}
C {lab_pin.sym} 720 560 0 1 {name=l73 sig_type=std_logic lab=vdd}
T {MQ1P: W 0.42u: holds the output high when disabled} 840 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 720 0 0 {name=MN1P L=0.15 W=6 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 690 0 1 {name=l74 sig_type=std_logic lab=out1_p}
C {lab_pin.sym} 720 750 0 1 {name=l75 sig_type=std_logic lab=foot1_p}
C {lab_pin.sym} 680 720 0 0 {name=l76 sig_type=std_logic lab=in1_p}
C {lab_pin.sym} 720 720 0 1 {name=l77 sig_type=std_logic lab=vss}
T {MN1P: W 6u: area for threshold matching} 840 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 880 0 0 {name=MF1P L=0.15 W=12 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 850 0 1 {name=l78 sig_type=std_logic lab=foot1_p}
C {lab_pin.sym} 720 910 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 880 0 0 {name=l80 sig_type=std_logic lab=en}
C {lab_pin.sym} 720 880 0 1 {name=l81 sig_type=std_logic lab=vss}
T {MF1P: W 12u: enable foot, wide to keep the threshold} 840 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 400 0 0 {name=MP2P L=0.15 W=12 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 430 0 1 {name=l83 sig_type=std_logic lab=out2_p}
C {lab_pin.sym} 1380 400 0 0 {name=l84 sig_type=std_logic lab=out1_p}
C {lab_pin.sym} 1420 400 0 1 {name=l85 sig_type=std_logic lab=vdd}
T {MP2P: W 12u: area for threshold matching, P/N 2} 1540 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 560 0 0 {name=MQ2P L=0.15 W=0.42 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 530 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 590 0 1 {name=l87 sig_type=std_logic lab=out2_p}
C {lab_pin.sym} 1380 560 0 0 {name=l88 sig_type=std_logic lab=en}
C {lab_pin.sym} 1420 560 0 1 {name=l89 sig_type=std_logic lab=vdd}
T {MQ2P: W 0.42u: holds the output high when disabled} 1540 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 720 0 0 {name=MN2P L=0.15 W=6 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 690 0 1 {name=l90 sig_type=std_logic lab=out2_p}
C {lab_pin.sym} 1420 750 0 1 {name=l91 sig_type=std_logic lab=foot2_p}
C {lab_pin.sym} 1380 720 0 0 {name=l92 sig_type=std_logic lab=out1_p}
C {lab_pin.sym} 1420 720 0 1 {name=l93 sig_type=std_logic lab=vss}
T {MN2P: W 6u: area for threshold matching} 1540 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 880 0 0 {name=MF2P L=0.15 W=12 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 850 0 1 {name=l94 sig_type=std_logic lab=foot2_p}
C {lab_pin.sym} 1420 910 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 880 0 0 {name=l96 sig_type=std_logic lab=en}
C {lab_pin.sym} 1420 880 0 1 {name=l97 sig_type=std_logic lab=vss}
T {MF2P: W 12u: enable foot, wide to keep the threshold} 1540 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 400 0 0 {name=MP3P L=0.15 W=16 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 370 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 430 0 1 {name=l99 sig_type=std_logic lab=out3_p}
C {lab_pin.sym} 2080 400 0 0 {name=l100 sig_type=std_logic lab=out2_p}
C {lab_pin.sym} 2120 400 0 1 {name=l101 sig_type=std_logic lab=vdd}
T {MP3P: W 16u: taper into the driver} 2240 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 560 0 0 {name=MN3P L=0.15 W=8 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 530 0 1 {name=l102 sig_type=std_logic lab=out3_p}
C {lab_pin.sym} 2120 590 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 560 0 0 {name=l104 sig_type=std_logic lab=out2_p}
C {lab_pin.sym} 2120 560 0 1 {name=l105 sig_type=std_logic lab=vss}
T {MN3P: W 8u: taper into the driver} 2240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 400 0 0 {name=MP4P L=0.15 W=24 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 370 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 430 0 1 {name=l107 sig_type=std_logic lab=clk_p}
C {lab_pin.sym} 2780 400 0 0 {name=l108 sig_type=std_logic lab=out3_p}
C {lab_pin.sym} 2820 400 0 1 {name=l109 sig_type=std_logic lab=vdd}
T {MP4P: W 24u: P/N 2.2 centres the duty from ss -40 C to ss 125 C at 1.71 V} 2940 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 560 0 0 {name=MN4P L=0.15 W=11 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 530 0 1 {name=l110 sig_type=std_logic lab=clk_p}
C {lab_pin.sym} 2820 590 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2780 560 0 0 {name=l112 sig_type=std_logic lab=out3_p}
C {lab_pin.sym} 2820 560 0 1 {name=l113 sig_type=std_logic lab=vss}
T {MN4P: W 11u: drives clkinv_4 and 40 fF of wire} 2940 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1400 0 0 {name=CCN W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 1370 0 1 {name=l114 sig_type=std_logic lab=pre_n}
C {lab_pin.sym} 0 1430 0 1 {name=l115 sig_type=std_logic lab=in1_n}
T {CCN: 200 fF: about 10x the stage 1 gate load} 120 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1560 0 0 {name=RFN L=50.71 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1530 0 1 {name=l116 sig_type=std_logic lab=in1_n}
C {lab_pin.sym} 0 1590 0 1 {name=l117 sig_type=std_logic lab=out1_n}
C {lab_pin.sym} -20 1560 0 0 {name=l118 sig_type=std_logic lab=vss}
T {RFN: 51.4 kOhm: holds stage 1 at its own threshold} 120 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1400 0 0 {name=MP1N L=0.15 W=12 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1370 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 1430 0 1 {name=l120 sig_type=std_logic lab=out1_n}
C {lab_pin.sym} 680 1400 0 0 {name=l121 sig_type=std_logic lab=in1_n}
C {lab_pin.sym} 720 1400 0 1 {name=l122 sig_type=std_logic lab=vdd}
T {MP1N: W 12u: full swing at ss -40 C 1.71 V, P/N 2} 840 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1560 0 0 {name=MQ1N L=0.15 W=0.42 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1530 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 1590 0 1 {name=l124 sig_type=std_logic lab=out1_n}
C {lab_pin.sym} 680 1560 0 0 {name=l125 sig_type=std_logic lab=en}
C {lab_pin.sym} 720 1560 0 1 {name=l126 sig_type=std_logic lab=vdd}
T {MQ1N: W 0.42u: holds the output high when disabled} 840 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1720 0 0 {name=MN1N L=0.15 W=6 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1690 0 1 {name=l127 sig_type=std_logic lab=out1_n}
C {lab_pin.sym} 720 1750 0 1 {name=l128 sig_type=std_logic lab=foot1_n}
C {lab_pin.sym} 680 1720 0 0 {name=l129 sig_type=std_logic lab=in1_n}
C {lab_pin.sym} 720 1720 0 1 {name=l130 sig_type=std_logic lab=vss}
T {MN1N: W 6u: area for threshold matching} 840 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1880 0 0 {name=MF1N L=0.15 W=12 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1850 0 1 {name=l131 sig_type=std_logic lab=foot1_n}
C {lab_pin.sym} 720 1910 0 1 {name=l132 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 1880 0 0 {name=l133 sig_type=std_logic lab=en}
C {lab_pin.sym} 720 1880 0 1 {name=l134 sig_type=std_logic lab=vss}
T {MF1N: W 12u: enable foot, wide to keep the threshold} 840 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1400 0 0 {name=MP2N L=0.15 W=12 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1370 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1430 0 1 {name=l136 sig_type=std_logic lab=out2_n}
C {lab_pin.sym} 1380 1400 0 0 {name=l137 sig_type=std_logic lab=out1_n}
C {lab_pin.sym} 1420 1400 0 1 {name=l138 sig_type=std_logic lab=vdd}
T {MP2N: W 12u: area for threshold matching, P/N 2} 1540 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1560 0 0 {name=MQ2N L=0.15 W=0.42 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1530 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1590 0 1 {name=l140 sig_type=std_logic lab=out2_n}
C {lab_pin.sym} 1380 1560 0 0 {name=l141 sig_type=std_logic lab=en}
C {lab_pin.sym} 1420 1560 0 1 {name=l142 sig_type=std_logic lab=vdd}
T {MQ2N: W 0.42u: holds the output high when disabled} 1540 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1720 0 0 {name=MN2N L=0.15 W=6 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1690 0 1 {name=l143 sig_type=std_logic lab=out2_n}
C {lab_pin.sym} 1420 1750 0 1 {name=l144 sig_type=std_logic lab=foot2_n}
C {lab_pin.sym} 1380 1720 0 0 {name=l145 sig_type=std_logic lab=out1_n}
C {lab_pin.sym} 1420 1720 0 1 {name=l146 sig_type=std_logic lab=vss}
T {MN2N: W 6u: area for threshold matching} 1540 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1880 0 0 {name=MF2N L=0.15 W=12 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1850 0 1 {name=l147 sig_type=std_logic lab=foot2_n}
C {lab_pin.sym} 1420 1910 0 1 {name=l148 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 1880 0 0 {name=l149 sig_type=std_logic lab=en}
C {lab_pin.sym} 1420 1880 0 1 {name=l150 sig_type=std_logic lab=vss}
T {MF2N: W 12u: enable foot, wide to keep the threshold} 1540 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1400 0 0 {name=MP3N L=0.15 W=16 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1370 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 1430 0 1 {name=l152 sig_type=std_logic lab=out3_n}
C {lab_pin.sym} 2080 1400 0 0 {name=l153 sig_type=std_logic lab=out2_n}
C {lab_pin.sym} 2120 1400 0 1 {name=l154 sig_type=std_logic lab=vdd}
T {MP3N: W 16u: taper into the driver} 2240 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1560 0 0 {name=MN3N L=0.15 W=8 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1530 0 1 {name=l155 sig_type=std_logic lab=out3_n}
C {lab_pin.sym} 2120 1590 0 1 {name=l156 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 1560 0 0 {name=l157 sig_type=std_logic lab=out2_n}
C {lab_pin.sym} 2120 1560 0 1 {name=l158 sig_type=std_logic lab=vss}
T {MN3N: W 8u: taper into the driver} 2240 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1400 0 0 {name=MP4N L=0.15 W=24 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1370 0 1 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 1430 0 1 {name=l160 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 2780 1400 0 0 {name=l161 sig_type=std_logic lab=out3_n}
C {lab_pin.sym} 2820 1400 0 1 {name=l162 sig_type=std_logic lab=vdd}
T {MP4N: W 24u: matches MP4P} 2940 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1560 0 0 {name=MN4N L=0.15 W=11 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1530 0 1 {name=l163 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 2820 1590 0 1 {name=l164 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2780 1560 0 0 {name=l165 sig_type=std_logic lab=out3_n}
C {lab_pin.sym} 2820 1560 0 1 {name=l166 sig_type=std_logic lab=vss}
T {MN4N: W 11u: matches MN4P} 2940 1540 0 0 0.2 0.2 {}
T {Estimated wire loads, 0.1 fF/um} 3700 -700 0 0 0.4 0.4 {}
C {capa.sym} 3700 -550 0 0 {name=Cw1 value=2.5f m=1}
C {lab_pin.sym} 3700 -580 0 1 {name=l200 sig_type=std_logic lab=inp}
C {lab_pin.sym} 3700 -520 0 1 {name=l201 sig_type=std_logic lab=vss}
T {Cw1: inp: 25 um of met2, pin to CI1, 2.5 fF} 3820 -570 0 0 0.2 0.2 {}
C {capa.sym} 3700 -390 0 0 {name=Cw2 value=2.5f m=1}
C {lab_pin.sym} 3700 -420 0 1 {name=l202 sig_type=std_logic lab=inn}
C {lab_pin.sym} 3700 -360 0 1 {name=l203 sig_type=std_logic lab=vss}
T {Cw2: inn: 25 um of met2, pin to CI2, 2.5 fF} 3820 -410 0 0 0.2 0.2 {}
C {capa.sym} 3700 -230 0 0 {name=Cw3 value=4f m=1}
C {lab_pin.sym} 3700 -260 0 1 {name=l204 sig_type=std_logic lab=pre_p}
C {lab_pin.sym} 3700 -200 0 1 {name=l205 sig_type=std_logic lab=vss}
T {Cw3: pre_p: 40 um of met1, pre-amplifier to CCP, 4 fF} 3820 -250 0 0 0.2 0.2 {}
C {capa.sym} 3700 -70 0 0 {name=Cw4 value=4f m=1}
C {lab_pin.sym} 3700 -100 0 1 {name=l206 sig_type=std_logic lab=pre_n}
C {lab_pin.sym} 3700 -40 0 1 {name=l207 sig_type=std_logic lab=vss}
T {Cw4: pre_n: 40 um of met1, pre-amplifier to CCN, 4 fF} 3820 -90 0 0 0.2 0.2 {}
C {capa.sym} 3700 90 0 0 {name=Cw5 value=2f m=1}
C {lab_pin.sym} 3700 60 0 1 {name=l208 sig_type=std_logic lab=clk_p}
C {lab_pin.sym} 3700 120 0 1 {name=l209 sig_type=std_logic lab=vss}
T {Cw5: clk_p: 20 um of met2, driver to pin, 2 fF} 3820 70 0 0 0.2 0.2 {}
C {capa.sym} 3700 250 0 0 {name=Cw6 value=2f m=1}
C {lab_pin.sym} 3700 220 0 1 {name=l210 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 3700 280 0 1 {name=l211 sig_type=std_logic lab=vss}
T {Cw6: clk_n: 20 um of met2, driver to pin, 2 fF} 3820 230 0 0 0.2 0.2 {}
C {capa.sym} 3700 410 0 0 {name=Cw7 value=4f m=1}
C {lab_pin.sym} 3700 380 0 1 {name=l212 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3700 440 0 1 {name=l213 sig_type=std_logic lab=vss}
T {Cw7: ibias: 40 um of met1, pin to MB0 and MT0, 4 fF} 3820 390 0 0 0.2 0.2 {}
C {capa.sym} 3700 570 0 0 {name=Cw8 value=3f m=1}
C {lab_pin.sym} 3700 540 0 1 {name=l214 sig_type=std_logic lab=vgate}
C {lab_pin.sym} 3700 600 0 1 {name=l215 sig_type=std_logic lab=vss}
T {Cw8: vgate: 30 um of met1, RB1 to RG1 and RG2, 3 fF} 3820 550 0 0 0.2 0.2 {}
C {capa.sym} 3700 730 0 0 {name=Cw9 value=20f m=1}
C {lab_pin.sym} 3700 700 0 1 {name=l216 sig_type=std_logic lab=en}
C {lab_pin.sym} 3700 760 0 1 {name=l217 sig_type=std_logic lab=vss}
T {Cw9: en: 200 um of met1 along both chains and the bias, 20 fF} 3820 710 0 0 0.2 0.2 {}
