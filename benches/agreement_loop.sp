* ==============================================================================
* agreement_loop.sp              whole loop on transistors, reference step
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
* reference: 50 ohm source, 0.2 ns edges, period step
* ------------------------------------------------------------------------------
vref  refsrc 0 pwl(@REFPWL@)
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
* logic outputs in lock, spread off
* ------------------------------------------------------------------------------
* The calibrated logic holds every output still in lock with spread off, so
* its levels stand in for it. The detector enable rises after a falling
* divider edge, as the logic raises it when the loop closes, once the
* oscillator has settled from its start.
@LOGIC@
vdet d_det_en 0 pwl(0 0 @CLOSE@ 0 @CLOSED@ {vdd})

* ------------------------------------------------------------------------------
* preset: lock point and state nodes
* ------------------------------------------------------------------------------
.ic @IC@
.nodeset @NODESET@

.options method=trap klu
.save @SAVE@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran @TMAX@ @TSTOP@ 0 @TMAX@
rusage all
wrdata @WAVES@ @SAVE@
quit
.endc
.end
