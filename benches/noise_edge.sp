* ==============================================================================
* noise_edge.sp                  edge noise of the detector's driving gates
* ==============================================================================

.include "@HEADER@"

vdda  vdda  0 {vdd}
vhigh high 0 {vdd}

* ------------------------------------------------------------------------------
* gates with their outputs held at vdd/2
* ------------------------------------------------------------------------------
* Each output is held mid-swing with its input already switched, which is the
* state that charges the load through most of an edge. The flip-flop is held
* in reset, so its Q falls; its rising edge is taken to be alike.
* reference: clkbuf_4 of the detector, into a flip-flop clock and ref_clk
xref    high 0 0 vdda vdda ref_out sky130_fd_sc_hd__clkbuf_4
xref_l1 ref_out vdda high 0 0 vdda vdda ref_q1 sky130_fd_sc_hd__dfrtp_2
cw_ref  ref_out 0 30f

* divider: clkbuf_4 at the divider output, into the fb route and two buffers
xdiv    high 0 0 vdda vdda div_out sky130_fd_sc_hd__clkbuf_4
xdiv_l1 div_out 0 0 vdda vdda div_q1 sky130_fd_sc_hd__clkbuf_4
xdiv_l2 div_out 0 0 vdda vdda div_q2 sky130_fd_sc_hd__clkbuf_2
cw_fb   div_out 0 25f

* detector: fb clkbuf_4 into its flip-flop, and the flip-flop into its loads
xfbb    high 0 0 vdda vdda fbb_out sky130_fd_sc_hd__clkbuf_4
xfbb_l1 fbb_out vdda high 0 0 vdda vdda fbb_q1 sky130_fd_sc_hd__dfrtp_2
xff     high vdda 0 0 0 vdda vdda ff_out sky130_fd_sc_hd__dfrtp_2
xff_l1  ff_out high 0 0 vdda vdda ff_q1 sky130_fd_sc_hd__nand2_1
xff_l2  ff_out 0 0 vdda vdda ff_q2 sky130_fd_sc_hd__inv_1

@HOLDS@

.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
op
@CURRENTS@
ac lin 1 1e9 1e9
@ADMITTANCES@
@NOISE@
echo NOISE_EDGE done
quit
.endc
.end
