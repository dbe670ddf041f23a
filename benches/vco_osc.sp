* vco_osc.sp  oscillator points of the vco bench
* ==============================================================================
* vco_osc.sp                     oscillator points of the vco bench
* ==============================================================================

.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/spice/lilac_coil.spice"

vdda  vdda  0 {vdd}
vddd  vddd  0 {vdd}
vload vload 0 {vdd}

* Each point sets the band bits and vtune by alterparam and reset, since the
* .nodeset below holds them as well.
.param bit3=0 bit2=0 bit1=0 bit0=0 tune=0.9

* ------------------------------------------------------------------------------
* control voltage through the filter
* ------------------------------------------------------------------------------
* The force switches stay open and vctrl is driven through 1 kOhm, so vtune
* sees R3 and C3 of lilac_lf as in the loop.
vtune_src vtsrc 0 {tune}
rsource   vtsrc vctrl 1k
xlf   vctrl force1 force0 v_lo v_mid v_hi vtune win_low win_high vdda 0 lilac_lf
xbwl  win_low  0 0 vddd vddd vctrl_low  sky130_fd_sc_hd__buf_2
xbwh  win_high 0 0 vddd vddd vctrl_high sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* controls through kit buffers
* ------------------------------------------------------------------------------
vb3 db3 0 {bit3*vdd}
vb2 db2 0 {bit2*vdd}
vb1 db1 0 {bit1*vdd}
vb0 db0 0 {bit0*vdd}
vf  df  0 0
ven den 0 {vdd}
vp  dp  0 {vdd}
vpl dpl 0 0
xbb3 db3 0 0 vddd vddd band3  sky130_fd_sc_hd__buf_2
xbb2 db2 0 0 vddd vddd band2  sky130_fd_sc_hd__buf_2
xbb1 db1 0 0 vddd vddd band1  sky130_fd_sc_hd__buf_2
xbb0 db0 0 0 vddd vddd band0  sky130_fd_sc_hd__buf_2
xbf1 df  0 0 vddd vddd force1 sky130_fd_sc_hd__buf_2
xbf0 df  0 0 vddd vddd force0 sky130_fd_sc_hd__buf_2
xben den 0 0 vddd vddd en     sky130_fd_sc_hd__buf_2
xbp3 dp  0 0 vddd vddd p3     sky130_fd_sc_hd__buf_2
xbp2 dp  0 0 vddd vddd p2     sky130_fd_sc_hd__buf_2
xbp1 dp  0 0 vddd vddd p1     sky130_fd_sc_hd__buf_2
xbp0 dpl 0 0 vddd vddd p0     sky130_fd_sc_hd__buf_2

* The divider is parked through the operating point, where its free state
* would fail to converge, and enabled 0.2 ns into every point. The enable
* is a smooth edge with no breakpoint: the corners of a PWL source forced
* steps of a few fs, where the varactor model's cosh overflowed and
* ngspice stopped the run.
bdiv ddiv 0 v={vdd}*0.5*(1+tanh((time-0.225e-9)/12.5e-12))
xbdv ddiv 0 0 vddd vddd en_div sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* oscillator and its loads
* ------------------------------------------------------------------------------
xbias en ibias_cp ibias_vco ibias_mmd ibias_ob v_lo v_mid v_hi vdda 0 lilac_bias
* pump bias input, about the gate voltage of its reference mirror
rcp   ibias_cp 0 20k
xvco  vtune band3 band2 band1 band0 en ibias_vco lp ln outp outn vdda 0 lilac_vco
xcoil lp ln 0 lilac_coil
xmmd  outp outn p3 p2 p1 p0 en_div ibias_mmd fb vdda 0 lilac_mmd
* fb drives the detector's input buffer and the logic's buffer
xfbd  fb 0 0 vdda vdda fbd sky130_fd_sc_hd__clkbuf_4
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

* The tank starts from a differential kick about its natural common mode.
* The varactors' charge currents are near 1e-13 A, under the default abstol.
.ic @IC@
@SEED@
.options method=trap klu abstol=1e-15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
@POINTS@
quit
.endc
.end
