* ==============================================================================
* loop_behavioural.sp            behavioural loop at N = 30, spread off
* ==============================================================================
* Run from a folder holding mmd_behavioural.so, which is built with
*   ngspice $NGSPICE_SCRIPTS/vlnggen mmd_behavioural.sv
* (vlnggen names the library .so; rename it). The divider runs in Verilator,
* so this deck carries no logic: P is tied to 14.

.include "header.spice"
.include "lilac_behavioural.spice"

vdda  vdda 0 1.8
vref  refsrc 0 pulse(0 1.8 5n 0.2n 0.2n 4.8n 10n)
rref  refsrc ref 50
vhigh high 0 1.8
vlow  low  0 0

xbias high ibias_cp ibias_vco ibias_mmd ibias_ob v_lo v_mid v_hi vdda 0 lilac_bias
xpfd  ref fb high up up_b dn dn_b ref_clk vdda 0 lilac_pfd
xcp   up up_b dn dn_b high low low low low low ibias_cp vctrl vdda 0 lilac_cp
xlf   vctrl low low v_lo v_mid v_hi vtune vdda 0 lilac_lf
xvco  vtune low high high high high ibias_vco lp ln outp outn vdda 0 lilac_vco
xmmd  outp outn high high high low high ibias_mmd fb vdda 0 lilac_mmd
xob   outp outn high ibias_ob clk_p clk_n vdda 0 lilac_outbuf

.ic v(vctrl)=0.93 v(vtune)=0.93
.options method=trap

.control
tran 6.6p 3u 0 6.6p
meas tran vtune_1us find v(vtune) at=1u
meas tran vtune_2us find v(vtune) at=2u
meas tran vtune_3us find v(vtune) at=2.99u
meas tran fb_period trig v(fb) val=0.9 rise=280 targ v(fb) val=0.9 rise=290
.endc
.end
