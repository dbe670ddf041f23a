* ==============================================================================
* lilac_top.spice                LILAC analog top with logic interface cells
* ==============================================================================
* vdda feeds the seven analog blocks, vddd the interface cells that stand
* between the logic and the blocks.

.subckt lilac_top ref clk_p clk_n ref_clk fb_out vctrl_low vctrl_high
+ d_p3 d_p2 d_p1 d_p0 d_band3 d_band2 d_band1 d_band0
+ d_icp5 d_icp4 d_icp3 d_icp2 d_icp1 d_icp0 d_force1 d_force0 d_en d_det_en
+ vdda vddd vss

* ------------------------------------------------------------------------------
* logic to analog buffers
* ------------------------------------------------------------------------------
xbp3    d_p3    vss vss vddd vddd p3    sky130_fd_sc_hd__buf_2
xbp2    d_p2    vss vss vddd vddd p2    sky130_fd_sc_hd__buf_2
xbp1    d_p1    vss vss vddd vddd p1    sky130_fd_sc_hd__buf_2
xbp0    d_p0    vss vss vddd vddd p0    sky130_fd_sc_hd__buf_2
xbb3    d_band3 vss vss vddd vddd band3 sky130_fd_sc_hd__buf_2
xbb2    d_band2 vss vss vddd vddd band2 sky130_fd_sc_hd__buf_2
xbb1    d_band1 vss vss vddd vddd band1 sky130_fd_sc_hd__buf_2
xbb0    d_band0 vss vss vddd vddd band0 sky130_fd_sc_hd__buf_2
xbi5    d_icp5  vss vss vddd vddd icp5  sky130_fd_sc_hd__buf_2
xbi4    d_icp4  vss vss vddd vddd icp4  sky130_fd_sc_hd__buf_2
xbi3    d_icp3  vss vss vddd vddd icp3  sky130_fd_sc_hd__buf_2
xbi2    d_icp2  vss vss vddd vddd icp2  sky130_fd_sc_hd__buf_2
xbi1    d_icp1  vss vss vddd vddd icp1  sky130_fd_sc_hd__buf_2
xbi0    d_icp0  vss vss vddd vddd icp0  sky130_fd_sc_hd__buf_2
xbf1    d_force1 vss vss vddd vddd force1 sky130_fd_sc_hd__buf_2
xbf0    d_force0 vss vss vddd vddd force0 sky130_fd_sc_hd__buf_2
xben    d_en    vss vss vddd vddd en    sky130_fd_sc_hd__buf_2
xbde    d_det_en vss vss vddd vddd det_en sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* analog to logic buffers
* ------------------------------------------------------------------------------
xbfb    fb      vss vss vddd vddd fb_out sky130_fd_sc_hd__clkbuf_2
xbwl    win_low  vss vss vddd vddd vctrl_low  sky130_fd_sc_hd__buf_2
xbwh    win_high vss vss vddd vddd vctrl_high sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* loop
* ------------------------------------------------------------------------------
xbias   en ibias_cp ibias_vco ibias_mmd ibias_ob v_lo v_mid v_hi vdda vss lilac_bias
xpfd    ref fb det_en up up_b dn dn_b ref_clk vdda vss lilac_pfd
xcp     up up_b dn dn_b icp5 icp4 icp3 icp2 icp1 icp0 ibias_cp vctrl vdda vss lilac_cp
xlf     vctrl force1 force0 v_lo v_mid v_hi vtune win_low win_high vdda vss lilac_lf
xvco    vtune band3 band2 band1 band0 en ibias_vco lp ln outp outn vdda vss lilac_vco
xcoil   lp ln vss lilac_coil
xmmd    outp outn p3 p2 p1 p0 en ibias_mmd fb vdda vss lilac_mmd
xob     outp outn en ibias_ob clk_p clk_n vdda vss lilac_outbuf

* ------------------------------------------------------------------------------
* estimated wire loads
* ------------------------------------------------------------------------------
* Route lengths from the planned floorplan. Signal routes are met2 at minimum
* width, 0.1 fF/um. These go when the top level is drawn.

* tank, 2 um met3 at 0.15 fF/um
cw_lp        lp        vss  7.5f  $ 50 um, coil to oscillator
cw_ln        ln        vss  7.5f  $ 50 um, coil to oscillator
cw_outp      outp      vss   21f  $ 140 um, oscillator to divider 60 um and buffer 80 um
cw_outn      outn      vss   21f  $ 140 um, oscillator to divider 60 um and buffer 80 um

