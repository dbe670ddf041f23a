* ==============================================================================
* model_filter.sp                filter impedance and transfer over frequency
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

* ------------------------------------------------------------------------------
* filter driven at vctrl, loaded by the oscillator
* ------------------------------------------------------------------------------
* The oscillator loads vtune with its varactors at their operating point,
* not averaged over a tank cycle.
vlogic en 0 {vdd}
xbias  en ibias_cp ibias_vco ibias_mmd ibias_ob v_lo v_mid v_hi vdda 0 lilac_bias
vdrive vctrl 0 dc @VCTRL@ ac 1
xlf    vctrl force1 force0 v_lo v_mid v_hi vtune win_low win_high vdda 0 lilac_lf
xbwl   win_low  0 0 vddd vddd vctrl_low  sky130_fd_sc_hd__buf_2
xbwh   win_high 0 0 vddd vddd vctrl_high sky130_fd_sc_hd__buf_2
xvco   vtune band3 band2 band1 band0 en ibias_vco lp ln outp outn vdda 0 lilac_vco
xcoil  lp ln 0 lilac_coil
xdcp   ibias_cp  ibias_cp  0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2
xdmmd  ibias_mmd ibias_mmd 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2
xdob   ibias_ob  ibias_ob  0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2

* ------------------------------------------------------------------------------
* wire loads of the top level
* ------------------------------------------------------------------------------
@WIRES@

.options klu

.control
set wr_singlescale
option numdgt=10
@POINTS@
quit
.endc
.end
