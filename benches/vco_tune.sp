* vco_tune.sp  lilac_vco band and tuning sweep
*******************************************************************************
* vco_tune.sp    band and tuning sweep of lilac_vco
*******************************************************************************
*
* Run notes
* The deck runs from build/run_vco after the schematic has been netlisted into
* build/xschem. Copy the corner header in as corner.spice, then run:
*   cp ../dev/spiceinit .spiceinit
*   cp ../dev/tt.spice corner.spice        (or slow.spice, fast.spice)
*   ngspice -b ../../benches/vco_tune.sp | grep -E '^(POINT|BAND|GAIN|TARGET|ENOFF)'
* POINT rows are code, vtune (0.4 V, 0.9 V and vdd - 0.4 V), frequency, lp maximum and minimum, differential
* peak, common mode, vdd current and start-up time. Band code 0 is the highest
* frequency. Every point starts from the .ic kick and is measured from 8 ns on.
* The run stops at 17 ns so that 20 cycles fit down to 2.4 GHz.

.include corner.spice
.include ../xschem/lilac_vco.spice
.include ../../spice/lilac_coil.spice

.param vt=0.9 code=0 ben=1

*------------------------------------------------------------------------------
* Supplies and bias
*------------------------------------------------------------------------------
Vdd     vdd     0       {vdd}
Vdig    vdig    0       {vdd}
Vbsup   vbsup   0       {vdd}
Ibias   vbsup   ibias   25u

*------------------------------------------------------------------------------
* Tuning voltage as the loop filter presents it
*------------------------------------------------------------------------------
Vtsrc   vtsrc   0       {vt}
R3      vtsrc   vtune   4k
C3      vtune   0       2p

*------------------------------------------------------------------------------
* Band and enable through kit buffers
*------------------------------------------------------------------------------
V3      in3     0       {vdd*floor(code/8)}
V2      in2     0       {vdd*(floor(code/4)-2*floor(code/8))}
V1      in1     0       {vdd*(floor(code/2)-2*floor(code/4))}
V0      in0     0       {vdd*(code-2*floor(code/2))}
Ven     inen    0       {vdd*ben}
XU3     in3     0 0 vdig vdig  band3  sky130_fd_sc_hd__buf_2
XU2     in2     0 0 vdig vdig  band2  sky130_fd_sc_hd__buf_2
XU1     in1     0 0 vdig vdig  band1  sky130_fd_sc_hd__buf_2
XU0     in0     0 0 vdig vdig  band0  sky130_fd_sc_hd__buf_2
XUEN    inen    0 0 vdig vdig  en     sky130_fd_sc_hd__buf_2

*------------------------------------------------------------------------------
* Oscillator, coil and the two CML input pairs
*------------------------------------------------------------------------------
XVCO    vtune band3 band2 band1 band0 en ibias lp ln outp outn vdd 0  lilac_vco
XCOIL   lp ln 0  lilac_coil
CLP     outp    0       40f
CLN     outn    0       40f
* estimated routes of lilac_top: coil 50 um, divider and buffer 140 um, both
* 2 um met3 at 0.15 fF/um
CWLP    lp      0       7.5f
CWLN    ln      0       7.5f
CWOP    outp    0       21f
CWON    outn    0       21f

.ic v(lp)=1.13 v(ln)=0.83
.options klu method=trap

.control
set num_threads=1
set target = 2.99325e9
set best = 1e12
set kband = 0
op
let vs = v(vdd)
set vsup = "$&vs"
let vwin = vs - 0.4
set vtop = "$&vwin"
destroy all

* every band at three tuning points
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach v 0.4 0.9 $vtop
    alterparam code=$code
    alterparam vt=$v
    reset
    tran 6p 17n 0 6p
    let vd = v(lp) - v(ln)
    let vc = (v(lp) + v(ln))/2
    let idd = -i(vdd)
    meas tran ta when vd=0 rise=1 td=8n
    meas tran tb when vd=0 rise=21 td=8n
    let freq = 20/(tb - ta)
    meas tran vmax max v(lp) from=8n to=16n
    meas tran vmin min v(lp) from=8n to=16n
    meas tran dpk max vd from=8n to=16n
    meas tran cm avg vc from=8n to=16n
    meas tran iavg avg idd from=8n to=16n
    let thr = 0.9*dpk
    meas tran tst when vd=$&thr rise=1
    echo POINT $code $v $&freq $&vmax $&vmin $&dpk $&cm $&iavg $&tst
    if $v = 0.9
      let err = abs(freq - 3e9)
      if err < $best
        set best = "$&err"
        set kband = $code
      end
    end
    destroy all
  end
end

* top band over the full supply range
foreach v 0 $vsup
  alterparam code=0
  alterparam vt=$v
  reset
  tran 6p 17n 0 6p
  let vd = v(lp) - v(ln)
  meas tran ta when vd=0 rise=1 td=8n
  meas tran tb when vd=0 rise=21 td=8n
  let freq = 20/(tb - ta)
  echo BAND 0 $v $&freq
  destroy all
end

* gain and target in the band nearest 3 GHz
set vprev = 0
set fprev = 0
foreach v 0.4 0.6 0.8 1.0 1.2 1.4
  alterparam code=$kband
  alterparam vt=$v
  reset
  tran 6p 17n 0 6p
  let vd = v(lp) - v(ln)
  meas tran ta when vd=0 rise=1 td=8n
  meas tran tb when vd=0 rise=21 td=8n
  let freq = 20/(tb - ta)
  echo BAND $kband $v $&freq
  if $fprev > 0
    let gain = (freq - $fprev)/($v - $vprev)
    echo GAIN $kband $vprev $v $&gain
    if freq >= $target
      if $fprev < $target
        let vx = $vprev + ($target - $fprev)/gain
        echo TARGET $kband $&vx
      end
    end
  end
  set vprev = $v
  set fprev = "$&freq"
  destroy all
end

* disabled oscillator
alterparam code=0
alterparam vt=0.9
alterparam ben=0
reset
tran 6p 17n 0 6p
let vd = v(lp) - v(ln)
let idd = -i(vdd)
meas tran dmax max vd from=8n to=16n
meas tran dmin min vd from=8n to=16n
meas tran iavg avg idd from=8n to=16n
echo ENOFF $&dmax $&dmin $&iavg
.endc

.end
