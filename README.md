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

Nothing has been drawn or extracted yet, so every transistor figure below
comes from the schematics with their estimated wire loads, and the model's
figures come from the phase-domain model fitted to those schematics at each
corner. Jitter and phase noise are estimates. Every row of the specification
that is not met or not built yet is listed with its reason in
`signoff/pending`, which CI prints at the end of each run.

The clean-clone CI run of commit 4c2749b (30.3 minutes of wall time, about
167 CPU minutes) ended SIGNOFF OPEN: every row that failed or gave no figure
is on the pending list. Its oscillator has the 50 fF bank that spans the
MIM capacitors' corner spread (design note 3.15), and its divider the CML
loads that count at ss with low passives (design note 5.9). The agreement
bench's loop at fast was not in lock before the reference step, five of
the twenty spur samples give no figure because the bias reference leaves
its check under mismatch (design note 10.17), two logic bench checks fail
on the band tables of the new bank, and hk_ceiling and tri_ceiling error
because signoff reads the locked out_of_reach records as files. The table
gives each row with its worst figure over the corners. A figure marked CI
comes from that run, and the others from the development runs named in
sections 1.2 and 1.6.

| Row | Worst figure (corner) | Limit | Source | State |
|---|---|---|---|---|
| range_low | 2.79775 GHz (fast, CI) | at most 2.9 GHz | schematic | met |
| range_high | 3.14499 GHz (slow, CI) | at least 3.05 GHz | schematic | met |
| band_overlap | 91.41 MHz (slow, CI) | at least 15 MHz | schematic | met |
| tracking | 150.9 mV (slow, CI) | at least 50 mV | schematic | met |
| range_ceiling | 3.31697 GHz (fast, CI) | at most 3.6 GHz | schematic | met |
| divider_speed | 4.3 GHz (tt, slow and fast, CI) | at least 3.6 GHz | schematic | met |
| output_duty | 52.29 % (fast, CI) | at least 45 and at most 55 % | schematic | met |
| output_swing | 99.10 % of vdd (slow, CI) | at least 90 % of vdd | schematic | met |
| ref_spur | -85.24 dBc (fast, CI) | at most -45 dBc | schematic | met |
| ref_spur_mismatch | -83.74 dBc over 15 of 20 samples (tt, CI); 5 samples without a figure | at most -45 dBc | schematic | unmet, pending |
| bandwidth_low | 0.885 MHz (slow, CI) | at least 0.8 MHz | model | met |
| bandwidth_high | 1.157 MHz (slow, CI) | at most 1.2 MHz | model | met |
| phase_margin | 51.49 deg (fast, CI) | at least 50 deg | model | met |
| jitter | 0.887 ps rms (slow, CI) | at most 1.5 ps rms | model estimate | met |
| hk_reduction | 18.56 dB (slow, CI) | at least 16 dB | model | met |
| tri_reduction | 18.80 dB (fast, CI) | at least 13 dB | model | met |
| hk_ceiling | -3.23 ppm (slow, CI) | at least 0 ppm | model | out of reach, pending |
| tri_ceiling | -3.26 ppm (fast, CI) | at least 0 ppm | model | out of reach, pending |
| hk_depth | 4547.7 ppm (slow, CI) | at least 4400 and at most 4600 ppm | model | met |
| tri_depth | 4558.0 ppm (slow, CI) | at least 4400 and at most 4600 ppm | model | met |
| division_low | 28 (RTL sequence, CI) | at least 28 | model | met |
| division_high | 31 (RTL sequence, CI) | at most 31 | model | met |
| hk_advantage (stretch) | -0.33 dB (tt and slow, CI) | at least 2 dB | model | unmet |
| cold_lock (stretch) | 60.52 us (fast, CI) | at most 60 us | model | unmet |
| lock_typical | 1 (tt, CI) | at least 1 | schematic | met |
| lock_corners | 1 at tt, slow and fast (CI) | at least 1 | schematic | met |
| power | 17.590 mW (tt, CI) | at most 34 mW | schematic | met |
| model_agreement | 8.43 % (tt, CI); no figure at fast | at most 20 % | schematic and model | unmet at fast, pending |
| agreement_loop_gain (project) | 83.82 % of the model's (tt, CI); no figure at fast | at least 90 and at most 110 % | schematic and model | unmet, pending |
| logic_failures | 2 (CI) | at most 0 | RTL | unmet, pending |
| logic_checks | 1188 (CI) | at least 200 | RTL | met |
| logic_reset | 0 (CI) | at most 0 | RTL | met |
| setup_slow | not measured | at least 0 ns | routed logic | unmet, pending |
| hold_slow | not measured | at least 0 ns | routed logic | unmet, pending |
| setup_fast | not measured | at least 0 ns | routed logic | unmet, pending |
| hold_fast | not measured | at least 0 ns | routed logic | unmet, pending |
| route_violations | not measured | at most 0 | routed logic | unmet, pending |
| logic_power | not measured | at most 6 mW | routed logic | unmet, pending |
| window_low | 7.10 mV (slow, CI) | at most 25 mV | schematic | met |
| window_high | 8.22 mV (slow, CI) | at most 25 mV | schematic | met |
| window_load | 0.758 nA (slow, CI) | at most 10 nA | schematic | met |
| pump_step | 0.302 % (slow, CI) | at most 2 % | schematic | met |
| oscillator_settling | 3301.9 ppm (fast, CI) | at most 4000 ppm | schematic | met |

