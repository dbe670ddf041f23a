* lfbias_dev.sp  bias generator and loop filter testbench
* ---------------------------------------------------------------------------
* benches/lfbias_dev.tcl runs it from build/run_lfbias_CORNER and writes
* corner.spice (kit header plus temperature) for each corner. Results are the
* meas and print lines of the run log.

.include corner.spice
.include ../xschem/lilac_bias.spice
.include ../xschem/lilac_lf.spice
.options method=trap
.csparam vdd_level={vdd}
.options noopiter gminsteps=0
* Source stepping is used for the operating point because direct Newton
* iteration can settle on a non-physical string solution (hundreds of volts)
* in which the xhigh_po voltage-coefficient term turns the resistance negative.

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
* The bias and the filter decode run from separate sources so that the bias
* supply current is read alone.
Vdd    vdd    0  dc {vdd} pwl(0 0 1u {vdd})
Vddlf  vddlf  0  dc {vdd} pwl(0 0 1u {vdd})
Vddr   vddr   0  {vdd}

* ---------------------------------------------------------------------------
* Digital controls through kit buffers
* ---------------------------------------------------------------------------
* en rises with the supply, falls at 78 us and rises again at 84 us.
Ven   en_in 0  dc {vdd} pwl(0 0 1u {vdd} 78u {vdd} 78.2u 0 84u 0 84.2u {vdd})
Vf1   f1_in 0  pwl(0 0 24u 0 24.2u {vdd} 36u {vdd} 36.2u 0 48u 0 48.2u {vdd})
Vf0   f0_in 0  pwl(0 0 12u 0 12.2u {vdd} 48u {vdd} 48.2u 0 60u 0 60.2u {vdd} 72u {vdd} 72.2u 0)
Xben  en_in  0 0 vddlf vddlf en     sky130_fd_sc_hd__buf_2
Xbf1  f1_in  0 0 vddlf vddlf force1 sky130_fd_sc_hd__buf_2
Xbf0  f0_in  0 0 vddlf vddlf force0 sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Bias generator with receiving diodes
* ---------------------------------------------------------------------------
Xbias en ibias_cp ibias_vco ibias_mmd ibias_ob v_lo v_mid v_hi vdd 0 lilac_bias
Vmcp   ibias_cp  dcp  0
Vmvco  ibias_vco dvco 0
Vmmmd  ibias_mmd dmmd 0
Vmob   ibias_ob  dob  0
Xdcp   dcp  dcp  0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
Xdvco  dvco dvco 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
Xdmmd  dmmd dmmd 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
Xdob   dob  dob  0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* ---------------------------------------------------------------------------
* Loop filter forced by the bias references
* ---------------------------------------------------------------------------
* Code sequence: 00, 01 at 12 us, 11 at 24 us, 01 at 36 us, 10 at 48 us,
* 11 at 60 us, 10 at 72 us.
Xlf vctrl force1 force0 v_lo v_mid v_hi vtune win_low win_high vddlf 0 lilac_lf

* ---------------------------------------------------------------------------
* Second bias generator into lumped 1 kOhm and 160 pF loads
* ---------------------------------------------------------------------------
* Each load is precharged to the opposite extreme, then switched onto its
* reference at the same instants as the filter codes above.
Vdd2   vdd2   0  dc {vdd} pwl(0 0 1u {vdd})
Xbias2 en b2cp b2vco b2mmd b2ob v_lo2 v_mid2 v_hi2 vdd2 0 lilac_bias
Xd2cp  b2cp  b2cp  0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
Xd2vco b2vco b2vco 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
Xd2mmd b2mmd b2mmd 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
Xd2ob  b2ob  b2ob  0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
Vpl    pl 0 0.5
Vph    ph 0 1.3
.model sw1k  sw vt=0.5 vh=0 ron=1k roff=1e12
.model swpre sw vt=0.5 vh=0 ron=10 roff=1e12
Chi    lhi  0 160p
Clo    llo  0 160p
Cmid   lmid 0 160p
Shi    v_hi2  lhi  khi  0 sw1k
Slo    v_lo2  llo  klo  0 sw1k
Smid   v_mid2 lmid kmid 0 sw1k
Shp    pl lhi  phi  0 swpre
Slp    ph llo  plo  0 swpre
Smpl   pl lmid pml  0 swpre
Smph   ph lmid pmh  0 swpre
Vkhi   khi  0 pwl(0 0 24.1u 0 24.11u 1)
Vphi   phi  0 pwl(0 1 24u 1 24.01u 0)
Vklo   klo  0 pwl(0 0 36.1u 0 36.11u 1)
Vplo   plo  0 pwl(0 1 36u 1 36.01u 0)
Vkmid  kmid 0 pwl(0 0 48.1u 0 48.11u 1 60u 1 60.01u 0 72.1u 0 72.11u 1)
Vpml   pml  0 pwl(0 1 48u 1 48.01u 0)
Vpmh   pmh  0 pwl(0 0 60.1u 0 60.11u 1 72u 1 72.01u 0)

