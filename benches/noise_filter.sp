* ==============================================================================
* noise_filter.sp                filter noise at vtune with the pump open
* ==============================================================================

.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/spice/lilac_coil.spice"

vdda  vdda  0 {vdd}
vddd  vddd  0 {vdd}

* ------------------------------------------------------------------------------
* controls through kit buffers
* ------------------------------------------------------------------------------
vfrc  dforce 0 0
xbf1  dforce 0 0 vddd vddd force1 sky130_fd_sc_hd__buf_2
xbf0  dforce 0 0 vddd vddd force0 sky130_fd_sc_hd__buf_2
@BAND@
ven den 0 {vdd}
xben den 0 0 vddd vddd en sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* filter loaded by the oscillator
* ------------------------------------------------------------------------------
* The pump's output is far above the filter's impedance in band, so vctrl is
* fed its lock-point voltage through a bias tee whose inductor is open from
* 1 kHz up. Both elements are noiseless.
xbias  en ibias_cp ibias_vco ibias_mmd ibias_ob v_lo v_mid v_hi vdda 0 lilac_bias
vset   vset 0 dc @VCTRL@ ac 1
lfeed  vset vctrl 1e6
xlf    vctrl force1 force0 v_lo v_mid v_hi vtune win_low win_high vdda 0 lilac_lf
xbwl   win_low  0 0 vddd vddd vctrl_low  sky130_fd_sc_hd__buf_2
xbwh   win_high 0 0 vddd vddd vctrl_high sky130_fd_sc_hd__buf_2
xvco   vtune band3 band2 band1 band0 en ibias_vco lp ln outp outn vdda 0 lilac_vco
xcoil  lp ln 0 lilac_coil
xdcp   ibias_cp  ibias_cp  0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2
xdmmd  ibias_mmd ibias_mmd 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2
xdob   ibias_ob  ibias_ob  0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2
@WIRES@

.nodeset v(xvco.vb1)={0.266*vdd} v(xvco.vb2)={0.508*vdd} v(xvco.vb3)={0.749*vdd} v(xvco.vb4)={0.991*vdd}
+ v(xvco.gp1)={0.266*vdd} v(xvco.gp2)={0.508*vdd} v(xvco.gp3)={0.749*vdd} v(xvco.gp4)={0.991*vdd}
+ v(xvco.gn1)={0.266*vdd} v(xvco.gn2)={0.508*vdd} v(xvco.gn3)={0.749*vdd} v(xvco.gn4)={0.991*vdd}
.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
noise v(vtune) vset dec 4 1e3 1e9 1
setplot noise1
wrdata filter.txt all
echo NOISE_FILTER done
quit
.endc
.end
