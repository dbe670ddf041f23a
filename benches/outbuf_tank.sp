LILAC oscillator with its loads near 3.0 GHz
* ==============================================================================
* outbuf_tank.sp                 loaded oscillator for the tank terms
* ==============================================================================
* Template: benches/tank_terms.tcl fills the @...@ fields.

.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/spice/lilac_coil.spice"

* ------------------------------------------------------------------------------
* supplies
* ------------------------------------------------------------------------------
* The buffer has its own source so that its current is read apart.
vdda     vdda     0  {vdd}
vdd_ob   vdd_ob   0  {vdd}
vddd     vddd     0  {vdd}
vload    vload    0  {vdd}

* ------------------------------------------------------------------------------
* controls through kit buffers, P = 14, force switches open
* ------------------------------------------------------------------------------
* The divider's enable is low through the operating point, which parks its
* cells, and rises just after the start. Its edge is exponential, so it sets
* no breakpoint: one at 50 ps left a step of under 1 fs at ff and 125 C, in
* which the varactor model overflowed and the run stopped.
vb3      db3   0  @BAND3@
vb2      db2   0  @BAND2@
vb1      db1   0  @BAND1@
vb0      db0   0  @BAND0@
ven      den   0  {vdd}
vendiv   dendiv 0 exp(0 {vdd} 0 20p 1 1)
vp       dp    0  {vdd}
vpl      dpl   0  0
vforce   dforce 0 0
xbb3     db3    0 0 vddd vddd band3  sky130_fd_sc_hd__buf_2
xbb2     db2    0 0 vddd vddd band2  sky130_fd_sc_hd__buf_2
xbb1     db1    0 0 vddd vddd band1  sky130_fd_sc_hd__buf_2
xbb0     db0    0 0 vddd vddd band0  sky130_fd_sc_hd__buf_2
xben     den    0 0 vddd vddd en     sky130_fd_sc_hd__buf_2
xbendiv  dendiv 0 0 vddd vddd en_mmd sky130_fd_sc_hd__buf_2
xbp3     dp     0 0 vddd vddd p3     sky130_fd_sc_hd__buf_2
xbp2     dp     0 0 vddd vddd p2     sky130_fd_sc_hd__buf_2
xbp1     dp     0 0 vddd vddd p1     sky130_fd_sc_hd__buf_2
xbp0     dpl    0 0 vddd vddd p0     sky130_fd_sc_hd__buf_2
xbf1     dforce 0 0 vddd vddd force1 sky130_fd_sc_hd__buf_2
xbf0     dforce 0 0 vddd vddd force0 sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* bias and filter
* ------------------------------------------------------------------------------
* The pump is replaced by a held voltage behind a kit resistor. No current
* flows at DC, so vctrl and vtune sit at the held voltage, and the filter's
* R3 and C3 ground vtune at the tank's frequencies as in the loop.
vctrl_src vcsrc 0 @VTUNE@
xrsrc    vcsrc vctrl 0 sky130_fd_pr__res_high_po_0p35 L=3.3 mult=1 m=1  $ about 4.3 kOhm
xbias    en ibias_cp ibias_vco ibias_mmd ibias_ob v_lo v_mid v_hi vdda 0 lilac_bias
* pump bias input
xdcp     ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xlf      vctrl force1 force0 v_lo v_mid v_hi vtune win_low win_high vdda 0 lilac_lf
xbwl     win_low  0 0 vddd vddd vctrl_low  sky130_fd_sc_hd__buf_2
xbwh     win_high 0 0 vddd vddd vctrl_high sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* oscillator and its loads
* ------------------------------------------------------------------------------
xvco     vtune band3 band2 band1 band0 en ibias_vco lp ln outp outn vdda 0 lilac_vco
xcoil    lp ln 0 lilac_coil
xmmd     outp outn p3 p2 p1 p0 en_mmd ibias_mmd fb vdda 0 lilac_mmd
xfbd     fb 0 0 vdda vdda fbd sky130_fd_sc_hd__clkbuf_4
xfbl     fb 0 0 vddd vddd fbo sky130_fd_sc_hd__clkbuf_2
vmob     ibias_ob ibias 0
xob      outp outn en ibias clk_p clk_n vdd_ob 0 lilac_outbuf
xload_p  clk_p 0 0 vload vload load_p sky130_fd_sc_hd__clkinv_4
xload_n  clk_n 0 0 vload vload load_n sky130_fd_sc_hd__clkinv_4
cwire_p  clk_p 0  40f
cwire_n  clk_n 0  40f

* ------------------------------------------------------------------------------
* wire loads of the top level
* ------------------------------------------------------------------------------
@WIRES@

* ------------------------------------------------------------------------------
* start state
* ------------------------------------------------------------------------------
* The tank starts at its common mode with a small kick across it. The
* bandgap core has a second state with no current, so the operating point is
* led to the running one, and its reference is read at the start.
.ic @IC@
@SEED@

* The varactors' charge currents of about 1e-13 A need an abstol below them.
.options abstol=1e-15
.options method=trap klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
option temp=@TEMP@
save @SAVE@
tran @STEP@ @STOP@ 0 @STEP@
wrdata @WAVE@ @SAVE@
quit
.endc

.end
