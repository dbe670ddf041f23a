* ==============================================================================
* model_osc.sp                   oscillator frequency over bands and vtune
* ==============================================================================

.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/spice/lilac_coil.spice"

vdda  vdda  0 {vdd}
vddd  vddd  0 {vdd}
vtune_src vtsrc 0 0.9

* ------------------------------------------------------------------------------
* controls through kit buffers
* ------------------------------------------------------------------------------
vb3 db3 0 0
vb2 db2 0 0
vb1 db1 0 0
vb0 db0 0 0
ven den 0 {vdd}
xbb3 db3 0 0 vddd vddd band3 sky130_fd_sc_hd__buf_2
xbb2 db2 0 0 vddd vddd band2 sky130_fd_sc_hd__buf_2
xbb1 db1 0 0 vddd vddd band1 sky130_fd_sc_hd__buf_2
xbb0 db0 0 0 vddd vddd band0 sky130_fd_sc_hd__buf_2
xben den 0 0 vddd vddd en    sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* oscillator
* ------------------------------------------------------------------------------
* vtune is held through the filter's R3 and C3 as lilac_lf draws them, which
* ground it at the tank's frequencies.
xr3a  vtsrc vtune 0 sky130_fd_pr__res_xhigh_po_1p41 L=5.384 mult=1 m=1
xr3b  vtsrc vtune 0 sky130_fd_pr__res_xhigh_po_1p41 L=5.384 mult=1 m=1
xc3   vtune 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=33 MF=1 m=1
xbias en ibias_cp ibias_vco ibias_mmd ibias_ob v_lo v_mid v_hi vdda 0 lilac_bias
xdcp  ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2
xvco  vtune band3 band2 band1 band0 en ibias_vco lp ln outp outn vdda 0 lilac_vco
xcoil lp ln 0 lilac_coil
@LOADS@

* ------------------------------------------------------------------------------
* wire loads of the top level
* ------------------------------------------------------------------------------
@WIRES@

.ic @IC@
.options method=trap klu

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
@POINTS@
quit
.endc
.end
