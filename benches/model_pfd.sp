* ==============================================================================
* model_pfd.sp                   detector reset delay into the pump
* ==============================================================================

.include "@HEADER@"
.include "@NETLIST@"

vdda  vdda  0 {vdd}
vddd  vddd  0 {vdd}
vctrl vctrl 0 {vdd/2}

* ------------------------------------------------------------------------------
* reference from 50 ohm, fb through a kit buffer, edges together
* ------------------------------------------------------------------------------
vref   refsrc 0 pulse(0 {vdd} 2n 0.2n 0.2n 4.8n 10n)
rref   refsrc ref 50
vfb    fbsrc  0 pulse(0 {vdd} 2n 0.2n 0.2n 4.8n 10n)
xfb    fbsrc 0 0 vddd vddd fb sky130_fd_sc_hd__buf_2
cw_ref ref 0 30f
cw_fb  fb  0 25f

* ------------------------------------------------------------------------------
* enable, released at 1 ns so both flip-flops start from reset, and code 32
* ------------------------------------------------------------------------------
vden  den 0 pwl(0 0 1n 0 1.2n {vdd})
xden  den 0 0 vddd vddd det_en sky130_fd_sc_hd__buf_2
vc1   dc1 0 {vdd}
vc0   dc0 0 0
xc5   dc1 0 0 vddd vddd icp5 sky130_fd_sc_hd__buf_2
xc4   dc0 0 0 vddd vddd icp4 sky130_fd_sc_hd__buf_2
xc3   dc0 0 0 vddd vddd icp3 sky130_fd_sc_hd__buf_2
xc2   dc0 0 0 vddd vddd icp2 sky130_fd_sc_hd__buf_2
xc1   dc0 0 0 vddd vddd icp1 sky130_fd_sc_hd__buf_2
xc0   dc0 0 0 vddd vddd icp0 sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* bias, detector and pump
* ------------------------------------------------------------------------------
vlogic en 0 {vdd}
xbias  en ibias_cp ibias_vco ibias_mmd ibias_ob v_lo v_mid v_hi vdda 0 lilac_bias
xpfd   ref fb det_en up up_b dn dn_b ref_clk vdda 0 lilac_pfd
xcp    up up_b dn dn_b icp5 icp4 icp3 icp2 icp1 icp0 ibias_cp vctrl vdda 0 lilac_cp
xrclk  ref_clk 0 0 vddd vddd ref_logic sky130_fd_sc_hd__buf_2
cw_rc  ref_clk 0 30f
cw_ib  ibias_cp 0 15f
xdvco  ibias_vco ibias_vco 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=10
xdmmd  ibias_mmd ibias_mmd 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2
xdob   ibias_ob  ibias_ob  0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2

.options method=trap klu
.nodeset v(xcp.dummy)={vdd/2}

.control
option numdgt=10
let half = @HALF@
let up_rise = -1
let up_fall = -1
let dn_rise = -1
let dn_fall = -1
tran 5p 4.5n 0 5p
* one cycle from reset, the enable released 0.8 ns before the edges
meas tran up_rise when v(up)=half rise=1
meas tran up_fall when v(up)=half fall=1
meas tran dn_rise when v(dn)=half rise=1
meas tran dn_fall when v(dn)=half fall=1
echo PFD $&up_rise $&up_fall $&dn_rise $&dn_fall
quit
.endc
.end
