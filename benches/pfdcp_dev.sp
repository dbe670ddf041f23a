* LILAC phase-frequency detector and charge pump bench
*------------------------------------------------------------------------------
* pfdcp_dev.sp    detector and pump currents, charge and timing
*------------------------------------------------------------------------------
.include build/dev/CORNER.spice
.include build/xschem/lilac_pfd.spice
.include build/xschem/lilac_cp.spice

.param tper  = 10n
.param perr  = 0
.param vc    = 0.9
.param code  = 32
.param enable = 1
.param mode  = 1
.csparam mode = {mode}
.csparam vtop = {vdd-0.4}

* Lines tagged *[n] belong to mode n and are enabled by the driver, because
* a netlist .if breaks the PDK parameter set in this ngspice.

*---- supplies and bias --------------------------------------------------------
vdd_pfd  vdd_pfd  0  {vdd}
vdd_cp   vdd_cp   0  {vdd}
vdd_drv  vdd_drv  0  {vdd}
vss      vss      0  0
vdd_bias vdd_bias 0  {vdd}
ibias    vdd_bias ibias  25u

*---- code and enable drivers --------------------------------------------------
vbit5  b5  0  {vdd*(floor(code/32)-2*floor(code/64))}
vbit4  b4  0  {vdd*(floor(code/16)-2*floor(code/32))}
vbit3  b3  0  {vdd*(floor(code/8)-2*floor(code/16))}
vbit2  b2  0  {vdd*(floor(code/4)-2*floor(code/8))}
vbit1  b1  0  {vdd*(floor(code/2)-2*floor(code/4))}
vbit0  b0  0  {vdd*(code-2*floor(code/2))}
* en is released at 1 ns, so the flip-flops start from reset and the dummy
* node starts at vctrl.
ven    en_in  0  pwl(0 0 1n 0 1.2n {vdd*enable})
xdrv5  b5  vss vss vdd_drv vdd_drv icp5  sky130_fd_sc_hd__buf_2
xdrv4  b4  vss vss vdd_drv vdd_drv icp4  sky130_fd_sc_hd__buf_2
xdrv3  b3  vss vss vdd_drv vdd_drv icp3  sky130_fd_sc_hd__buf_2
xdrv2  b2  vss vss vdd_drv vdd_drv icp2  sky130_fd_sc_hd__buf_2
xdrv1  b1  vss vss vdd_drv vdd_drv icp1  sky130_fd_sc_hd__buf_2
xdrv0  b0  vss vss vdd_drv vdd_drv icp0  sky130_fd_sc_hd__buf_2
xdrven en_in vss vss vdd_drv vdd_drv en  sky130_fd_sc_hd__buf_2

*---- static pumps: up only and down only into a held vctrl ---------------------
*[0] vhigh  high  0  {vdd}
*[0] ibias2 vdd_bias ibias2 25u
*[0] vhold  vc_hold  0  {vc}
*[0] vm_up  vc_hold  vc_up  0
*[0] vm_dn  vc_hold  vc_dn  0
*[0] xcp_up  high 0    0    high  icp5 icp4 icp3 icp2 icp1 icp0  ibias   vc_up  vdd_cp vss  lilac_cp
*[0] xcp_dn  0    high high 0     icp5 icp4 icp3 icp2 icp1 icp0  ibias2  vc_dn  vdd_cp vss  lilac_cp

*---- reference from 50 Ohm, feedback from a divider buffer ---------------------
*[1,2] vref   ref_src  0  pulse(0 {vdd} {3n}        0.2n 0.2n {tper/2-0.2n} {tper})
*[1,2] rref   ref_src  ref  50
*[1,2] vfb    fb_src   0  pulse(0 {vdd} {3n+perr}   0.2n 0.2n {tper/2-0.2n} {tper})
*[1,2] xfbdrv fb_src vss vss vdd_drv vdd_drv fb  sky130_fd_sc_hd__buf_2

*[1,2] xpfd  ref fb en up up_b dn dn_b ref_clk vdd_pfd vss  lilac_pfd
*[1,2] xcp   up up_b dn dn_b icp5 icp4 icp3 icp2 icp1 icp0 ibias vctrl vdd_cp vss  lilac_cp

*---- logic load on ref_clk and wiring to the pump ------------------------------
*[1,2] xlogic  ref_clk vss vss vdd_drv vdd_drv ref_logic  sky130_fd_sc_hd__buf_2
*[1,2] cw_ref  ref_clk 0  20f
*[1,2] cw_up   up      0  10f
*[1,2] cw_upb  up_b    0  10f
*[1,2] cw_dn   dn      0  10f
*[1,2] cw_dnb  dn_b    0  10f

