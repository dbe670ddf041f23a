* ==============================================================================
* lock_pump.sp                   pump current at the trimmed code
* ==============================================================================

.include "@HEADER@"
.include "@NETLIST@"

vdda  vdda  0 {vdd}
vddd  vddd  0 {vdd}
vctrl vctrl 0 @VCTRL@

* ------------------------------------------------------------------------------
* detector outputs and code through kit cells
* ------------------------------------------------------------------------------
vup  upsrc 0 0
vdn  dnsrc 0 0
xup  upsrc 0 0 vdda vdda up_b sky130_fd_sc_hd__inv_4
xupb up_b  0 0 vdda vdda up   sky130_fd_sc_hd__inv_4
xdn  dnsrc 0 0 vdda vdda dn_b sky130_fd_sc_hd__inv_4
xdnb dn_b  0 0 vdda vdda dn   sky130_fd_sc_hd__inv_4
@CODE@

* ------------------------------------------------------------------------------
* bias and pump
* ------------------------------------------------------------------------------
vlogic en 0 {vdd}
xbias en ibias_cp ibias_vco ibias_mmd ibias_ob v_lo v_mid v_hi vdda 0 lilac_bias
xcp   up up_b dn dn_b icp5 icp4 icp3 icp2 icp1 icp0 ibias_cp vctrl vdda 0 lilac_cp
xdvco ibias_vco ibias_vco 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=10
xdmmd ibias_mmd ibias_mmd 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2
xdob  ibias_ob  ibias_ob  0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2

.options klu
.nodeset v(xcp.dummy)=@VCTRL@

.control
op
echo BIASREF $&v(xbias.vref)
echo PUMP off $&i(vctrl)
alter vup dc=@VDD@
op
echo PUMP up $&i(vctrl)
alter vup dc=0
alter vdn dc=@VDD@
op
echo PUMP dn $&i(vctrl)
quit
.endc
.end
