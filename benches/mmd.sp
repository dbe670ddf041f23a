LILAC multi-modulus divider speed bench
* ==============================================================================
* mmd.sp                         divider count at one input frequency
* ==============================================================================
* Template: mmd_bench.tcl fills the @...@ fields.

.include "@HEADER@"
.include "@NETLIST@"

* ------------------------------------------------------------------------------
* supplies and enable
* ------------------------------------------------------------------------------
* The divider has its own source so that its current is read apart from the
* bias generator's and the logic's.
vdd_mmd  vdd_mmd  0  {vdd}
vdda     vdda     0  {vdd}
vddd     vddd     0  {vdd}
ven      den      0  {vdd}
xben     den 0 0 vddd vddd en  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* bias generator, every other output loaded by a mirror input
* ------------------------------------------------------------------------------
xbias    en ibias_cp ibias_vco ibias_mmd ibias_ob v_lo v_mid v_hi vdda 0 lilac_bias
xdcp     ibias_cp  ibias_cp  0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xdvco    ibias_vco ibias_vco 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xdob     ibias_ob  ibias_ob  0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
cw_ibias_mmd ibias_mmd 0 25f  $ 250 um, bias generator to divider

* ------------------------------------------------------------------------------
* tank stand-in
* ------------------------------------------------------------------------------
* Each side is the running tank's mean and first four harmonics at this
* corner, moved to the frequency under test, behind 187 Ohm (half of
* Q^2 * 3.8 Ohm, the coil's differential loss resistance at resonance).
@TANK_SOURCES@
rtank_p  tank_p   inp  187
rtank_n  tank_n   inn  187
cw_outp  inp      0    21f  $ 140 um, oscillator to divider 60 um and buffer 80 um
cw_outn  inn      0    21f  $ 140 um, oscillator to divider 60 um and buffer 80 um

* ------------------------------------------------------------------------------
* divider under test
* ------------------------------------------------------------------------------
xmmd     inp inn p3 p2 p1 p0 en ibias_mmd fb vdd_mmd 0 lilac_mmd

* ------------------------------------------------------------------------------
* fb load: detector input, logic clock buffer
* ------------------------------------------------------------------------------
cw_fb    fb       0  25f  $ 250 um, divider to detector and logic buffer
xdet_buf fb 0 0 vdda vdda fb_clk sky130_fd_sc_hd__clkbuf_4
cw_fbclk fb_clk   0  3f   $ 30 um, inside the detector
xbfb     fb 0 0 vddd vddd fb_out sky130_fd_sc_hd__clkbuf_2
cw_fbout fb_out   0  30f  $ 300 um, to the logic

* ------------------------------------------------------------------------------
* launch clock of the logic's P register
* ------------------------------------------------------------------------------
* fb_out itself for the earliest launch. For the latest, a chain of kit delay
* cells sized by the bench so that P reaches the divider just inside the set-up
* time of its own register at the next fb edge of a ratio-28 cycle. fb is
* high for only 2 to 3 input periods, which such a chain swallows, so the
* chain carries a wider pulse from a flip-flop that the chain itself resets,
* through stages that alternate the polarity of each edge.
@LAUNCH_CHAIN@

* ------------------------------------------------------------------------------
* divide sequence
* ------------------------------------------------------------------------------
* The dumped ratios stand in a ring of digital flip-flops clocked by fb_out,
* one word a divider cycle. The next word leaves half of the shortest divider
* cycle after the edge, well clear of both launch clocks.
aclk     [fb_out] [ring_clk] ring_in
alow     ring_low ring_tie
@RING@
.model ring_in   adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model ring_out  dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.model ring_tie  d_pulldown
.model ring_one  d_dff(ic=1 clk_delay=@WORD_DELAY@ set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model ring_zero d_dff(ic=0 clk_delay=@WORD_DELAY@ set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
xwd3     word3 0 0 vddd vddd next3 sky130_fd_sc_hd__buf_1
xwd2     word2 0 0 vddd vddd next2 sky130_fd_sc_hd__buf_1
xwd1     word1 0 0 vddd vddd next1 sky130_fd_sc_hd__buf_1
xwd0     word0 0 0 vddd vddd next0 sky130_fd_sc_hd__buf_1

* ------------------------------------------------------------------------------
* P register of the logic and interface buffers, as at the top level
* ------------------------------------------------------------------------------
xpr3     @PCLK@ next3 0 0 vddd vddd d_p3 sky130_fd_sc_hd__dfxtp_1
xpr2     @PCLK@ next2 0 0 vddd vddd d_p2 sky130_fd_sc_hd__dfxtp_1
xpr1     @PCLK@ next1 0 0 vddd vddd d_p1 sky130_fd_sc_hd__dfxtp_1
xpr0     @PCLK@ next0 0 0 vddd vddd d_p0 sky130_fd_sc_hd__dfxtp_1
cw_d_p3  d_p3     0  30f  $ 300 um, from the logic
cw_d_p2  d_p2     0  30f  $ 300 um, from the logic
cw_d_p1  d_p1     0  30f  $ 300 um, from the logic
cw_d_p0  d_p0     0  30f  $ 300 um, from the logic
xbp3     d_p3 0 0 vddd vddd p3 sky130_fd_sc_hd__buf_2
xbp2     d_p2 0 0 vddd vddd p2 sky130_fd_sc_hd__buf_2
xbp1     d_p1 0 0 vddd vddd p1 sky130_fd_sc_hd__buf_2
xbp0     d_p0 0 0 vddd vddd p0 sky130_fd_sc_hd__buf_2
cw_p3    p3       0  5f   $ 50 um, buffer to divider
cw_p2    p2       0  5f   $ 50 um, buffer to divider
cw_p1    p1       0  5f   $ 50 um, buffer to divider
cw_p0    p0       0  5f   $ 50 um, buffer to divider

* ------------------------------------------------------------------------------
* start state
* ------------------------------------------------------------------------------
* The divider's latches, flip-flops and P register, the logic's P register
* and the bandgap core are set, so the operating point is short and the
* first fb edge comes early and at the same place in every run.
.ic @IC@

* XSPICE parts force the truncation tolerance to 1. xtrtol gives the analog
* part ngspice's default of 7 back. Against xtrtol=1 (tt, 3.6 GHz) it moved
* fb edges by 2.8 to 5.8 ps and each divider cycle by at most 2.0 ps, under
* 1% of an input period, for half of the Newton iterations. A step of a tenth
* of an input period takes the fewest iterations: a fifth and an eighth were
* rejected often, a twelfth and a fifteenth took more points. Direct Newton
* can push the bias generator's xhigh_po resistors to hundreds of volts, so
* the operating point uses source stepping.
.options klu
.options method=trap
.options noopiter gminsteps=0
.tran @STEP@ @STOP@ 0 @STEP@

.control
set num_threads=1
save @SAVE@
set xtrtol=@XTRTOL@
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata mmd_wave.txt @SAVE@
quit
.endc

.end
