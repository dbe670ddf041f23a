v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
lilac_cp.sch    current-steering charge pump with binary DAC
------------------------------------------------------------} -40 -560 0 0 0.3 0.3 {}
C {ipin.sym} -40 -440 0 0 {name=p1 lab=up}
C {ipin.sym} -40 -410 0 0 {name=p2 lab=up_b}
C {ipin.sym} -40 -380 0 0 {name=p3 lab=dn}
C {ipin.sym} -40 -350 0 0 {name=p4 lab=dn_b}
C {ipin.sym} -40 -320 0 0 {name=p5 lab=icp5}
C {ipin.sym} -40 -290 0 0 {name=p6 lab=icp4}
C {ipin.sym} -40 -260 0 0 {name=p7 lab=icp3}
C {ipin.sym} -40 -230 0 0 {name=p8 lab=icp2}
C {ipin.sym} -40 -200 0 0 {name=p9 lab=icp1}
C {ipin.sym} -40 -170 0 0 {name=p10 lab=icp0}
C {ipin.sym} -40 -140 0 0 {name=p11 lab=ibias}
C {iopin.sym} -40 -110 0 0 {name=p12 lab=vctrl}
C {iopin.sym} -40 -80 0 0 {name=p13 lab=vdd}
C {iopin.sym} -40 -50 0 0 {name=p14 lab=vss}
T {-- bias mirrors --} 200 -460 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=Mnc_ref L=0.5 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 280 -300 0 0 {name=l2 lab=vcn}
C {lab_pin.sym} 320 -270 0 0 {name=l3 lab=nk_ref}
C {lab_pin.sym} 320 -300 0 0 {name=l4 lab=vss}
T {W 4u L 0.5u x4: cascode, diode through gate tie} 350 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -150 0 0 {name=Mnb_ref L=1 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -180 0 0 {name=l5 lab=nk_ref}
C {lab_pin.sym} 280 -150 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 320 -120 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 -150 0 0 {name=l8 lab=vss}
T {W 4u L 1u x4: 25 uA reference, low Vdsat for vctrl 0.4 V} 350 -170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 650 -400 0 0 {name=Mpb_ref L=1 W=20 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 670 -430 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 630 -400 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 670 -370 0 0 {name=l11 lab=pk_ref}
C {lab_pin.sym} 670 -400 0 0 {name=l12 lab=vdd}
T {W 20u L 1u lvt x4: PMOS reference, low Vdsat for vctrl 1.4 V} 700 -420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 650 -250 0 0 {name=Mpc_ref L=1 W=20 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 670 -280 0 0 {name=l13 lab=pk_ref}
C {lab_pin.sym} 630 -250 0 0 {name=l14 lab=vcp}
C {lab_pin.sym} 670 -220 0 0 {name=l15 lab=vbp}
C {lab_pin.sym} 670 -250 0 0 {name=l16 lab=vdd}
T {W 20u L 1u lvt x4: cascode, gate tie at its drain} 700 -270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 650 -100 0 0 {name=Mnc_pref L=0.5 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 -130 0 0 {name=l17 lab=vbp}
C {lab_pin.sym} 630 -100 0 0 {name=l18 lab=vcn}
C {lab_pin.sym} 670 -70 0 0 {name=l19 lab=nk_pref}
C {lab_pin.sym} 670 -100 0 0 {name=l20 lab=vss}
T {W 4u L 0.5u x4: keeps Vds equal to DAC cells} 700 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 650 50 0 0 {name=Mnb_pref L=1 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 20 0 0 {name=l21 lab=nk_pref}
C {lab_pin.sym} 630 50 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 670 80 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 670 50 0 0 {name=l24 lab=vss}
T {W 4u L 1u x4: sinks 25 uA from PMOS reference} 700 30 0 0 0.15 0.15 {}
T {-- cascode bias --} 1000 -460 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1050 -400 0 0 {name=Mpb_vcn L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1070 -430 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1030 -400 0 0 {name=l26 lab=vbp}
C {lab_pin.sym} 1070 -370 0 0 {name=l27 lab=pk_vcn}
C {lab_pin.sym} 1070 -400 0 0 {name=l28 lab=vdd}
T {W 20u L 1u lvt: one LSB into cascode diode} 1100 -420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1050 -250 0 0 {name=Mpc_vcn L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1070 -280 0 0 {name=l29 lab=pk_vcn}
C {lab_pin.sym} 1030 -250 0 0 {name=l30 lab=vcp}
C {lab_pin.sym} 1070 -220 0 0 {name=l31 lab=vcn}
C {lab_pin.sym} 1070 -250 0 0 {name=l32 lab=vdd}
T {W 20u L 1u lvt: cascode} 1100 -270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1050 -100 0 0 {name=Mvcn L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 -130 0 0 {name=l33 lab=vcn}
C {lab_pin.sym} 1030 -100 0 0 {name=l34 lab=vcn}
C {lab_pin.sym} 1070 -70 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1070 -100 0 0 {name=l36 lab=vss}
T {W 1u L 2u: long diode puts 0.19 V across DAC bottom devices} 1100 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1350 -400 0 0 {name=Mvcp L=2 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1370 -430 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1330 -400 0 0 {name=l38 lab=vcp}
C {lab_pin.sym} 1370 -370 0 0 {name=l39 lab=vcp}
C {lab_pin.sym} 1370 -400 0 0 {name=l40 lab=vdd}
T {W 6u L 2u: long diode puts 0.17 V across DAC bottom devices} 1400 -420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 -250 0 0 {name=Mnc_vcp L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 -280 0 0 {name=l41 lab=vcp}
C {lab_pin.sym} 1330 -250 0 0 {name=l42 lab=vcn}
C {lab_pin.sym} 1370 -220 0 0 {name=l43 lab=nk_vcp}
C {lab_pin.sym} 1370 -250 0 0 {name=l44 lab=vss}
T {W 4u L 0.5u: cascode} 1400 -270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 -100 0 0 {name=Mnb_vcp L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 -130 0 0 {name=l45 lab=nk_vcp}
C {lab_pin.sym} 1330 -100 0 0 {name=l46 lab=ibias}
C {lab_pin.sym} 1370 -70 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1370 -100 0 0 {name=l48 lab=vss}
T {W 4u L 1u: one LSB from cascode diode} 1400 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1050 50 0 0 {name=Mstart L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 20 0 0 {name=lw601 lab=vdd}
C {lab_pin.sym} 1030 50 0 0 {name=lw602 lab=ibias}
C {lab_pin.sym} 1070 80 0 0 {name=lw603 lab=vcn}
C {lab_pin.sym} 1070 50 0 0 {name=lw604 lab=vss}
T {W 0.42u L 1u: start-up. The bias loop has a zero-current state, and a supply ramp lands in it (ibias at vdd, vcn at 0); this follower lifts vcn then and is 0.2 V off in operation} 1100 30 0 0 0.15 0.15 {}
T {-- code inputs --} 1700 -460 0 0 0.4 0.4 {}
C {sky130_stdcells/inv_1.sym} 1800 -400 0 0 {name=xbit0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1760 -400 0 0 {name=l49 lab=icp0}
C {lab_pin.sym} 1840 -400 0 0 {name=l50 lab=icp0_b}
T {inv_1: static bit inverse} 1740 -360 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 1800 -320 0 0 {name=xbit1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1760 -320 0 0 {name=l51 lab=icp1}
C {lab_pin.sym} 1840 -320 0 0 {name=l52 lab=icp1_b}
T {inv_1: static bit inverse} 1740 -280 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 1800 -240 0 0 {name=xbit2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1760 -240 0 0 {name=l53 lab=icp2}
C {lab_pin.sym} 1840 -240 0 0 {name=l54 lab=icp2_b}
T {inv_1: static bit inverse} 1740 -200 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 1800 -160 0 0 {name=xbit3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1760 -160 0 0 {name=l55 lab=icp3}
C {lab_pin.sym} 1840 -160 0 0 {name=l56 lab=icp3_b}
T {inv_1: static bit inverse} 1740 -120 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 1800 -80 0 0 {name=xbit4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1760 -80 0 0 {name=l57 lab=icp4}
C {lab_pin.sym} 1840 -80 0 0 {name=l58 lab=icp4_b}
T {inv_1: static bit inverse} 1740 -40 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 1800 0 0 0 {name=xbit5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1760 0 0 0 {name=l59 lab=icp5}
C {lab_pin.sym} 1840 0 0 0 {name=l60 lab=icp5_b}
T {inv_1: static bit inverse} 1740 40 0 0 0.15 0.15 {}
T {-- up DAC (PMOS) --} 200 200 0 0 0.4 0.4 {}
T {-- down DAC (NMOS) --} 200 900 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 300 0 0 {name=Mpb_up0 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 280 300 0 0 {name=l62 lab=vbp}
C {lab_pin.sym} 320 330 0 0 {name=l63 lab=pk_up0}
C {lab_pin.sym} 320 300 0 0 {name=l64 lab=vdd}
T {W 20u L 1u lvt x1: 6.25 uA for bit 0, L 1u for matching} 350 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 450 0 0 {name=Mpc_up0 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 420 0 0 {name=l65 lab=pk_up0}
C {lab_pin.sym} 280 450 0 0 {name=l66 lab=vcp}
C {lab_pin.sym} 320 480 0 0 {name=l67 lab=dup0}
C {lab_pin.sym} 320 450 0 0 {name=l68 lab=vdd}
T {W 20u L 1u lvt x1: cascode, static gate} 350 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=Mnc_dn0 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=l77 lab=ddn0}
C {lab_pin.sym} 280 1000 0 0 {name=l78 lab=vcn}
C {lab_pin.sym} 320 1030 0 0 {name=l79 lab=nk_dn0}
C {lab_pin.sym} 320 1000 0 0 {name=l80 lab=vss}
T {W 4u L 0.5u x1: cascode, static gate} 350 980 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1150 0 0 {name=Mnb_dn0 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1120 0 0 {name=l81 lab=nk_dn0}
C {lab_pin.sym} 280 1150 0 0 {name=l82 lab=ibias}
C {lab_pin.sym} 320 1180 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 320 1150 0 0 {name=l84 lab=vss}
T {W 4u L 1u x1: 6.25 uA for bit 0, L 1u for matching} 350 1130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 650 300 0 0 {name=Mpb_up1 L=1 W=20 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 670 270 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 630 300 0 0 {name=l94 lab=vbp}
C {lab_pin.sym} 670 330 0 0 {name=l95 lab=pk_up1}
C {lab_pin.sym} 670 300 0 0 {name=l96 lab=vdd}
T {W 20u L 1u lvt x2: 12.5 uA for bit 1, L 1u for matching} 700 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 650 450 0 0 {name=Mpc_up1 L=1 W=20 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 670 420 0 0 {name=l97 lab=pk_up1}
C {lab_pin.sym} 630 450 0 0 {name=l98 lab=vcp}
C {lab_pin.sym} 670 480 0 0 {name=l99 lab=dup1}
C {lab_pin.sym} 670 450 0 0 {name=l100 lab=vdd}
T {W 20u L 1u lvt x2: cascode, static gate} 700 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 650 1000 0 0 {name=Mnc_dn1 L=0.5 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 970 0 0 {name=l109 lab=ddn1}
C {lab_pin.sym} 630 1000 0 0 {name=l110 lab=vcn}
C {lab_pin.sym} 670 1030 0 0 {name=l111 lab=nk_dn1}
C {lab_pin.sym} 670 1000 0 0 {name=l112 lab=vss}
T {W 4u L 0.5u x2: cascode, static gate} 700 980 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 650 1150 0 0 {name=Mnb_dn1 L=1 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 1120 0 0 {name=l113 lab=nk_dn1}
C {lab_pin.sym} 630 1150 0 0 {name=l114 lab=ibias}
C {lab_pin.sym} 670 1180 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 670 1150 0 0 {name=l116 lab=vss}
T {W 4u L 1u x2: 12.5 uA for bit 1, L 1u for matching} 700 1130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 300 0 0 {name=Mpb_up2 L=1 W=20 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 980 300 0 0 {name=l126 lab=vbp}
C {lab_pin.sym} 1020 330 0 0 {name=l127 lab=pk_up2}
C {lab_pin.sym} 1020 300 0 0 {name=l128 lab=vdd}
T {W 20u L 1u lvt x4: 25 uA for bit 2, L 1u for matching} 1050 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 450 0 0 {name=Mpc_up2 L=1 W=20 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 420 0 0 {name=l129 lab=pk_up2}
C {lab_pin.sym} 980 450 0 0 {name=l130 lab=vcp}
C {lab_pin.sym} 1020 480 0 0 {name=l131 lab=dup2}
C {lab_pin.sym} 1020 450 0 0 {name=l132 lab=vdd}
T {W 20u L 1u lvt x4: cascode, static gate} 1050 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1000 0 0 {name=Mnc_dn2 L=0.5 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l141 lab=ddn2}
C {lab_pin.sym} 980 1000 0 0 {name=l142 lab=vcn}
C {lab_pin.sym} 1020 1030 0 0 {name=l143 lab=nk_dn2}
C {lab_pin.sym} 1020 1000 0 0 {name=l144 lab=vss}
T {W 4u L 0.5u x4: cascode, static gate} 1050 980 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1150 0 0 {name=Mnb_dn2 L=1 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1120 0 0 {name=l145 lab=nk_dn2}
C {lab_pin.sym} 980 1150 0 0 {name=l146 lab=ibias}
C {lab_pin.sym} 1020 1180 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 1020 1150 0 0 {name=l148 lab=vss}
T {W 4u L 1u x4: 25 uA for bit 2, L 1u for matching} 1050 1130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1350 300 0 0 {name=Mpb_up3 L=1 W=20 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1370 270 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 1330 300 0 0 {name=l158 lab=vbp}
C {lab_pin.sym} 1370 330 0 0 {name=l159 lab=pk_up3}
C {lab_pin.sym} 1370 300 0 0 {name=l160 lab=vdd}
T {W 20u L 1u lvt x8: 50 uA for bit 3, L 1u for matching} 1400 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1350 450 0 0 {name=Mpc_up3 L=1 W=20 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1370 420 0 0 {name=l161 lab=pk_up3}
C {lab_pin.sym} 1330 450 0 0 {name=l162 lab=vcp}
C {lab_pin.sym} 1370 480 0 0 {name=l163 lab=dup3}
C {lab_pin.sym} 1370 450 0 0 {name=l164 lab=vdd}
T {W 20u L 1u lvt x8: cascode, static gate} 1400 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 1000 0 0 {name=Mnc_dn3 L=0.5 W=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 970 0 0 {name=l173 lab=ddn3}
C {lab_pin.sym} 1330 1000 0 0 {name=l174 lab=vcn}
C {lab_pin.sym} 1370 1030 0 0 {name=l175 lab=nk_dn3}
C {lab_pin.sym} 1370 1000 0 0 {name=l176 lab=vss}
T {W 4u L 0.5u x8: cascode, static gate} 1400 980 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 1150 0 0 {name=Mnb_dn3 L=1 W=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 1120 0 0 {name=l177 lab=nk_dn3}
C {lab_pin.sym} 1330 1150 0 0 {name=l178 lab=ibias}
C {lab_pin.sym} 1370 1180 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 1370 1150 0 0 {name=l180 lab=vss}
T {W 4u L 1u x8: 50 uA for bit 3, L 1u for matching} 1400 1130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 300 0 0 {name=Mpb_up4 L=1 W=20 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 270 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 1680 300 0 0 {name=l190 lab=vbp}
C {lab_pin.sym} 1720 330 0 0 {name=l191 lab=pk_up4}
C {lab_pin.sym} 1720 300 0 0 {name=l192 lab=vdd}
T {W 20u L 1u lvt x16: 100 uA for bit 4, L 1u for matching} 1750 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 450 0 0 {name=Mpc_up4 L=1 W=20 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 420 0 0 {name=l193 lab=pk_up4}
C {lab_pin.sym} 1680 450 0 0 {name=l194 lab=vcp}
C {lab_pin.sym} 1720 480 0 0 {name=l195 lab=dup4}
C {lab_pin.sym} 1720 450 0 0 {name=l196 lab=vdd}
T {W 20u L 1u lvt x16: cascode, static gate} 1750 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1000 0 0 {name=Mnc_dn4 L=0.5 W=4 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 970 0 0 {name=l205 lab=ddn4}
C {lab_pin.sym} 1680 1000 0 0 {name=l206 lab=vcn}
C {lab_pin.sym} 1720 1030 0 0 {name=l207 lab=nk_dn4}
C {lab_pin.sym} 1720 1000 0 0 {name=l208 lab=vss}
T {W 4u L 0.5u x16: cascode, static gate} 1750 980 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1150 0 0 {name=Mnb_dn4 L=1 W=4 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1120 0 0 {name=l209 lab=nk_dn4}
C {lab_pin.sym} 1680 1150 0 0 {name=l210 lab=ibias}
C {lab_pin.sym} 1720 1180 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 1720 1150 0 0 {name=l212 lab=vss}
T {W 4u L 1u x16: 100 uA for bit 4, L 1u for matching} 1750 1130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2050 300 0 0 {name=Mpb_up5 L=1 W=20 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2070 270 0 0 {name=l221 lab=vdd}
C {lab_pin.sym} 2030 300 0 0 {name=l222 lab=vbp}
C {lab_pin.sym} 2070 330 0 0 {name=l223 lab=pk_up5}
C {lab_pin.sym} 2070 300 0 0 {name=l224 lab=vdd}
T {W 20u L 1u lvt x32: 200 uA for bit 5, L 1u for matching} 2100 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2050 450 0 0 {name=Mpc_up5 L=1 W=20 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2070 420 0 0 {name=l225 lab=pk_up5}
C {lab_pin.sym} 2030 450 0 0 {name=l226 lab=vcp}
C {lab_pin.sym} 2070 480 0 0 {name=l227 lab=dup5}
C {lab_pin.sym} 2070 450 0 0 {name=l228 lab=vdd}
T {W 20u L 1u lvt x32: cascode, static gate} 2100 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2050 1000 0 0 {name=Mnc_dn5 L=0.5 W=4 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2070 970 0 0 {name=l237 lab=ddn5}
C {lab_pin.sym} 2030 1000 0 0 {name=l238 lab=vcn}
C {lab_pin.sym} 2070 1030 0 0 {name=l239 lab=nk_dn5}
C {lab_pin.sym} 2070 1000 0 0 {name=l240 lab=vss}
T {W 4u L 0.5u x32: cascode, static gate} 2100 980 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2050 1150 0 0 {name=Mnb_dn5 L=1 W=4 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2070 1120 0 0 {name=l241 lab=nk_dn5}
C {lab_pin.sym} 2030 1150 0 0 {name=l242 lab=ibias}
C {lab_pin.sym} 2070 1180 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 2070 1150 0 0 {name=l244 lab=vss}
T {W 4u L 1u x32: 200 uA for bit 5, L 1u for matching} 2100 1130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 600 0 0 {name=Msel_up0 L=0.35 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=lw401 lab=dup0}
C {lab_pin.sym} 280 600 0 0 {name=lw402 lab=icp0_b}
C {lab_pin.sym} 320 630 0 0 {name=lw403 lab=nup}
C {lab_pin.sym} 320 600 0 0 {name=lw404 lab=vdd}
T {lvt W 3u L 0.35u: select, 3u a unit} 350 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=Mdump_up0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 670 0 0 {name=lw405 lab=dup0}
C {lab_pin.sym} 280 700 0 0 {name=lw406 lab=icp0_b}
C {lab_pin.sym} 320 730 0 0 {name=lw407 lab=vss}
C {lab_pin.sym} 320 700 0 0 {name=lw408 lab=vss}
T {W 0.42u: steers the unit to vss when off, so its gates stay put} 350 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1300 0 0 {name=Msel_dn0 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1270 0 0 {name=lw409 lab=ndn}
C {lab_pin.sym} 280 1300 0 0 {name=lw410 lab=icp0}
C {lab_pin.sym} 320 1330 0 0 {name=lw411 lab=ddn0}
C {lab_pin.sym} 320 1300 0 0 {name=lw412 lab=vss}
T {W 0.5u: select, 0.5u a unit, keeps the cascode saturated at vctrl 0.4 V} 350 1280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1400 0 0 {name=Mdump_dn0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1370 0 0 {name=lw413 lab=vdd}
C {lab_pin.sym} 280 1400 0 0 {name=lw414 lab=icp0}
C {lab_pin.sym} 320 1430 0 0 {name=lw415 lab=ddn0}
C {lab_pin.sym} 320 1400 0 0 {name=lw416 lab=vdd}
T {W 0.42u: steers the unit to vdd when off} 350 1380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 650 600 0 0 {name=Msel_up1 L=0.35 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 670 570 0 0 {name=lw417 lab=dup1}
C {lab_pin.sym} 630 600 0 0 {name=lw418 lab=icp1_b}
C {lab_pin.sym} 670 630 0 0 {name=lw419 lab=nup}
C {lab_pin.sym} 670 600 0 0 {name=lw420 lab=vdd}
T {lvt W 6u L 0.35u: select, 3u a unit} 700 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 650 700 0 0 {name=Mdump_up1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 670 0 0 {name=lw421 lab=dup1}
C {lab_pin.sym} 630 700 0 0 {name=lw422 lab=icp1_b}
C {lab_pin.sym} 670 730 0 0 {name=lw423 lab=vss}
C {lab_pin.sym} 670 700 0 0 {name=lw424 lab=vss}
T {W 0.42u: dump to vss} 700 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 650 1300 0 0 {name=Msel_dn1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 1270 0 0 {name=lw425 lab=ndn}
C {lab_pin.sym} 630 1300 0 0 {name=lw426 lab=icp1}
C {lab_pin.sym} 670 1330 0 0 {name=lw427 lab=ddn1}
C {lab_pin.sym} 670 1300 0 0 {name=lw428 lab=vss}
T {W 1u: select, 0.5u a unit} 700 1280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 650 1400 0 0 {name=Mdump_dn1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 1370 0 0 {name=lw429 lab=vdd}
C {lab_pin.sym} 630 1400 0 0 {name=lw430 lab=icp1}
C {lab_pin.sym} 670 1430 0 0 {name=lw431 lab=ddn1}
C {lab_pin.sym} 670 1400 0 0 {name=lw432 lab=vdd}
T {W 0.42u: dump to vdd} 700 1380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 600 0 0 {name=Msel_up2 L=0.35 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=lw433 lab=dup2}
C {lab_pin.sym} 980 600 0 0 {name=lw434 lab=icp2_b}
C {lab_pin.sym} 1020 630 0 0 {name=lw435 lab=nup}
C {lab_pin.sym} 1020 600 0 0 {name=lw436 lab=vdd}
T {lvt W 12u L 0.35u: select, 3u a unit} 1050 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 700 0 0 {name=Mdump_up2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 670 0 0 {name=lw437 lab=dup2}
C {lab_pin.sym} 980 700 0 0 {name=lw438 lab=icp2_b}
C {lab_pin.sym} 1020 730 0 0 {name=lw439 lab=vss}
C {lab_pin.sym} 1020 700 0 0 {name=lw440 lab=vss}
T {W 0.42u: dump to vss} 1050 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1300 0 0 {name=Msel_dn2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1270 0 0 {name=lw441 lab=ndn}
C {lab_pin.sym} 980 1300 0 0 {name=lw442 lab=icp2}
C {lab_pin.sym} 1020 1330 0 0 {name=lw443 lab=ddn2}
C {lab_pin.sym} 1020 1300 0 0 {name=lw444 lab=vss}
T {W 2u: select, 0.5u a unit} 1050 1280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1400 0 0 {name=Mdump_dn2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 0 {name=lw445 lab=vdd}
C {lab_pin.sym} 980 1400 0 0 {name=lw446 lab=icp2}
C {lab_pin.sym} 1020 1430 0 0 {name=lw447 lab=ddn2}
C {lab_pin.sym} 1020 1400 0 0 {name=lw448 lab=vdd}
T {W 0.42u: dump to vdd} 1050 1380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1350 600 0 0 {name=Msel_up3 L=0.35 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1370 570 0 0 {name=lw449 lab=dup3}
C {lab_pin.sym} 1330 600 0 0 {name=lw450 lab=icp3_b}
C {lab_pin.sym} 1370 630 0 0 {name=lw451 lab=nup}
C {lab_pin.sym} 1370 600 0 0 {name=lw452 lab=vdd}
T {lvt W 24u L 0.35u: select, 3u a unit} 1400 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 700 0 0 {name=Mdump_up3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 670 0 0 {name=lw453 lab=dup3}
C {lab_pin.sym} 1330 700 0 0 {name=lw454 lab=icp3_b}
C {lab_pin.sym} 1370 730 0 0 {name=lw455 lab=vss}
C {lab_pin.sym} 1370 700 0 0 {name=lw456 lab=vss}
T {W 0.42u: dump to vss} 1400 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 1300 0 0 {name=Msel_dn3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 1270 0 0 {name=lw457 lab=ndn}
C {lab_pin.sym} 1330 1300 0 0 {name=lw458 lab=icp3}
C {lab_pin.sym} 1370 1330 0 0 {name=lw459 lab=ddn3}
C {lab_pin.sym} 1370 1300 0 0 {name=lw460 lab=vss}
T {W 4u: select, 0.5u a unit} 1400 1280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1350 1400 0 0 {name=Mdump_dn3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 1370 0 0 {name=lw461 lab=vdd}
C {lab_pin.sym} 1330 1400 0 0 {name=lw462 lab=icp3}
C {lab_pin.sym} 1370 1430 0 0 {name=lw463 lab=ddn3}
C {lab_pin.sym} 1370 1400 0 0 {name=lw464 lab=vdd}
T {W 0.42u: dump to vdd} 1400 1380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 600 0 0 {name=Msel_up4 L=0.35 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 570 0 0 {name=lw465 lab=dup4}
C {lab_pin.sym} 1680 600 0 0 {name=lw466 lab=icp4_b}
C {lab_pin.sym} 1720 630 0 0 {name=lw467 lab=nup}
C {lab_pin.sym} 1720 600 0 0 {name=lw468 lab=vdd}
T {lvt W 48u L 0.35u: select, 3u a unit} 1750 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 700 0 0 {name=Mdump_up4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 670 0 0 {name=lw469 lab=dup4}
C {lab_pin.sym} 1680 700 0 0 {name=lw470 lab=icp4_b}
C {lab_pin.sym} 1720 730 0 0 {name=lw471 lab=vss}
C {lab_pin.sym} 1720 700 0 0 {name=lw472 lab=vss}
T {W 1u: dump to vss} 1750 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1300 0 0 {name=Msel_dn4 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1270 0 0 {name=lw473 lab=ndn}
C {lab_pin.sym} 1680 1300 0 0 {name=lw474 lab=icp4}
C {lab_pin.sym} 1720 1330 0 0 {name=lw475 lab=ddn4}
C {lab_pin.sym} 1720 1300 0 0 {name=lw476 lab=vss}
T {W 8u: select, 0.5u a unit} 1750 1280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1400 0 0 {name=Mdump_dn4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1370 0 0 {name=lw477 lab=vdd}
C {lab_pin.sym} 1680 1400 0 0 {name=lw478 lab=icp4}
C {lab_pin.sym} 1720 1430 0 0 {name=lw479 lab=ddn4}
C {lab_pin.sym} 1720 1400 0 0 {name=lw480 lab=vdd}
T {W 1u: dump to vdd} 1750 1380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2050 600 0 0 {name=Msel_up5 L=0.35 W=96 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2070 570 0 0 {name=lw481 lab=dup5}
C {lab_pin.sym} 2030 600 0 0 {name=lw482 lab=icp5_b}
C {lab_pin.sym} 2070 630 0 0 {name=lw483 lab=nup}
C {lab_pin.sym} 2070 600 0 0 {name=lw484 lab=vdd}
T {lvt W 96u L 0.35u: 3u a unit, keeps the cascode saturated at vctrl 1.31 V} 2100 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2050 700 0 0 {name=Mdump_up5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2070 670 0 0 {name=lw485 lab=dup5}
C {lab_pin.sym} 2030 700 0 0 {name=lw486 lab=icp5_b}
C {lab_pin.sym} 2070 730 0 0 {name=lw487 lab=vss}
C {lab_pin.sym} 2070 700 0 0 {name=lw488 lab=vss}
T {W 2u: dump to vss} 2100 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2050 1300 0 0 {name=Msel_dn5 L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2070 1270 0 0 {name=lw489 lab=ndn}
C {lab_pin.sym} 2030 1300 0 0 {name=lw490 lab=icp5}
C {lab_pin.sym} 2070 1330 0 0 {name=lw491 lab=ddn5}
C {lab_pin.sym} 2070 1300 0 0 {name=lw492 lab=vss}
T {W 16u: select, 0.5u a unit} 2100 1280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2050 1400 0 0 {name=Mdump_dn5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2070 1370 0 0 {name=lw493 lab=vdd}
C {lab_pin.sym} 2030 1400 0 0 {name=lw494 lab=icp5}
C {lab_pin.sym} 2070 1430 0 0 {name=lw495 lab=ddn5}
C {lab_pin.sym} 2070 1400 0 0 {name=lw496 lab=vdd}
T {W 2u: dump to vdd} 2100 1380 0 0 0.15 0.15 {}
T {-- steering switches --} 2500 200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 300 0 0 {name=Msw_upo L=0.35 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 270 0 0 {name=l253 lab=nup}
C {lab_pin.sym} 2580 300 0 0 {name=l254 lab=up_b}
C {lab_pin.sym} 2620 330 0 0 {name=l255 lab=vctrl}
C {lab_pin.sym} 2620 300 0 0 {name=l256 lab=vdd}
T {W 48u L 0.35u lvt: 32 mV at 200 uA, ss 125 C, so the cascode stays saturated at vctrl 1.31 V behind its select} 2650 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 300 0 0 {name=Msw_upd L=0.35 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2920 270 0 0 {name=l257 lab=nup}
C {lab_pin.sym} 2880 300 0 0 {name=l258 lab=up}
C {lab_pin.sym} 2920 330 0 0 {name=l259 lab=dummy}
C {lab_pin.sym} 2920 300 0 0 {name=l260 lab=vdd}
T {twin of vctrl switch} 2950 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 600 0 0 {name=Msw_dno L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 570 0 0 {name=l261 lab=vctrl}
C {lab_pin.sym} 2580 600 0 0 {name=l262 lab=dn}
C {lab_pin.sym} 2620 630 0 0 {name=l263 lab=ndn}
C {lab_pin.sym} 2620 600 0 0 {name=l264 lab=vss}
T {W 8u: small drop keeps the cascode saturated at vctrl 0.4 V, code 63, behind its select} 2650 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 600 0 0 {name=Msw_dnd L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 570 0 0 {name=l265 lab=dummy}
C {lab_pin.sym} 2880 600 0 0 {name=l266 lab=dn_b}
C {lab_pin.sym} 2920 630 0 0 {name=l267 lab=ndn}
C {lab_pin.sym} 2920 600 0 0 {name=l268 lab=vss}
T {twin of vctrl switch} 2950 580 0 0 0.15 0.15 {}
T {-- dummy follower --} 2500 800 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1200 0 0 {name=Mota_nt L=1 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 1170 0 0 {name=l269 lab=tn}
C {lab_pin.sym} 2580 1200 0 0 {name=l270 lab=ibias}
C {lab_pin.sym} 2620 1230 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 2620 1200 0 0 {name=l272 lab=vss}
T {W 4u L 1u x4: 25 uA tail for dummy slew} 2650 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1050 0 0 {name=Mota_n1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 1020 0 0 {name=l273 lab=od1}
C {lab_pin.sym} 2580 1050 0 0 {name=l274 lab=vctrl}
C {lab_pin.sym} 2620 1080 0 0 {name=l275 lab=tn}
C {lab_pin.sym} 2620 1050 0 0 {name=l276 lab=vss}
T {W 4u L 0.5u: input pair, high vctrl} 2650 1030 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 1050 0 0 {name=Mota_n2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 1020 0 0 {name=l277 lab=dummy}
C {lab_pin.sym} 2880 1050 0 0 {name=l278 lab=dummy}
C {lab_pin.sym} 2920 1080 0 0 {name=l279 lab=tn}
C {lab_pin.sym} 2920 1050 0 0 {name=l280 lab=vss}
T {twin input} 2950 1030 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 900 0 0 {name=Mota_l1 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 870 0 0 {name=l281 lab=vdd}
C {lab_pin.sym} 2580 900 0 0 {name=l282 lab=od1}
C {lab_pin.sym} 2620 930 0 0 {name=l283 lab=od1}
C {lab_pin.sym} 2620 900 0 0 {name=l284 lab=vdd}
T {W 20u L 1u lvt: mirror load} 2650 880 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 900 0 0 {name=Mota_l2 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2920 870 0 0 {name=l285 lab=vdd}
C {lab_pin.sym} 2880 900 0 0 {name=l286 lab=od1}
C {lab_pin.sym} 2920 930 0 0 {name=l287 lab=dummy}
C {lab_pin.sym} 2920 900 0 0 {name=l288 lab=vdd}
T {mirror load} 2950 880 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 900 0 0 {name=Mota_pt L=1 W=20 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3320 870 0 0 {name=l289 lab=vdd}
C {lab_pin.sym} 3280 900 0 0 {name=l290 lab=vbp}
C {lab_pin.sym} 3320 930 0 0 {name=l291 lab=tp}
C {lab_pin.sym} 3320 900 0 0 {name=l292 lab=vdd}
T {W 20u L 1u lvt x4: 25 uA tail for dummy slew} 3350 880 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 1050 0 0 {name=Mota_p1 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3320 1020 0 0 {name=l293 lab=tp}
C {lab_pin.sym} 3280 1050 0 0 {name=l294 lab=vctrl}
C {lab_pin.sym} 3320 1080 0 0 {name=l295 lab=od2}
C {lab_pin.sym} 3320 1050 0 0 {name=l296 lab=vdd}
T {W 8u L 0.5u: input pair, low vctrl} 3350 1030 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 1050 0 0 {name=Mota_p2 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 1020 0 0 {name=l297 lab=tp}
C {lab_pin.sym} 3580 1050 0 0 {name=l298 lab=dummy}
C {lab_pin.sym} 3620 1080 0 0 {name=l299 lab=dummy}
C {lab_pin.sym} 3620 1050 0 0 {name=l300 lab=vdd}
T {twin input} 3650 1030 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 1200 0 0 {name=Mota_m1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 1170 0 0 {name=l301 lab=od2}
C {lab_pin.sym} 3280 1200 0 0 {name=l302 lab=od2}
C {lab_pin.sym} 3320 1230 0 0 {name=l303 lab=vss}
C {lab_pin.sym} 3320 1200 0 0 {name=l304 lab=vss}
T {W 4u L 1u: mirror load} 3350 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1200 0 0 {name=Mota_m2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 1170 0 0 {name=l305 lab=dummy}
C {lab_pin.sym} 3580 1200 0 0 {name=l306 lab=od2}
C {lab_pin.sym} 3620 1230 0 0 {name=l307 lab=vss}
C {lab_pin.sym} 3620 1200 0 0 {name=l308 lab=vss}
T {mirror load} 3650 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 1400 0 0 {name=Cdum model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 1370 0 0 {name=l309 lab=dummy}
C {lab_pin.sym} 3000 1430 0 0 {name=l310 lab=vss}
T {50u square: about 5 pF, holds dummy within 3 mV through a pulse} 3030 1380 0 0 0.15 0.15 {}
T {-- offset bleed --} 200 1520 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1600 0 0 {name=Mbleed L=1 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1570 0 1 {name=lbleed_d lab=vctrl}
C {lab_pin.sym} 280 1600 0 0 {name=lbleed_g lab=ibias}
C {lab_pin.sym} 320 1630 0 1 {name=lbleed_s lab=vss}
C {lab_pin.sym} 320 1600 0 1 {name=lbleed_b lab=vss}
T {W 0.64u L 1u: 1 uA sink, 1/25 of the reference diode; cancels the charge the pump delivers at zero phase error} 350 1590 0 0 0.15 0.15 {}
