v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
lilac_mmd_tspc.sch true single-phase flip-flop, rising edge
------------------------------------------------------------} -400 -520 0 0 0.3 0.3 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=d}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=clk}
C {ipin.sym} -440 -360 0 0 {name=p7 lab=rb}
C {opin.sym} -400 -320 0 0 {name=p3 lab=q}
C {opin.sym} -400 -280 0 0 {name=p4 lab=qb}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vss}
T {Input stage, transparent with clk low} 0 -60 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 120 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 150 0 0 {name=l1 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 120 0 0 {name=l2 sig_type=std_logic lab=d}
C {lab_pin.sym} 20 90 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 120 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {W 1u: stacked pull-up} -90 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 120 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 150 0 0 {name=l5 sig_type=std_logic lab=x}
C {lab_pin.sym} 380 120 0 0 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 420 90 0 0 {name=l7 sig_type=std_logic lab=a}
C {lab_pin.sym} 420 120 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {W 1u: stacked pull-up} 310 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 120 0 0 {name=M3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 90 0 0 {name=l9 sig_type=std_logic lab=x}
C {lab_pin.sym} 780 120 0 0 {name=l10 sig_type=std_logic lab=d}
C {lab_pin.sym} 820 150 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 120 0 0 {name=l12 sig_type=std_logic lab=vss}
T {W 0.5u: single pull-down} 710 175 0 0 0.2 0.2 {}
T {Precharged stage} 0 240 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 420 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l13 sig_type=std_logic lab=y}
C {lab_pin.sym} -20 420 0 0 {name=l14 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 390 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 420 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {W 1u: precharge in half a cycle} -90 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 420 0 0 {name=M5 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 390 0 0 {name=l17 sig_type=std_logic lab=y}
C {lab_pin.sym} 380 420 0 0 {name=l18 sig_type=std_logic lab=x}
C {lab_pin.sym} 420 450 0 0 {name=l19 sig_type=std_logic lab=e}
C {lab_pin.sym} 420 420 0 0 {name=l20 sig_type=std_logic lab=vss}
T {W 1.5u: fast discharge limits Qb glitch} 310 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 420 0 0 {name=M6 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 390 0 0 {name=l21 sig_type=std_logic lab=e}
C {lab_pin.sym} 780 420 0 0 {name=l22 sig_type=std_logic lab=clk}
C {lab_pin.sym} 820 450 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 420 0 0 {name=l24 sig_type=std_logic lab=vss}
T {W 1.5u: fast discharge limits Qb glitch} 710 475 0 0 0.2 0.2 {}
T {Output stage, transparent with clk high} 0 540 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=M7 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l25 sig_type=std_logic lab=qb}
C {lab_pin.sym} -20 720 0 0 {name=l26 sig_type=std_logic lab=y}
C {lab_pin.sym} 20 690 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 720 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {W 1.5u: drives output inverter} -90 775 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 720 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 690 0 0 {name=l29 sig_type=std_logic lab=qb}
C {lab_pin.sym} 380 720 0 0 {name=l30 sig_type=std_logic lab=clk}
C {lab_pin.sym} 420 750 0 0 {name=l31 sig_type=std_logic lab=f}
C {lab_pin.sym} 420 720 0 0 {name=l32 sig_type=std_logic lab=vss}
T {W 1u: below M5 and M6, limits the Qb glitch} 310 775 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 720 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 690 0 0 {name=l33 sig_type=std_logic lab=f}
C {lab_pin.sym} 780 720 0 0 {name=l34 sig_type=std_logic lab=y}
C {lab_pin.sym} 820 750 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 720 0 0 {name=l36 sig_type=std_logic lab=vss}
T {W 1u: below M5 and M6, limits the Qb glitch} 710 775 0 0 0.2 0.2 {}
T {Output inverter} 0 840 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1020 0 0 {name=M10 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1050 0 0 {name=l37 sig_type=std_logic lab=q}
C {lab_pin.sym} -20 1020 0 0 {name=l38 sig_type=std_logic lab=qb}
C {lab_pin.sym} 20 990 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1020 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {W 2u: drives next clock and logic} -90 1075 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1020 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 990 0 0 {name=l41 sig_type=std_logic lab=q}
C {lab_pin.sym} 380 1020 0 0 {name=l42 sig_type=std_logic lab=qb}
C {lab_pin.sym} 420 1050 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1020 0 0 {name=l44 sig_type=std_logic lab=vss}
T {W 1u: drives next clock and logic} 310 1075 0 0 0.2 0.2 {}
T {Reset} 0 1140 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1320 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1350 0 0 {name=lM12d sig_type=std_logic lab=qb}
C {lab_pin.sym} -20 1320 0 0 {name=lM12g sig_type=std_logic lab=rb}
C {lab_pin.sym} 20 1290 0 0 {name=lM12s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1320 0 0 {name=lM12b sig_type=std_logic lab=vdd}
T {W 0.42u: holds qb high while clk is low} -90 1375 0 0 0.2 0.2 {}
T {Estimated wire loads} 1600 -60 0 0 0.3 0.3 {}
T {Removed when the cell is drawn. Met2 at minimum width, 0.1 fF/um, in a 6 by 5 um cell.} 1600 -20 0 0 0.15 0.15 {}
C {capa.sym} 1600 120 0 0 {name=Cw_a value=0.3f m=1}
C {lab_pin.sym} 1600 90 0 0 {name=lw0a lab=a}
C {lab_pin.sym} 1600 150 0 0 {name=lw0b lab=vss}
T {3 um} 1630 160 0 0 0.15 0.15 {}
C {capa.sym} 1900 120 0 0 {name=Cw_x value=0.8f m=1}
C {lab_pin.sym} 1900 90 0 0 {name=lw1a lab=x}
C {lab_pin.sym} 1900 150 0 0 {name=lw1b lab=vss}
T {8 um} 1930 160 0 0 0.15 0.15 {}
C {capa.sym} 2200 120 0 0 {name=Cw_y value=0.8f m=1}
C {lab_pin.sym} 2200 90 0 0 {name=lw2a lab=y}
C {lab_pin.sym} 2200 150 0 0 {name=lw2b lab=vss}
T {8 um} 2230 160 0 0 0.15 0.15 {}
C {capa.sym} 2500 120 0 0 {name=Cw_e value=0.3f m=1}
C {lab_pin.sym} 2500 90 0 0 {name=lw3a lab=e}
C {lab_pin.sym} 2500 150 0 0 {name=lw3b lab=vss}
T {3 um} 2530 160 0 0 0.15 0.15 {}
C {capa.sym} 1600 280 0 0 {name=Cw_f value=0.3f m=1}
C {lab_pin.sym} 1600 250 0 0 {name=lw4a lab=f}
C {lab_pin.sym} 1600 310 0 0 {name=lw4b lab=vss}
T {3 um} 1630 320 0 0 0.15 0.15 {}
C {capa.sym} 1900 280 0 0 {name=Cw_qb value=0.8f m=1}
C {lab_pin.sym} 1900 250 0 0 {name=lw5a lab=qb}
C {lab_pin.sym} 1900 310 0 0 {name=lw5b lab=vss}
T {8 um} 1930 320 0 0 0.15 0.15 {}