### 1.1 Closed loop

The closed-loop figures come from the lock bench (section 4.1) in its
development runs on the repaired blocks before the 14 kHz tail filter
(commits 9f5a344 at tt and slow, ea38e55 at fast), on the schematics with
their estimated wire loads; the correction gains are those recomputed with
the filter deck that carries the varactors (commit 3b82855). The settling
run behind them uses fitted oscillator and divider models, as section 4.1
describes. They were measured on the 33 fF bank. In the clean-clone CI
run of commit 4c2749b, with the 50 fF bank, the longer divider loads and
the parked search, the bench locked at tt, slow and fast in bands 6, 3 and
8 (settling 1.506, 0.707 and 1.436 us, 17.59, 14.59 and 21.28 mW).

| Figure | tt | slow | fast |
|---|---|---|---|
| Locked (row lock_typical at tt, lock_corners at every corner) | 1 | 1 | 1 |
| Settling run: settling time from a 1 ns error and 30 mV offset, spread on at mid-sweep | 1.47 us | 0.71 us | 1.44 us |
| Settling run: mean phase error of the last 64 cycles, worst 16-cycle block | -5.0, -24.7 ps | -3.3, 21.8 ps | -21.3, -35.5 ps |
| Transistor run: start error | -326 ps | -331 ps | -325 ps |
| Transistor run: largest deviation of the phase error from the start error plus the ratio pattern (limit 100 ps) | 6.3 ps | 13.8 ps | 8.7 ps |
| Transistor run: vctrl change against the predicted change (limit 0.7 to 1.3) | 0.799 | 0.800 | 0.792 |
| Transistor run: oscillator period against the search | +0.029 ps | +0.022 ps | +0.047 ps |
| Charge a pulse moves beyond its width at vdd/2 | 4.3 fC | 5.3 fC | 4.7 fC |
| Cosimulation time reversals, largest (limit 200 ps) | 193, 81 ps | 257, 124 ps | 105, 42 ps |
| Pump current at the trimmed code, up/down | 207.9/206.8 uA | 179.4/178.0 uA | 248.2/246.7 uA |
| Band, pump code, chord gain, lock-point vtune | 8, 33, 145.9 MHz/V, 0.930 V | 4, 34, 137.5 MHz/V, 0.916 V | 12, 33, 146.7 MHz/V, 0.923 V |
| Supply power of the analog blocks in lock (row power, limit 34 mW at tt) | 17.6 mW | 14.6 mW | 21.3 mW |
| CPU: total (search, transistor run, settling run) | 24.2 (11.5, 6.7, 6.1) min | 18.6 (5.3, 7.6, 5.7) min | 26.5 (12.0, 6.9, 7.7) min |

The pump moves a few femtocoulombs a pulse more than its pulse widths at
vdd/2 and its static currents account for, from the channel charge of its
output switches and from the dn switch, which conducts only well above
vdd/2 (design notes 4.14). The loop cancels that charge with a static phase
offset. The bench measures it at each corner on one cycle of detector and
pump, and its prediction of the vctrl change carries it.

