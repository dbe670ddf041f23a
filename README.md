# LILAC

LILAC is a 3.0 GHz spread-spectrum transmit clock for the serial-link PHY of a
storage controller, designed at transistor level on the SKY130 PDK (sky130A)
for 1.8 V +-5 % and -40 to 125 C. A charge-pump PLL with an LC oscillator
multiplies a 100 MHz reference by 30. With spread on, two stacked sigma-delta
modulators move the multi-modulus divider along a Hershey-Kiss frequency
profile 4500 ppm deep at 31.25 kHz, and one register bit selects the plain
triangular profile.

```
 ref 100 MHz --> PFD --up/dn--> CP --> LF --vtune--> VCO == coil (pi model, outside)
 (50 ohm)         ^  ^ det_en    ^ icp   ^ force  |    ^ band
                  |  |           |       |        |    +--> OUTBUF --> clk_p, clk_n
                  | fb           |       |  vctrl_low, vctrl_high
                  +-------- MMD <-- p ---+--------+--- LOGIC (sequencer, band search,
                             |                           trim, lock detection, registers,
                             +------- clk_div ---------> slope and division modulators)
 BIAS --> ibias to CP, VCO, MMD, OUTBUF; force voltages to LF
```

## 1. Results

Nothing has been drawn or extracted yet and the phase-domain model is not
built, so every transistor figure below comes from schematics, and each table
names the run that made it. No figure here is a noise or jitter estimate.
Every row of the specification that is not met or not built yet is listed
with its reason in `signoff/pending`, which CI prints at the end of each run.

### 1.1 Closed loop

The closed-loop figures come from the lock bench (section 4), run with
`signoff sim signoff/lilac.toml lock --corner C` at commit 9ec5bf1 on
the schematics with their estimated wire loads. The settling run behind them
uses fitted oscillator and divider models, as section 4 describes.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| Locked (row lock_typical at tt, lock_corners at every corner) | 1 | 1 | 1 | 1 |
| Settling run: settling time from a 1 ns error and 30 mV offset, spread on at mid-sweep | 1.45 us | 1.49 us | 1.44 us | |
| Settling run: mean phase error of the last 64 cycles | -12.3 ps | 10.3 ps | -24.3 ps | |
| Settling run: largest 16-cycle mean of the last 64 cycles | -35.2 ps | 46.4 ps | -36.8 ps | +-100 ps |
| Settling run: values of P | 13, 14, 15 | 13, 14, 15 | 13, 14, 15 | |
| Transistor run: divider cycles counted right, fb edges missing or extra | 10 of 10, 0 | 10 of 10, 0 | 10 of 10, 0 | every cycle, 0 |
| Transistor run: start error | -331 ps | -336 ps | -329 ps | within 1 ns |
| Transistor run: largest deviation of the phase error from the start error plus the ratio pattern | 23.6 ps | 33.0 ps | 21.7 ps | 100 ps |
| Transistor run: oscillator period against the search's | +0.006 ps | +0.003 ps | -0.003 ps | |
| Transistor run: vctrl change against the change predicted from its own pulses | 0.877 | 0.823 | 0.870 | 0.7 to 1.3 |
| Charge a pulse moves beyond its width at vdd/2 (detector and pump, one cycle) | 5.4 fC | 3.9 fC | 5.0 fC | |
| Cosimulation time reversals, largest | 51, 56 ps | 340, 85 ps | 76, 67 ps | 200 ps |
| Pump current at the trimmed code, up/down | 201.9/200.6 uA | 187.2/186.1 uA | 243.9/242.4 uA | |
| Band, pump code, chord gain, lock-point vtune | 4, 32, 150.3 MHz/V, 0.838 V | 3, 34, 142.2 MHz/V, 0.994 V | 6, 33, 146.9 MHz/V, 0.894 V | |
| Supply power of the analog blocks in lock (row power) | 17.8 mW | 15.4 mW | 21.1 mW | 34 mW at tt |

The pump moves a few femtocoulombs a pulse more than its pulse widths at
vdd/2 and its static currents account for, from the channel charge of its
output switches and from the dn switch, which conducts only well above
vdd/2 (design notes 4.14). The loop cancels that charge with a static phase
offset. The bench measures it at each corner on one cycle of detector and
pump, and its prediction of the vctrl change carries it.

### 1.2 Block benches

