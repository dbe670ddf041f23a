* ==============================================================================
* noise_tank.sp                  oscillator device noise at bias points of a cycle
* ==============================================================================

.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/spice/lilac_coil.spice"

vdda  vdda  0 {vdd}
vddd  vddd  0 {vdd}

@BAND@
ven  den    0 {vdd}
vfrc dforce 0 0
xben den    0 0 vddd vddd en     sky130_fd_sc_hd__buf_2
xbf1 dforce 0 0 vddd vddd force1 sky130_fd_sc_hd__buf_2
xbf0 dforce 0 0 vddd vddd force0 sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* filter with vctrl held
* ------------------------------------------------------------------------------
* C1 and C2 hold vctrl at the tank's frequencies, so a source stands in for
* them, and R3 and C3 of lilac_lf lead to vtune. The force switches stay open.
vtune_src vctrl 0 dc @VTUNE@ ac 1
xlf  vctrl force1 force0 v_lo v_mid v_hi vtune win_low win_high vdda 0 lilac_lf
xbwl win_low  0 0 vddd vddd vctrl_low  sky130_fd_sc_hd__buf_2
xbwh win_high 0 0 vddd vddd vctrl_high sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* oscillator with its tank nodes held
* ------------------------------------------------------------------------------
* lp and ln are held at their voltages at one point of the cycle, and the
* noise currents into the holding sources are the currents that the devices
* and the coil inject into the tank there.
xbias en ibias_cp ibias_vco ibias_mmd ibias_ob v_lo v_mid v_hi vdda 0 lilac_bias
xdcp  ibias_cp  ibias_cp  0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2
xdmmd ibias_mmd ibias_mmd 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2
xdob  ibias_ob  ibias_ob  0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2
xvco  vtune band3 band2 band1 band0 en ibias_vco lp ln outp outn vdda 0 lilac_vco
xcoil lp ln 0 lilac_coil
@WIRES@

vhold_p hp 0 dc {vdd/2}
vhold_n hn 0 dc {vdd/2}
vsense_p hp lp 0
vsense_n hn ln 0

* ------------------------------------------------------------------------------
* sensed currents
* ------------------------------------------------------------------------------
* Current into lp alone, into ln alone, and their sum, so that the two sides'
* correlation can be taken apart. The sensing elements are noiseless.
hsense_p out_p 0 vsense_p 1
hsense_n out_n 0 vsense_n 1
hsum_p   sum_a 0 vsense_p 1
hsum_n   out_s sum_a vsense_n 1
rout_p   out_p 0 1g noisy=0
rout_n   out_n 0 1g noisy=0
rout_s   out_s 0 1g noisy=0

.nodeset v(xvco.vb1)={0.266*vdd} v(xvco.vb2)={0.508*vdd} v(xvco.vb3)={0.749*vdd} v(xvco.vb4)={0.991*vdd}
+ v(xvco.gp1)={0.266*vdd} v(xvco.gp2)={0.508*vdd} v(xvco.gp3)={0.749*vdd} v(xvco.gp4)={0.991*vdd}
+ v(xvco.gn1)={0.266*vdd} v(xvco.gn2)={0.508*vdd} v(xvco.gn3)={0.749*vdd} v(xvco.gn4)={0.991*vdd}
@NODESET@
.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
@TAIL@
@POINTS@
quit
.endc
.end