### 1.2 Block benches

The tables below give the block benches on the repaired schematics, run
during development with `signoff sim` at each corner. Each table names its
commit. They are schematic figures.

The oscillator's range ends are read 36 to 40 ns after start, on settled
frequencies (vco bench, in the clean-clone CI run of commit 4c2749b at tt,
slow and fast, and its short form at the five crossings of `make
crossings` on commit 6b7b77c, whose oscillator is the same). The bank unit is 50 fF and the fixed
capacitor 612 fF (design note 3.15). Overlap and tracking at the passives
crossings come from the full vco bench there (signoff sim on commit
d57346c).

| Corner | range_low | range_high | Least overlap | Tracking | range_ceiling | Settling |
|---|---|---|---|---|---|---|
| tt | 2.7354 GHz (165 MHz spare) | 3.2087 GHz (159 MHz) | 106.5 MHz | 195.0 mV | 3.2586 GHz | 2681 ppm |
| slow | 2.6647 GHz (235 MHz) | 3.1450 GHz (95 MHz) | 91.4 MHz | 150.9 mV | 3.1839 GHz | 1886 ppm |
| fast | 2.7978 GHz (102 MHz) | 3.2594 GHz (209 MHz) | 124.0 MHz | 245.9 mV | 3.3170 GHz | 3302 ppm |
| ss, -40 C, 1.71 V | 2.6773 GHz (223 MHz) | 3.1678 GHz (118 MHz) | | | 3.2099 GHz | 1833 ppm |
| ff, -40 C, 1.71 V | 2.8085 GHz (92 MHz) | 3.2607 GHz (211 MHz) | | | 3.3236 GHz | 3298 ppm |
| ff, 125 C, 1.71 V | 2.7957 GHz (104 MHz) | 3.2415 GHz (192 MHz) | | | 3.2981 GHz | 3035 ppm |
| ss, res and cap low | 2.8823 GHz (17.7 MHz) | 3.3402 GHz (290 MHz) | 100.4 MHz | 178.7 mV | 3.3846 GHz | 2658 ppm |
| ff, res and cap high | 2.5986 GHz (301 MHz) | 3.0886 GHz (38.6 MHz) | 122.3 MHz | 193.1 mV | 3.1417 GHz | 2236 ppm |

![Tuning curves at five corners](doc/vco_tuning.png)

The drift of the picked band from -40 to 125 C is 18.4, 20.3 and 12.3 MHz
at tt, slow and fast in that CI run. The
settling figure is the change of the range-end periods from the 1.0 to
3.0 ns window, in which every other point is still read, to 36 to 40 ns
(pending: oscillator_early_points).

The divider (mmd bench, signoff sim on commit 6f610cb at tt, slow, fast
and both passives crossings, and `make crossings` on commit 6b7b77c at
ss, -40 C and 1.71 V) counts right every cycle up to the top of its 3.6 to
4.3 GHz grid, and to 4.1 GHz at ss, -40 C and 1.71 V. Its CML loads were
lengthened so that it counts at ss with low passives (design note 5.9).

| Figure | tt | slow | fast | ss, -40 C, 1.71 V | ss, res and cap low | ff, res and cap high |
|---|---|---|---|---|---|---|
| Highest input frequency counted right every cycle | 4.3 GHz | 4.3 GHz | 4.3 GHz | 4.1 GHz | 4.3 GHz | 4.3 GHz |
| Supply current | 2.112 mA | 1.829 mA | 2.477 mA | 1.721 mA | 2.090 mA | 2.068 mA |
| CPU | 2.51 min | 2.26 min | 3.27 min | 6.92 min | 2.27 min | 3.35 min |

The output buffer is measured on the running oscillator (outbuf bench,
commit 904becf at tt, slow and fast, 61e7b49, 7c47bd0 and 5f9b123 at the
crossings).

| Corner | Oscillator | Duty cycle | Swing | CPU |
|---|---|---|---|---|
| tt | 2.9928 GHz, band 8 | 51.72 % | 99.61 % | 2.0 min |
| slow | 2.9945 GHz, band 4 | 51.96 % | 99.10 % | 2.1 min |
| fast | 2.9920 GHz, band 12 | 52.27 % | 99.94 % | 2.5 min |
| ss, -40 C, 1.71 V | 2.9933 GHz, band 6 | 49.28 % | 99.09 % | 2.1 min |
| ff, 125 C, 1.71 V | 2.9933 GHz, band 12 | 51.33 % | 99.50 % | 2.9 min |
| ff, -40 C, 1.71 V | 2.9920 GHz, band 15 | 51.90 % | 99.82 % | 2.2 min |

