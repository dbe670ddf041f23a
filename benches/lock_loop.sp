* ==============================================================================
* lock_loop.sp                   closed loop with the logic in d_cosim
* ==============================================================================

.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/spice/lilac_coil.spice"
.include "@ROOT@/spice/lilac_top.spice"

* ------------------------------------------------------------------------------
* supplies: analog blocks, interface cells, serializer load
* ------------------------------------------------------------------------------
vdda  vdda  0 {vdd}
vddd  vddd  0 {vdd}
vload vload 0 {vdd}

* ------------------------------------------------------------------------------
* reference: 50 ohm source, 0.2 ns edges
* ------------------------------------------------------------------------------
vref  refsrc 0 pulse(0 {vdd} @TREF@ 0.2n 0.2n 4.8n 10n)
rref  refsrc ref 50

* ------------------------------------------------------------------------------
* PLL
* ------------------------------------------------------------------------------
xtop ref clk_p clk_n ref_clk fb_out vctrl_low vctrl_high
+ d_p3 d_p2 d_p1 d_p0 d_band3 d_band2 d_band1 d_band0
+ d_icp5 d_icp4 d_icp3 d_icp2 d_icp1 d_icp0 d_force1 d_force0 d_en d_det_en
+ vdda vddd 0 lilac_top

* ------------------------------------------------------------------------------
* serializer input load
* ------------------------------------------------------------------------------
xlp  clk_p 0 0 vload vload clk_pb sky130_fd_sc_hd__clkinv_4
xln  clk_n 0 0 vload vload clk_nb sky130_fd_sc_hd__clkinv_4
cwp  clk_p 0 40f
cwn  clk_n 0 40f

* ------------------------------------------------------------------------------
* logic
* ------------------------------------------------------------------------------
vpor por 0 pwl(0 0 2p 0 3p {vdd})
aadc [ref_clk fb_out por vctrl_low vctrl_high] [dref dfb dpor dlow dhigh] logic_in
acos [dref dfb dpor dlow dhigh] [dlock den ddet dforce1 dforce0 dband3 dband2 dband1 dband0
+ dicp5 dicp4 dicp3 dicp2 dicp1 dicp0 dp3 dp2 dp1 dp0] logic
adac [den ddet dforce1 dforce0 dband3 dband2 dband1 dband0
+ dicp5 dicp4 dicp3 dicp2 dicp1 dicp0 dp3 dp2 dp1 dp0]
+ [d_en d_det_en d_force1 d_force0 d_band3 d_band2 d_band1 d_band0
+ d_icp5 d_icp4 d_icp3 d_icp2 d_icp1 d_icp0 d_p3 d_p2 d_p1 d_p0] logic_out
.model logic_in  adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
.model logic     d_cosim delay=10p simulation="ivlng" sim_args=[@SIMARGS@]

* ------------------------------------------------------------------------------
* preset: codes, voltages and state nodes of the lock point
* ------------------------------------------------------------------------------
.ic @IC@
.nodeset @NODESET@

.options method=trap klu
.save @SAVE@

* XSPICE devices force trtol to 1 here. The search decks carry no XSPICE
* device and run at the default of 7, and the phase check predicts from their
* oscillator frequency, so the transistor run takes xtrtol=7 as well. At fast
* this lengthened the oscillator period by 0.12 ps and took 38 % less time.
.control
set xtrtol=7
set wr_singlescale
set wr_vecnames
option numdgt=12
tran @TSTEP@ @TSTOP@ 0 @TMAX@
rusage all
wrdata @WAVES@ @WRITE@
quit
.endc
.end