The signed-off block benches give the figures below, from
`signoff sim signoff/lilac.toml BENCH --corner C` on the schematics. The
output buffer figures come from commit 81cfe23, the pump and comparator
figures from commit f27698c.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| Output duty cycle at 3.0 GHz into the serializer load (row output_duty) | 51.7 % | 51.9 % | 52.3 % | 45 to 55 % |
| Output swing of each side from its settled levels (row output_swing) | 99.6 % | 99.0 % | 99.9 % | 90 % of vdd |
| Output buffer supply current | 3.40 mA | 3.16 mA | 3.71 mA | |
| Pump currents 200 ns after a code step, worst error against the static current (own row pump_step) | 0.054 % | 0.28 % | 0.035 % | 2 % |
| Pump current at code 32, up/down | 200.8/201.6 uA | 175.7/175.9 uA | 235.3/236.3 uA | |
| Window comparator, low threshold error from 0.4 V (own row window_low) | 4.2 mV | 6.1 mV | 4.5 mV | 25 mV |
| Window comparator, high threshold error from vdd - 0.4 V (own row window_high) | 5.6 mV | 7.6 mV | 5.4 mV | 25 mV |
| Current drawn from vctrl by the filter and comparators (own row window_load) | 0.009 nA | 0.75 nA | 0.003 nA | 10 nA |
| Reference spur, detector and pump at their balance phase after trim (row ref_spur, development run) | -90.0 dBc | -89.3 dBc | -87.6 dBc | -45 dBc |
| Reference spur over 20 mismatch samples at tt (row ref_spur_mismatch, development run) | -92.1 to -87.2 dBc | | | -45 dBc |
| Pump current at 100 MHz at balance, filter impedance to vtune at 100 MHz | 2.33 uA, 18.3 Ohm | 3.42 uA, 13.8 Ohm | 2.25 uA, 24.8 Ohm | |

The spur figures come from development runs of `benches/spur_bench.tcl`
as bench spur at commit dd308c7 (tt, slow) and 1814bf2 (fast, and the 20
mismatch samples at tt), about 1.1 to 1.5 CPU minutes a run. The bench is
not yet in the sign-off run, whose lock bench it slows past half of its
minutes, so both spur rows stay on the pending list.
The bench sets band and pump code by the sequencer's arithmetic, finds the
phase at which a reference cycle moves no net charge, and runs detector,
pump and filter there. The spur is the pump current's 100 MHz component
through the filter's transimpedance to vtune (an AC run with the oscillator's
varactors on vtune) and the oscillator gain, as the FM sideband
20 log10(Kvco |Z| I / (2 f_ref)). The oscillator gain comes from the logic
bench's tables in `tests/cases/logic/` rather than from the bench itself,
which the pending list records. About half of the 100 MHz current comes from
the 1 uA bleed and half from the switches' channel-charge spikes.

The output buffer was also run at the crossings ss, -40 C, 1.71 V (duty
49.5/50.4 %, swing 99.0 %) and ff, 125 C, 1.71 V (51.3/51.7 %, 99.5 %), and
over eight mismatch seeds at slow (51.0 to 52.0 %) and at ss, -40 C
(48.8 to 50.8 %), outside CI.

### 1.3 Logic

The logic bench (`signoff sim signoff/lilac.toml logic_bench`, commit
4603e19) runs the calibration testbench around its event-driven loop model
and the modulator testbench. It made 1161 checks with 0 failures and found
0 unknown outputs after reset over 149 looks (rows logic_failures,
logic_checks and logic_reset). The loop model takes its oscillator curves
from `benches/vco_tune.sp` at commit fd00c36, typed into
`tests/cases/logic/`. Its calibration results are model figures.

| Figure | tt | slow | fast |
|---|---|---|---|
| Chosen band (arithmetic) | 6 (6) | 4 (4) | 8 (8) |
| Gain count (arithmetic) | 40 (40.6) | 39 (38.5) | 41 (40.3) |
| Trim code (arithmetic) | 33 (33) | 34 (35) | 32 (33) |
| Lock point vtune | 0.920 V | 0.844 V | 0.932 V |
| Power-up to lock flag | 49.5 us | 49.5 us | 49.5 us |

