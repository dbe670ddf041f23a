* vco_start.sp  oscillator start-up from en and settling from its operating point
* ==============================================================================
* vco_start.sp                   oscillator start-up from en
* ==============================================================================

.include corner.spice
.include netlist.spice
.include ../../spice/lilac_coil.spice

vdda  vdda  0 {vdd}
vddd  vddd  0 {vdd}
vload vload 0 {vdd}

* ------------------------------------------------------------------------------
* control voltage through the filter
* ------------------------------------------------------------------------------
vtune_src vtsrc 0 0.9
rsource   vtsrc vctrl 1k
xlf   vctrl force1 force0 v_lo v_mid v_hi vtune win_low win_high vdda 0 lilac_lf
xbwl  win_low  0 0 vddd vddd vctrl_low  sky130_fd_sc_hd__buf_2
xbwh  win_high 0 0 vddd vddd vctrl_high sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* controls through kit buffers
* ------------------------------------------------------------------------------
* en and the divider's enable rise together at en_time, or sit high through
* the operating point when en_time is zero.
vb3 db3 0 0
vb2 db2 0 {vdd}
vb1 db1 0 0
vb0 db0 0 0
vf  df  0 0
ven den 0 pwl(0 {en_low} {en_time} {en_low} {en_time + 0.2n} {vdd})
vdv ddv 0 pwl(0 0 {en_time + 0.2n} 0 {en_time + 0.25n} {vdd})
vp  dp  0 {vdd}
vpl dpl 0 0
xbb3 db3 0 0 vddd vddd band3  sky130_fd_sc_hd__buf_2
xbb2 db2 0 0 vddd vddd band2  sky130_fd_sc_hd__buf_2
xbb1 db1 0 0 vddd vddd band1  sky130_fd_sc_hd__buf_2
xbb0 db0 0 0 vddd vddd band0  sky130_fd_sc_hd__buf_2
xbf1 df  0 0 vddd vddd force1 sky130_fd_sc_hd__buf_2
xbf0 df  0 0 vddd vddd force0 sky130_fd_sc_hd__buf_2
xben den 0 0 vddd vddd en     sky130_fd_sc_hd__buf_2
xbdv ddv 0 0 vddd vddd en_div sky130_fd_sc_hd__buf_2
xbp3 dp  0 0 vddd vddd p3     sky130_fd_sc_hd__buf_2
xbp2 dp  0 0 vddd vddd p2     sky130_fd_sc_hd__buf_2
xbp1 dp  0 0 vddd vddd p1     sky130_fd_sc_hd__buf_2
xbp0 dpl 0 0 vddd vddd p0     sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* oscillator and its loads
* ------------------------------------------------------------------------------
xbias en ibias_cp ibias_vco ibias_mmd ibias_ob v_lo v_mid v_hi vdda 0 lilac_bias
rcp   ibias_cp 0 20k
xvco  vtune band3 band2 band1 band0 en ibias_vco lp ln outp outn vdda 0 lilac_vco
xcoil lp ln 0 lilac_coil
xmmd  outp outn p3 p2 p1 p0 en_div ibias_mmd fb vdda 0 lilac_mmd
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
cw_lp        lp        0  7.5f
cw_ln        ln        0  7.5f
cw_outp      outp      0   21f
cw_outn      outn      0   21f
cw_vctrl     vctrl     0   10f
cw_vtune     vtune     0   20f
cw_fb        fb        0   25f
cw_ibias_cp  ibias_cp  0   15f
cw_ibias_vco ibias_vco 0   20f
cw_ibias_mmd ibias_mmd 0   25f
cw_ibias_ob  ibias_ob  0   30f
cw_v_lo      v_lo      0   15f
cw_v_mid     v_mid     0   15f
cw_v_hi      v_hi      0   15f

* ------------------------------------------------------------------------------
* tank kick
* ------------------------------------------------------------------------------
* A differential charge of 0.1 pC at en_time + 20 ns starts the tank, which
* has no noise to start from.
ikick lp ln pulse(0 {kick_current} {en_time + 20n} 0.1n 0.1n 1n 1)

