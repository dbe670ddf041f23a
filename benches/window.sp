LILAC window comparator bench
* ==============================================================================
* window.sp                      vctrl swept through both window thresholds
* ==============================================================================
* Template: window.tcl replaces the @...@ fields.

.include "@HEADER@"
.include "@NETLIST@"

.param vstart = 0.55
.param vlow_a = 0.55
.param vlow_b = 0.30
.param vhigh_a = {vdd - 0.55}
.param vhigh_b = {vdd - 0.25}

* ------------------------------------------------------------------------------
* supplies and enable
* ------------------------------------------------------------------------------
* Supplies ramp up over 2 us, so the bias block starts through its own
* start-up circuit instead of a DC operating point.
Vdda     vdda     0  pwl(0 0 2u {vdd})
Vlf      vdd_lf   0  pwl(0 0 2u {vdd})
Vddd     vddd     0  pwl(0 0 2u {vdd})
Ven      en_src   0  pwl(0 0 2u {vdd})
xben     en_src   0 0 vddd vddd en  sky130_fd_sc_hd__buf_2
xbf1     0        0 0 vddd vddd force1 sky130_fd_sc_hd__buf_2
xbf0     0        0 0 vddd vddd force0 sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* control voltage: 5 mV/us through each threshold, then two static holds
* ------------------------------------------------------------------------------
Vsweep   sweep    0  pwl(0 {vstart} 15u {vlow_a} 65u {vlow_b} 115u {vlow_a}
+                        125u {vhigh_a} 175u {vhigh_b} 225u {vhigh_a}
+                        235u {vdd - 0.45} 250u {vdd - 0.45} 260u 0.45 275u 0.45)
Vammeter sweep    sweep_o 0
Rsource  sweep_o  vctrl 1k

* ------------------------------------------------------------------------------
* bias and filter with the comparators
* ------------------------------------------------------------------------------
xbias    en ibias_cp ibias_vco ibias_mmd ibias_ob v_lo v_mid v_hi vdda 0 lilac_bias
xdcp     ibias_cp  ibias_cp  0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 m=4
xdvco    ibias_vco ibias_vco 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
xdmmd    ibias_mmd ibias_mmd 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
xdob     ibias_ob  ibias_ob  0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
xlf      vctrl force1 force0 v_lo v_mid v_hi vtune win_low win_high vdd_lf 0 lilac_lf

* ------------------------------------------------------------------------------
* logic-side buffers, as in lilac_top
* ------------------------------------------------------------------------------
xbwl     win_low  0 0 vddd vddd vctrl_low  sky130_fd_sc_hd__buf_2
xbwh     win_high 0 0 vddd vddd vctrl_high sky130_fd_sc_hd__buf_2
* synchronizer flip-flop pin (about 2 fF) and 300 um to the logic at 0.1 fF/um
Cwl      vctrl_low  0  32f
Cwh      vctrl_high 0  32f

.options klu method=trap
.ic v(vctrl)={vstart} v(xlf.vzero)={vstart} v(vtune)={vstart}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 20n 275u 0 50n
wrdata window_tran.txt v(vctrl) v(vctrl_low) v(vctrl_high) i(Vammeter) i(Vlf)
quit
.endc
.end
