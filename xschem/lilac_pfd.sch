v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
lilac_pfd.sch    tristate phase-frequency detector with reset delay
------------------------------------------------------------} -40 -420 0 0 0.3 0.3 {}
C {ipin.sym} -40 -300 0 0 {name=p1 lab=ref}
C {ipin.sym} -40 -270 0 0 {name=p2 lab=fb}
C {ipin.sym} -40 -240 0 0 {name=p3 lab=en}
C {opin.sym} -40 -210 0 0 {name=p4 lab=up}
C {opin.sym} -40 -180 0 0 {name=p5 lab=up_b}
C {opin.sym} -40 -150 0 0 {name=p6 lab=dn}
C {opin.sym} -40 -120 0 0 {name=p7 lab=dn_b}
C {opin.sym} -40 -90 0 0 {name=p8 lab=ref_clk}
C {iopin.sym} -40 -60 0 0 {name=p9 lab=vdd}
C {iopin.sym} -40 -30 0 0 {name=p10 lab=vss}
T {-- input clock buffers --} 200 -320 0 0 0.4 0.4 {}
C {sky130_stdcells/clkbuf_4.sym} 300 -250 0 0 {name=xbuf_ref VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 260 -250 0 0 {name=l1 lab=ref}
C {lab_pin.sym} 340 -250 0 0 {name=l2 lab=ref_clk}
T {clkbuf_4: drives both flip-flop clocks plus 25 fF to logic} 240 -210 0 0 0.15 0.15 {}
C {sky130_stdcells/clkbuf_4.sym} 300 -130 0 0 {name=xbuf_fb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 260 -130 0 0 {name=l3 lab=fb}
C {lab_pin.sym} 340 -130 0 0 {name=l4 lab=fb_clk}
T {clkbuf_4: same cell as ref path, equal insertion delay} 240 -90 0 0 0.15 0.15 {}
T {-- state flip-flops --} 600 -320 0 0 0.4 0.4 {}
C {sky130_stdcells/dfrtp_2.sym} 700 -250 0 0 {name=xff_up VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 610 -270 0 0 {name=l5 lab=ref_clk}
C {lab_pin.sym} 610 -250 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 610 -230 0 0 {name=l7 lab=rst_b}
C {lab_pin.sym} 790 -270 0 0 {name=l8 lab=q_up}
T {dfrtp_2: strong Q for splitter and reset gate} 640 -210 0 0 0.15 0.15 {}
C {sky130_stdcells/dfrtp_2.sym} 700 -100 0 0 {name=xff_dn VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 610 -120 0 0 {name=l9 lab=fb_clk}
C {lab_pin.sym} 610 -100 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 610 -80 0 0 {name=l11 lab=rst_b}
C {lab_pin.sym} 790 -120 0 0 {name=l12 lab=q_dn}
T {dfrtp_2: twin of up flip-flop} 640 -60 0 0 0.15 0.15 {}
T {-- reset path --} 1000 -320 0 0 0.4 0.4 {}
C {sky130_stdcells/nand2_1.sym} 1100 -250 0 0 {name=xrst_and VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1040 -270 0 0 {name=l13 lab=q_up}
C {lab_pin.sym} 1040 -230 0 0 {name=l14 lab=q_dn}
C {lab_pin.sym} 1160 -250 0 0 {name=l15 lab=both_b}
T {nand2_1: both states high} 1040 -210 0 0 0.15 0.15 {}
C {sky130_stdcells/buf_1.sym} 1250 -250 0 0 {name=xrst_dly0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1210 -250 0 0 {name=l16 lab=both_b}
C {lab_pin.sym} 1290 -250 0 0 {name=l17 lab=both_dly_b}
T {buf_1: reset delay for no dead zone} 1190 -210 0 0 0.15 0.15 {}
C {sky130_stdcells/and2_1.sym} 1430 -250 0 0 {name=xrst_en VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1370 -270 0 0 {name=l18 lab=both_dly_b}
C {lab_pin.sym} 1370 -230 0 0 {name=l19 lab=en}
C {lab_pin.sym} 1490 -250 0 0 {name=l20 lab=rst_b}
T {and2_1: en low holds both in reset} 1370 -210 0 0 0.15 0.15 {}
T {-- up output splitter --} 600 30 0 0 0.4 0.4 {}
C {sky130_stdcells/inv_1.sym} 700 100 0 0 {name=xinv_up0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 660 100 0 0 {name=l21 lab=q_up}
C {lab_pin.sym} 740 100 0 0 {name=l22 lab=up_a1}
T {inv_1: light load on flip-flop Q} 640 140 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_4.sym} 850 100 0 0 {name=xinv_up1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 810 100 0 0 {name=l23 lab=up_a1}
C {lab_pin.sym} 890 100 0 0 {name=l24 lab=up_a2}
T {inv_4: fanout of four into the inv_16} 790 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=Mdrv_ubn L=0.15 W=10 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l9ub1 lab=up_b}
C {lab_pin.sym} 980 100 0 0 {name=l9ub2 lab=up_a2}
C {lab_pin.sym} 1020 130 0 0 {name=l9ub3 lab=vss}
C {lab_pin.sym} 1020 100 0 0 {name=l9ub4 lab=vss}
T {W 10u nf 8: drives the 48u lvt up switch, about 190 fF with its route, in edges near those of dn} 1050 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 200 0 0 {name=Mdrv_ubp L=0.15 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l9ub5 lab=vdd}
C {lab_pin.sym} 980 200 0 0 {name=l9ub6 lab=up_a2}
C {lab_pin.sym} 1020 230 0 0 {name=l9ub7 lab=up_b}
C {lab_pin.sym} 1020 200 0 0 {name=l9ub8 lab=vdd}
T {W 16u nf 8 hvt: pull-up of the same driver, the inv_16 sizes as two devices} 1050 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 230 0 0 {name=Mtg_upn L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 200 0 0 {name=l27 lab=q_up}
C {lab_pin.sym} 700 230 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 740 260 0 0 {name=l29 lab=up_t1}
C {lab_pin.sym} 740 230 0 0 {name=l30 lab=vss}
T {W 1.5u: pass gate in place of inv_1 balances stage count} 770 210 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 330 0 0 {name=Mtg_upp L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 300 0 0 {name=l31 lab=up_t1}
C {lab_pin.sym} 700 330 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 740 360 0 0 {name=l33 lab=q_up}
C {lab_pin.sym} 740 330 0 0 {name=l34 lab=vdd}
T {W 2.5u: pass gate in place of inv_1 balances stage count} 770 310 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_4.sym} 850 230 0 0 {name=xinv_up3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 810 230 0 0 {name=l35 lab=up_t1}
C {lab_pin.sym} 890 230 0 0 {name=l36 lab=up_t2}
T {inv_4: twin of inverted path stage} 790 270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 330 0 0 {name=Mdrv_utn L=0.15 W=10 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 300 0 0 {name=l9ut1 lab=up}
C {lab_pin.sym} 980 330 0 0 {name=l9ut2 lab=up_t2}
C {lab_pin.sym} 1020 360 0 0 {name=l9ut3 lab=vss}
C {lab_pin.sym} 1020 330 0 0 {name=l9ut4 lab=vss}
T {W 10u nf 8: twin of the up_b driver, on the dump switch} 1050 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 430 0 0 {name=Mdrv_utp L=0.15 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1020 400 0 0 {name=l9ut5 lab=vdd}
C {lab_pin.sym} 980 430 0 0 {name=l9ut6 lab=up_t2}
C {lab_pin.sym} 1020 460 0 0 {name=l9ut7 lab=up}
C {lab_pin.sym} 1020 430 0 0 {name=l9ut8 lab=vdd}
T {W 16u nf 8 hvt: pull-up of the same driver, the inv_16 sizes as two devices} 1050 410 0 0 0.15 0.15 {}
T {-- dn output splitter --} 600 430 0 0 0.4 0.4 {}
C {sky130_stdcells/inv_1.sym} 700 500 0 0 {name=xinv_dn0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 660 500 0 0 {name=l39 lab=q_dn}
C {lab_pin.sym} 740 500 0 0 {name=l40 lab=dn_a1}
T {inv_1: light load on flip-flop Q} 640 540 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_2.sym} 850 500 0 0 {name=xinv_dn1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 810 500 0 0 {name=l41 lab=dn_a1}
C {lab_pin.sym} 890 500 0 0 {name=l42 lab=dn_a2}
T {inv_2: fanout step to output stage} 790 540 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_4.sym} 1000 500 0 0 {name=xinv_dn2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 960 500 0 0 {name=l43 lab=dn_a2}
C {lab_pin.sym} 1040 500 0 0 {name=l44 lab=dn_b}
T {inv_4: drives pump switch gates} 940 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 630 0 0 {name=Mtg_dnn L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 600 0 0 {name=l45 lab=q_dn}
C {lab_pin.sym} 700 630 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 740 660 0 0 {name=l47 lab=dn_t1}
C {lab_pin.sym} 740 630 0 0 {name=l48 lab=vss}
T {W 1.5u: pass gate in place of inv_1 balances stage count} 770 610 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 730 0 0 {name=Mtg_dnp L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 700 0 0 {name=l49 lab=dn_t1}
C {lab_pin.sym} 700 730 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 740 760 0 0 {name=l51 lab=q_dn}
C {lab_pin.sym} 740 730 0 0 {name=l52 lab=vdd}
T {W 2.5u: pass gate in place of inv_1 balances stage count} 770 710 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_2.sym} 850 630 0 0 {name=xinv_dn3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 810 630 0 0 {name=l53 lab=dn_t1}
C {lab_pin.sym} 890 630 0 0 {name=l54 lab=dn_t2}
T {inv_2: twin of inverted path stage} 790 670 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_4.sym} 1000 630 0 0 {name=xinv_dn4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 960 630 0 0 {name=l55 lab=dn_t2}
C {lab_pin.sym} 1040 630 0 0 {name=l56 lab=dn}
T {inv_4: drives pump switch gates} 940 670 0 0 0.15 0.15 {}
T {Estimated wire loads} 2400 -400 0 0 0.3 0.3 {}
T {Removed when the block is drawn. Signal routes are met2 at minimum width, 0.1 fF/um; tank routes are 2 um met3, 0.15 fF/um.} 2400 -360 0 0 0.15 0.15 {}
C {capa.sym} 2400 -240 0 0 {name=Cw_ref value=3f m=1}
C {lab_pin.sym} 2400 -270 0 0 {name=lw901 lab=ref}
C {lab_pin.sym} 2400 -210 0 0 {name=lw902 lab=vss}
T {30 um} 2430 -200 0 0 0.15 0.15 {}
C {capa.sym} 2700 -240 0 0 {name=Cw_fb value=3f m=1}
C {lab_pin.sym} 2700 -270 0 0 {name=lw903 lab=fb}
C {lab_pin.sym} 2700 -210 0 0 {name=lw904 lab=vss}
T {30 um} 2730 -200 0 0 0.15 0.15 {}
C {capa.sym} 3000 -240 0 0 {name=Cw_ref_clk value=3f m=1}
C {lab_pin.sym} 3000 -270 0 0 {name=lw905 lab=ref_clk}
C {lab_pin.sym} 3000 -210 0 0 {name=lw906 lab=vss}
T {30 um} 3030 -200 0 0 0.15 0.15 {}
C {capa.sym} 3300 -240 0 0 {name=Cw_fb_clk value=3f m=1}
C {lab_pin.sym} 3300 -270 0 0 {name=lw907 lab=fb_clk}
C {lab_pin.sym} 3300 -210 0 0 {name=lw908 lab=vss}
T {30 um} 3330 -200 0 0 0.15 0.15 {}
C {capa.sym} 2400 -80 0 0 {name=Cw_q_up value=3f m=1}
C {lab_pin.sym} 2400 -110 0 0 {name=lw909 lab=q_up}
C {lab_pin.sym} 2400 -50 0 0 {name=lw910 lab=vss}
T {30 um} 2430 -40 0 0 0.15 0.15 {}
C {capa.sym} 2700 -80 0 0 {name=Cw_q_dn value=3f m=1}
C {lab_pin.sym} 2700 -110 0 0 {name=lw911 lab=q_dn}
C {lab_pin.sym} 2700 -50 0 0 {name=lw912 lab=vss}
T {30 um} 2730 -40 0 0 0.15 0.15 {}
C {capa.sym} 3000 -80 0 0 {name=Cw_rst_b value=4f m=1}
C {lab_pin.sym} 3000 -110 0 0 {name=lw913 lab=rst_b}
C {lab_pin.sym} 3000 -50 0 0 {name=lw914 lab=vss}
T {40 um} 3030 -40 0 0 0.15 0.15 {}
C {capa.sym} 3300 -80 0 0 {name=Cw_up value=3f m=1}
C {lab_pin.sym} 3300 -110 0 0 {name=lw915 lab=up}
C {lab_pin.sym} 3300 -50 0 0 {name=lw916 lab=vss}
T {30 um} 3330 -40 0 0 0.15 0.15 {}
C {capa.sym} 2400 80 0 0 {name=Cw_up_b value=3f m=1}
C {lab_pin.sym} 2400 50 0 0 {name=lw917 lab=up_b}
C {lab_pin.sym} 2400 110 0 0 {name=lw918 lab=vss}
T {30 um} 2430 120 0 0 0.15 0.15 {}
C {capa.sym} 2700 80 0 0 {name=Cw_dn value=3f m=1}
C {lab_pin.sym} 2700 50 0 0 {name=lw919 lab=dn}
C {lab_pin.sym} 2700 110 0 0 {name=lw920 lab=vss}
T {30 um} 2730 120 0 0 0.15 0.15 {}
C {capa.sym} 3000 80 0 0 {name=Cw_dn_b value=3f m=1}
C {lab_pin.sym} 3000 50 0 0 {name=lw921 lab=dn_b}
C {lab_pin.sym} 3000 110 0 0 {name=lw922 lab=vss}
T {30 um} 3030 120 0 0 0.15 0.15 {}