The loss-of-lock cases clamp the oscillator 0.2 % short after lock. Lock
is lost 1.52 us later with spread off and 1.65 us later at the bottom cusp
(the window comparator trips first), P returns to 14 within four cycles, and
with recalibration enabled the loop calibrates again from N = 30 and locks.
With the comparators held low the count difference alone drops lock after
5.19 us. A band that cannot be reached, a loop that never locks and gain
counts of 12 and 204 each end in calibration failed. A register stop leaves
the 1 us filtered frequency at most 2.5 ppm above 3.000 GHz in the loop
model, from the loop's peaking on the last 10 ppm step.

### 1.4 CPU time

Every bench prints its CPU time. The table gives the CPU time a corner of
the runs named above.

| Bench | tt | slow | fast | minutes |
|---|---|---|---|---|
| lock (search, transistor run, settling run) | 35.8 (8.3, 11.5, 16.1) | 36.9 (10.4, 10.7, 15.8) | 38.9 (8.9, 11.7, 18.3) | 45 |
| lock, wall time | 18.8 | 19.1 | 21.4 | 45 |
| pump_step | 1.3 | 1.3 | 1.4 | 15 |
| window | 0.3 | 0.3 | 0.3 | 10 |
| outbuf | 0.3 | 0.2 | 0.3 | 4 |
| logic_bench (no corners) | 1.7 | | | 6 |

Every figure is in CPU minutes but the wall-time row. The lock figures come
from the clean-clone CI run of commit fd9207c (24.4 minutes of wall time in
all), where every bench runs at once and the CPU times read higher than on a
quiet machine. The bench runs its oscillator points, and then its transistor
and settling runs, side by side, so its wall time is about the search and
start point plus the longer of the two. It misses its target of 20 CPU
minutes a corner. The transistor run costs about 6.5 CPU s a simulated ns on
its ten reference cycles and the settling run about 3 to 4 CPU s a reference
cycle, and neither can be shortened without losing what it shows.

### 1.5 Development decks

The block figures below come from the development decks in `benches/`, run
on the netlisted schematics with their wire loads. They are not sign-off
rows.

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| Oscillator range, lowest band at 0.4 V to highest band at vdd - 0.4 V | 2.661 to 3.279 GHz | 2.585 to 3.212 GHz | 2.736 to 3.338 GHz | `benches/vco_tune.sp`, commits 35719ef (tt, fast) and f27698c (slow) |
| Oscillator, highest band at vdd | 3.333 GHz | 3.252 GHz | 3.404 GHz | same |
| Oscillator, least overlap of adjacent bands | 89.2 MHz | 66.0 MHz | 110.2 MHz | same |
| Oscillator chord gain 0.4 to 1.4 V near 3 GHz, spread of the local gain | 150.0 MHz/V, -3.4/+3.1 % | 138.0 MHz/V, 118 MHz/V above 1.2 V | 148.3 MHz/V, -11.5/+6.8 % | same |
| Oscillator supply current | 3.56 mA | 3.44 mA | 3.74 mA | same |
| Pump up/down mismatch at code 32, vctrl 0.4 V to vdd - 0.4 V | +0.21/-1.55 % | +0.65/-1.52 % | +0.36/-1.59 % | `benches/pfdcp_dev.tcl` mode 0, commit f17e6f0 |
| Pump charge at zero phase error, with the 1 uA bleed | +2.0 fC | +8.9 fC | -2.4 fC | `benches/pfdcp_dev.tcl` mode 1, commit e1ff041 |
| Detector reset delay | 229 to 236 ps | 312 to 335 ps | 174 to 178 ps | same |
| Detector up_b fall after up rise | 20 ps | 24 ps | 21 ps | same |
| Forced vctrl error 2 us after the force switch closes, detector off | -0.6, +1.3, +0.3 mV (codes 01, 10, 11) | -2.3, -4.7 mV (01, 11) | -1.3, -1.8 mV (01, 11) | `benches/force_dev.sp`, commit f27698c |
| Bias output current | 25.05 uA | | | `benches/lfbias_dev.tcl`, commit 2c97ff4 |
| Divider counts right every cycle at 3.6 GHz, P changing every cycle | 16 of 16 cycles, 1.79 mA | | | `benches/mmd_dev.tcl`, commit 2c97ff4 |

The pump mismatch figure at code 8 reads -2.5/-4.6 % at tt because the deck
counts the 1 uA bleed against both currents (about 4 % at 50 uA). The
detector reset delay at slow is over the 250 ps first-cut target.

### 1.6 Phase-domain model