The pump and window benches (commit cbae106, resistors on res_high_po) read
as follows.

| Figure | tt | slow | fast |
|---|---|---|---|
| Pump current 200 ns after a code step, worst error | 0.130 % | 0.302 % | 0.052 % |
| Window comparator errors, low and high | 4.44, 5.33 mV | 7.10, 8.22 mV | 4.54, 5.15 mV |
| Current drawn from vctrl | 0.009 nA | 0.758 nA | 0.003 nA |

The other blocks at the crossings were run on the present schematic by
`make crossings` on commit 6b7b77c, with the spur rows from `signoff sim`
on the spur bench of commit 3c14d65. The table gives those rows, failures
too.

| Crossing | Rows met | Rows without a figure or missed |
|---|---|---|
| ss, -40 C, 1.71 V | duty 49.38 %, swing 99.09 %; window 5.85, 6.72 mV, 0.071 nA; pump_step 0.119 % | lock (the bench locked in band 4, settling 1.207 us, 14.17 mW, but a retried search point printed ngspice's 'Timestep too small', which voids the run); ref_spur (vtune 30.5 mV off its force, design note 10.18) |
| ff, 125 C, 1.71 V | lock 1 (settling 1.446 us, 18.43 mW); duty 51.35 %, swing 99.50 %; ref_spur -80.52 dBc; window 7.29, 7.84 mV, 1.788 nA; pump_step 0.138 % | divider_speed (late launch at 4.3 GHz, design note 5.8) |
| ff, -40 C, 1.71 V | lock 1 (settling 1.516 us, 17.97 mW); duty 51.92 %, swing 99.82 % | |
| ss, res and cap low | lock 1 (band 12 at 0.820 V, settling 1.357 us, 17.26 mW); ref_spur -78.63 dBc; window 6.53, 7.54 mV, 0.74 nA; pump_step 0.091 % | |
| ff, res and cap high | lock 1 (band 0 at 0.891 V, settling 1.356 us, 17.75 mW); ref_spur -92.38 dBc; window 5.09, 5.82 mV, 0.10 nA; pump_step 0.223 % | |

### 1.3 Logic

The logic bench (bench logic_bench, in the clean-clone CI run of commit
460bafb) runs the calibration testbench around its event-driven loop model
and the modulator testbench. It made 1188 checks with 2 failures and found
0 unknown outputs after reset over 158 looks (rows logic_failures,
logic_checks and logic_reset). The loop model takes its oscillator curves
from the band tables in `tests/cases/logic/`, which `make logic-tables`
wrote from the vco bench on commit 8af334c at tt, slow, fast and the two
passives crossings (ss with res and cap low, ff with res and cap high).
Its calibration results are model figures.

| Figure | tt | slow | fast | ss, passives low | ff, passives high |
|---|---|---|---|---|---|
| Chosen band (arithmetic) | 5 (5) | 3 (3) | 8 (8) | 13 (13) | 0 (0) |
| Gain count (arithmetic) | 41 (40.7) | 39 (38.7) | 40 (39.9) | 35 (36.0) | 44 (43.2) |
| Trim code (arithmetic) | 32 (33) | 34 (34) | 33 (33) | 37 (37) | 30 (31) |
| Lock point vtune | 0.816 V | 0.843 V | 0.923 V | 0.962 V | 0.887 V |
| Power-up to lock flag | 70.8 us | 59.8 us | 59.8 us | 59.8 us | 59.8 us |

The 1024-cycle band check adds about 10 us to the cold start, and where it
walks one band further (tt) about 11 us more. A case that makes the
oscillator read three band steps of the tt table fast (2.28 %) during the
search lands on band 8, and the walk ends on the nearest, band 6.

The two failures are listed under logic_failures in `signoff/pending`.
After a loss of lock with recalibration the loop relocks in band 6, where
it had calibrated to band 5 (both lie within the band check's two counts
of 3.000 GHz at tt), and the case expects the same band. With the window
comparators held low, the count difference alone drops lock 10.15 us
after the clamp, past the case's 10 us bound.

The loss-of-lock cases clamp the oscillator 0.2 % short after lock. Lock
is lost 1.74 us later with spread off and 1.62 us later at the bottom cusp
(the window comparator trips first), P returns to 14 within four cycles, and
with recalibration enabled the loop calibrates again from N = 30 and locks.
A band that cannot be reached, a loop that never locks and gain counts of
12 and 203 each end in calibration failed. A register stop leaves
the 1 us filtered frequency at most 2.5 ppm above 3.000 GHz in the loop
model, from the loop's peaking on the last 10 ppm step.

### 1.4 CPU time

Every bench runs one ngspice process at a time and prints its CPU and wall
minutes. The table gives the CPU minutes of each run in the clean-clone CI
run of commit 4c2749b, where signoff ran eight bench runs at once on 8
cores and nothing else ran beside it, with each bench's minutes. A run that
gives no figure prints no CPU line, and its CPU time is summed from its
stage logs.

| Bench | tt | slow | fast | Minutes |
|---|---|---|---|---|
| lock | 11.7 | 9.8 | 12.4 | 95 |
| agreement | 15.1 | 12.5 | about 18.5 (no figure) | 110 |
| vco | 8.7 | 8.3 | 9.9 | 80 |
| model | 4.9 | 4.3 | 5.1 | 49 |
| mmd | 3.2 | 2.7 | 4.1 | 31 |
| spur | 0.7 | 1.1 | 1.2 | 15 |
| outbuf | 1.1 | 1.1 | 1.4 | 12 |
| pump_step | 0.4 | 0.4 | 0.4 | 15 |
| window | 0.1 | 0.1 | 0.1 | 10 |
| logic_bench | 1.0 | | | 6 |

The 20 spur samples at tt took 14.1 CPU minutes, 13.3 of them for the 15
that gave a figure. The bench runs of the sign-off rows add up to about 154
CPU minutes, and the fault runs to 12.8 more. The whole run took 30.3
minutes of wall time and about 167 CPU minutes, within the budget of 240
CPU minutes and just over the aim of 30 minutes (pending: ci_time). Every
bench ended within a third of its minutes. The same benches took 1.4 to 2
times the CPU in the CI run of commit e2934d8, when other simulations ran
beside it on the same cores.

### 1.5 Development decks

The block figures below come from the development decks in `benches/`, run
on the netlisted schematics with their wire loads. They are not sign-off
rows. The oscillator rows were measured on the former bank (72 fF units)
before the band plan of design note 3.8, and the vco and mmd benches of
section 1.2 supersede the oscillator and divider rows.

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

### 1.6 Phase-domain model and noise estimate

The model bench (section 4.4) fits the phase-domain model to the blocks at
each corner and runs the noise estimate on the same fit. The figures below
come from its development runs at commit 5f76d45 on the repaired blocks
before the 14 kHz tail filter, except the jitter, which comes from the
clean-clone CI run of commit 9ef06a6 with the filter, and the jitter shares
at slow, from the run of commit 5a00c89. They are model figures, and the
jitter and its shares are estimates.

| Figure | tt | slow | fast |
|---|---|---|---|
| Closed-loop -3 dB bandwidth after trim, least to greatest | 0.976 to 1.080 MHz | 0.889 to 1.092 MHz | 0.991 to 1.102 MHz |
| Least phase margin (with the half-period sampling delay) | 55.10 (53.92) deg | 56.87 (55.82) deg | 51.44 (50.28) deg |
| Jitter, 10 kHz to 50 MHz, spread off (estimate) | 0.747 ps | 0.889 ps | 0.695 ps |
| Jitter share at slow: pump, tail, bias, filter, oscillator | | 0.628, 0.480, 0.324, 0.185, 0.162 ps | |
| Oscillator's frequency against its tail gate | -1529 MHz/V | -952 MHz/V | -2150 MHz/V |
| Reduction, Hershey-Kiss and triangular | 18.57, 18.91 dB | 18.56, 18.92 dB | 18.57, 18.80 dB |
| Depth, Hershey-Kiss and triangular | 4540.7, 4551.4 ppm | 4547.4, 4557.7 ppm | 4537.1, 4547.9 ppm |
| Margin below 3.000 GHz, Hershey-Kiss and triangular | -2.51, -2.78 ppm | -2.91, -2.46 ppm | -2.90, -3.27 ppm |
| Division range | 28 to 31 | 28 to 31 | 28 to 31 |
| Power-up to lock flag (stretch) | 60.35 us | 60.52 us | 60.52 us |
| Hershey-Kiss advantage (stretch) | -0.34 dB | -0.35 dB | -0.24 dB |
| CPU, wall | 10.26, 12.06 min | 7.46, 8.76 min | 10.11, 10.93 min |

The depth and margin rows (hk_depth, tri_depth, hk_ceiling, tri_ceiling)
are read on the output frequency averaged over 1 us (100 reference cycles),
sliding by one reference cycle, as the model computes it.

The noise estimate counts the bias generator's baseband noise at the
oscillator's tail gate times the oscillator's sensitivity to it, which the
varactors make large (amplitude into frequency). With the tail filter at
0.5 MHz that term alone was 5.26 ps at slow; the 14 kHz filter with its
start-up pulses takes it to 0.48 ps (design notes 3.12 and 11.7). The CPU
figures are those of the CI run.

Both ceiling rows fail. After a register stop the stop ramp hands off to
N = 30 with its last step of about 10 ppm, and the loop's 24 % peaking
carries the filtered frequency above 3.000 GHz. A frame modulator that
removed the last division in hundredths came to 1.16 ppm at tt but put
about 52 ps of phase ripple at 1 MHz on the clock for 26 us, and was not
kept (design note 9.1). The noise estimate leaves out the divider's inner
stages and output buffer devices, bias noise into the divider and buffer,
the reference source and supply, and the bank switches' channel noise at
fast (design note 11.2). Its largest sources at slow are the oscillator's
tail reference mirror and the bias core seen through the 1:140 tail mirror,
and the pump's reference.

![Phase noise by source at slow](doc/phase_noise_slow.png)

![Hershey-Kiss spectrum at tt](doc/spectrum_hershey_kiss.png)

![Triangular spectrum at tt](doc/spectrum_triangular.png)

The phase-noise plot comes from the model bench at slow and the spectra
from the model bench at tt, both in the CI run of commit 3b7ae48.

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
| lilac_lf | vctrl force1 force0 v_lo v_mid v_hi vtune vctrl_low vctrl_high vdd vss | R1 4.2 kOhm, C1 150 pF, C2 10 pF, R3 4 kOhm and C3 0.8 pF of high_po and MIM (the varactors add about 1.3 pF on vtune); low-threshold force switches of 30 to 109 Ohm; two window comparators on vctrl with thresholds at 0.4 V and vdd - 0.4 V from a 2 uA resistor string, about 5 uA |
| lilac_vco | vtune band3..band0 en ibias lp ln outp outn vdd vss | Complementary cross-coupled pair, four varactor slices biased from a high_po ladder (4.45 kOhm a segment), 4-bit bank of 50 fF MIM units (code 0 highest, about 26.9 MHz a band near 3 GHz at slow, 22.8 at tt and 19.9 at fast) beside 612 fF fixed, 3.5 mA. The 1:140 tail mirror's gate is filtered at about 14 kHz (210 kOhm of high_po on about 55 pF), and two pulses timed from en charge the gate from a replica and then settle it through a switch across the resistor within 2 us of enable |
| lilac_mmd | inp inn p3..p0 en ibias fb vdd vss | CML first 2/3 cell, converter, TSPC second cell, kit flip-flop cells 3 and 4 (dfrtp_1), internal P register; P launched at fb edge k sets the cycle from edge k + 2. en low parks every stage in a state defined at DC (CML tails off, converter and TSPC cells set, flip-flops reset, P register word 0); fb starts about 22 ns after en rises |
| lilac_bias | en ibias_cp ibias_vco ibias_mmd ibias_ob v_lo v_mid v_hi vdd vss | PNP bandgap with start-up, I = V_ref / R_b in high_po (the poly and width of R1), four cascoded 25 uA outputs, buffered 0.5, 0.9 and 1.3 V |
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

1. An oscillator search on the transistor oscillator, loaded by lilac_lf
   on vtune (force switches open, vctrl driven through 30.8 kOhm of
   high_po) and the top level's wire loads, picks the band, the tuning
   curve, the lock-point vtune and the pump code (code 32 at 150 MHz/V
   chord gain between 0.5 and 1.3 V). A 3 ns probe measures the tank's
   common mode and the step that the varactors' charge puts on vtune at
   start, and every later run kicks the tank about that common mode with
   vtune started that far below vctrl. The divider is parked by its enable
   through every operating point and enabled 0.125 ns into the run. A
   point whose operating point fails is made again unseeded. The search
   points run in one ngspice session, each set by alterparam and reset. A
   run at the start voltage pauses every 4 ns from 24 ns and stops at the
   divider's first whole cycle (60 ns at most).
   It gives the oscillator frequency there and a snapshot of the state
   nodes of the divider, detector and bias generator. Every run
   checks the bias reference after its operating point. A DC deck measures
   the pump's up, down and off currents at the trimmed code, one cycle of
   detector and pump with the edges together measures the charge a pulse
   moves beyond its width, and a short run measures the filter's step
   response at the corner with the oscillator's varactors on vtune.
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
   xtrtol=7 after the transistor run. Lock is declared when, over the last 64 reference cycles,
   each 16-cycle mean of the phase error at the detector's flip-flop clocks
   lies within +-100 ps.

`locked` is 1 only when both runs hold. The Icarus shim of d_cosim cannot
step back when ngspice rejects a time step, so logic events can come early
by the rejected part. The bench counts these reversals, prints the largest,
and fails a run where one exceeds 200 ps, half of the 400 ps launch delay of the P word.

![Lock bench at tt](doc/lock_transient.png)

The plot, committed with 1cd37ad, shows the lock bench at tt before the band plan and the C3 change. The
settling run's phase error climbs from -1.06 ns, carries the MASH pattern of
about +-250 ps from cycle to cycle, and its mean settles near zero after
about 1.5 us. vtune undershoots to 0.777 V and settles near the 0.838 V lock
point. In the transistor run the tank swings 0.31 to 1.72 V on each side from
the first nanosecond, and vctrl falls after the first dn pulses, as the
-335 ps start error asks. A ripple of about +-15 mV at the oscillator
frequency couples onto vtune through the varactors. The oscillator's tuning
curves in `doc/vco_tuning.png` are the logic bench's band tables (section
1.3), read 1.0 to 3.0 ns after the tank's kick, so they lie about 1800 to
3200 ppm above settled readings (row oscillator_settling).