* ---------------------------------------------------------------------------
* Filter alone for AC and switch resistance
* ---------------------------------------------------------------------------
* Ideal references and an ideal RC copy of the filter sit beside it.
Vrlo   rlo  0 0.5
Vrmid  rmid 0 0.9
Vrhi   rhi  0 1.3
Vrf1   rf1  0 0
Vrf0   rf0  0 0
Iac    0 vc2 dc 0 ac 1
Xlf2   vc2 rf1 rf0 rlo rmid rhi vt2 win_low2 win_high2 vddr 0 lilac_lf
Iideal 0 va dc 0 ac 1
Ria    va vb 4.2k
Cia    vb 0  150p
Cib    va 0  10p
Rib    va vt 4k
Cic    vt 0  0.8p
Ridc   va 0  1e12

* ---------------------------------------------------------------------------
* Kit device values, same geometry as in lilac_lf
* ---------------------------------------------------------------------------
Vr1    kr1 0 dc 0.1
XR1A   0 kr1 0 sky130_fd_pr__res_high_po_1p41 L=35.27 mult=1 m=1
XR1B   0 kr1 0 sky130_fd_pr__res_high_po_1p41 L=35.27 mult=1 m=1
Vr3    kr3 0 dc 0.1
XR3A   0 kr3 0 sky130_fd_pr__res_high_po_1p41 L=33.53 mult=1 m=1
XR3B   0 kr3 0 sky130_fd_pr__res_high_po_1p41 L=33.53 mult=1 m=1
Vc1    kc1 0 dc 0 ac 1
XC1    kc1 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30.2 MF=82 m=82
Vc2    kc2 0 dc 0 ac 1
XC2    kc2 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=33 MF=5 m=5
Vc3    kc3 0 dc 0 ac 1
XC3    kc3 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1

.control
set wr_singlescale
option numdgt=5

* Operating point at full supply (dc values of the sources)
op
let vref_op = v(xbias.vref)
print vref_op v(v_lo) v(v_mid) v(v_hi) i(vmcp)

* Supply ramp, forcing sequence and enable toggle
tran 2n 90u 0 10n
meas tran vref     avg v(xbias.vref)  from=9u  to=11u
meas tran icp      avg i(vmcp)        from=9u  to=11u
meas tran ivco     avg i(vmvco)       from=9u  to=11u
meas tran immd     avg i(vmmmd)       from=9u  to=11u
meas tran iob      avg i(vmob)        from=9u  to=11u
meas tran vdiode   avg v(dcp)         from=9u  to=11u
meas tran vlo      avg v(v_lo)        from=9u  to=11u
meas tran vmid     avg v(v_mid)       from=9u  to=11u
meas tran vhi      avg v(v_hi)        from=9u  to=11u
meas tran isupply  avg i(vdd)         from=9u  to=11u
let ithr = 0.95*icp
meas tran t_start  when i(vmcp)=$&ithr rise=1

* Ripple, unloaded and while forcing
meas tran vlo_pp    pp v(v_lo)   from=9u  to=11u
meas tran vmid_pp   pp v(v_mid)  from=9u  to=11u
meas tran vhi_pp    pp v(v_hi)   from=9u  to=11u
meas tran fhi_pp    pp v(vctrl)  from=34u to=35.9u
meas tran flo_pp    pp v(vctrl)  from=46u to=47.9u
meas tran fmid_pp   pp v(vctrl)  from=58u to=59.9u