The phase-domain model in `model/` (NumPy) takes the loop's open-loop gain
from pump current, filter and oscillator gain, and the output phase from a
divide sequence through the closed loop, one sample a reference cycle. The
bench that measures each corner's blocks through the sign-off netlist and
fits the model is not built yet, so the figures below come from `make model`
at commit cf024e3 on `model/tt.txt`, a corner file typed from the
development figures of sections 1.2 and 1.5 and the filter's design values.
They are model figures, and no noise estimate is among them.

| Figure | tt | Limit |
|---|---|---|
| Closed-loop -3 dB bandwidth after trim, least and greatest over bands, gain counts and lock points | 0.994 to 1.063 MHz | 0.8 to 1.2 MHz |
| Least phase margin (with the half-period sampling delay) | 55.9 (54.8) deg | 50 deg |
| Fundamental reduction, power average over 34 periods (peak hold), Hershey-Kiss | 18.6 (12.1) dB | 16 dB |
| Fundamental reduction, triangular | 18.9 (10.9) dB | 13 dB |
| Depth of the 1 us filtered frequency, Hershey-Kiss and triangular | 4539, 4550 ppm | 4400 to 4600 ppm |
| Margin below 3.000 GHz at its highest, Hershey-Kiss and triangular | -2.43, -2.68 ppm | 0 ppm |
| Division range over start, run and stop | 28 to 31 | 28 to 31 |
| Power-up to lock flag (stretch) | 50.1 us | 60 us |
| Hershey-Kiss advantage over triangular (stretch) | -0.33 dB | 2 dB |

Both ceiling rows fail. After a register stop the stop ramp hands off to
N = 30 with its last step of about 10 ppm, and the loop's 24 % peaking
carries the filtered frequency 2.4 to 2.7 ppm above 3.000 GHz. A frame
modulator that removed the last division in hundredths came to 1.16 ppm but
put about 52 ps of phase ripple at 1 MHz on the clock for 26 us, and was not
kept (design note 9.1).

## 2. Blocks

The analog path has seven leaf blocks, each one xschem schematic in
`xschem/`, joined with the coil and the logic's interface buffers by
`spice/lilac_top.spice`. Every schematic carries estimated wire loads (Cw
elements) with the route length beside each, at 0.1 fF/um for signal routes
on met2 and 0.15 fF/um for the 2 um met3 tank routes. The table gives each
block's ports in netlist order and its design.

| Cell | Ports | Design |
|---|---|---|
| lilac_pfd | ref fb en up up_b dn dn_b ref_clk vdd vss | dfrtp_2 flip-flops, one buf_1 in the reset path, clkbuf_4 on ref (ref_clk, also to the logic) and on fb; en low holds both flip-flops in reset; up and up_b driven by inverters of the inv_16 sizes, dn and dn_b by inv_4 |
| lilac_cp | up up_b dn dn_b icp5..icp0 ibias vctrl vdd vss | Cascoded current-steering pump, 6.25 uA a code, 200 uA at code 32. The cascode gates are static, and each unit is steered to a dump when its code bit is off, so a code change reaches both currents within a few tens of ns. Rail-to-rail follower holding the dummy node at vctrl, 1 uA bleed that cancels the charge delivered at zero phase error, start-up device |
| lilac_lf | vctrl force1 force0 v_lo v_mid v_hi vtune vctrl_low vctrl_high vdd vss | R1 4.2 kOhm, C1 150 pF, C2 10 pF, R3 4 kOhm and C3 0.8 pF of xhigh_po and MIM (the varactors add about 1.3 pF on vtune); low-threshold force switches of 30 to 109 Ohm; two window comparators on vctrl with thresholds at 0.4 V and vdd - 0.4 V from a 2 uA resistor string, about 5 uA |
| lilac_vco | vtune band3..band0 en ibias lp ln outp outn vdd vss | Complementary cross-coupled pair, four varactor slices at staggered bias, 4-bit bank of 30 fF MIM units (code 0 highest, about 16 MHz a band near 3 GHz at slow and 12 MHz at fast) beside about 630 fF fixed, 3.5 mA |
| lilac_mmd | inp inn p3..p0 ibias fb vdd vss | CML first 2/3 cell, converter, TSPC second cell, kit flip-flop cells 3 and 4, internal P register; P launched at fb edge k sets the cycle from edge k + 2 |
| lilac_bias | en ibias_cp ibias_vco ibias_mmd ibias_ob v_lo v_mid v_hi vdd vss | PNP bandgap with start-up, I = V_ref / R_b in xhigh_po, four cascoded 25 uA outputs, buffered 0.5, 0.9 and 1.3 V |
| lilac_outbuf | inp inn en ibias clk_p clk_n vdd vss | AC-coupled CML pre-amplifier, self-biased CML-to-CMOS stages (first stage P 12 um, N 6 um), inverter drivers into the serializer's clkinv_4 and 40 fF |
| lilac_coil | lp ln vss | 2.0 nH with 3.8 Ohm (Q of 10 at 3 GHz) and 50 fF to ground at each end, outside every drawn block |

