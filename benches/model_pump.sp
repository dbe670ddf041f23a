* ==============================================================================
* model_pump.sp                  pump currents over codes, vctrl and temperature
* ==============================================================================

.include "@HEADER@"
.include "@NETLIST@"

vdda  vdda  0 {vdd}
vddd  vddd  0 {vdd}
vctrl vctrl 0 pwl(@VCTRL_PWL@)

* ------------------------------------------------------------------------------
* detector outputs and code through kit cells
* ------------------------------------------------------------------------------
vup  upsrc 0 pwl(@UP_PWL@)
vdn  dnsrc 0 pwl(@DN_PWL@)
xup  upsrc 0 0 vdda vdda up_b sky130_fd_sc_hd__inv_4
xupb up_b  0 0 vdda vdda up   sky130_fd_sc_hd__inv_4
xdn  dnsrc 0 0 vdda vdda dn_b sky130_fd_sc_hd__inv_4
xdnb dn_b  0 0 vdda vdda dn   sky130_fd_sc_hd__inv_4
vc5  dc5 0 pwl(@CODE5_PWL@)
vc4  dc4 0 pwl(@CODE4_PWL@)
vc3  dc3 0 pwl(@CODE3_PWL@)
vc2  dc2 0 pwl(@CODE2_PWL@)
vc1  dc1 0 pwl(@CODE1_PWL@)
vc0  dc0 0 pwl(@CODE0_PWL@)
xc5  dc5 0 0 vddd vddd icp5 sky130_fd_sc_hd__buf_2
xc4  dc4 0 0 vddd vddd icp4 sky130_fd_sc_hd__buf_2
xc3  dc3 0 0 vddd vddd icp3 sky130_fd_sc_hd__buf_2
xc2  dc2 0 0 vddd vddd icp2 sky130_fd_sc_hd__buf_2
xc1  dc1 0 0 vddd vddd icp1 sky130_fd_sc_hd__buf_2
xc0  dc0 0 0 vddd vddd icp0 sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* bias and pump
* ------------------------------------------------------------------------------
vlogic en 0 {vdd}
xbias en ibias_cp ibias_vco ibias_mmd ibias_ob v_lo v_mid v_hi vdda 0 lilac_bias
xcp   up up_b dn dn_b icp5 icp4 icp3 icp2 icp1 icp0 ibias_cp vctrl vdda 0 lilac_cp
xdvco ibias_vco ibias_vco 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=10
xdmmd ibias_mmd ibias_mmd 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2
xdob  ibias_ob  ibias_ob  0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2
cw_ib ibias_cp 0 15f

.options klu method=trap
.nodeset v(xcp.dummy)=0.4
.ic v(xcp.dummy)=0.4

.control
@POINTS@
quit
.endc
.end
