* ==============================================================================
* lock_models.sp                 fitted oscillator and divider models
* ==============================================================================

* ------------------------------------------------------------------------------
* oscillator
* ------------------------------------------------------------------------------
* The model reports its frequency as the differential level on outp and outn,
* 0.1 V a GHz, which only the divider model reads. The output buffer sees a
* static input and draws its static current.
.subckt lilac_vco_model vtune band3 band2 band1 band0 en ibias lp ln outp outn vdd vss
xmb   ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=10
bfreq outp outn v = 0.1 * (@FVCO@)
rcm   outn vss 100k
rlp   lp vss 1meg
rln   ln vss 1meg
cvt   vtune vss 1.5p
.ends lilac_vco_model

* ------------------------------------------------------------------------------
* divider
* ------------------------------------------------------------------------------
* P passes two registers clocked by fb, so the word launched at fb edge k sets
* the cycle that starts at edge k + 2, as in the transistor divider.
.subckt lilac_mmd_model inp inn p3 p2 p1 p0 en ibias fb vdd vss
xmb   ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2
aadc  [p3 p2 p1 p0] [dp3 dp2 dp1 dp0] mmd_in
alo   low  mmd_low
aa3   dp3 dclk low low da3 na3 mmd_one
aa2   dp2 dclk low low da2 na2 mmd_one
aa1   dp1 dclk low low da1 na1 mmd_one
aa0   dp0 dclk low low da0 na0 mmd_zero
ab3   da3 dclk low low db3 nb3 mmd_one
ab2   da2 dclk low low db2 nb2 mmd_one
ab1   da1 dclk low low db1 nb1 mmd_one
ab0   da0 dclk low low db0 nb0 mmd_zero
adac  [db3 db2 db1 db0] [r3 r2 r1 r0] mmd_out
bdiv  fdiv vss v = 10 * (v(inp) - v(inn)) / (16 + 8*v(r3) + 4*v(r2) + 2*v(r1) + v(r0))
aosc  fdiv dclk mmd_osc
aout  [dclk] [fbm] mmd_edge
xbuf  fbm vss vss vdd vdd fb sky130_fd_sc_hd__clkbuf_4
.model mmd_in   adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model mmd_out  dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)
.model mmd_edge dac_bridge(out_low=0 out_high={vdd} t_rise=60p t_fall=60p)
.model mmd_low  d_pulldown
.model mmd_one  d_dff(ic=1 clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model mmd_zero d_dff(ic=0 clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model mmd_osc  d_osc(cntl_array=[0 1] freq_array=[0 1e9] duty_cycle=0.5 init_phase=0
+ rise_delay=1p fall_delay=1p)
.ends lilac_mmd_model
