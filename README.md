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
 (50 ohm)         ^              ^ icp    ^ force     | band
                  | fb           |        |           +--> OUTBUF --> clk_p, clk_n
                  |              |        |           v
                  +------------ MMD <------------ p <-- LOGIC (registers, slope and
                                 |                     division modulators)
                                 +------ clk_div ----> 
 BIAS --> ibias to CP, VCO, MMD, OUTBUF; force voltages to LF
```

## 1. Results

Nothing has been drawn or extracted yet and the phase-domain model is not
built, so every figure below comes from schematics, and each table names the
run that made it. No figure here is a noise or jitter estimate.

The closed-loop figures come from the lock bench in the clean-clone CI run
of commit 4a537fb (`signoff run signoff/lilac.toml`), on schematics. The
settling run behind them uses fitted oscillator and divider models, as
section 3 describes.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| Locked (row lock_typical at tt, lock_corners at every corner) | 1 | 1 | 0 in that run, 1 after the measurement fix (see below) | 1 |
| Settling time, 1 ns and 30 mV start, spread on at mid-sweep | 1.48 us | 1.48 us | 1.39 us | |
| Residual phase error, mean of the last 64 cycles | -43.8 ps | -42.3 ps | -33.4 ps | |
| Largest 16-cycle mean of the last 64 cycles | -49.5 ps | -54.4 ps | -50.5 ps | +-100 ps |
| Transistor run, divider cycles counted right | 11 of 11 | 11 of 11 | 10 of 10 (measurement rerun, see below) | every cycle |
| Values of P in the 3 us settling run | 13, 14, 15 | 13, 14, 15 | 13, 14, 15 | |
| Supply power of the analog blocks in lock (row power) | 16.6 mW | 14.3 mW | 19.6 mW | 34 mW at tt |
| Band, pump code, lock-point vtune | 5, 31, 0.819 V | 4, 33, 1.017 V | 7, 32, 0.846 V | |
| Lock bench CPU time | 34 min | 31 min | 39 min | |

In that CI run the fast corner's transistor run reported two miscounted
cycles and a correction of the wrong sign. Both were faults of the
measurement, not of the loop: the divider edge fell 22 ps before an
oscillator edge, so a plain counting window split the edges, and the
correction check paired the reference with the wrong divider edge. The
run therefore ended SIGNOFF FAIL on row lock_corners. The
measurement was fixed afterwards (`lockmeas::divider_ratios`, with tests) and
rerun on the waveforms of that CI run: every cycle counts right at all three
corners, and every first correction has the right sign. A whole CI run of the
fixed measurement has not been made yet.

The plot below shows the lock bench at tt from that CI run. The phase error
carries the MASH pattern of about +-300 ps from cycle to cycle. Its mean
crosses zero near 0.6 us and settles at about -40 ps, while vtune undershoots
to 0.745 V and then follows the falling spread profile. The transistor run
(bottom) shows the tank swinging 0.32 to 1.72 V on each side from the first
nanosecond.

![Lock bench at tt](doc/lock_transient.png)

The oscillator's tuning curves at the three corners, from
`benches/vco_tune.sp`, are in `doc/vco_tuning.png`.

The output buffer rows come from the `outbuf` bench in the same CI run.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| Duty cycle at 3.0 GHz into the serializer load (row output_duty) | 50.6 % | 50.9 % | 49.2 % | 45 to 55 % |
| Swing of each side (row output_swing) | 109.5 % | 108.9 % | 107.8 % | 90 % of vdd |

The block figures below come from the development decks in `benches/`, run on
the netlisted schematics. They are not sign-off rows yet.

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| Oscillator range, lowest band at 0.4 V to highest band at vdd - 0.4 V | 2.678 to 3.309 GHz | 2.600 to 3.252 GHz | 2.753 to 3.352 GHz | `benches/vco_tune.sp`, schematic |
| Oscillator, highest frequency with vtune 0 to vdd | 3.364 GHz | 3.282 GHz | 3.438 GHz | `benches/vco_tune.sp`, schematic |
| Oscillator, least overlap of adjacent bands | 91 MHz | 75 MHz | 101 MHz | `benches/vco_tune.sp`, schematic |
| Oscillator gain near 3 GHz, spread over 0.4 to 1.4 V | 149 MHz/V, -3.3/+2.9 % | 145 MHz/V, 120 MHz/V above 1.2 V | 153 MHz/V, -11/+7 % | `benches/vco_tune.sp`, schematic |
| Oscillator supply current | 3.57 mA | 3.43 mA | 3.75 mA | `benches/vco_tune.sp`, schematic |
| Divider counts right every cycle, P changing every cycle | up to 3.75 GHz | at 3.6 GHz (not searched above) | up to 4.2 GHz | `benches/mmd_dev.sp`, schematic |
| Divider supply current at 3.6 GHz | 1.79 mA | 1.66 mA | 1.91 mA | `benches/mmd_dev.sp`, schematic |
| Pump current at code 32, up/down | 201.2/200.0 uA | 201.2/199.9 uA | 201.5/200.1 uA | `benches/pfdcp_dev.sp` mode 0, schematic |
| Pump up/down mismatch at code 32, vctrl 0.4 V to vdd - 0.4 V | +1.12/-0.60 % | +1.56/-0.91 % | +1.36/-0.47 % | `benches/pfdcp_dev.sp` mode 0, schematic |
| Detector reset delay | 207 to 213 ps | 289 to 292 ps | 152 to 166 ps | `benches/pfdcp_dev.sp` mode 1, schematic |
| Pump charge at zero phase error, with the 1 uA bleed | -2.3 fC | not rerun | not rerun | `benches/pfdcp_dev.sp` mode 1, schematic |
| Bias output current | 25.05 uA | 21.88 uA | 29.34 uA | `benches/lfbias_dev.sp`, schematic |
| Bias references v_lo, v_mid, v_hi | 0.500, 0.902, 1.301 V | 0.498, 0.899, 1.296 V | 0.499, 0.900, 1.298 V | `benches/lfbias_dev.sp`, schematic |
| Forced vctrl error after 2 us, detector enable low | under 1.4 mV | under 2.2 mV (code 01 only) | under 1.2 mV (code 01 only) | `benches/force_dev.sp`, schematic |


Every row of the specification that is not met or not built yet is listed
with its reason in `signoff/pending`, which CI prints at the end of each run.

## 2. Blocks

The analog path has seven leaf blocks, each one xschem schematic in
`xschem/`, joined with the coil and the logic's interface buffers by
`spice/lilac_top.spice`. The table gives each block's ports in netlist order
and its first-cut design.

| Cell | Ports | Design |
|---|---|---|
| lilac_pfd | ref fb en up up_b dn dn_b ref_clk vdd vss | dfrtp_2 flip-flops, 207 to 213 ps reset delay at tt, clkbuf_4 on ref (ref_clk, also to the logic) and on fb; en low holds both flip-flops in reset |
| lilac_cp | up up_b dn dn_b icp5..icp0 ibias vctrl vdd vss | Cascoded current-steering pump, 6.25 uA a code, 200 uA at code 32, rail-to-rail follower holding the dummy node at vctrl, 1 uA bleed that cancels the charge delivered at zero phase error |
| lilac_lf | vctrl force1 force0 v_lo v_mid v_hi vtune vdd vss | R1 4.2 kOhm, C1 150 pF, C2 10 pF, R3 4 kOhm, C3 2 pF of xhigh_po and MIM; low-threshold force switches of 30 to 109 Ohm |
| lilac_vco | vtune band3..band0 en ibias lp ln outp outn vdd vss | Complementary cross-coupled pair, four varactor slices at staggered bias, 4-bit MIM bank (code 0 highest), 3.5 mA |
| lilac_mmd | inp inn p3..p0 ibias fb vdd vss | CML first 2/3 cell, converter, TSPC second cell, kit flip-flop cells 3 and 4, internal P register; P launched at fb edge k sets the cycle from edge k + 2 |
| lilac_bias | en ibias_cp ibias_vco ibias_mmd ibias_ob v_lo v_mid v_hi vdd vss | PNP bandgap with start-up, I = V_ref / R_b in xhigh_po, four cascoded 25 uA outputs, buffered 0.5, 0.9 and 1.3 V |
| lilac_outbuf | inp inn en ibias clk_p clk_n vdd vss | AC-coupled CML pre-amplifier, self-biased CML-to-CMOS stages, inverter drivers into the serializer's clkinv_4 and 40 fF |
| lilac_coil | lp ln vss | 2.0 nH with 3.8 Ohm (Q of 10 at 3 GHz) and 50 fF to ground at each end, outside every drawn block |

The logic (`rtl/`) holds the register block and the two modulators. The slope
modulator runs on a clock enable at reference / 4 and passes each step to the
division modulator through a toggle. The division modulator integrates the
profile, scales it by D_hk or D_tri, saturates F and drives a second-order
MASH 1-1 whose output sets P = 13 + y. Spread controls go through shadow
registers that are applied only at a top cusp. The start-up sequencer, band
search, trim and lock detection are not built yet, so band, pump code, force
code and enable come from registers.

## 3. Closed-loop lock bench

The whole loop on transistors costs several seconds of CPU for each
nanosecond, because every kit transistor carries body and series resistor
networks, so 3 us would take about two CPU hours at tt. The lock bench
(`benches/lock.tcl`, bench `lock` in `signoff/lilac.toml`) therefore uses the
specification's two-run replacement at every corner:

1. An oscillator search on the transistor oscillator with its real divider,
   buffer and coil loads picks the band, the lock-point vtune, the local gain
   and the pump code (code 32 at 150 MHz/V chord gain between 0.5 and 1.3 V).
2. The transistor run puts every block, the coil and the logic (Icarus in
   d_cosim, through kit buffers) together, started from those codes and a
   30 mV offset with spread on at mid-sweep, for ten reference cycles after
   the reference starts at 15 ns. It checks that every divider cycle counts
   16 + P of the word the modulators launched for it, that the first
   correction has the sign of the first edge pair the detector saw, and
   gives the supply power of the analog blocks over the last six cycles.
3. The settling run keeps detector, pump, filter and bias on transistors and
   replaces oscillator and divider by one d_osc that runs at the tuning
   curve from step 1 divided by the ratio the logic drives, with the
   divider's two-cycle P latency and the delay measured in step 2. It starts
   with a 1 ns phase error and the 30 mV offset and runs 3 us. Lock is
   declared when, over the last 64 reference cycles, each 16-cycle mean of
   the phase error at the detector's flip-flop clocks lies within +-100 ps.

`locked` is 1 only when all three hold.

## 4. Building and testing

Two commands do all the set-up and work, from the repository root:

| Command | What it does |
|---|---|
| `make` | Netlists the schematics and runs the lock bench at the typical corner |
| `make test` | Runs the unit tests, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |

`make dev` writes the corner headers that the block development decks in
`benches/` include, and `make plots` redraws the PNG plots in `doc/`.
`.ci/run` installs what CI needs and calls `make test` on a clean clone.

The project needs `signoff`, the sign-off command that judges every row of
the specification, together with ngspice 45 (XSPICE, d_cosim), xschem, Icarus
Verilog, tclsh with tcllib, gnuplot for the plots, and the sky130A PDK under
`$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed
off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## 5. Repository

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