The top level passes ref_clk, fb and the two window flags to the logic
through kit buffers, and the logic's band, pump code, force code, enables
and P back through kit buffers.

## 3. Logic

The logic (`rtl/`) holds the start-up sequencer, the divided-clock counter,
the register block and the two modulators. It runs on clk_ref and clk_div,
which are asynchronous. Counts of clk_div reach the clk_ref domain as a held
16-bit snapshot behind a toggle request and acknowledge every 16 reference
cycles, and the spread start and stop cross as a request and ready
handshake.

The sequencer takes the states below. Every counting window starts after 64
cycles of settling.

| State | Action |
|---|---|
| Bias | Wait 2 us for the bias generator |
| Band search | vctrl forced to 0.9 V, detector off, four binary steps of 128-cycle counts at N = 30 against 3.000 GHz (parameter TARGET_PPM = 0) |
| Band check | The chosen band and its neighbour toward the target counted over 1024 cycles each (parameter CHECK_WINDOW); while a further neighbour reads nearer and on the same side the check walks on, never past band 0 or 15, and the nearest is kept; no band within 10000 ppm fails calibration |
| Gain | vctrl forced to 0.5 V and 1.3 V, 1024 cycles each; the difference is the gain count |
| Trim | Pump code round(1311 / gain count) from 8 to 63; a gain count outside that range fails calibration |
| Acquire | Force released and detector enabled. The count difference is cleared and the 512-cycle lock count restarts whenever it leaves +-1, and no lock within 20 us fails calibration |
| Locked | Lock flag set. The count difference is never cleared. It reaching +-2, a window flag or a stalled divider drops lock, stops the spread at once (MASH and profile cleared, P = 14) and sets the sticky bit; with recalibrate set, band search starts again once P = 14 holds |
| Failed | Lock flag low, calibration failed set |

Spread starts at a top cusp after lock when enabled. At a register stop the
ratio returns from F_top to 30 along an exponential ramp, and fixed N = 30
takes over when the MASH's first accumulator reaches exactly zero, so that
the filtered frequency approaches 3.000 GHz from below. The register map
follows.

| Address | Register | Bits | Access | Reset |
|---|---|---|---|---|
| 0x0 | CONTROL: spread enable, triangular, recalibrate enable, force code (4:3), analog enable, manual | 0, 1, 2, 4:3, 5, 6 | rw (0 and 1 through shadow registers) | 0, 0, 0, 0, 1, 0 |
| 0x1 | D_HK | 11:0 | rw, shadow | 795 |
| 0x2 | D_TRI | 11:0 | rw, shadow | 1416 |
| 0x3 | F_TOP | 13:0 | rw, shadow | 16352 |
| 0x4 | BAND (manual) | 3:0 | rw | 8 |
| 0x5 | TRIM (manual) | 5:0 | rw | 32 |
| 0x8 | STATUS: lock, sticky loss of lock, calibration done, calibration failed, vctrl outside its window, band | 0, 1, 2, 3, 4, 11:8 | ro, bit 1 write-one-to-clear | 0 |
| 0x9 | TRIM_CODE | 5:0 | ro | 0 |
| 0xA | GAIN_COUNT | 15:0 | ro | 0 |
| 0xB | SEQUENCER state | 3:0 | ro | 0 |

Shadow fields take effect at the next top cusp. With manual set, the
sequencer skips calibration and closes the loop on the manual band, trim and
force code.

## 4. Benches

### 4.1 Closed-loop lock bench

The whole loop on transistors costs about 7.5 s of CPU for each simulated
nanosecond at tt, because every kit transistor carries body and series
resistor networks. The lock bench (`benches/lock.tcl`, bench `lock` in
`signoff/lilac.toml`) therefore uses the specification's two-run replacement
at every corner. Every transient deck uses KLU and sets its state nodes by
.ic.

