v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
lilac_mmd_latch.sch CML latch with resistor loads
------------------------------------------------------------} -400 -520 0 0 0.3 0.3 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=dp}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=dn}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=ckp}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=ckn}
C {opin.sym} -400 -240 0 0 {name=p5 lab=qp}
C {opin.sym} -400 -200 0 0 {name=p6 lab=qn}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=nbias}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=vss}
T {Tail and clock pair} 0 -60 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=M1 L=0.5 W=2 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 120 0 0 {name=l2 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 150 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 120 0 0 {name=l4 sig_type=std_logic lab=vss}
T {x10 of the bias diode: 200 uA at tt} -90 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=M2 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 90 0 0 {name=l5 sig_type=std_logic lab=track}
C {lab_pin.sym} 380 120 0 0 {name=l6 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 420 150 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 120 0 0 {name=l8 sig_type=std_logic lab=vss}
T {W 3u: full steer at 0.5 V clock swing} 310 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 120 0 0 {name=M3 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 90 0 0 {name=l9 sig_type=std_logic lab=hold}
C {lab_pin.sym} 780 120 0 0 {name=l10 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 820 150 0 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 120 0 0 {name=l12 sig_type=std_logic lab=vss}
T {W 3u: full steer at 0.5 V clock swing} 710 175 0 0 0.2 0.2 {}
T {Input and regeneration pairs} 0 240 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 420 0 0 {name=M4 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 390 0 0 {name=l13 sig_type=std_logic lab=qn}
C {lab_pin.sym} -20 420 0 0 {name=l14 sig_type=std_logic lab=dp}
C {lab_pin.sym} 20 450 0 0 {name=l15 sig_type=std_logic lab=track}
C {lab_pin.sym} 20 420 0 0 {name=l16 sig_type=std_logic lab=vss}
T {W 3u: full steer at the 0.5 V input swing} -90 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 420 0 0 {name=M5 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 390 0 0 {name=l17 sig_type=std_logic lab=qp}
C {lab_pin.sym} 380 420 0 0 {name=l18 sig_type=std_logic lab=dn}
C {lab_pin.sym} 420 450 0 0 {name=l19 sig_type=std_logic lab=track}
C {lab_pin.sym} 420 420 0 0 {name=l20 sig_type=std_logic lab=vss}
T {W 3u: full steer at the 0.5 V input swing} 310 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 420 0 0 {name=M6 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 390 0 0 {name=l21 sig_type=std_logic lab=qn}
C {lab_pin.sym} 780 420 0 0 {name=l22 sig_type=std_logic lab=qp}
C {lab_pin.sym} 820 450 0 0 {name=l23 sig_type=std_logic lab=hold}
C {lab_pin.sym} 820 420 0 0 {name=l24 sig_type=std_logic lab=vss}
T {W 3u: loop gain above 1 at hold} 710 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 420 0 0 {name=M7 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 390 0 0 {name=l25 sig_type=std_logic lab=qp}
C {lab_pin.sym} 1180 420 0 0 {name=l26 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1220 450 0 0 {name=l27 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1220 420 0 0 {name=l28 sig_type=std_logic lab=vss}
T {W 3u: loop gain above 1 at hold} 1110 475 0 0 0.2 0.2 {}
T {Loads} 0 540 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 720 0 0 {name=R1 L=1.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 690 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 750 0 0 {name=l30 sig_type=std_logic lab=qp}
C {lab_pin.sym} -20 720 0 0 {name=l31 sig_type=std_logic lab=vss}
T {2.6k at tt: 0.4 V swing at ss, res low} -90 775 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 720 0 0 {name=R2 L=1.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 690 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 750 0 0 {name=l33 sig_type=std_logic lab=qn}
C {lab_pin.sym} 380 720 0 0 {name=l34 sig_type=std_logic lab=vss}
T {2.6k at tt: 0.4 V swing at ss, res low} 310 775 0 0 0.2 0.2 {}
T {Estimated wire loads} 1600 -60 0 0 0.3 0.3 {}
T {Removed when the cell is drawn. Met2 at minimum width, 0.1 fF/um, in a 15 by 8 um cell.} 1600 -20 0 0 0.15 0.15 {}
C {capa.sym} 1600 120 0 0 {name=Cw_tail value=0.6f m=1}
C {lab_pin.sym} 1600 90 0 0 {name=lw0a lab=tail}
C {lab_pin.sym} 1600 150 0 0 {name=lw0b lab=vss}
T {6 um} 1630 160 0 0 0.15 0.15 {}
C {capa.sym} 1900 120 0 0 {name=Cw_track value=0.5f m=1}
C {lab_pin.sym} 1900 90 0 0 {name=lw1a lab=track}
C {lab_pin.sym} 1900 150 0 0 {name=lw1b lab=vss}
T {5 um} 1930 160 0 0 0.15 0.15 {}
C {capa.sym} 2200 120 0 0 {name=Cw_hold value=0.5f m=1}
C {lab_pin.sym} 2200 90 0 0 {name=lw2a lab=hold}
C {lab_pin.sym} 2200 150 0 0 {name=lw2b lab=vss}
T {5 um} 2230 160 0 0 0.15 0.15 {}