* loop
cw_vctrl     vctrl     vss   10f  $ 100 um, pump to filter
cw_vtune     vtune     vss   20f  $ 200 um, filter to oscillator
cw_fb        fb        vss   25f  $ 250 um, divider to detector and logic buffer
cw_ref       ref       vss   30f  $ 300 um, pad to detector
cw_ref_clk   ref_clk   vss   30f  $ 300 um, detector to logic

* bias lines
cw_ibias_cp  ibias_cp  vss   15f  $ 150 um, to pump
cw_ibias_vco ibias_vco vss   20f  $ 200 um, to oscillator
cw_ibias_mmd ibias_mmd vss   25f  $ 250 um, to divider
cw_ibias_ob  ibias_ob  vss   30f  $ 300 um, to output buffer
cw_v_lo      v_lo      vss   15f  $ 150 um, to filter
cw_v_mid     v_mid     vss   15f  $ 150 um, to filter
cw_v_hi      v_hi      vss   15f  $ 150 um, to filter

* logic side of the interface buffers
cw_d_p3      d_p3      vss   30f  $ 300 um, from or to the logic
cw_d_p2      d_p2      vss   30f  $ 300 um, from or to the logic
cw_d_p1      d_p1      vss   30f  $ 300 um, from or to the logic
cw_d_p0      d_p0      vss   30f  $ 300 um, from or to the logic
cw_d_band3   d_band3   vss   30f  $ 300 um, from or to the logic
cw_d_band2   d_band2   vss   30f  $ 300 um, from or to the logic
cw_d_band1   d_band1   vss   30f  $ 300 um, from or to the logic
cw_d_band0   d_band0   vss   30f  $ 300 um, from or to the logic
cw_d_icp5    d_icp5    vss   30f  $ 300 um, from or to the logic
cw_d_icp4    d_icp4    vss   30f  $ 300 um, from or to the logic
cw_d_icp3    d_icp3    vss   30f  $ 300 um, from or to the logic
cw_d_icp2    d_icp2    vss   30f  $ 300 um, from or to the logic
cw_d_icp1    d_icp1    vss   30f  $ 300 um, from or to the logic
cw_d_icp0    d_icp0    vss   30f  $ 300 um, from or to the logic
cw_d_force1  d_force1  vss   30f  $ 300 um, from or to the logic
cw_d_force0  d_force0  vss   30f  $ 300 um, from or to the logic
cw_d_en      d_en      vss   30f  $ 300 um, from or to the logic
cw_d_det_en  d_det_en  vss   30f  $ 300 um, from or to the logic
cw_fb_out    fb_out    vss   30f  $ 300 um, from or to the logic
cw_vctrl_low vctrl_low vss   30f  $ 300 um, from or to the logic
cw_vctrl_high vctrl_high vss   30f  $ 300 um, from or to the logic

* block side of the interface buffers
cw_p3        p3        vss    5f  $ 50 um, buffer to block
cw_p2        p2        vss    5f  $ 50 um, buffer to block
cw_p1        p1        vss    5f  $ 50 um, buffer to block
cw_p0        p0        vss    5f  $ 50 um, buffer to block
cw_band3     band3     vss    5f  $ 50 um, buffer to block
cw_band2     band2     vss    5f  $ 50 um, buffer to block
cw_band1     band1     vss    5f  $ 50 um, buffer to block
cw_band0     band0     vss    5f  $ 50 um, buffer to block
cw_icp5      icp5      vss    5f  $ 50 um, buffer to block
cw_icp4      icp4      vss    5f  $ 50 um, buffer to block
cw_icp3      icp3      vss    5f  $ 50 um, buffer to block
cw_icp2      icp2      vss    5f  $ 50 um, buffer to block
cw_icp1      icp1      vss    5f  $ 50 um, buffer to block
cw_icp0      icp0      vss    5f  $ 50 um, buffer to block
cw_force1    force1    vss    5f  $ 50 um, buffer to block
cw_force0    force0    vss    5f  $ 50 um, buffer to block
cw_en        en        vss    5f  $ 50 um, buffer to block
cw_det_en    det_en    vss    5f  $ 50 um, buffer to block
cw_win_low   win_low   vss    5f  $ 50 um, buffer to block
cw_win_high  win_high  vss    5f  $ 50 um, buffer to block

.ends lilac_top
