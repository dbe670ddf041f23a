LILAC output buffer bench
* ==============================================================================
* outbuf.sp                      output buffer at 3.0 GHz, serializer load
* ==============================================================================
* Template: outbuf_bench.tcl fills the @...@ fields.

.include "@HEADER@"
.include "@NETLIST@"

* ------------------------------------------------------------------------------
* supplies and enable
* ------------------------------------------------------------------------------
* The buffer has its own source so that its current is read apart from the
* bias generator's.
vdd_ob   vdd_ob   0  {vdd}
vdda     vdda     0  {vdd}
vddd     vddd     0  {vdd}
vload    vload    0  {vdd}
ven      den      0  {vdd}
xben     den 0 0 vddd vddd en  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* bias generator, every output loaded by a mirror input
* ------------------------------------------------------------------------------
xbias    en ibias_cp ibias_vco ibias_mmd ibias_ob v_lo v_mid v_hi vdda 0 lilac_bias
vmob     ibias_ob ibias 0
xdcp     ibias_cp  ibias_cp  0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xdvco    ibias_vco ibias_vco 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xdmmd    ibias_mmd ibias_mmd 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* ------------------------------------------------------------------------------
* tank stand-in
* ------------------------------------------------------------------------------
* Each side is the tank's own waveform, its mean and first four harmonics as
* the running oscillator gives them at this corner, moved to 3.0 GHz, behind
* 187 Ohm. That is half of Q^2 * 3.8 Ohm, the differential loss resistance of
* the coil alone at resonance. Varactor and switch losses lower the real
* tank's impedance, and the terms were taken with the buffer already loading
* the tank, so this source droops more than the tank does. ctank is 60 um of
* met2 from the oscillator to the buffer.
@TANK_SOURCES@
rtank_p  tank_p   inp  187
rtank_n  tank_n   inn  187
ctank_p  inp      0  12f
ctank_n  inn      0  12f

* ------------------------------------------------------------------------------
* buffer under test and serializer input load
* ------------------------------------------------------------------------------
xob      inp inn en ibias clk_p clk_n vdd_ob 0 lilac_outbuf
xload_p  clk_p 0 0 vload vload load_p sky130_fd_sc_hd__clkinv_4
xload_n  clk_n 0 0 vload vload load_n sky130_fd_sc_hd__clkinv_4
cwire_p  clk_p 0  40f
cwire_n  clk_n 0  40f

* ------------------------------------------------------------------------------
* start state
* ------------------------------------------------------------------------------
* The bandgap core has a second state with no current, so its reference
* node is set on the running state.
.ic v(xbias.vref)=@VREF@

* Direct Newton from zero can push the xhigh_po resistors to hundreds of volts,
* where the voltage coefficient overflows (one mismatch sample at slow), so the
* operating point uses source stepping.
.options klu
.options method=trap
.options noopiter gminsteps=0
.tran 1p 12n 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata outbuf_wave.txt v(clk_p) v(clk_n) v(inp) v(inn) i(vdd_ob) i(vmob)
quit
.endc

.end
