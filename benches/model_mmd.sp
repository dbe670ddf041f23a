* ==============================================================================
* model_mmd.sp                   divider delay at 3 GHz
* ==============================================================================

.include "@HEADER@"
.include "@NETLIST@"

vdda  vdda  0 {vdd}
vddd  vddd  0 {vdd}

* ------------------------------------------------------------------------------
* tank swing from 50 ohm on each side, P = 0 through kit buffers
* ------------------------------------------------------------------------------
vinp  sp 0 sin({vdd/2} 0.7 @FREQ@ 0 0 0)
vinn  sn 0 sin({vdd/2} 0.7 @FREQ@ 0 0 180)
rinp  sp outp 50
rinn  sn outn 50
cwp   outp 0 21f
cwn   outn 0 21f
* The shortest ratio, 16, brings the divider edges closest together.
vp0   dp0 0 0
xbp3  dp0 0 0 vddd vddd p3 sky130_fd_sc_hd__buf_2
xbp2  dp0 0 0 vddd vddd p2 sky130_fd_sc_hd__buf_2
xbp1  dp0 0 0 vddd vddd p1 sky130_fd_sc_hd__buf_2
xbp0  dp0 0 0 vddd vddd p0 sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* bias, divider and its loads
* ------------------------------------------------------------------------------
ven   den 0 {vdd}
xbias den ibias_cp ibias_vco ibias_mmd ibias_ob v_lo v_mid v_hi vdda 0 lilac_bias
xdcp  ibias_cp  ibias_cp  0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2
xdvco ibias_vco ibias_vco 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=10
xdob  ibias_ob  ibias_ob  0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2
cw_im ibias_mmd 0 25f
xmmd  outp outn p3 p2 p1 p0 den ibias_mmd fb vdda 0 lilac_mmd
xpfd  0 fb 0 up up_b dn dn_b ref_clk vdda 0 lilac_pfd
xbfb  fb 0 0 vddd vddd fb_out sky130_fd_sc_hd__clkbuf_2
cw_fb fb 0 25f

.options method=trap klu

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
@TRAN@
let vd = v(outp) - v(outn)
wrdata mmd.txt vd v(fb)
quit
.endc
.end