### 4.2 Oscillator bench

The vco bench (`benches/vco_bench.tcl`) runs the oscillator with its coil,
lilac_lf on vtune (force switches open, vctrl driven through 1 kOhm), the
divider's input, the output buffer into the serializer load, lilac_bias and
the top level's wire loads, one short transient a point at 50 steps a cycle.
A seed run at each temperature measures the tank's common mode, and every
point starts with a small kick about it. The divider's enable is held low
through each operating point and rises 0.2 ns into the run, so the parked
divider gives the point a state defined at DC, and the bias reference is
checked at the start of every point. The three range-end points (band 15 at
0.4 V, band 0 at vdd - 0.4 V and at vdd) run to 40 ns and are read at 36 to
40 ns (rows range_low, range_high, range_ceiling). Every other point is read
1.0 to 3.0 ns after start, and the change of the range-end periods between
the two windows is printed as the settling figure (project row
oscillator_settling). The bench then runs the sequencer's band search and
walk, with its parameters read from the RTL, at -40 and 125 C, moves the
picked band anywhere the 1024-cycle check allows, and measures those bands
on a 0.1 V grid for row tracking. With `VCO_SHORT=1` it reads only the
range ends, for the crossings. With `VCO_TABLE` set it writes the band
tables that the logic bench reads (`make logic-tables`).

