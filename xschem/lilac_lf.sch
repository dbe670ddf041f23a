v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lilac_lf.sch  loop filter, force switches, window comparators} -400 -560 0 0 0.4 0.4 {}
T {---------------------------------------------------------------} -400 -520 0 0 0.4 0.4 {}
C {iopin.sym} -360 -400 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -360 -360 0 0 {name=p2 lab=force1}
C {ipin.sym} -360 -320 0 0 {name=p3 lab=force0}
C {ipin.sym} -360 -280 0 0 {name=p4 lab=v_lo}
C {ipin.sym} -360 -240 0 0 {name=p5 lab=v_mid}
C {ipin.sym} -360 -200 0 0 {name=p6 lab=v_hi}
C {opin.sym} -360 -160 0 0 {name=p7 lab=vtune}
C {opin.sym} -360 -120 0 0 {name=p10 lab=vctrl_low}
C {opin.sym} -360 -80 0 0 {name=p11 lab=vctrl_high}
C {iopin.sym} -360 -40 0 0 {name=p8 lab=vdd}
C {iopin.sym} -360 0 0 0 {name=p9 lab=vss}
T {Filter} 0 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 40 -360 0 0 {name=R1A L=35.27 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 40 -390 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 40 -330 0 0 {name=l2 lab=vzero}
C {lab_pin.sym} 20 -360 0 0 {name=l3 lab=vss}
T {L 35.27u: 8.40 kOhm, poly and width of R_b} 80 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 420 -360 0 0 {name=R1B L=35.27 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 420 -390 0 0 {name=l4 lab=vctrl}
C {lab_pin.sym} 420 -330 0 0 {name=l5 lab=vzero}
C {lab_pin.sym} 400 -360 0 0 {name=l6 lab=vss}
T {with R1A: 4.2 kOhm, low voltage coefficient} 460 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 -220 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30.2 MF=82 spiceprefix=X}
C {lab_pin.sym} 40 -250 0 0 {name=l7 lab=vzero}
C {lab_pin.sym} 40 -190 0 0 {name=l8 lab=vss}
T {82 x 30u x 30.2u: 150 pF} 80 -180 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -360 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=33 MF=5 spiceprefix=X}
C {lab_pin.sym} 840 -390 0 0 {name=l9 lab=vctrl}
C {lab_pin.sym} 840 -330 0 0 {name=l10 lab=vss}
T {5 x 30u x 33u: 10 pF} 880 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1260 -360 0 0 {name=R3A L=33.53 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1260 -390 0 0 {name=l11 lab=vctrl}
C {lab_pin.sym} 1260 -330 0 0 {name=l12 lab=vtune}
C {lab_pin.sym} 1240 -360 0 0 {name=l13 lab=vss}
T {L 33.53u: 8.00 kOhm} 1300 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1680 -360 0 0 {name=R3B L=33.53 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1680 -390 0 0 {name=l14 lab=vctrl}
C {lab_pin.sym} 1680 -330 0 0 {name=l15 lab=vtune}
C {lab_pin.sym} 1660 -360 0 0 {name=l16 lab=vss}
T {with R3A: 4 kOhm} 1720 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 -220 0 0 {name=C3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 -250 0 0 {name=l17 lab=vtune}
C {lab_pin.sym} 1260 -190 0 0 {name=l18 lab=vss}
T {20u x 20u: 0.8 pF, with about 1.3 pF of varactors on vtune} 1300 -180 0 0 0.15 0.15 {}
T {Force decode} 0 -40 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 60 40 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 20 40 0 0 {name=l19 lab=force1}
C {lab_pin.sym} 100 40 0 0 {name=l20 lab=force1_b}
T {min size, static} 20 80 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 60 140 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 20 140 0 0 {name=l21 lab=force0}
C {lab_pin.sym} 100 140 0 0 {name=l22 lab=force0_b}
T {min size, static} 20 180 0 0 0.15 0.15 {}
C {sky130_stdcells/nand2_1.sym} 520 40 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 460 20 0 0 {name=l23 lab=force1_b}
C {lab_pin.sym} 460 60 0 0 {name=l24 lab=force0}
C {lab_pin.sym} 580 40 0 0 {name=l25 lab=lo_b}
T {01: v_lo} 480 80 0 0 0.15 0.15 {}
C {sky130_stdcells/nand2_1.sym} 520 160 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 460 140 0 0 {name=l26 lab=force1}
C {lab_pin.sym} 460 180 0 0 {name=l27 lab=force0_b}
C {lab_pin.sym} 580 160 0 0 {name=l28 lab=mid_b}
T {10: v_mid} 480 200 0 0 0.15 0.15 {}
C {sky130_stdcells/nand2_1.sym} 520 280 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 460 260 0 0 {name=l29 lab=force1}
C {lab_pin.sym} 460 300 0 0 {name=l30 lab=force0}
C {lab_pin.sym} 580 280 0 0 {name=l31 lab=hi_b}
T {11: v_hi} 480 320 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 960 40 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 920 40 0 0 {name=l32 lab=lo_b}
C {lab_pin.sym} 1000 40 0 0 {name=l33 lab=lo_on}
T {nmos gate drive} 920 80 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 960 160 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 920 160 0 0 {name=l34 lab=mid_b}
C {lab_pin.sym} 1000 160 0 0 {name=l35 lab=mid_on}
T {nmos gate drive} 920 200 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 960 280 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 920 280 0 0 {name=l36 lab=hi_b}
C {lab_pin.sym} 1000 280 0 0 {name=l37 lab=hi_on}
T {nmos gate drive} 920 320 0 0 0.15 0.15 {}
T {Force switches} 0 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 40 500 0 0 {name=MN1 L=0.15 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 60 470 0 0 {name=l38 lab=v_lo}
C {lab_pin.sym} 60 530 0 0 {name=l39 lab=vctrl}
C {lab_pin.sym} 20 500 0 0 {name=l40 lab=lo_on}
C {lab_pin.sym} 60 500 0 0 {name=l41 lab=vss}
T {lvt W 40u: carries v_lo} 80 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 40 700 0 0 {name=MP1 L=0.35 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 60 670 0 0 {name=l42 lab=v_lo}
C {lab_pin.sym} 60 730 0 0 {name=l43 lab=vctrl}
C {lab_pin.sym} 20 700 0 0 {name=l44 lab=lo_b}
C {lab_pin.sym} 60 700 0 0 {name=l45 lab=vdd}
T {lvt W 40u L 0.35u: helper near 0.5 V} 80 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 500 0 0 {name=MN2 L=0.15 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 470 0 0 {name=l46 lab=v_mid}
C {lab_pin.sym} 500 530 0 0 {name=l47 lab=vctrl}
C {lab_pin.sym} 460 500 0 0 {name=l48 lab=mid_on}
C {lab_pin.sym} 500 500 0 0 {name=l49 lab=vss}
T {lvt W 40u: Ron near 100 Ohm at 0.9 V, ss hot} 520 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 700 0 0 {name=MP2 L=0.35 W=80 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 670 0 0 {name=l50 lab=v_mid}
C {lab_pin.sym} 500 730 0 0 {name=l51 lab=vctrl}
C {lab_pin.sym} 460 700 0 0 {name=l52 lab=mid_b}
C {lab_pin.sym} 500 700 0 0 {name=l53 lab=vdd}
T {lvt W 80u L 0.35u: equal share at 0.9 V} 520 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 500 0 0 {name=MN3 L=0.15 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 470 0 0 {name=l54 lab=v_hi}
C {lab_pin.sym} 940 530 0 0 {name=l55 lab=vctrl}
C {lab_pin.sym} 900 500 0 0 {name=l56 lab=hi_on}
C {lab_pin.sym} 940 500 0 0 {name=l57 lab=vss}
T {lvt W 20u: helper near 1.3 V} 960 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 700 0 0 {name=MP3 L=0.35 W=120 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 670 0 0 {name=l58 lab=v_hi}
C {lab_pin.sym} 940 730 0 0 {name=l59 lab=vctrl}
C {lab_pin.sym} 900 700 0 0 {name=l60 lab=hi_b}
C {lab_pin.sym} 940 700 0 0 {name=l61 lab=vdd}
T {lvt W 120u L 0.35u: carries v_hi, R1 C1 settling} 960 740 0 0 0.15 0.15 {}
T {Window references} 0 900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 1000 0 0 {name=MTR L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 970 0 0 {name=lw101 lab=vdd}
C {lab_pin.sym} 20 1000 0 0 {name=lw102 lab=ptail}
C {lab_pin.sym} 60 1030 0 0 {name=lw103 lab=ptail}
C {lab_pin.sym} 60 1000 0 0 {name=lw104 lab=vdd}
T {W 1u L 2u: diode of the tail reference} 90 980 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 1000 0 0 {name=RT1 L=295.35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 970 0 0 {name=lw105 lab=ptail}
C {lab_pin.sym} 400 1030 0 0 {name=lw106 lab=rt1}
C {lab_pin.sym} 380 1000 0 0 {name=lw107 lab=vss}
T {L 295.35u: 295 kOhm each, 0.7 uA tail reference} 440 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 560 1000 0 0 {name=RT2 L=295.35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 560 970 0 0 {name=lw108 lab=rt1}
C {lab_pin.sym} 560 1030 0 0 {name=lw109 lab=rt2}
C {lab_pin.sym} 540 1000 0 0 {name=lw110 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 1000 0 0 {name=RT3 L=295.35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 720 970 0 0 {name=lw111 lab=rt2}
C {lab_pin.sym} 720 1030 0 0 {name=lw112 lab=rt3}
C {lab_pin.sym} 700 1000 0 0 {name=lw113 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 880 1000 0 0 {name=RT4 L=295.35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 880 970 0 0 {name=lw114 lab=rt3}
C {lab_pin.sym} 880 1030 0 0 {name=lw115 lab=vss}
C {lab_pin.sym} 860 1000 0 0 {name=lw116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 40 1200 0 0 {name=MOT L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 1170 0 0 {name=lw117 lab=vdd}
C {lab_pin.sym} 20 1200 0 0 {name=lw118 lab=ptail}
C {lab_pin.sym} 60 1230 0 0 {name=lw119 lab=ota_t}
C {lab_pin.sym} 60 1200 0 0 {name=lw120 lab=vdd}
T {mirror of MTR: OTA tail} 90 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=MO1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=lw121 lab=ota_t}
C {lab_pin.sym} 380 1200 0 0 {name=lw122 lab=v_lo}
C {lab_pin.sym} 420 1230 0 0 {name=lw123 lab=ota_d}
C {lab_pin.sym} 420 1200 0 0 {name=lw124 lab=vdd}
T {W 4u L 1u, standard Vt: keeps MO2 out of triode} 450 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MO2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=lw125 lab=ota_t}
C {lab_pin.sym} 780 1200 0 0 {name=lw126 lab=wref}
C {lab_pin.sym} 820 1230 0 0 {name=lw127 lab=ota_o}
C {lab_pin.sym} 820 1200 0 0 {name=lw128 lab=vdd}
T {twin of MO1} 850 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1400 0 0 {name=MO3 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1370 0 0 {name=lw129 lab=ota_d}
C {lab_pin.sym} 380 1400 0 0 {name=lw130 lab=ota_d}
C {lab_pin.sym} 420 1430 0 0 {name=lw131 lab=vss}
C {lab_pin.sym} 420 1400 0 0 {name=lw132 lab=vss}
T {W 1u L 2u: mirror load} 450 1380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1400 0 0 {name=MO4 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1370 0 0 {name=lw133 lab=ota_o}
C {lab_pin.sym} 780 1400 0 0 {name=lw134 lab=ota_d}
C {lab_pin.sym} 820 1430 0 0 {name=lw135 lab=vss}
C {lab_pin.sym} 820 1400 0 0 {name=lw136 lab=vss}
T {mirror load} 850 1380 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1400 0 0 {name=CO model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1370 0 0 {name=lw137 lab=ota_o}
C {lab_pin.sym} 1200 1430 0 0 {name=lw138 lab=vss}
T {10u square: about 0.2 pF, dominant pole} 1230 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1200 0 0 {name=MNA L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=lw139 lab=vref_hi}
C {lab_pin.sym} 1580 1200 0 0 {name=lw140 lab=ota_o}
C {lab_pin.sym} 1620 1230 0 0 {name=lw141 lab=wref}
C {lab_pin.sym} 1620 1200 0 0 {name=lw142 lab=vss}
T {lvt W 20u: low Vgs leaves MO2 its headroom} 1650 1180 0 0 0.15 0.15 {}
T {String: 2 uA from v_lo across 5 units, 0.4 V across 4} 0 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 40 1640 0 0 {name=RH1 L=49.29 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 40 1610 0 0 {name=lw143 lab=vdd}
C {lab_pin.sym} 40 1670 0 0 {name=lw144 lab=rh1}
C {lab_pin.sym} 20 1640 0 0 {name=lw145 lab=vss}
T {L 49.29u: 50.0 kOhm unit, vdd - 0.8 v_lo} 80 1680 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 1640 0 0 {name=RH2 L=49.29 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 1610 0 0 {name=lw146 lab=rh1}
C {lab_pin.sym} 200 1670 0 0 {name=lw147 lab=rh2}
C {lab_pin.sym} 180 1640 0 0 {name=lw148 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 1640 0 0 {name=RH3 L=49.29 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 360 1610 0 0 {name=lw149 lab=rh2}
C {lab_pin.sym} 360 1670 0 0 {name=lw150 lab=rh3}
C {lab_pin.sym} 340 1640 0 0 {name=lw151 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 1640 0 0 {name=RH4 L=49.29 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 520 1610 0 0 {name=lw152 lab=rh3}
C {lab_pin.sym} 520 1670 0 0 {name=lw153 lab=vref_hi}
C {lab_pin.sym} 500 1640 0 0 {name=lw154 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 1640 0 0 {name=RL1 L=49.29 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 1610 0 0 {name=lw155 lab=wref}
C {lab_pin.sym} 800 1670 0 0 {name=lw156 lab=vref_lo}
C {lab_pin.sym} 780 1640 0 0 {name=lw157 lab=vss}
T {same unit: 0.8 v_lo at vref_lo} 840 1680 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 1640 0 0 {name=RL2 L=49.29 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 960 1610 0 0 {name=lw158 lab=vref_lo}
C {lab_pin.sym} 960 1670 0 0 {name=lw159 lab=rl1}
C {lab_pin.sym} 940 1640 0 0 {name=lw160 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1120 1640 0 0 {name=RL3 L=49.29 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 1610 0 0 {name=lw161 lab=rl1}
C {lab_pin.sym} 1120 1670 0 0 {name=lw162 lab=rl2}
C {lab_pin.sym} 1100 1640 0 0 {name=lw163 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1280 1640 0 0 {name=RL4 L=49.29 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1280 1610 0 0 {name=lw164 lab=rl2}
C {lab_pin.sym} 1280 1670 0 0 {name=lw165 lab=rl3}
C {lab_pin.sym} 1260 1640 0 0 {name=lw166 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 1640 0 0 {name=RL5 L=49.29 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1440 1610 0 0 {name=lw167 lab=rl3}
C {lab_pin.sym} 1440 1670 0 0 {name=lw168 lab=vss}
C {lab_pin.sym} 1420 1640 0 0 {name=lw169 lab=vss}
T {Low comparator} 0 1800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 1900 0 0 {name=MLT L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 1870 0 0 {name=lw170 lab=vdd}
C {lab_pin.sym} 20 1900 0 0 {name=lw171 lab=ptail}
C {lab_pin.sym} 60 1930 0 0 {name=lw172 lab=lo_t}
C {lab_pin.sym} 60 1900 0 0 {name=lw173 lab=vdd}
T {mirror of MTR: tail} 90 1880 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 2050 0 0 {name=ML1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 2020 0 0 {name=lw174 lab=lo_t}
C {lab_pin.sym} 380 2050 0 0 {name=lw175 lab=vctrl}
C {lab_pin.sym} 420 2080 0 0 {name=lw176 lab=lo_o1}
C {lab_pin.sym} 420 2050 0 0 {name=lw177 lab=vdd}
T {lvt W 4u L 1u: input near 0.4 V, gate only on vctrl} 450 2030 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 2050 0 0 {name=ML2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 2020 0 0 {name=lw178 lab=lo_t}
C {lab_pin.sym} 780 2050 0 0 {name=lw179 lab=vref_lo}
C {lab_pin.sym} 820 2080 0 0 {name=lw180 lab=lo_d}
C {lab_pin.sym} 820 2050 0 0 {name=lw181 lab=vdd}
T {twin of ML1} 850 2030 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2200 0 0 {name=ML3 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2170 0 0 {name=lw182 lab=lo_o1}
C {lab_pin.sym} 380 2200 0 0 {name=lw183 lab=lo_d}
C {lab_pin.sym} 420 2230 0 0 {name=lw184 lab=vss}
C {lab_pin.sym} 420 2200 0 0 {name=lw185 lab=vss}
T {W 1u L 2u: mirror load} 450 2180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2200 0 0 {name=ML4 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2170 0 0 {name=lw186 lab=lo_d}
C {lab_pin.sym} 780 2200 0 0 {name=lw187 lab=lo_d}
C {lab_pin.sym} 820 2230 0 0 {name=lw188 lab=vss}
C {lab_pin.sym} 820 2200 0 0 {name=lw189 lab=vss}
T {mirror load} 850 2180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2200 0 0 {name=ML5 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2170 0 0 {name=lw190 lab=lo_o2}
C {lab_pin.sym} 1180 2200 0 0 {name=lw191 lab=lo_o1}
C {lab_pin.sym} 1220 2230 0 0 {name=lw192 lab=vss}
C {lab_pin.sym} 1220 2200 0 0 {name=lw193 lab=vss}
T {W 2u: second stage} 1250 2180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1900 0 0 {name=ML6 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1870 0 0 {name=lw194 lab=vdd}
C {lab_pin.sym} 1180 1900 0 0 {name=lw195 lab=ptail}
C {lab_pin.sym} 1220 1930 0 0 {name=lw196 lab=lo_o2}
C {lab_pin.sym} 1220 1900 0 0 {name=lw197 lab=vdd}
T {mirror of MTR: second stage load} 1250 1880 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 1600 2200 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1560 2200 0 0 {name=lw198 lab=lo_o2}
C {lab_pin.sym} 1640 2200 0 0 {name=lw199 lab=vctrl_low}
T {min size, asserted below vref_lo} 1560 2240 0 0 0.15 0.15 {}
T {High comparator} 0 2340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 2450 0 0 {name=MPB L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 2420 0 0 {name=lw200 lab=vdd}
C {lab_pin.sym} 20 2450 0 0 {name=lw201 lab=ptail}
C {lab_pin.sym} 60 2480 0 0 {name=lw202 lab=nbias}
C {lab_pin.sym} 60 2450 0 0 {name=lw203 lab=vdd}
T {mirror of MTR: NMOS bias} 90 2430 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 2600 0 0 {name=MNB L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 2570 0 0 {name=lw204 lab=nbias}
C {lab_pin.sym} 20 2600 0 0 {name=lw205 lab=nbias}
C {lab_pin.sym} 60 2630 0 0 {name=lw206 lab=vss}
C {lab_pin.sym} 60 2600 0 0 {name=lw207 lab=vss}
T {W 1u L 2u: diode} 90 2580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 2450 0 0 {name=MH3 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 2420 0 0 {name=lw208 lab=vdd}
C {lab_pin.sym} 380 2450 0 0 {name=lw209 lab=hi_d}
C {lab_pin.sym} 420 2480 0 0 {name=lw210 lab=hi_d}
C {lab_pin.sym} 420 2450 0 0 {name=lw211 lab=vdd}
T {lvt W 1u L 2u: mirror load, keeps MH1 out of triode} 450 2430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 2450 0 0 {name=MH4 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 2420 0 0 {name=lw212 lab=vdd}
C {lab_pin.sym} 780 2450 0 0 {name=lw213 lab=hi_d}
C {lab_pin.sym} 820 2480 0 0 {name=lw214 lab=hi_o1}
C {lab_pin.sym} 820 2450 0 0 {name=lw215 lab=vdd}
T {mirror load} 850 2430 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2600 0 0 {name=MH1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2570 0 0 {name=lw216 lab=hi_d}
C {lab_pin.sym} 380 2600 0 0 {name=lw217 lab=vctrl}
C {lab_pin.sym} 420 2630 0 0 {name=lw218 lab=hi_t}
C {lab_pin.sym} 420 2600 0 0 {name=lw219 lab=vss}
T {W 4u L 1u: input near vdd - 0.4 V, gate only on vctrl} 450 2580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2600 0 0 {name=MH2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2570 0 0 {name=lw220 lab=hi_o1}
C {lab_pin.sym} 780 2600 0 0 {name=lw221 lab=vref_hi}
C {lab_pin.sym} 820 2630 0 0 {name=lw222 lab=hi_t}
C {lab_pin.sym} 820 2600 0 0 {name=lw223 lab=vss}
T {twin of MH1} 850 2580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2750 0 0 {name=MHT L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2720 0 0 {name=lw224 lab=hi_t}
C {lab_pin.sym} 580 2750 0 0 {name=lw225 lab=nbias}
C {lab_pin.sym} 620 2780 0 0 {name=lw226 lab=vss}
C {lab_pin.sym} 620 2750 0 0 {name=lw227 lab=vss}
T {mirror of MNB: tail} 650 2730 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2450 0 0 {name=MH5 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 2420 0 0 {name=lw228 lab=vdd}
C {lab_pin.sym} 1180 2450 0 0 {name=lw229 lab=hi_o1}
C {lab_pin.sym} 1220 2480 0 0 {name=lw230 lab=hi_o2}
C {lab_pin.sym} 1220 2450 0 0 {name=lw231 lab=vdd}
T {W 2u: second stage} 1250 2430 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2600 0 0 {name=MH6 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2570 0 0 {name=lw232 lab=hi_o2}
C {lab_pin.sym} 1180 2600 0 0 {name=lw233 lab=nbias}
C {lab_pin.sym} 1220 2630 0 0 {name=lw234 lab=vss}
C {lab_pin.sym} 1220 2600 0 0 {name=lw235 lab=vss}
T {mirror of MNB: second stage load} 1250 2580 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 1600 2450 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1560 2450 0 0 {name=lw236 lab=hi_o2}
C {lab_pin.sym} 1640 2450 0 0 {name=lw237 lab=vctrl_high}
T {min size, asserted above vref_hi} 1560 2490 0 0 0.15 0.15 {}
T {Estimated wire loads} 2200 -460 0 0 0.3 0.3 {}
T {Removed when the block is drawn. Signal routes are met2 at minimum width, 0.1 fF/um; tank routes are 2 um met3, 0.15 fF/um.} 2200 -420 0 0 0.15 0.15 {}
C {capa.sym} 2200 -300 0 0 {name=Cw_vctrl value=20f m=1}
C {lab_pin.sym} 2200 -330 0 0 {name=lw901 lab=vctrl}
C {lab_pin.sym} 2200 -270 0 0 {name=lw902 lab=vss}
T {200 um} 2230 -260 0 0 0.15 0.15 {}
C {capa.sym} 2500 -300 0 0 {name=Cw_vzero value=15f m=1}
C {lab_pin.sym} 2500 -330 0 0 {name=lw903 lab=vzero}
C {lab_pin.sym} 2500 -270 0 0 {name=lw904 lab=vss}
T {150 um} 2530 -260 0 0 0.15 0.15 {}
C {capa.sym} 2800 -300 0 0 {name=Cw_vtune value=6f m=1}
C {lab_pin.sym} 2800 -330 0 0 {name=lw905 lab=vtune}
C {lab_pin.sym} 2800 -270 0 0 {name=lw906 lab=vss}
T {60 um} 2830 -260 0 0 0.15 0.15 {}
C {capa.sym} 3100 -300 0 0 {name=Cw_v_lo value=6f m=1}
C {lab_pin.sym} 3100 -330 0 0 {name=lw907 lab=v_lo}
C {lab_pin.sym} 3100 -270 0 0 {name=lw908 lab=vss}
T {60 um} 3130 -260 0 0 0.15 0.15 {}
C {capa.sym} 2200 -140 0 0 {name=Cw_v_mid value=6f m=1}
C {lab_pin.sym} 2200 -170 0 0 {name=lw909 lab=v_mid}
C {lab_pin.sym} 2200 -110 0 0 {name=lw910 lab=vss}
T {60 um} 2230 -100 0 0 0.15 0.15 {}
C {capa.sym} 2500 -140 0 0 {name=Cw_v_hi value=6f m=1}
C {lab_pin.sym} 2500 -170 0 0 {name=lw911 lab=v_hi}
C {lab_pin.sym} 2500 -110 0 0 {name=lw912 lab=vss}
T {60 um} 2530 -100 0 0 0.15 0.15 {}
C {capa.sym} 2800 -140 0 0 {name=Cw_lo_on value=4f m=1}
C {lab_pin.sym} 2800 -170 0 0 {name=lw913 lab=lo_on}
C {lab_pin.sym} 2800 -110 0 0 {name=lw914 lab=vss}
T {40 um} 2830 -100 0 0 0.15 0.15 {}
C {capa.sym} 3100 -140 0 0 {name=Cw_mid_on value=4f m=1}
C {lab_pin.sym} 3100 -170 0 0 {name=lw915 lab=mid_on}
C {lab_pin.sym} 3100 -110 0 0 {name=lw916 lab=vss}
T {40 um} 3130 -100 0 0 0.15 0.15 {}
C {capa.sym} 2200 20 0 0 {name=Cw_hi_on value=4f m=1}
C {lab_pin.sym} 2200 -10 0 0 {name=lw917 lab=hi_on}
C {lab_pin.sym} 2200 50 0 0 {name=lw918 lab=vss}
T {40 um} 2230 60 0 0 0.15 0.15 {}
C {capa.sym} 2500 20 0 0 {name=Cw_lo_b value=4f m=1}
C {lab_pin.sym} 2500 -10 0 0 {name=lw919 lab=lo_b}
C {lab_pin.sym} 2500 50 0 0 {name=lw920 lab=vss}
T {40 um} 2530 60 0 0 0.15 0.15 {}
C {capa.sym} 2800 20 0 0 {name=Cw_mid_b value=4f m=1}
C {lab_pin.sym} 2800 -10 0 0 {name=lw921 lab=mid_b}
C {lab_pin.sym} 2800 50 0 0 {name=lw922 lab=vss}
T {40 um} 2830 60 0 0 0.15 0.15 {}
C {capa.sym} 3100 20 0 0 {name=Cw_hi_b value=4f m=1}
C {lab_pin.sym} 3100 -10 0 0 {name=lw923 lab=hi_b}
C {lab_pin.sym} 3100 50 0 0 {name=lw924 lab=vss}
T {40 um} 3130 60 0 0 0.15 0.15 {}
C {capa.sym} 2200 180 0 0 {name=Cw_wref value=4f m=1}
C {lab_pin.sym} 2200 150 0 0 {name=lw925 lab=wref}
C {lab_pin.sym} 2200 210 0 0 {name=lw926 lab=vss}
T {40 um} 2230 220 0 0 0.15 0.15 {}
C {capa.sym} 2500 180 0 0 {name=Cw_vref_lo value=4f m=1}
C {lab_pin.sym} 2500 150 0 0 {name=lw927 lab=vref_lo}
C {lab_pin.sym} 2500 210 0 0 {name=lw928 lab=vss}
T {40 um} 2530 220 0 0 0.15 0.15 {}
C {capa.sym} 2800 180 0 0 {name=Cw_vref_hi value=4f m=1}
C {lab_pin.sym} 2800 150 0 0 {name=lw929 lab=vref_hi}
C {lab_pin.sym} 2800 210 0 0 {name=lw930 lab=vss}
T {40 um} 2830 220 0 0 0.15 0.15 {}
C {capa.sym} 3100 180 0 0 {name=Cw_ptail value=8f m=1}
C {lab_pin.sym} 3100 150 0 0 {name=lw931 lab=ptail}
C {lab_pin.sym} 3100 210 0 0 {name=lw932 lab=vss}
T {80 um} 3130 220 0 0 0.15 0.15 {}
C {capa.sym} 2200 340 0 0 {name=Cw_nbias value=4f m=1}
C {lab_pin.sym} 2200 310 0 0 {name=lw933 lab=nbias}
C {lab_pin.sym} 2200 370 0 0 {name=lw934 lab=vss}
T {40 um} 2230 380 0 0 0.15 0.15 {}
C {capa.sym} 2500 340 0 0 {name=Cw_vctrl_low value=2f m=1}
C {lab_pin.sym} 2500 310 0 0 {name=lw935 lab=vctrl_low}
C {lab_pin.sym} 2500 370 0 0 {name=lw936 lab=vss}
T {20 um} 2530 380 0 0 0.15 0.15 {}
C {capa.sym} 2800 340 0 0 {name=Cw_vctrl_high value=2f m=1}
C {lab_pin.sym} 2800 310 0 0 {name=lw937 lab=vctrl_high}
C {lab_pin.sym} 2800 370 0 0 {name=lw938 lab=vss}
T {20 um} 2830 380 0 0 0.15 0.15 {}
