v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lilac_lf.sch  loop filter and force switches} -400 -560 0 0 0.4 0.4 {}
T {---------------------------------------------------------------} -400 -520 0 0 0.4 0.4 {}
C {iopin.sym} -360 -400 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -360 -360 0 0 {name=p2 lab=force1}
C {ipin.sym} -360 -320 0 0 {name=p3 lab=force0}
C {ipin.sym} -360 -280 0 0 {name=p4 lab=v_lo}
C {ipin.sym} -360 -240 0 0 {name=p5 lab=v_mid}
C {ipin.sym} -360 -200 0 0 {name=p6 lab=v_hi}
C {opin.sym} -360 -160 0 0 {name=p7 lab=vtune}
C {iopin.sym} -360 -120 0 0 {name=p8 lab=vdd}
C {iopin.sym} -360 -80 0 0 {name=p9 lab=vss}
T {Filter} 0 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 40 -360 0 0 {name=R1A L=5.655 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 40 -390 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 40 -330 0 0 {name=l2 lab=vzero}
C {lab_pin.sym} 20 -360 0 0 {name=l3 lab=vss}
T {L 5.655u: 8.4 kOhm, R_b poly type} 80 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 420 -360 0 0 {name=R1B L=5.655 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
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
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1260 -360 0 0 {name=R3A L=5.384 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1260 -390 0 0 {name=l11 lab=vctrl}
C {lab_pin.sym} 1260 -330 0 0 {name=l12 lab=vtune}
C {lab_pin.sym} 1240 -360 0 0 {name=l13 lab=vss}
T {L 5.384u: 8 kOhm} 1300 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1680 -360 0 0 {name=R3B L=5.384 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1680 -390 0 0 {name=l14 lab=vctrl}
C {lab_pin.sym} 1680 -330 0 0 {name=l15 lab=vtune}
C {lab_pin.sym} 1660 -360 0 0 {name=l16 lab=vss}
T {with R3A: 4 kOhm} 1720 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 -220 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=33 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 -250 0 0 {name=l17 lab=vtune}
C {lab_pin.sym} 1260 -190 0 0 {name=l18 lab=vss}
T {30u x 33u: 2 pF} 1300 -180 0 0 0.15 0.15 {}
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