### 4.3 Divider speed and output buffer benches

Both benches drive their block from this run's oscillator. The procedure in
`benches/tank_terms.tcl` runs the loaded oscillator at the corner (coil,
lilac_bias, lilac_lf on vtune, the divider and output buffer as loads with
the top level's wire loads), probes bands 0 and 15 and the band picked
between them, starts the tank at its measured common mode, and returns the
mean and four harmonics of each tank side at the band and vtune nearest
3.0 GHz, with the bias reference checked at the start and the end.

The mmd bench (`benches/mmd_bench.tcl`) drives lilac_mmd from those terms
behind 187 Ohm and 21 fF of route at each input frequency and loads fb as
in the loop. P follows the shortest ring of the RTL's dumped MASH sequence
that holds every ratio 28 to 31 and every change the modulators make,
through kit flip-flops, once with the earliest arrival and once with the
latest the divider's own register allows. Eleven divider cycles are checked
a run, and the input frequency is searched from 3.6 to 4.3 GHz on a 100 MHz
grid (row divider_speed). The outbuf bench (`benches/outbuf_bench.tcl`)
measures the buffer on the running oscillator itself, from 16 ns after
start, into the serializer load (rows output_duty and output_swing).

### 4.4 Model bench

The model bench (`benches/model_bench.tcl`) measures the blocks at its corner
through the sign-off netlist and runs the phase-domain model in `model/`.
It runs the bare oscillator at the tuning points of every band that can
hold 2.9865 to 3.000 GHz, corrected by the load shift measured at loaded
anchor points, and the two bands the band check can keep also at -40 and
125 C; the pump at codes 28, 32, 36 and 40 and three control voltages; an AC run
of lilac_lf with the varactors on vtune, to which R1, C1, C2, R3 and C3 are
fitted; one detector cycle for its reset delay; and the divider's delay. It
dumps both profiles from the RTL over 34 periods with a register stop, and
the model computes bandwidth and phase margin after trim over every band,
gain count, lock point and temperature end, the spectra and the filtered
frequency of both profiles, and the cold start from the sequencer's
windows. The noise estimate then runs in the same bench, at the band, lock
point, chord and trimmed pump code that the model found: the oscillator's
impulse sensitivity from 20 charge kicks in one transient, its cyclostationary
device noise from `.noise` at eight bias points of the cycle, the pump,
filter, bias, detector, divider and reference buffer from `.noise` of their
own decks, each through its transfer function, integrated from 10 kHz to
50 MHz (row jitter, an estimate).

### 4.5 Spur and agreement benches

The spur bench (`benches/spur_bench.tcl`) runs at every corner and over 20
mismatch samples at tt. A probe of band 8 at the middle force measures the
tank's common mode, the step on vtune at start and the band's frequency,
and the bank's LC law predicts the lock band from it. Two runs of that band
at the low and high force give the oscillator gain as their chord. The
filter's transimpedance at 100 MHz comes from an AC run at the lock point,
the pump code from the trim rule, and a balance search of detector and pump
into the filter finds the phase at which a reference cycle moves no net
charge. The spur run takes the pump current's 100 MHz component at that
phase through the transimpedance and the gain (row ref_spur). The pump and
filter runs are made in full for every sample, since mismatch acts through
the pump's balance.

The agreement bench (`benches/agreement.tcl`) fits the model at its corner
from the same run: the filter from an AC run loaded by the lock band's
varactors, the pump at the trimmed code over the window, and the lock band's
tuning gain. A 60 ns run of the loaded oscillator gives the start point and
the snapshot of divider, detector and bias. The whole transistor loop then
starts with the detector held for eight reference cycles, closes on a
divider edge predicted from the start point's tank, and takes a reference
frequency step of 1000 ppm. The reference is placed so that the loop closes
at the balance of detector, pump and bleed, found by the spur bench's search
deck at the lock point. The output frequency is compared with the
model's over 0.26 us after the step (row model_agreement), and the loop
gain fitted from the record is printed against the model's (project row
agreement_loop_gain, within 10 %). Its oscillator runs take at most 25
steps a tank cycle instead of 50, which lengthens the period by 1.13 ps at
tt and 1.30 ps at slow. The model's tuning curve is measured at the same
setting.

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
| `make crossings` | Runs the output buffer, the oscillator's short form, the divider and the lock bench at ss -40 C, ff 125 C and ff -40 C at 1.71 V, and pump_step, window and spur there and with res and cap low with ss and high with ff, outside CI; `build/crossings/summary.txt` lists every row |
| `make logic-tables` | Regenerates the logic bench's band tables in `tests/cases/logic/` from the vco bench at tt, slow and fast, then runs the logic bench |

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
