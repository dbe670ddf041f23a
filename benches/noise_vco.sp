* ==============================================================================
* noise_vco.sp                   oscillator alone for the band and gain
* ==============================================================================

.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/spice/lilac_coil.spice"

vdda  vdda  0 {vdd}
vddd  vddd  0 {vdd}
vtune_src vtsrc 0 @VTUNE@
rtune vtsrc vtune 4k
ctune vtune 0 2p

@BAND@
ven den 0 {vdd}
xben den 0 0 vddd vddd en sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* oscillator without its divider and buffer
* ------------------------------------------------------------------------------
* The divider and buffer inputs, which lower the frequency by a fraction of a
* band step, are left out because this deck only picks the band and the gain.
xbias en ibias_cp ibias_vco ibias_mmd ibias_ob v_lo v_mid v_hi vdda 0 lilac_bias
xdcp  ibias_cp  ibias_cp  0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2
xdmmd ibias_mmd ibias_mmd 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2
xdob  ibias_ob  ibias_ob  0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2
xvco  vtune band3 band2 band1 band0 en ibias_vco lp ln outp outn vdda 0 lilac_vco
xcoil lp ln 0 lilac_coil
@WIRES@

.ic @IC@
.options method=trap klu

.control
set num_threads=1
option numdgt=12
@POINTS@
quit
.endc
.end
