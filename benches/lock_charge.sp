* ==============================================================================
* lock_charge.sp                 charge of one detector cycle
* ==============================================================================

.include "@HEADER@"
.include "@NETLIST@"

vdda  vdda  0 {vdd}
vddd  vddd  0 {vdd}
vctrl vctrl 0 @VCTRL@

* ------------------------------------------------------------------------------
* reference from 50 ohm, fb through a kit buffer, edges together
* ------------------------------------------------------------------------------
vref   refsrc 0 pulse(0 {vdd} 3n 0.2n 0.2n 4.8n 10n)
rref   refsrc ref 50
vfb    fbsrc  0 pulse(0 {vdd} 3n 0.2n 0.2n 4.8n 10n)
xfb    fbsrc 0 0 vddd vddd fb sky130_fd_sc_hd__buf_2
cw_ref ref 0 30f
cw_fb  fb  0 25f

* ------------------------------------------------------------------------------
* enable, released at 1 ns so both flip-flops start from reset, and code
* ------------------------------------------------------------------------------
vden  den 0 pwl(0 0 1n 0 1.2n {vdd})
xden  den 0 0 vddd vddd det_en sky130_fd_sc_hd__buf_2
@CODE@

* ------------------------------------------------------------------------------
* bias, detector and pump
* ------------------------------------------------------------------------------
vlogic en 0 {vdd}
xbias  en ibias_cp ibias_vco ibias_mmd ibias_ob v_lo v_mid v_hi vdda 0 lilac_bias
xpfd   ref fb det_en up up_b dn dn_b ref_clk vdda 0 lilac_pfd
xcp    up up_b dn dn_b icp5 icp4 icp3 icp2 icp1 icp0 ibias_cp vctrl vdda 0 lilac_cp
xrclk  ref_clk 0 0 vddd vddd ref_logic sky130_fd_sc_hd__buf_2
cw_rc  ref_clk 0 30f
cw_ib  ibias_cp 0 15f
xdvco  ibias_vco ibias_vco 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=10
xdmmd  ibias_mmd ibias_mmd 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2
xdob   ibias_ob  ibias_ob  0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2

.options method=trap klu
.nodeset v(xcp.dummy)=@VCTRL@

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 5p @TSTOP@ 0 10p
rusage all
wrdata @WAVES@ v(up) v(dn) i(vctrl)
quit
.endc
.end
