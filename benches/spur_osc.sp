* ==============================================================================
* spur_osc.sp                    oscillator at a forced control voltage
* ==============================================================================

.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/spice/lilac_coil.spice"

vdda  vdda  0 {vdd}
vddd  vddd  0 {vdd}
vload vload 0 {vdd}

* ------------------------------------------------------------------------------
* logic levels through kit buffers, as in calibration
* ------------------------------------------------------------------------------
* The detector stays in reset and P holds 14, as during the band search and
* the gain counts.
vb3  db3 0 @BAND3@
vb2  db2 0 @BAND2@
vb1  db1 0 @BAND1@
vb0  db0 0 @BAND0@
vf1  df1 0 @FORCE1@
vf0  df0 0 @FORCE0@
ven  den 0 {vdd}
vp   dp  0 {vdd}
vpl  dpl 0 0
xbb3 db3 0 0 vddd vddd band3  sky130_fd_sc_hd__buf_2
xbb2 db2 0 0 vddd vddd band2  sky130_fd_sc_hd__buf_2
xbb1 db1 0 0 vddd vddd band1  sky130_fd_sc_hd__buf_2
xbb0 db0 0 0 vddd vddd band0  sky130_fd_sc_hd__buf_2
xbf1 df1 0 0 vddd vddd force1 sky130_fd_sc_hd__buf_2
xbf0 df0 0 0 vddd vddd force0 sky130_fd_sc_hd__buf_2
xben den 0 0 vddd vddd en     sky130_fd_sc_hd__buf_2
xbp3 dp  0 0 vddd vddd p3     sky130_fd_sc_hd__buf_2
xbp2 dp  0 0 vddd vddd p2     sky130_fd_sc_hd__buf_2
xbp1 dp  0 0 vddd vddd p1     sky130_fd_sc_hd__buf_2
xbp0 dpl 0 0 vddd vddd p0     sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* bias, filter under force, oscillator and its loads
* ------------------------------------------------------------------------------
xbias en ibias_cp ibias_vco ibias_mmd ibias_ob v_lo v_mid v_hi vdda 0 lilac_bias
xdcp  ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2
xlf   vctrl force1 force0 v_lo v_mid v_hi vtune win_low win_high vdda 0 lilac_lf
xbwl  win_low  0 0 vddd vddd vctrl_low  sky130_fd_sc_hd__buf_2
xbwh  win_high 0 0 vddd vddd vctrl_high sky130_fd_sc_hd__buf_2
xvco  vtune band3 band2 band1 band0 en ibias_vco lp ln outp outn vdda 0 lilac_vco
xcoil lp ln 0 lilac_coil
* The divider is parked through the operating point, where its latches have
* no defined state, and enabled on a smooth edge 0.15 ns into the run.
bdiv  ddiv 0 v={vdd}*0.5*(1+tanh((time-0.15e-9)/25e-12))
xbdiv ddiv 0 0 vddd vddd en_div sky130_fd_sc_hd__buf_2
xmmd  outp outn p3 p2 p1 p0 en_div ibias_mmd fb vdda 0 lilac_mmd
* fb carries the logic buffer and its wire but not the detector, whose
* flip-flops would double the cost of a point and cannot move the tank.
xfbl  fb 0 0 vddd vddd fbo sky130_fd_sc_hd__clkbuf_2
xob   outp outn en ibias_ob clk_p clk_n vdda 0 lilac_outbuf
xlp   clk_p 0 0 vload vload clk_pb sky130_fd_sc_hd__clkinv_4
xln   clk_n 0 0 vload vload clk_nb sky130_fd_sc_hd__clkinv_4
cwp   clk_p 0 40f
cwn   clk_n 0 40f

* ------------------------------------------------------------------------------
* wire loads of the top level
* ------------------------------------------------------------------------------
@WIRES@

* The tank starts from a kick, and the gain runs take the divider and bias
* state from the probe's operating point.
.ic @IC@
.options method=trap klu
@OPTIONS@

.control
@CONTROL@
.endc
.end
