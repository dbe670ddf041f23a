* force_dev.sp  forced vctrl with the detector enabled or held off
* ---------------------------------------------------------------------------
* Run notes. Run from build/run_force with benches/force_dev.sh, which writes
* case.spice (kit header and the case parameters below) before each run.
* Blocks are the netlisted schematics in build/xschem.
*   code     force1:force0 as 1 (01), 2 (10) or 3 (11)
*   vstart   vctrl, C1 and vtune start here, released at t = 0
*   pfd_en   detector enable level (0 or 1)
*   f_fb     divider clock frequency, the reference is 100 MHz
* The force switches close at 20 ns. Results are printed 2 us later.

.include case.spice
.include ../xschem/lilac_bias.spice
.include ../xschem/lilac_pfd.spice
.include ../xschem/lilac_cp.spice
.include ../xschem/lilac_lf.spice
.options method=trap
.options noopiter gminsteps=0
* Source stepping is needed because Newton from zero can leave the bias
* block on a false operating point at some corners.
.csparam t_force=20n

.param f_ref  = 100e6
.param t_edge = 0.2n
.param bit1   = {floor(code/2)}
.param bit0   = {code - 2*floor(code/2)}

* ---------------------------------------------------------------------------
* Supply and controls
* ---------------------------------------------------------------------------
Vdd    vdd      0  {vdd}
Vhi    ctl_hi   0  {vdd}
Vlo    ctl_lo   0  0
Vpfd   pfd_in   0  {pfd_en*vdd}
Vf1    f1_in    0  pwl(0 0 20n 0 20.1n {bit1*vdd})
Vf0    f0_in    0  pwl(0 0 20n 0 20.1n {bit0*vdd})
Xben   ctl_hi   0 0 vdd vdd en_bias sky130_fd_sc_hd__buf_2
Xbpfd  pfd_in   0 0 vdd vdd en_pfd  sky130_fd_sc_hd__buf_2
Xbcp1  ctl_hi   0 0 vdd vdd icp_one  sky130_fd_sc_hd__buf_2
Xbcp0  ctl_lo   0 0 vdd vdd icp_zero sky130_fd_sc_hd__buf_2
Xbf1   f1_in    0 0 vdd vdd force1  sky130_fd_sc_hd__buf_2
Xbf0   f0_in    0 0 vdd vdd force0  sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Clocks
* ---------------------------------------------------------------------------
Vref   ref_src  0  pulse(0 {vdd} 1n {t_edge} {t_edge} {0.5/f_ref-t_edge} {1/f_ref})
Vfb    fb_src   0  pulse(0 {vdd} 1n {t_edge} {t_edge} {0.5/f_fb-t_edge} {1/f_fb})
Rref   ref_src  ref  50
Rfb    fb_src   fb   50

* ---------------------------------------------------------------------------
* Bias, detector, pump and filter
* ---------------------------------------------------------------------------
* Code 32 (icp5 only) gives 200 uA. Vmeas carries the pump current into the
* filter, so its average is the current the force switch must absorb.
Xbias  en_bias ibias_cp ibias_vco ibias_mmd ibias_ob v_lo v_mid v_hi vdd 0 lilac_bias
XDvco  ibias_vco ibias_vco 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
XDmmd  ibias_mmd ibias_mmd 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
XDob   ibias_ob  ibias_ob  0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
Xpfd   ref fb en_pfd up up_b dn dn_b ref_clk vdd 0 lilac_pfd
Xcp    up up_b dn dn_b icp_one icp_zero icp_zero icp_zero icp_zero icp_zero
+      ibias_cp cp_out vdd 0 lilac_cp
Vmeas  cp_out vctrl 0
Xlf    vctrl force1 force0 v_lo v_mid v_hi vtune win_low win_high vdd 0 lilac_lf
Cclk   ref_clk 0 10f

.ic v(vctrl)={vstart} v(xlf.vzero)={vstart} v(vtune)={vstart}

.control
set wr_singlescale
option numdgt=5
* Only the plotted nodes are kept, and the step is capped at 0.5 ns, to hold
* a run near 3 min of CPU.
save v(vctrl) v(xlf.vzero) v(v_lo) v(v_mid) v(v_hi) v(up) v(dn) i(vmeas)
tran 0.1n 2.05u 0 0.5n

* forced level 2 us after the switch closes
let t_meas = t_force + 2u
let t_from = t_meas - 100n
meas tran vctrl_2us  find v(vctrl) at=$&t_meas
meas tran vctrl_avg  avg  v(vctrl) from=$&t_from to=$&t_meas
meas tran vctrl_pp   pp   v(vctrl) from=$&t_from to=$&t_meas
meas tran v_lo_2us   find v(v_lo)  at=$&t_meas
meas tran v_mid_2us  find v(v_mid) at=$&t_meas
meas tran v_hi_2us   find v(v_hi)  at=$&t_meas
meas tran v_lo_avg   avg  v(v_lo)  from=$&t_from to=$&t_meas
meas tran v_mid_avg  avg  v(v_mid) from=$&t_from to=$&t_meas
meas tran v_hi_avg   avg  v(v_hi)  from=$&t_from to=$&t_meas
meas tran icp_avg    avg  i(vmeas) from=$&t_from to=$&t_meas
meas tran icp_avg1u  avg  i(vmeas) from=$&t_force to=$&t_meas
wrdata force_tran.txt v(vctrl) v(xlf.vzero) v(v_lo) v(v_mid) v(v_hi) v(up) v(dn)
.endc

.end
