* ==============================================================================
* noise_pump.sp                  pump output noise with both switches on and off
* ==============================================================================

.include "@HEADER@"
.include "@NETLIST@"

vdda  vdda  0 {vdd}
vddd  vddd  0 {vdd}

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
* bias and pump, vctrl held at the lock point
* ------------------------------------------------------------------------------
vlogic en 0 {vdd}
xbias en ibias_cp ibias_vco ibias_mmd ibias_ob v_lo v_mid v_hi vdda 0 lilac_bias
xcp   up up_b dn dn_b icp5 icp4 icp3 icp2 icp1 icp0 ibias_cp vctrl vdda 0 lilac_cp
xdvco ibias_vco ibias_vco 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=10
xdmmd ibias_mmd ibias_mmd 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2
xdob  ibias_ob  ibias_ob  0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2
cw_vctrl vctrl 0 10f

vhold  hold 0 dc @VCTRL@ ac 1
vsense hold vctrl 0
hsense out 0 vsense 1
rout   out 0 1g noisy=0

.nodeset v(xcp.dummy)=@VCTRL@
.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
alter vup dc=@VDD@
op
echo PUMP up $&i(vsense)
alter vup dc=0
alter vdn dc=@VDD@
op
echo PUMP dn $&i(vsense)
alter vup dc=@VDD@
destroy all
noise v(out) vhold dec 4 1e3 1e9 1
setplot noise1
wrdata pump_on.txt all
destroy all
alter vup dc=0
alter vdn dc=0
noise v(out) vhold dec 4 1e3 1e9 1
setplot noise1
wrdata pump_off.txt all
echo NOISE_PUMP done
quit
.endc
.end
