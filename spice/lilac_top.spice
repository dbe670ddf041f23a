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
xmmd    outp outn p3 p2 p1 p0 ibias_mmd fb vdda vss lilac_mmd
xob     outp outn en ibias_ob clk_p clk_n vdda vss lilac_outbuf

.ends lilac_top