1. An oscillator search on the transistor oscillator, loaded by the top
   level's wire loads and the filter's C3, picks the band, the tuning curve,
   the lock-point vtune and the pump code (code 32 at 150 MHz/V chord gain
   between 0.5 and 1.3 V). A 24 ns run at the start voltage, with the
   divider's P register started at the preset word 14, gives the
   oscillator frequency there and a snapshot of the 282 state nodes of the
   divider, detector and bias generator. The first search point runs alone
   and the others start from its solution, with at most two ngspice runs
   at once. A DC deck measures the pump's up, down and off currents at the
   trimmed code, one cycle of detector and pump with the edges together
   measures the charge a pulse moves beyond its width, and a short run
   measures the filter's step response at the corner.
2. The transistor run puts every block, the coil and the logic (Icarus in
   d_cosim, preset in lock with spread on at mid-sweep) together, started
   from the snapshot, with the first reference edge 0.3 ns after a divider
   edge. Its operating point is seeded by .nodeset from the start point and
   from the settling deck's first solution, and it runs at xtrtol=7, the
   truncation tolerance of the search decks. Over ten reference cycles it checks that no fb edge is missing or
   extra, that every divider cycle counts 16 + P of the word the modulators
   launched for it, that the phase error follows the start error plus the
   pattern of the dumped ratios within 100 ps, and that the change of vctrl
   is 0.7 to 1.3 times the change predicted from the run's own up and down
   pulses, the measured pump currents and pulse charge, and the filter's
   step response.
3. The settling run is lilac_top with only the oscillator and the divider
   replaced by models fitted in step 1: the oscillator's tuning curve and a
   divider with the two-cycle P latency. It starts with a 1 ns phase error
   and a 30 mV offset with spread on at mid-sweep, and runs 2.5 us at
   xtrtol=7 beside the transistor run. Lock is declared when, over the last 64 reference cycles,
   each 16-cycle mean of the phase error at the detector's flip-flop clocks
   lies within +-100 ps.

`locked` is 1 only when both runs hold. The Icarus shim of d_cosim cannot
step back when ngspice rejects a time step, so logic events can come early
by the rejected part. The bench counts these reversals, prints the largest,
and fails a run where one exceeds 200 ps, half of the 400 ps launch delay of the P word.

![Lock bench at tt](doc/lock_transient.png)

The plot shows the lock bench at tt from the run named in section 1.1. The
settling run's phase error climbs from -1.06 ns, carries the MASH pattern of
about +-250 ps from cycle to cycle, and its mean settles near zero after
about 1.5 us. vtune undershoots to 0.777 V and settles near the 0.838 V lock
point. In the transistor run the tank swings 0.31 to 1.72 V on each side from
the first nanosecond, and vctrl falls after the first dn pulses, as the
-335 ps start error asks. A ripple of about +-15 mV at the oscillator
frequency couples onto vtune through the varactors. The oscillator's tuning
curves at the three corners, from `benches/vco_tune.sp` at commit 2180387
with the wire loads, are in `doc/vco_tuning.png`.

### 4.2 Oscillator bench

The vco bench (`benches/vco_bench.tcl`) runs the oscillator with its coil,
the divider's input, the output buffer into the serializer load, lilac_bias
and the top level's wire loads, one short transient a point with a kick on
the tank, reading the frequency from 0.6 to 1.7 ns after the kick at 50
steps a cycle. It measures all 16 bands at 0.4 V and vdd - 0.4 V and band 0
at vdd (rows range_low, range_high, band_overlap, range_ceiling), then runs
the sequencer's band search and walk, with its parameters read from the RTL,
at -40 and 125 C, moves the picked band anywhere the 1024-cycle check allows
(half the larger step plus one count), and measures those bands on a 0.1 V
grid to find the least distance of the control voltages for 2.9865 and
3.000 GHz to the window edges (row tracking). The -40 C operating point is
reached from the corner's temperature in halving steps. With `VCO_TABLE` set
it writes the band tables that the logic bench reads.

### 4.3 Divider speed bench