* Start the dummy node at vctrl. Otherwise the operating point can settle
* with the dummy at a rail, and the follower then slews for tens of ns.
*[1,2] .nodeset v(xcp.dummy)={vc}

*---- vctrl held by a source -----------------------------------------------------
*[1] vhold  vctrl  0  {vc}
*---- loop filter (values of lilac_lf) -------------------------------------------
*[2] r1   vctrl  nz     4.2k
*[2] c1   nz     0      150p
*[2] c2   vctrl  0      10p
*[2] r3   vctrl  vtune  4k
*[2] c3   vtune  0      2p
*[2] .ic v(vctrl)={vc} v(nz)={vc} v(vtune)={vc}

.options method=trap
.control
set wr_singlescale


if mode = 0
  *---- pump currents, static inputs ----
  let vstep = (vtop-0.4)/10
  foreach c 8 32 63
    alterparam code = $c
    reset
    dc vhold 0.4 $&vtop $&vstep
    let iup = -i(vm_up)
    let idn = i(vm_dn)
    let mis = 100*(iup-idn)/(0.5*(iup+idn))
    let mis_max = vecmax(mis)
    let mis_min = vecmin(mis)
    print v(vc_hold) iup idn mis
    echo "code $c mismatch max $&mis_max min $&mis_min"
  end
  alterparam code = 32
  reset
  op
  echo "static supply at code 32 up and down both on, two pumps: $&i(vdd_cp)"
end

if mode = 1
  *---- charge per cycle against phase error ----
  foreach pe -200e-12 -100e-12 -50e-12 -20e-12 -10e-12 0 10e-12 20e-12 50e-12 100e-12 200e-12
    alterparam perr = $pe
    reset
    tran 5p 34n 0 5p
    meas tran qcyc integ i(vhold) from=22n to=32n
    echo "CHARGE $pe $&qcyc"
    if $pe = 0
      meas tran up_r when v(up)=0.9 rise=3
      meas tran up_f when v(up)=0.9 fall=3
      meas tran dn_r when v(dn)=0.9 rise=3
      meas tran dn_f when v(dn)=0.9 fall=3
      meas tran ub_f when v(up_b)=0.9 fall=3
      meas tran db_f when v(dn_b)=0.9 fall=3
      meas tran rst_f when v(xpfd.rst_b)=0.9 fall=3
      meas tran qu_r when v(xpfd.q_up)=0.9 rise=3
      meas tran qd_r when v(xpfd.q_dn)=0.9 rise=3
      meas tran ref_r when v(ref)=0.9 rise=3
      meas tran rc_r when v(ref_clk)=0.9 rise=3
      meas tran ref_f when v(ref)=0.9 fall=3
      meas tran rc_f when v(ref_clk)=0.9 fall=3
      meas tran ipfd avg i(vdd_pfd) from=22n to=32n
      meas tran icp avg i(vdd_cp) from=22n to=32n
      meas tran icp_idle avg i(vdd_cp) from=28n to=32n
      meas tran dumpk max v(xcp.dummy) from=22n to=32n
      meas tran dummn min v(xcp.dummy) from=22n to=32n
      print up_f-up_r dn_f-dn_r ub_f-up_r db_f-dn_r
      print rst_f-qu_r rst_f-qd_r
      print rc_r-ref_r rc_f-ref_f
      print up_r dn_r up_f dn_f
      print ipfd icp icp_idle dumpk dummn
      wrdata pfdcp_zero.txt v(up) v(up_b) v(dn) v(dn_b) i(vhold) v(xcp.dummy) v(xcp.nup) v(xcp.ndn)
    end
  end

  *---- enable low ----
  alterparam enable = 0
  alterparam perr = 1e-9
  reset
  tran 5p 34n 0 5p
  meas tran qoff integ i(vhold) from=22n to=32n
  meas tran upmax max v(up) from=5n to=34n
  meas tran dnmax max v(dn) from=5n to=34n
  echo "ENOFF $&qoff $&upmax $&dnmax"
end

if mode = 2
  *---- into the loop filter, ref leading by 1 ns ----
  alterparam perr = 1e-9
  reset
  tran 5p 64n 0 5p
  let qf = 150p*v(nz) + 10p*v(vctrl) + 2p*v(vtune)
  meas tran q1 find qf at=12n
  meas tran q6 find qf at=62n
  meas tran vc6 find v(vctrl) at=62n
  print (q6-q1)/5 vc6
end
.endc
.end
