* ==============================================================================
* lilac_behavioural.spice        behavioural stand-ins for loop bring-up
* ==============================================================================
* Same ports as the transistor blocks. Used only to bring the loop up one block
* at a time; the signed-off lock run never includes this file.

* ------------------------------------------------------------------------------
* oscillator: quadrature integrator pair with amplitude control
* ------------------------------------------------------------------------------
.subckt lilac_vco vtune band3 band2 band1 band0 en ibias lp ln outp outn vdd vss
+ fmax=3.30e9 bandstep=40e6 kvco=150e6
bcode code vss v = 8*u(v(band3)-0.9) + 4*u(v(band2)-0.9) + 2*u(v(band1)-0.9) + u(v(band0)-0.9)
bomega omega vss v = 6.283185307e-9*(fmax - bandstep*v(code) + kvco*(v(vtune)-0.9))
cx x vss 1p
cy y vss 1p
bx vss x i = 1e-12*(-1e9*v(omega)*v(y) + 2e9*(1-v(x)*v(x)-v(y)*v(y))*v(x))
by vss y i = 1e-12*( 1e9*v(omega)*v(x) + 2e9*(1-v(x)*v(x)-v(y)*v(y))*v(y))
rx x vss 1e12
ry y vss 1e12
bop outp vss v = 0.9 + 0.6*v(x)
bon outn vss v = 0.9 - 0.6*v(x)
rlp lp vss 1meg
rln ln vss 1meg
rib ibias vss 10k
.ic v(x)=1 v(y)=0
.ends lilac_vco

* ------------------------------------------------------------------------------
* charge pump: ideal steered currents
* ------------------------------------------------------------------------------
.subckt lilac_cp up up_b dn dn_b icp5 icp4 icp3 icp2 icp1 icp0 ibias vctrl vdd vss
bcode code vss v = 32*u(v(icp5)-0.9) + 16*u(v(icp4)-0.9) + 8*u(v(icp3)-0.9)
+ + 4*u(v(icp2)-0.9) + 2*u(v(icp1)-0.9) + u(v(icp0)-0.9)
bpump vss vctrl i = 6.25e-6*v(code)*(0.5+0.5*tanh(20*(v(up)-0.9)) - 0.5-0.5*tanh(20*(v(dn)-0.9)))
rib ibias vss 10k
.ends lilac_cp

* ------------------------------------------------------------------------------
* loop filter: ideal passives, no force switches
* ------------------------------------------------------------------------------
.subckt lilac_lf vctrl force1 force0 v_lo v_mid v_hi vtune vdd vss
r1 vctrl zero 4.2k
c1 zero vss 150p
c2 vctrl vss 10p
r3 vctrl vtune 4k
c3 vtune vss 2p
.ends lilac_lf

* ------------------------------------------------------------------------------
* bias: ideal sources
* ------------------------------------------------------------------------------
.subckt lilac_bias en ibias_cp ibias_vco ibias_mmd ibias_ob v_lo v_mid v_hi vdd vss
icp  vdd ibias_cp  25u
ivco vdd ibias_vco 25u
immd vdd ibias_mmd 25u
iob  vdd ibias_ob  25u
vlo  v_lo  vss 0.5
vmid v_mid vss 0.9
vhi  v_hi  vss 1.3
.ends lilac_bias

* ------------------------------------------------------------------------------
* output buffer: comparator with finite edges
* ------------------------------------------------------------------------------
.subckt lilac_outbuf inp inn en ibias clk_p clk_n vdd vss
bp sp vss v = v(vdd)*(0.5+0.5*tanh(10*(v(inp)-v(inn))))
bn sn vss v = v(vdd)*(0.5-0.5*tanh(10*(v(inp)-v(inn))))
rp sp clk_p 100
rn sn clk_n 100
rib ibias vss 10k
.ends lilac_outbuf

* ------------------------------------------------------------------------------
* divider: counter in the logic simulator
* ------------------------------------------------------------------------------
.subckt lilac_mmd inp inn p3 p2 p1 p0 en ibias fb vdd vss
aadc [inp p3 p2 p1 p0] [dclk dp3 dp2 dp1 dp0] mmd_adc
adiv [dclk dp3 dp2 dp1 dp0] [dfb] mmd_counter
adac [dfb] [fb] mmd_dac
.model mmd_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model mmd_counter d_cosim simulation="./mmd_behavioural.so"
.model mmd_dac dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
rib ibias vss 10k
.ends lilac_mmd

* ------------------------------------------------------------------------------
* detector: XSPICE flip-flops with a 200 ps reset path
* ------------------------------------------------------------------------------
.subckt lilac_pfd ref fb en up up_b dn dn_b ref_clk vdd vss
aadc [ref fb en] [dref dfb den] pfd_adc
aone one pfd_one
aupff one dref dset dclr_up dup dupb pfd_ff
adnff one dfb dset dclr_dn ddn ddnb pfd_ff
aboth [dup ddn] dboth pfd_and
anoen den dnoen pfd_inv
aclrup [dboth dnoen] dclr_up pfd_or
aclrdn [dboth dnoen] dclr_dn pfd_or
azero dset pfd_zero
adac [dup ddn dref] [up dn ref_clk] pfd_dac
bup up_b vss v = v(vdd) - v(up)
bdn dn_b vss v = v(vdd) - v(dn)
.model pfd_adc  adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model pfd_one  d_pullup
.model pfd_zero d_pulldown
.model pfd_ff   d_dff(clk_delay=50p set_delay=50p reset_delay=50p rise_delay=1p fall_delay=1p)
.model pfd_and  d_and(rise_delay=150p fall_delay=1p)
.model pfd_or   d_or(rise_delay=1p fall_delay=1p)
.model pfd_inv  d_inverter(rise_delay=1p fall_delay=1p)
.model pfd_dac  dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.ends lilac_pfd
