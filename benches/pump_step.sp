LILAC pump code step bench
* ==============================================================================
* pump_step.sp                   pump currents after a code change
* ==============================================================================
* Template: pump_step.tcl replaces the @...@ fields. One pump holds up on and
* one holds down on, both into the filter forced to v_mid.

.include "@HEADER@"
.include "@NETLIST@"

* ------------------------------------------------------------------------------
* supplies, ramped so the bias block starts through its start-up circuit
* ------------------------------------------------------------------------------
Vdda     vdda     0  pwl(0 0 2u {vdd})
Vddd     vddd     0  pwl(0 0 2u {vdd})
Vhigh    high_src 0  pwl(0 0 2u {vdd})

* ------------------------------------------------------------------------------
* pump code from the logic, 100 ps edges behind a flip-flop's output
* ------------------------------------------------------------------------------
@CODE_SOURCES@
Rb5      b5_src   b5  300
Rb4      b4_src   b4  300
Rb3      b3_src   b3  300
Rb2      b2_src   b2  300
Rb1      b1_src   b1  300
Rb0      b0_src   b0  300
* 300 um from the logic to each buffer at 0.1 fF/um
Cwd5     b5 0 30f
Cwd4     b4 0 30f
Cwd3     b3 0 30f
Cwd2     b2 0 30f
Cwd1     b1 0 30f
Cwd0     b0 0 30f
xbi5     b5 0 0 vddd vddd icp5 sky130_fd_sc_hd__buf_2
xbi4     b4 0 0 vddd vddd icp4 sky130_fd_sc_hd__buf_2
xbi3     b3 0 0 vddd vddd icp3 sky130_fd_sc_hd__buf_2
xbi2     b2 0 0 vddd vddd icp2 sky130_fd_sc_hd__buf_2
xbi1     b1 0 0 vddd vddd icp1 sky130_fd_sc_hd__buf_2
xbi0     b0 0 0 vddd vddd icp0 sky130_fd_sc_hd__buf_2
* 50 um from each buffer to the pump at 0.1 fF/um
Cwb5     icp5 0 5f
Cwb4     icp4 0 5f
Cwb3     icp3 0 5f
Cwb2     icp2 0 5f
Cwb1     icp1 0 5f
Cwb0     icp0 0 5f

* ------------------------------------------------------------------------------
* enable and force code 10 (v_mid)
* ------------------------------------------------------------------------------
xben     high_src 0 0 vddd vddd en     sky130_fd_sc_hd__buf_2
xbf1     high_src 0 0 vddd vddd force1 sky130_fd_sc_hd__buf_2
xbf0     0        0 0 vddd vddd force0 sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* detector output stages, held: up on for one pump, down on for the other
* ------------------------------------------------------------------------------
xup_on   0        0 0 vdda vdda up_a   sky130_fd_sc_hd__inv_4
xup_onb  high_src 0 0 vdda vdda up_b_a sky130_fd_sc_hd__inv_4
xdn_ofa  high_src 0 0 vdda vdda dn_a   sky130_fd_sc_hd__inv_4
xdn_ofab 0        0 0 vdda vdda dn_b_a sky130_fd_sc_hd__inv_4
xup_ofb  high_src 0 0 vdda vdda up_c   sky130_fd_sc_hd__inv_4
xup_ofbb 0        0 0 vdda vdda up_b_c sky130_fd_sc_hd__inv_4
xdn_on   0        0 0 vdda vdda dn_c   sky130_fd_sc_hd__inv_4
xdn_onb  high_src 0 0 vdda vdda dn_b_c sky130_fd_sc_hd__inv_4

* ------------------------------------------------------------------------------
* bias, pumps and filter
* ------------------------------------------------------------------------------
xbias    en ibias_cp ibias_vco ibias_mmd ibias_ob v_lo v_mid v_hi vdda 0 lilac_bias
xdvco    ibias_vco ibias_vco 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
xdmmd    ibias_mmd ibias_mmd 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
* The second pump takes its bias from the ob output, so the two pumps do
* not share one mirror input.
xcp_up   up_a up_b_a dn_a dn_b_a icp5 icp4 icp3 icp2 icp1 icp0 ibias_cp cp_up vdda 0 lilac_cp
xcp_dn   up_c up_b_c dn_c dn_b_c icp5 icp4 icp3 icp2 icp1 icp0 ibias_ob cp_dn vdda 0 lilac_cp
Vam_up   cp_up    vctrl 0
Vam_dn   vctrl    cp_dn 0
xlf      vctrl force1 force0 v_lo v_mid v_hi vtune win_low win_high vdda 0 lilac_lf
xbwl     win_low  0 0 vddd vddd vctrl_low  sky130_fd_sc_hd__buf_2
xbwh     win_high 0 0 vddd vddd vctrl_high sky130_fd_sc_hd__buf_2

.options klu method=trap
.ic v(vctrl)=0.9 v(xlf.vzero)=0.9 v(vtune)=0.9 v(xcp_up.dummy)=0.9 v(xcp_dn.dummy)=0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 1n @TSTOP@ 0 10n
wrdata pump_step.txt i(Vam_up) i(Vam_dn) v(vctrl)
quit
.endc
.end
