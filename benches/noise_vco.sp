* ==============================================================================
* noise_vco.sp                   oscillator alone for the band, gain and tail gain
* ==============================================================================

.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/spice/lilac_coil.spice"

vdda  vdda  0 {vdd}
vddd  vddd  0 {vdd}

@BAND@
ven den 0 {vdd}
vfrc dforce 0 0
xben den    0 0 vddd vddd en     sky130_fd_sc_hd__buf_2
xbf1 dforce 0 0 vddd vddd force1 sky130_fd_sc_hd__buf_2
xbf0 dforce 0 0 vddd vddd force0 sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* filter with vctrl held
* ------------------------------------------------------------------------------
* Over a few ns C1 and C2 hold vctrl, so a source stands in for them there
* and R3 and C3 of lilac_lf lead to vtune. The force switches stay open.
vtune_src vctrl 0 @VTUNE@
xlf  vctrl force1 force0 v_lo v_mid v_hi vtune win_low win_high vdda 0 lilac_lf
xbwl win_low  0 0 vddd vddd vctrl_low  sky130_fd_sc_hd__buf_2
xbwh win_high 0 0 vddd vddd vctrl_high sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* oscillator without its divider and buffer
* ------------------------------------------------------------------------------
* The divider and buffer inputs lower the frequency by a fraction of a band
* step and the tail gain by about 7 %. They are left out because they cost
* four times the oscillator's own time.
xbias en ibias_cp ibias_vco ibias_mmd ibias_ob v_lo v_mid v_hi vdda 0 lilac_bias
xdcp  ibias_cp  ibias_cp  0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2
xdmmd ibias_mmd ibias_mmd 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2
xdob  ibias_ob  ibias_ob  0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2
xvco  vtune band3 band2 band1 band0 en ibias_vco lp ln outp outn vdda 0 lilac_vco
xcoil lp ln 0 lilac_coil
@WIRES@

* A small current into the tail mirror's input moves the tail gate by a few
* mV in the tail gain runs, and is zero otherwise.
itail 0 ibias_vco dc 0

* The varactor model overflows in some operating points reached through
* lilac_lf unless the ladder starts near its own voltages.
.nodeset v(xvco.vb1)={0.266*vdd} v(xvco.vb2)={0.508*vdd} v(xvco.vb3)={0.749*vdd} v(xvco.vb4)={0.991*vdd}
+ v(xvco.gp1)={0.266*vdd} v(xvco.gp2)={0.508*vdd} v(xvco.gp3)={0.749*vdd} v(xvco.gp4)={0.991*vdd}
+ v(xvco.gn1)={0.266*vdd} v(xvco.gn2)={0.508*vdd} v(xvco.gn3)={0.749*vdd} v(xvco.gn4)={0.991*vdd}
.ic @IC@
* abstol below the varactors' charge currents, so that a point seeded from
* another converges
.options method=trap klu abstol=1e-15

.control
set num_threads=1
option numdgt=12
@POINTS@
quit
.endc
.end
