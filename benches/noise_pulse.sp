* ==============================================================================
* noise_pulse.sp                 detector pulse width at zero phase error
* ==============================================================================

.include "@HEADER@"
.include "@NETLIST@"

vdda  vdda  0 {vdd}
vddd  vddd  0 {vdd}

* ------------------------------------------------------------------------------
* reference through 50 Ohm and divider edge through its output buffer
* ------------------------------------------------------------------------------
vref  refsrc 0 pulse(0 {vdd} 1n 0.2n 0.2n 4.8n 10n)
rref  refsrc ref 50
vfb   fbsrc  0 pulse(0 {vdd} 1n 0.1n 0.1n 4.9n 10n)
xdiv  fbsrc 0 0 vdda vdda fb sky130_fd_sc_hd__clkbuf_4
cw_ref ref 0 30f
cw_fb  fb  0 25f

* ------------------------------------------------------------------------------
* detector into the pump at the lock point
* ------------------------------------------------------------------------------
vlogic en 0 {vdd}
xbias en ibias_cp ibias_vco ibias_mmd ibias_ob v_lo v_mid v_hi vdda 0 lilac_bias
xpfd  ref fb en up up_b dn dn_b ref_clk vdda 0 lilac_pfd
xcp   up up_b dn dn_b icp5 icp4 icp3 icp2 icp1 icp0 ibias_cp vctrl vdda 0 lilac_cp
xdvco ibias_vco ibias_vco 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=10
xdmmd ibias_mmd ibias_mmd 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2
xdob  ibias_ob  ibias_ob  0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2
cref  ref_clk 0 30f
vctrl vctrl 0 @VCTRL@
@CODE@

.ic @IC@
.nodeset v(xcp.dummy)=@VCTRL@
.options method=trap klu

.control
set num_threads=1
option numdgt=10
tran 5p 3n 0 5p
let w_up = -1
let w_dn = -1
meas tran w_up trig v(up) val=@HALF@ td=0.8n rise=1 targ v(up) val=@HALF@ td=0.8n fall=1
meas tran w_dn trig v(dn) val=@HALF@ td=0.8n rise=1 targ v(dn) val=@HALF@ td=0.8n fall=1
echo PULSE $&w_up $&w_dn
quit
.endc
.end