The mmd bench (`benches/mmd_bench.tcl`) drives lilac_mmd from a stand-in of
the tank (its mean and four harmonics at the corner behind 187 Ohm and
21 fF of route) and loads fb as in the loop. P follows the shortest ring of
the RTL's dumped MASH sequence that holds every ratio 28 to 31 and every
change the modulators make (29 30 30 31 28 31 30 29 31 29), through kit
flip-flops, once with the earliest arrival (the P register clocked straight
from fb) and once with the latest the divider's own register allows (28
input periods less fb's lag behind that register's clock and the flip-flop's
set-up time). Eleven divider cycles are checked a run, and the input
frequency is searched upward from 3.6 GHz in 50 MHz steps to 4.35 GHz (row
divider_speed).

### 4.4 Model bench

The model bench (`benches/model_bench.tcl`) measures the blocks at its corner
through the sign-off netlist and runs the phase-domain model in `model/`.
It runs the bare oscillator at the tuning points of every band that can
hold 2.9865 to 3.000 GHz, corrected by the load shift measured at loaded
anchor points, and the two bands the band check can keep also at -40 and
125 C; the pump at codes 28, 32 and 36 and three control voltages; an AC run
of lilac_lf with the varactors on vtune, to which R1, C1, C2, R3 and C3 are
fitted; one detector cycle for its reset delay; and the divider's delay. It
dumps both profiles from the RTL over 34 periods with a register stop, and
the model computes bandwidth and phase margin after trim over every band,
gain count, lock point and temperature end, the spectra and the filtered
frequency of both profiles, and the cold start from the sequencer's
windows. The noise estimate then runs in the same bench: the oscillator's
impulse sensitivity from 20 charge kicks in one transient, its cyclostationary
device noise from `.noise` at eight bias points of the cycle, the pump,
filter, bias, detector, divider and reference buffer from `.noise` of their
own decks, each through its transfer function, integrated from 10 kHz to
50 MHz (row jitter, an estimate).

### 4.5 Benches outside the sign-off run

The spur bench (`benches/spur_bench.tcl`) runs the band search, gain count
and trim on the loaded oscillator as the logic would, finds the phase at
which a reference cycle moves no net charge, and takes the pump current's
100 MHz component through the filter's transimpedance and the measured
oscillator gain. At about 4 CPU minutes a run, and 23 runs with the 20
mismatch samples, it would take CI past its CPU budget, so it is run by hand
and its rows stay on the pending list. The agreement bench
(`benches/agreement.tcl`) starts the whole transistor loop in lock and
compares its response to a reference step with the model's. It is built
with its tests but not yet in the sign-off run, because the oscillator's
slow settling after start (design note 3.10) pulls the loop out of lock
before the step.

## 5. Building and testing

Two commands do all the set-up and work, from the repository root:

| Command | What it does |
|---|---|
| `make` | Netlists the schematics and runs the lock bench at the typical corner |
| `make test` | Runs the unit tests, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |

Other targets serve design work.

| Command | What it does |
|---|---|
| `make unit` | Measurement tests, modulator testbench and cosimulation smoke tests |
| `make logic` | Logic testbenches in Icarus |
| `make synth` | Yosys synthesis of the logic, which must leave no latch |
| `make dump` | Divide sequences of both profiles with a start and a register stop, from the RTL, into `build/divide/` |
| `make dev` | Corner headers for the block development decks in `benches/` (run by `tclsh benches/NAME_dev.tcl`) |
| `make plots` | Redraws the PNG plots in `doc/` |
| `make model` | Dumps 34 profile periods of both profiles from the RTL and runs the phase-domain model on `model/tt.txt` |
| `make crossings` | Runs the output buffer, pump_step, window and spur benches at the crossings ss -40 C and ff 125 C at 1.71 V, and with res and cap low with ss and high with ff, outside CI |

`.ci/run` installs what CI needs and calls `make test` on a clean clone.

The project needs `signoff`, the sign-off command that judges every row of
the specification, together with ngspice 45 (XSPICE, d_cosim), xschem, Icarus
Verilog, tclsh with tcllib, Python 3 with NumPy for the model, gnuplot for
the plots, and the sky130A PDK under
`$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed
off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## 6. Repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf blocks as xschem schematics |
| `spice/` | The coil's pi model and the top level |
| `rtl/` | Synthesisable SystemVerilog of the logic |
| `tb/` | Icarus testbenches and the d_cosim wrappers of the logic |
| `benches/` | ngspice decks, Tcl bench scripts and their measurement code |
| `tests/` | Unit tests and the test inputs made here (`cases/`) |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Review table, design failure notes and plots |
