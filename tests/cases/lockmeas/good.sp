* lockmeas reader fixture
* ----------------------------------------------------------------------------
* good.sp    Clock stubs written out with wrdata
* ----------------------------------------------------------------------------

* The fb clock lags ref by 50 ps and the supply carries a 1k load.

vdda vdda 0 1.8
xpfd vdda 0 pfdstub

.subckt pfdstub vdd gnd
vref  ref_clk gnd pulse(0 1.8 1n    0.1n 0.1n 4.9n 10n)
vfb   fb_clk  gnd pulse(0 1.8 1.05n 0.1n 0.1n 4.9n 10n)
rload vdd     gnd 1k
.ends

.control
set wr_singlescale
set wr_vecnames
tran 1n 20n
wrdata good.txt v(xpfd.ref_clk) v(xpfd.fb_clk) i(vdda) v(vdda)
.endc

.end
