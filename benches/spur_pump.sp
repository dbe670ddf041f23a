* ==============================================================================
* spur_pump.sp                   detector and pump at balance into the filter
* ==============================================================================

.include "@HEADER@"
.include "@NETLIST@"

vdda  vdda  0 {vdd}
vddd  vddd  0 {vdd}

* ------------------------------------------------------------------------------
* reference from 50 ohm, fb through a kit buffer at the balance phase
* ------------------------------------------------------------------------------
vref   refsrc 0 pulse(0 {vdd} @TREF@ 0.2n 0.2n 4.8n 10n)
rref   refsrc ref 50
vfb    fbsrc  0 pwl(@FBPWL@)
xfb    fbsrc 0 0 vddd vddd fb sky130_fd_sc_hd__buf_2
cw_ref ref 0 30f
cw_fb  fb  0 25f

* ------------------------------------------------------------------------------
* enable, released at 1 ns so both flip-flops start from reset, and codes
* ------------------------------------------------------------------------------
vden  den 0 pwl(0 0 1n 0 1.2n {vdd})
xden  den 0 0 vddd vddd det_en sky130_fd_sc_hd__buf_2
vfrc  dforce 0 0
xbf1  dforce 0 0 vddd vddd force1 sky130_fd_sc_hd__buf_2
xbf0  dforce 0 0 vddd vddd force0 sky130_fd_sc_hd__buf_2
@CODE@

* ------------------------------------------------------------------------------
* bias, detector, pump and filter
* ------------------------------------------------------------------------------
* vmeter reads the pump's output current on its way into the filter.
vlogic en 0 {vdd}
xbias  en ibias_cp ibias_vco ibias_mmd ibias_ob v_lo v_mid v_hi vdda 0 lilac_bias
xpfd   ref fb det_en up up_b dn dn_b ref_clk vdda 0 lilac_pfd
xcp    up up_b dn dn_b icp5 icp4 icp3 icp2 icp1 icp0 ibias_cp pump_out vdda 0 lilac_cp
vmeter pump_out vctrl 0
xlf    vctrl force1 force0 v_lo v_mid v_hi vtune win_low win_high vdda 0 lilac_lf
xbwl   win_low  0 0 vddd vddd vctrl_low  sky130_fd_sc_hd__buf_2
xbwh   win_high 0 0 vddd vddd vctrl_high sky130_fd_sc_hd__buf_2
xrclk  ref_clk 0 0 vddd vddd ref_logic sky130_fd_sc_hd__buf_2
xdvco  ibias_vco ibias_vco 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=10
xdmmd  ibias_mmd ibias_mmd 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2
xdob   ibias_ob  ibias_ob  0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2

* ------------------------------------------------------------------------------
* wire loads of the top level
* ------------------------------------------------------------------------------
cw_rc    ref_clk  0 30f
cw_ib    ibias_cp 0 15f
cw_vctrl vctrl    0 10f
cw_vtune vtune    0 20f
cw_vlo   v_lo     0 15f
cw_vmid  v_mid    0 15f
cw_vhi   v_hi     0 15f

* Direct Newton from zero can push the xhigh_po resistors to hundreds of
* volts, where their voltage coefficient overflows. The bench then makes the
* run again with source stepping from the bias string's own levels.
* Gear with a tight truncation error places the steps on the pulses and
* lets them grow to the step limit between. Fixed 10 ps steps under trap
* took 2.6 times the iterations and lay further from a 5 ps run.
.options method=gear trtol=1 klu
@OPTIONS@
.nodeset v(xcp.dummy)=@VCTRL@
.ic v(vctrl)=@VCTRL@ v(xlf.vzero)=@VCTRL@ v(vtune)=@VCTRL@

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran @TSTEP@ @TSTOP@ 0 @TMAX@
rusage all
wrdata @WAVES@ i(vmeter) v(vctrl) v(ref_clk) v(xpfd.fb_clk)
quit
.endc
.end