* Forced vctrl 2 us after each switch closes
* hi from lo, lo from hi, mid from lo, mid from hi
meas tran hi_2us     find v(vctrl) at=26.1u
meas tran hi_end     find v(vctrl) at=35.9u
meas tran hi_ref     find v(v_hi)  at=35.9u
meas tran lo_2us     find v(vctrl) at=38.1u
meas tran lo_end     find v(vctrl) at=47.9u
meas tran lo_ref     find v(v_lo)  at=47.9u
meas tran midu_2us   find v(vctrl) at=50.1u
meas tran midu_end   find v(vctrl) at=59.9u
meas tran midu_ref   find v(v_mid) at=59.9u
meas tran midd_2us   find v(vctrl) at=74.1u
meas tran midd_end   find v(vctrl) at=77.9u
meas tran midd_ref   find v(v_mid) at=77.9u
let hi_err   = hi_2us - hi_ref
let lo_err   = lo_2us - lo_ref
let midu_err = midu_2us - midu_ref
let midd_err = midd_2us - midd_ref
print hi_err lo_err midu_err midd_err

* Lumped loads
meas tran lhi_2us    find v(lhi)    at=26.1u
meas tran lhi_ref    find v(v_hi2)  at=35.9u
meas tran llo_2us    find v(llo)    at=38.1u
meas tran llo_ref    find v(v_lo2)  at=47.9u
meas tran lmidu_2us  find v(lmid)   at=50.1u
meas tran lmidu_ref  find v(v_mid2) at=59.9u
meas tran lmidd_2us  find v(lmid)   at=74.1u
meas tran lmidd_ref  find v(v_mid2) at=77.9u
let lhi_err   = lhi_2us - lhi_ref
let llo_err   = llo_2us - llo_ref
let lmidu_err = lmidu_2us - lmidu_ref
let lmidd_err = lmidd_2us - lmidd_ref
print lhi_err llo_err lmidu_err lmidd_err

* Disable and restart
meas tran icp_off    avg i(vmcp)  from=83u to=84u
meas tran isup_off   avg i(vdd)   from=83u to=84u
meas tran t_restart  when i(vmcp)=$&ithr rise=1 from=84u
meas tran icp_again  avg i(vmcp)  from=89u to=90u
wrdata lfbias_tran.txt v(vctrl) v(v_lo) v(v_mid) v(v_hi) v(xbias.vref) i(vmcp) i(vdd) v(xbias.lo_raw) v(xbias.mid_raw) v(xbias.hi_raw) v(xbias.pb) v(xbias.pbg)

* Filter component values
op
let r1_value = -0.1/i(vr1)
let r3_value = -0.1/i(vr3)
print r1_value r3_value
ac lin 1 1meg 1meg
let c1_value = mag(i(vc1))/(2*pi*1meg)
let c2_value = mag(i(vc2))/(2*pi*1meg)
let c3_value = mag(i(vc3))/(2*pi*1meg)
print c1_value c2_value c3_value

* Filter transimpedance against the ideal network
ac dec 20 1k 100meg
let zlf = vm(vt2)
let zid = vm(vt)
let zerr = 100*(zlf/zid - 1)
let pdiff = 180/pi*(vp(vt2) - vp(vt))
meas ac z10k   find zlf at=10k
meas ac z100k  find zlf at=100k
meas ac z1m    find zlf at=1meg
meas ac z10m   find zlf at=10meg
meas ac e10k   find zerr at=10k
meas ac e100k  find zerr at=100k
meas ac e1m    find zerr at=1meg
meas ac e10m   find zerr at=10meg
meas ac pd1m   find pdiff at=1meg
wrdata lfbias_ac.txt zlf zid

* Switch resistance with 10 uA pushed into vctrl
alter iac dc=10u
alter vrf1 dc=0
alter vrf0 dc=$&vdd_level
op
let ron_lo = (v(vc2) - v(rlo))/10u
print ron_lo
alter vrf1 dc=$&vdd_level
alter vrf0 dc=0
op
let ron_mid = (v(vc2) - v(rmid))/10u
print ron_mid
alter vrf1 dc=$&vdd_level
alter vrf0 dc=$&vdd_level
op
let ron_hi = (v(vc2) - v(rhi))/10u
print ron_hi
.endc
.end
