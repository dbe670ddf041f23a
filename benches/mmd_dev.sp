* lilac_mmd development testbench
*------------------------------------------------------------------------------
* mmd_dev.sp      divide-count check of lilac_mmd, P walking every cycle
*------------------------------------------------------------------------------
*
* Run notes
* benches/mmd_dev.tcl netlists the schematics, writes a copy of this deck
* with the corner header and parameters into its own run folder under
* build/, runs it from there and counts input
* cycles between fb rising edges. P is registered inside the divider on the
* fb rising edge and sets the cycle after the next one, so the count of the
* cycle from fb rise k to k+1 is checked against the P present just before
* fb rise k-1. ntap adds about 0.37 ns per kit delay cell to the launch of
* P (0 gives about 0.4 ns, 7 gives about 3.0 ns at tt).

.include ../dev/tt.spice
.include ../xschem/lilac_mmd.spice
.options method=trap

.param fin    = 3.6e9
.param amp    = 0.5
.param vcm    = 0.9
.param ntap   = 0
.param ncyc   = 450
.param ten    = 0.5n
.param tper   = {1/fin}

*----------------------------------------------------------------------------
* Supplies and bias
*----------------------------------------------------------------------------
Vdut   vdut  0  {vdd}
Vlogic vlog  0  {vdd}
Ibias  vlog  ibias  25u

* The divider's enable is low through the operating point, which parks it,
* and rises at ten.
Ven    den   0  PWL(0 0 {ten} 0 {ten + 0.1n} {vdd})
Xben   den 0 0 vlog vlog en sky130_fd_sc_hd__buf_2

*----------------------------------------------------------------------------
* Tank stand-in: differential sine through 50 Ohm per side
*----------------------------------------------------------------------------
Vsp  sp  0  SIN({vcm} {amp} {fin} 0 0 0)
Vsn  sn  0  SIN({vcm} {amp} {fin} 0 0 180)
Rsp  sp  inp  50
Rsn  sn  inn  50

*----------------------------------------------------------------------------
* Device under test
*----------------------------------------------------------------------------
Xdut inp inn p3 p2 p1 p0 en ibias fb vdut 0 lilac_mmd

*----------------------------------------------------------------------------
* fb load: detector flip-flop, logic clock buffer, wire
*----------------------------------------------------------------------------
Xpfd fb vlog vlog 0 0 vlog vlog pfd_q sky130_fd_sc_hd__dfrtp_1
Xclk fb 0 0 vlog vlog fbl sky130_fd_sc_hd__clkbuf_2
Cfb  fb  0  10f

*----------------------------------------------------------------------------
* Launch delay: kit delay cells (about 0.37 ns each at tt), tap ntap
* selected by low-value resistors, unused taps left open
*----------------------------------------------------------------------------
Rt0  fbl  pclk  {ntap == 0 ? 1 : 1e9}
Xd1  fbl 0 0 vlog vlog dly1 sky130_fd_sc_hd__dlygate4sd3_1
Rt1  dly1 pclk  {ntap == 1 ? 1 : 1e9}
Xd2  dly1 0 0 vlog vlog dly2 sky130_fd_sc_hd__dlygate4sd3_1
Rt2  dly2 pclk  {ntap == 2 ? 1 : 1e9}
Xd3  dly2 0 0 vlog vlog dly3 sky130_fd_sc_hd__dlygate4sd3_1
Rt3  dly3 pclk  {ntap == 3 ? 1 : 1e9}
Xd4  dly3 0 0 vlog vlog dly4 sky130_fd_sc_hd__dlygate4sd3_1
Rt4  dly4 pclk  {ntap == 4 ? 1 : 1e9}
Xd5  dly4 0 0 vlog vlog dly5 sky130_fd_sc_hd__dlygate4sd3_1
Rt5  dly5 pclk  {ntap == 5 ? 1 : 1e9}
Xd6  dly5 0 0 vlog vlog dly6 sky130_fd_sc_hd__dlygate4sd3_1
Rt6  dly6 pclk  {ntap == 6 ? 1 : 1e9}
Xd7  dly6 0 0 vlog vlog dly7 sky130_fd_sc_hd__dlygate4sd3_1
Rt7  dly7 pclk  {ntap == 7 ? 1 : 1e9}
Xd8  dly7 0 0 vlog vlog dly8 sky130_fd_sc_hd__dlygate4sd3_1
Rt8  dly8 pclk  {ntap == 8 ? 1 : 1e9}
Xd9  dly8 0 0 vlog vlog dly9 sky130_fd_sc_hd__dlygate4sd3_1
Rt9  dly9 pclk  {ntap == 9 ? 1 : 1e9}
Xd10 dly9 0 0 vlog vlog dly10 sky130_fd_sc_hd__dlygate4sd3_1
Rt10 dly10 pclk  {ntap == 10 ? 1 : 1e9}

*----------------------------------------------------------------------------
* P pattern: 4-bit up counter in kit flip-flops, so P walks 0..15 and
* every ratio 16..31 follows every other once per pass
*----------------------------------------------------------------------------
Xi0  c0  0 0 vlog vlog n0 sky130_fd_sc_hd__inv_1
Xx1  c1 c0 0 0 vlog vlog n1 sky130_fd_sc_hd__xor2_1
Xa1  c0 c1 0 0 vlog vlog k1 sky130_fd_sc_hd__and2_1
Xx2  c2 k1 0 0 vlog vlog n2 sky130_fd_sc_hd__xor2_1
Xa2  c0 c1 c2 0 0 vlog vlog k2 sky130_fd_sc_hd__and3_1
Xx3  c3 k2 0 0 vlog vlog n3 sky130_fd_sc_hd__xor2_1
Xf0  pclk n0 0 0 vlog vlog c0 sky130_fd_sc_hd__dfxtp_1
Xf1  pclk n1 0 0 vlog vlog c1 sky130_fd_sc_hd__dfxtp_1
Xf2  pclk n2 0 0 vlog vlog c2 sky130_fd_sc_hd__dfxtp_1
Xf3  pclk n3 0 0 vlog vlog c3 sky130_fd_sc_hd__dfxtp_1
Xb0  c0 0 0 vlog vlog p0 sky130_fd_sc_hd__buf_2
Xb1  c1 0 0 vlog vlog p1 sky130_fd_sc_hd__buf_2
Xb2  c2 0 0 vlog vlog p2 sky130_fd_sc_hd__buf_2
Xb3  c3 0 0 vlog vlog p3 sky130_fd_sc_hd__buf_2

*----------------------------------------------------------------------------
* Run
*----------------------------------------------------------------------------
.tran {tper/50} {ncyc*tper} 0 {tper/50}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata mmd_dev.dat v(inp)-v(inn) v(fb) v(p3) v(p2) v(p1) v(p0) i(vdut) v(xdut.q1p)-v(xdut.q1n) v(xdut.clk2) v(xdut.q2) v(xdut.q3) v(xdut.mod1)
.endc

.end