* The held start damps the tank with hold_resistance so that it does not
* oscillate, which makes a 4 us run cheap.
rhold lp ln {hold_resistance}

* The start from en stops at a varactor overflow under KLU a few ns into the
* run, so the deck keeps the default solver.
.options method=trap abstol=1e-15

.control
set num_threads=1
option numdgt=12
save v(lp) v(ln) v(xvco.ngate) v(ibias_vco) v(xvco.charge) v(xvco.settle) v(xvco.replica)
+ v(en) @m.xvco.xmt1.msky130_fd_pr__nfet_01v8[id] @m.xvco.xmt1.msky130_fd_pr__nfet_01v8[gm]
tran $&step $&stop 0 $&step
let vd = v(lp) - v(ln)
let itail = @m.xvco.xmt1.msky130_fd_pr__nfet_01v8[id]
let gmtail = @m.xvco.xmt1.msky130_fd_pr__nfet_01v8[gm]
let gate_error = v(xvco.ngate) - v(ibias_vco)
if $&running = 0
  * start-up from en, against the bias line at the end of the run
  meas tran t_charge_end when v(xvco.charge)=0.9 fall=1
  meas tran t_settle_end when v(xvco.settle)=0.9 fall=1
  meas tran ibias_final  find v(ibias_vco) at=$&stop
  meas tran ngate_final  find v(xvco.ngate) at=$&stop
  meas tran ngate_05us   find v(xvco.ngate) at=$&t05
  meas tran ngate_1us    find v(xvco.ngate) at=$&t10
  meas tran ngate_15us   find v(xvco.ngate) at=$&t15
  meas tran ngate_2us    find v(xvco.ngate) at=$&t20
  meas tran ibias_2us    find v(ibias_vco) at=$&t20
  let before_open = t_settle_end - 20n
  let after_open = t_settle_end + 50n
  meas tran ngate_closed find v(xvco.ngate) at=$&before_open
  meas tran ngate_open   find v(xvco.ngate) at=$&after_open
  meas tran itail_2us    avg itail from=$&t19 to=$&t20
  meas tran gm_2us       avg gmtail from=$&t19 to=$&t20
  meas tran itail_end    avg itail from=$&t39 to=$&stop
  let gm_over_i = gm_2us / itail_2us
  let injection_uv = (ngate_open - ngate_closed) * 1e6
  let error_1us_uv = (ngate_1us - ibias_final) * 1e6
  let error_15us_uv = (ngate_15us - ibias_final) * 1e6
  let error_2us_uv = (ngate_2us - ibias_final) * 1e6
  let error_end_uv = (ngate_final - ibias_final) * 1e6
  let tail_error_2us_ppm = gm_over_i * error_2us_uv
  let tail_error_end_ppm = gm_over_i * error_end_uv
  let tail_change_ppm = (itail_2us - itail_end) / itail_end * 1e6
  print gm_over_i injection_uv error_1us_uv error_15us_uv error_2us_uv error_end_uv
  print tail_error_2us_ppm tail_error_end_ppm tail_change_ppm
  wrdata start.txt v(xvco.ngate) v(ibias_vco) itail v(xvco.charge) v(xvco.settle) v(xvco.replica)
else
  * running oscillator from its operating point
  meas tran early_first when vd=0 rise=1 td=1n
  meas tran early_last  when vd=0 rise=7 td=1n
  meas tran late_first  when vd=0 rise=1 td=36n
  meas tran late_last   when vd=0 rise=12 td=36n
  meas tran ngate_start find v(xvco.ngate) at=0
  meas tran ngate_3ns   avg v(xvco.ngate) from=1n to=3n
  meas tran ngate_40ns  avg v(xvco.ngate) from=36n to=40n
  let period_early = (early_last - early_first) / 6
  let period_late  = (late_last - late_first) / 11
  let settling_ppm = (period_late - period_early) / period_early * 1e6
  print period_early period_late settling_ppm
end
quit
.endc
.end
