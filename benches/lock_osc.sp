* ==============================================================================
* lock_osc.sp                    oscillator search session, one point a run
* ==============================================================================

.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/spice/lilac_coil.spice"

vdda  vdda  0 {vdd}
vddd  vddd  0 {vdd}
vload vload 0 {vdd}

* ------------------------------------------------------------------------------
* filter with its force switches open, driven at vctrl
* ------------------------------------------------------------------------------
* The source reaches vctrl through a kit resistor of about 30 kOhm, which
* carries no current at DC, so vtune sees the filter's R3 and C3 and the
* varactors as in the loop.
vtune_src vtsrc 0 {vctrl_v}
xrdrive   vtsrc vctrl 0 sky130_fd_pr__res_high_po_0p35 L=30 mult=1 m=1
xlf   vctrl force1 force0 v_lo v_mid v_hi vtune win_low win_high vdda 0 lilac_lf
xbwl  win_low  0 0 vddd vddd vctrl_low  sky130_fd_sc_hd__buf_2
xbwh  win_high 0 0 vddd vddd vctrl_high sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* controls through kit buffers
* ------------------------------------------------------------------------------
vb3 db3 0 {band3_v}
vb2 db2 0 {band2_v}
vb1 db1 0 {band1_v}
vb0 db0 0 {band0_v}
ven den 0 {vdd}
vp  dp  0 {vdd}
vpl dpl 0 0
vlo low 0 0
vf  df  0 0
xbb3 db3 0 0 vddd vddd band3 sky130_fd_sc_hd__buf_2
xbb2 db2 0 0 vddd vddd band2 sky130_fd_sc_hd__buf_2
xbb1 db1 0 0 vddd vddd band1 sky130_fd_sc_hd__buf_2
xbb0 db0 0 0 vddd vddd band0 sky130_fd_sc_hd__buf_2
xben den 0 0 vddd vddd en    sky130_fd_sc_hd__buf_2
* The divider is parked through the operating point and enabled on a
* smooth edge 0.125 ns into the run.
bmen dmen 0 v={vdd}*0.5*(1+tanh((time-125e-12)/12.5e-12))
xbmen dmen 0 0 vddd vddd en_mmd sky130_fd_sc_hd__buf_2
xbp3 dp  0 0 vddd vddd p3    sky130_fd_sc_hd__buf_2
xbp2 dp  0 0 vddd vddd p2    sky130_fd_sc_hd__buf_2
xbp1 dp  0 0 vddd vddd p1    sky130_fd_sc_hd__buf_2
xbp0 dpl 0 0 vddd vddd p0    sky130_fd_sc_hd__buf_2
xbf1 df  0 0 vddd vddd force1 sky130_fd_sc_hd__buf_2
xbf0 df  0 0 vddd vddd force0 sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* oscillator and its loads
* ------------------------------------------------------------------------------
* The detector is held in reset, as in the loop before its enable, and loads
* fb like the loop's.
xbias en ibias_cp ibias_vco ibias_mmd ibias_ob v_lo v_mid v_hi vdda 0 lilac_bias
rcp   ibias_cp 0 20k
xvco  vtune band3 band2 band1 band0 en ibias_vco lp ln outp outn vdda 0 lilac_vco
xcoil lp ln 0 lilac_coil
xmmd  outp outn p3 p2 p1 p0 en_mmd ibias_mmd fb vdda 0 lilac_mmd
xpfd  low fb low up up_b dn dn_b ref_clk vdda 0 lilac_pfd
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

* ------------------------------------------------------------------------------
* point: band, vctrl, vtune and tank kick, set by alterparam and reset
* ------------------------------------------------------------------------------
.param band3_v=0 band2_v=0 band1_v=0 band0_v=0
.param vctrl_v=0.9 vtune_v=0.9 tank_cm=0.9
.ic v(lp)={tank_cm+@KICK@} v(ln)={tank_cm-@KICK@}
.ic v(vtune)={vtune_v} v(vctrl)={vctrl_v}
@NODESET@
.save @SAVE@
.options method=trap klu

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
.endc
.end
