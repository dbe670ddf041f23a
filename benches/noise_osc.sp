* ==============================================================================
* noise_osc.sp                   oscillator impulse sensitivity by tank kicks
* ==============================================================================

.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/spice/lilac_coil.spice"

vdda  vdda  0 {vdd}
vddd  vddd  0 {vdd}
vload vload 0 {vdd}

* ------------------------------------------------------------------------------
* controls through kit buffers
* ------------------------------------------------------------------------------
@BAND@
ven den 0 {vdd}
vp  dp  0 {vdd}
vpl dpl 0 0
vlo low 0 0
vfrc dforce 0 0
xben den 0 0 vddd vddd en    sky130_fd_sc_hd__buf_2
xbf1 dforce 0 0 vddd vddd force1 sky130_fd_sc_hd__buf_2
xbf0 dforce 0 0 vddd vddd force0 sky130_fd_sc_hd__buf_2

* The divider is parked through the operating point, where its latches have
* no defined state, and enabled 0.1 ns into the run.
* smooth edge without a breakpoint, as in the vco bench's deck
bdiv  ddiv 0 v={vdd}*0.5*(1+tanh((time-0.15e-9)/25e-12))
xbdiv ddiv 0 0 vddd vddd en_div sky130_fd_sc_hd__buf_2
xbp3 dp  0 0 vddd vddd p3    sky130_fd_sc_hd__buf_2
xbp2 dp  0 0 vddd vddd p2    sky130_fd_sc_hd__buf_2
xbp1 dp  0 0 vddd vddd p1    sky130_fd_sc_hd__buf_2
xbp0 dpl 0 0 vddd vddd p0    sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* filter with vctrl held
* ------------------------------------------------------------------------------
* Over a few ns C1 and C2 hold vctrl, so a source stands in for them there
* and R3 and C3 of lilac_lf lead to vtune. The force switches stay open.
vtune_src vctrl 0 @VTUNE@
xlf  vctrl force1 force0 v_lo v_mid v_hi vtune win_low win_high vdda 0 lilac_lf
xbwl win_low  0 0 vddd vddd vctrl_low  sky130_fd_sc_hd__buf_2
xbwh win_high 0 0 vddd vddd vctrl_high sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* oscillator and its loads
* ------------------------------------------------------------------------------
* The detector is held in reset and loads fb as in the loop.
xbias en ibias_cp ibias_vco ibias_mmd ibias_ob v_lo v_mid v_hi vdda 0 lilac_bias
xdcp  ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2
xvco  vtune band3 band2 band1 band0 en ibias_vco lp ln outp outn vdda 0 lilac_vco
xcoil lp ln 0 lilac_coil
xmmd  outp outn p3 p2 p1 p0 en_div ibias_mmd fb vdda 0 lilac_mmd
xpfd  low fb low up up_b dn dn_b ref_clk vdda 0 lilac_pfd
xfbl  fb 0 0 vddd vddd fbo sky130_fd_sc_hd__clkbuf_2
xob   outp outn en ibias_ob clk_p clk_n vdda 0 lilac_outbuf
xlp   clk_p 0 0 vload vload clk_pb sky130_fd_sc_hd__clkinv_4
xln   clk_n 0 0 vload vload clk_nb sky130_fd_sc_hd__clkinv_4
cwp   clk_p 0 40f
cwn   clk_n 0 40f

* ------------------------------------------------------------------------------
* charge kicks into lp
* ------------------------------------------------------------------------------
* Each kick is a trapezoid of @KICK_CHARGE@ C, a few percent of the tank's
* charge swing, so that the phase response stays linear.
ikick 0 lp pwl(@KICKS@)

* ------------------------------------------------------------------------------
* wire loads of the top level
* ------------------------------------------------------------------------------
@WIRES@

* The varactor model overflows in some operating points reached through
* lilac_lf unless the ladder starts near its own voltages.
.nodeset v(xvco.vb1)={0.266*vdd} v(xvco.vb2)={0.508*vdd} v(xvco.vb3)={0.749*vdd} v(xvco.vb4)={0.991*vdd}
+ v(xvco.gp1)={0.266*vdd} v(xvco.gp2)={0.508*vdd} v(xvco.gp3)={0.749*vdd} v(xvco.gp4)={0.991*vdd}
+ v(xvco.gn1)={0.266*vdd} v(xvco.gn2)={0.508*vdd} v(xvco.gn3)={0.749*vdd} v(xvco.gn4)={0.991*vdd}
.ic @IC@
* abstol below the varactors' charge currents, so that a point seeded from
* another converges
.options method=trap klu abstol=1e-15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
@CONTROL@
quit
.endc
.end
