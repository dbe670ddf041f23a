* ==============================================================================
* lock_settle.sp                 settling run with behavioural oscillator
* ==============================================================================
* Template: lock.tcl replaces the @...@ fields. Detector, pump, filter and
* bias are the signoff netlists. Oscillator and divider are one d_osc that
* runs at the tuning curve measured on transistors at this corner, divided
* by the ratio the logic wrapper drives, with the divider delay measured in
* the transistor run.

.include "@HEADER@"
.include "@NETLIST@"

vdda  vdda  0 {vdd}
vddd  vddd  0 {vdd}

* ------------------------------------------------------------------------------
* reference: 50 ohm source, 0.2 ns edges
* ------------------------------------------------------------------------------
vref  refsrc 0 pulse(0 {vdd} @TREF@ 0.2n 0.2n 4.8n 10n)
rref  refsrc ref 50

* ------------------------------------------------------------------------------
* transistor blocks
* ------------------------------------------------------------------------------
xbias en ibias_cp ibias_vco ibias_mmd ibias_ob v_lo v_mid v_hi vdda 0 lilac_bias
xpfd  ref fb det_en up up_b dn dn_b ref_clk vdda 0 lilac_pfd
xcp   up up_b dn dn_b icp5 icp4 icp3 icp2 icp1 icp0 ibias_cp vctrl vdda 0 lilac_cp
xlf   vctrl force1 force0 v_lo v_mid v_hi vtune vdda 0 lilac_lf

* Bias outputs of the blocks that are behavioural here, each into the diode
* load its block presents.
xdvco ibias_vco ibias_vco 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
xdmmd ibias_mmd ibias_mmd 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
xdob  ibias_ob  ibias_ob  0 0 sky130_fd_pr__nfet_01v8 L=1 W=2

* ------------------------------------------------------------------------------
* logic to analog buffers
* ------------------------------------------------------------------------------
xbi5 d_icp5   0 0 vddd vddd icp5   sky130_fd_sc_hd__buf_2
xbi4 d_icp4   0 0 vddd vddd icp4   sky130_fd_sc_hd__buf_2
xbi3 d_icp3   0 0 vddd vddd icp3   sky130_fd_sc_hd__buf_2
xbi2 d_icp2   0 0 vddd vddd icp2   sky130_fd_sc_hd__buf_2
xbi1 d_icp1   0 0 vddd vddd icp1   sky130_fd_sc_hd__buf_2
xbi0 d_icp0   0 0 vddd vddd icp0   sky130_fd_sc_hd__buf_2
xbf1 d_force1 0 0 vddd vddd force1 sky130_fd_sc_hd__buf_2
xbf0 d_force0 0 0 vddd vddd force0 sky130_fd_sc_hd__buf_2
xben d_en     0 0 vddd vddd en     sky130_fd_sc_hd__buf_2
xbde d_det_en 0 0 vddd vddd det_en sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* behavioural oscillator and divider
* ------------------------------------------------------------------------------
* fdiv is the divided frequency in GHz. The ratio reads 0 at the operating
* point, before the logic drives it, hence the floor of 16.
bratio ratio 0 v = max(16, 16*u(v(r4)-{vdd/2}) + 8*u(v(r3)-{vdd/2}) + 4*u(v(r2)-{vdd/2})
+ + 2*u(v(r1)-{vdd/2}) + u(v(r0)-{vdd/2}))
bfdiv fdiv 0 v = (@FVCO@) / v(ratio)
aosc  fdiv dfb oscillator
.model oscillator d_osc(cntl_array=[0 1] freq_array=[0 1e9] duty_cycle=0.5
+ init_phase=0 rise_delay=@FBDELAY@ fall_delay=@FBDELAY@)
afb   [dfb] [fb] fb_out
.model fb_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

* ------------------------------------------------------------------------------
* logic with the ratio of the behavioural divider
* ------------------------------------------------------------------------------
vpor por 0 pwl(0 0 2p 0 3p {vdd})
aadc [ref_clk por] [dref dpor] logic_in
acos [dref dfb dpor] [dlock den ddet dforce1 dforce0 dband3 dband2 dband1 dband0
+ dicp5 dicp4 dicp3 dicp2 dicp1 dicp0 dp3 dp2 dp1 dp0 dr4 dr3 dr2 dr1 dr0] logic
adac [den ddet dforce1 dforce0 dicp5 dicp4 dicp3 dicp2 dicp1 dicp0 dp3 dp2 dp1 dp0
+ dr4 dr3 dr2 dr1 dr0]
+ [d_en d_det_en d_force1 d_force0 d_icp5 d_icp4 d_icp3 d_icp2 d_icp1 d_icp0
+ p3 p2 p1 p0 r4 r3 r2 r1 r0] logic_out
.model logic_in  adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
.model logic     d_cosim delay=10p simulation="ivlng" sim_args=[@SIMARGS@]

* ------------------------------------------------------------------------------
* preset: codes and voltages of the lock point
* ------------------------------------------------------------------------------
.ic @IC@

.options method=trap
.save @SAVE@

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran @TSTEP@ @TSTOP@ 0 @TMAX@
wrdata @WAVES@ @WRITE@
quit
.endc
.end
