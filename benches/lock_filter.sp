* ==============================================================================
* lock_filter.sp                 loop filter step response at the corner
* ==============================================================================

.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/spice/lilac_coil.spice"

vdda  vdda  0 {vdd}
vddd  vddd  0 {vdd}
vlo   v_lo  0 0.5
vmid  v_mid 0 0.9
vhi   v_hi  0 1.3
vf1   force1 0 0
vf0   force0 0 0

* ------------------------------------------------------------------------------
* stepped and quiet copies of the filter with the top-level wire loads
* ------------------------------------------------------------------------------
* The quiet copy takes the drift from the preset, so only the step remains
* in the difference. The current source stands for the pump's output.
istep 0 vctrl_s pwl(0 0 @T0@ 0 @T1@ @ISTEP@)
xlfs  vctrl_s force1 force0 v_lo v_mid v_hi vtune_s low_s high_s vdda 0 lilac_lf
xlfq  vctrl_q force1 force0 v_lo v_mid v_hi vtune_q low_q high_q vdda 0 lilac_lf
cwcs  vctrl_s 0 10f
cwcq  vctrl_q 0 10f
cwts  vtune_s 0 20f
cwtq  vtune_q 0 20f

* ------------------------------------------------------------------------------
* oscillator loads on vtune at the chosen band
* ------------------------------------------------------------------------------
* Each copy carries an oscillator whose tail is left unbiased, so the tank
* holds still and vtune sees the varactors at their own bias. At tt that
* small-signal load (1.6 pF) matches the one the loop's vtune carries in
* oscillation within a few percent.
@BAND@
ven   den 0 {vdd}
xben  den 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
xvcs  vtune_s band3 band2 band1 band0 en 0 lps lns outps outns vdda 0 lilac_vco
xvcq  vtune_q band3 band2 band1 band0 en 0 lpq lnq outpq outnq vdda 0 lilac_vco
xcls  lps lns 0 lilac_coil
xclq  lpq lnq 0 lilac_coil

.ic v(vctrl_s)=@VSTART@ v(vctrl_q)=@VSTART@ v(vtune_s)=@VSTART@ v(vtune_q)=@VSTART@
+ v(xlfs.vzero)=@VSTART@ v(xlfq.vzero)=@VSTART@
.options klu method=trap

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran @TSTEP@ @TSTOP@ 0 @TMAX@
let step_v = v(vctrl_s) - v(vctrl_q)
wrdata @WAVES@ step_v
quit
.endc
.end
