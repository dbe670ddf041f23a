* ==============================================================================
* spur_filter.sp                 filter transimpedance to vtune at the reference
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
* The ratio of vtune to the current drawn from vdrive is the transimpedance
* that a current into vctrl sees, whatever drives the port. The oscillator
* loads vtune with its varactors at their operating point, not averaged over
* a tank cycle.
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
cw_vctrl vctrl     0 10f
cw_vtune vtune     0 20f
cw_lp    lp        0 7.5f
cw_ln    ln        0 7.5f
cw_outp  outp      0 21f
cw_outn  outn      0 21f
cw_ivco  ibias_vco 0 20f
cw_vlo   v_lo      0 15f
cw_vmid  v_mid     0 15f
cw_vhi   v_hi      0 15f

* Direct Newton from zero can push the xhigh_po resistors to hundreds of
* volts, where their voltage coefficient overflows. The bench then makes the
* run again with source stepping from the bias string's own levels.
* The varactor bias ladder is xhigh_po, whose voltage coefficient lets the
* first operating-point iterations reach hundreds of volts and overflow the
* varactor model, so its taps start at their divided levels.
.options klu
@OPTIONS@
.nodeset v(xvco.vb1)={0.266*vdd} v(xvco.vb2)={0.508*vdd} v(xvco.vb3)={0.749*vdd} v(xvco.vb4)={0.991*vdd}
+ v(xvco.gp1)={0.266*vdd} v(xvco.gp2)={0.508*vdd} v(xvco.gp3)={0.749*vdd} v(xvco.gp4)={0.991*vdd}
+ v(xvco.gn1)={0.266*vdd} v(xvco.gn2)={0.508*vdd} v(xvco.gn3)={0.749*vdd} v(xvco.gn4)={0.991*vdd}

.control
ac lin 1 @FREF@ @FREF@
let port = -i(vdrive)
let z_tune = v(vtune) / port
let z_ctrl = v(vctrl) / port
let z_tune_mag = mag(z_tune)
let z_tune_deg = 180 / pi * ph(z_tune)
let z_ctrl_mag = mag(z_ctrl)
echo "SPURZ $&z_tune_mag $&z_tune_deg $&z_ctrl_mag"
quit
.endc
.end
