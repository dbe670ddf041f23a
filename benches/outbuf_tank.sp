LILAC output buffer driven by the oscillator tank
* ==============================================================================
* outbuf_tank.sp                 output buffer on the running oscillator
* ==============================================================================
* Template: outbuf_tank.tcl fills the @...@ fields and runs it from its own
* folder under build/.

.include ../dev/@CORNER@.spice
.include ../xschem/lilac_bias.spice
.include ../xschem/lilac_vco.spice
.include ../xschem/lilac_mmd.spice
.include ../xschem/lilac_outbuf.spice
.include ../../spice/lilac_coil.spice

* ------------------------------------------------------------------------------
* supplies
* ------------------------------------------------------------------------------
vdda     vdda     0  {vdd}
vdd_ob   vdd_ob   0  {vdd}
vddd     vddd     0  {vdd}
vload    vload    0  {vdd}

* ------------------------------------------------------------------------------
* controls through kit buffers, P = 14
* ------------------------------------------------------------------------------
vb3      db3 0 @BAND3@
vb2      db2 0 @BAND2@
vb1      db1 0 @BAND1@
vb0      db0 0 @BAND0@
ven      den 0 {vdd}
vp       dp  0 {vdd}
vpl      dpl 0 0
xbb3     db3 0 0 vddd vddd band3 sky130_fd_sc_hd__buf_2
xbb2     db2 0 0 vddd vddd band2 sky130_fd_sc_hd__buf_2
xbb1     db1 0 0 vddd vddd band1 sky130_fd_sc_hd__buf_2
xbb0     db0 0 0 vddd vddd band0 sky130_fd_sc_hd__buf_2
xben     den 0 0 vddd vddd en    sky130_fd_sc_hd__buf_2
xbp3     dp  0 0 vddd vddd p3    sky130_fd_sc_hd__buf_2
xbp2     dp  0 0 vddd vddd p2    sky130_fd_sc_hd__buf_2
xbp1     dp  0 0 vddd vddd p1    sky130_fd_sc_hd__buf_2
xbp0     dpl 0 0 vddd vddd p0    sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* oscillator with its loads
* ------------------------------------------------------------------------------
* vtune comes through the filter's output resistor and capacitor.
vtune_src vtsrc 0 @VTUNE@
rtune    vtsrc vtune 4k
ctune    vtune 0 2p
xbias    en ibias_cp ibias_vco ibias_mmd ibias_ob v_lo v_mid v_hi vdda 0 lilac_bias
xdcp     ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xvco     vtune band3 band2 band1 band0 en ibias_vco lp ln outp outn vdda 0 lilac_vco
xcoil    lp ln 0 lilac_coil
xmmd     outp outn p3 p2 p1 p0 en ibias_mmd fb vdda 0 lilac_mmd
xfbl     fb 0 0 vddd vddd fbo sky130_fd_sc_hd__clkbuf_2
ctank_p  outp 0 12f
ctank_n  outn 0 12f
vmob     ibias_ob ibias 0
xob      outp outn en ibias clk_p clk_n vdd_ob 0 lilac_outbuf
xload_p  clk_p 0 0 vload vload load_p sky130_fd_sc_hd__clkinv_4
xload_n  clk_n 0 0 vload vload load_n sky130_fd_sc_hd__clkinv_4
cwire_p  clk_p 0 40f
cwire_n  clk_n 0 40f

* ------------------------------------------------------------------------------
* start state
* ------------------------------------------------------------------------------
* A kick across the tank starts the oscillator, and the bandgap core is set
* on its running state.
.ic v(lp)=@VCM_P@ v(ln)=@VCM_N@ v(xbias.vref)=1.23

.options klu
.options method=trap
.tran 1p @STOP@ 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata outbuf_wave.txt v(clk_p) v(clk_n) v(outp) v(outn) i(vdd_ob) i(vmob)
quit
.endc

.end
