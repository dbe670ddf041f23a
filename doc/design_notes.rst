.. ============================================================================
.. design_notes.rst               design failures met and their fixes
.. ============================================================================

==========================
LILAC design failure notes
==========================

Each note gives what failed, its cause and its fix. Notes are grouped by
block, in the order the blocks were brought up.

1. Output buffer
================

1.1 Duty cycle of 47.5 % at tt
   The tail node of the pre-amplifier followed the larger gate and swung
   0.27 V at twice the clock rate, drawing up to 0.3 mA through about 60 fF.
   The lopsided pre-amplifier output became a duty error after the AC-coupled
   stage. A shunt MIM capacitor that halves the gate swing brought the tail
   swing down to 0.06 V.

1.2 Outputs latched at the slow corner
   Weak cross-coupled inverters between the two second-stage outputs latched,
   because the second stage does not swing rail to rail at ss and 125 C. They
   were removed.

1.3 Duty cycle of 32 % at the slow corner
   The early stages were too slow at ss and 125 C, and the second stage swung
   only 0.11 to 1.34 V. The tail was raised to 1 mA with 780 Ohm loads, and
   the stages were widened.

1.4 Mismatch moved the duty cycle to 43.9 % at slow
   The small first and second stage devices had too much threshold mismatch
   over eight fixed seeds. Doubling their widths and raising the coupling
   capacitor to 200 fF held the spread to 48.4 to 51.6 %.

1.5 A bench measure that could not fail
   The minimum-voltage measure started at -1, which a failed measure would
   have passed. It now starts at 1000 and is checked against vdd.

1.6 Duty cycle of 43.7 % at ss, -40 C and 1.71 V
   With lilac_bias and the tank's own waveform as input, the first CMOS
   stage (P 6 um, N 3 um and its enable foot) was too slow at this crossing
   and swung only 0.29 to 1.17 V, so threshold offsets became duty error.
   Over eight mismatch seeds the duty reached 42.1 %. A wider driver PMOS
   moved every corner by about +3 % and was taken back. The first stage was
   doubled (P 12 um, N 6 um, foot 12 um), which gives 49.5 and 50.4 % there
   and 48.8 to 50.8 % over eight seeds.

1.7 Input offset from the oscillator's start kick
   Driven from the running oscillator, the buffer first read 55.4 and
   46.4 % at slow. The 0.2 V start kick on the tank is held through the
   operating point, the input coupling capacitors charge to it, and they
   release it as an offset over about 7 ns. That runner uses a 0.02 V kick.

1.8 Operating point overflow in a mismatch sample
   One mismatch seed at slow ended with an overflow in an xhigh_po resistor
   of the bias generator during the operating-point search. The bench steps
   its sources for the operating point.

1.9 Settled window that took in the overshoot
   A window from 40 to 70 % of each half period took in the kick past the
   rail, which starts at about 55 % of the half period at slow. The window
   is 40 to 55 %.

1.10 Wire loads at twice the common density
   The buffer's estimated wire loads were taken at 0.2 fF/um, twice the
   0.1 fF/um of met2 that the other blocks use, and the driver comments gave
   W 32u for the 24 um MP4 devices. The loads now use 0.1 fF/um and the
   comments give the drawn widths.

1.11 Tank terms of a superseded oscillator
   The buffer and divider benches drove their inputs from committed tables
   of the tank's mean and harmonics, taken at lock points of the oscillator
   before the present band plan. Rerun on the present schematic, the
   fundamental moved from 0.7489 to 0.7608 V at tt, so an oscillator change
   would not have shown in output_duty, output_swing or divider_speed. Both
   benches now run the loaded oscillator at the corner (2.2 ns probes at
   both ends of the bank and at the band chosen between them, then a long
   run at the band and vtune nearest 3.0 GHz) and take the terms from that
   run. The buffer is measured on the running oscillator itself.

1.12 Bias reference check that read its own seed
   The reference of lilac_bias was set by .ic, which holds the node through
   the operating point, so its value at the start read 1.23 V whatever state
   the bandgap had found. The decks lead it by .nodeset, which leaves the
   operating point free, and the reference is checked at the start and at
   the end of every run.

1.13 Loaded oscillator without an operating point at fast
   At ff and -40 C the operating point of the loaded oscillator failed in
   gmin and source stepping, with a singular node in the xhigh_po ladder of
   the filter's window comparators. With the filter's and bias generator's
   resistors in res_high_po, true gmin stepping completes. Later runs of
   the same bench start from the first run's solution, which takes the
   operating point at tt from about 18 s of CPU to about 4 s.

1.14 Duty cycle read before the coupling networks settled
   On the running oscillator the two outputs' duty cycles converge for tens
   of ns after the start, while the tank's terms hold within 0.1 % from
   8 ns on. At slow the p side read 52.13 % at 8 ns and 51.84 % at 24 ns,
   the n side 51.35 and 51.63 %. The buffer is measured from 16 ns, where
   both sides lie within 0.12 % of their values at 24 ns.

1.15 Divider enable edge that stopped a run at ff and 125 C
   The divider's enable first rose on a piecewise-linear edge from 50 ps.
   At ff, 125 C and 1.71 V one probe reached 49.999 ps, the breakpoint left
   a step of under 1 fs, the varactor model's cosh overflowed in it, and the
   run stopped with the time step too small. The enable now rises on an
   exponential edge, which sets no breakpoint inside the run.

1.16 Tank probe with one whole period at fast
   In the clean-clone CI run of commit 9ef06a6 the mmd and outbuf benches
   stopped at fast, and make crossings at ff, 125 C and 1.71 V, because the
   probe of band 15 read one whole period between 1.2 and 2.2 ns (crossings
   at 1.188, 1.527 and 1.872 ns, period 0.34 ns). The probes now run to
   2.7 ns, which holds at least three whole periods at the lowest band, and
   the outbuf bench at fast then read 52.27 % and 99.94 % (commit e4350e0).

2. Bias generator and loop filter
=================================

2.1 Core amplifier latched at 1.4 mA
   The bandgap amplifier's tail was biased from the core current, which has a
   second balanced state at high current (V_ref 1.73 V). The tail now has its
   own 200 kOhm poly reference, switched by en.

2.2 V_ref of 1.40 V with 13 mV of offset
   A pfet_01v8 needs about 1.2 V of gate-source voltage at 5 uA, which pushed
   the amplifier pair into triode. The mirrors and loads use lvt PMOS.

2.3 Parallel poly resistors by multiplier
   The m multiplier on the res_xhigh_po model has no effect in ngspice, so a
   request for two in parallel gave one resistor. Parallel resistors are
   separate instances.

2.4 Non-physical operating points
   The kit's xhigh_po model has a voltage coefficient that turns the
   resistance negative at hundreds of volts, so the default operating-point
   search found the resistor string at -400 to -570 V at the fast corner. The
   string runs at 5 uA with long segments, and the block decks use source
   stepping (`.options noopiter gminsteps=0`).

2.5 Outputs 1.4 to 2.4 % high
   The output PMOS saw a different drain voltage from the reference device.
   Cascodes biased from the 0.7 V tap of the string fixed this (25.05 uA at
   tt).

2.6 v_lo sank too slowly at 125 C
   The W 8u output device of the v_lo buffer ran out of gate headroom (24 mV
   off after 0.5 us). It is now W 32u with 4u mirror loads.

2.7 Forced vctrl 1.5 to 1.8 mV off at slow
   Standard-threshold force switches had 226 Ohm at 0.9 V. Low-threshold
   switches sized for each code fixed it.

2.8 High window comparator 40 mV low
   The pfet_01v8 mirror load of the high comparator pushed its NMOS input
   pair into triode near vdd - 0.4 V. Low-threshold mirror loads fixed it.

2.9 Comparator reference node at 0.47 V
   With a low-threshold PMOS input pair, the reference amplifier's output
   could not rise far enough for its NMOS follower, so the node that sets the
   2 uA string current sat at 0.47 V instead of 0.5 V. A standard-threshold
   pair and a W 20 um low-threshold follower fixed it.

2.10 Window bench operating point at fast
   Source stepping failed and gmin stepping left lilac_bias in a false state
   (v_lo 1.24 V, v_mid 0 V). The window and pump_step benches start from a
   2 us supply ramp without a DC operating point.

2.11 Varactors on vtune counted twice
   C3 was drawn at its 2 pF design value, but the oscillator's varactors
   and the vtune wire add about 1.3 pF, so the model bench fitted C3 at 3.2
   to 3.4 pF and, with the 30 fF bank, the least phase margin at fast came
   to 49.97 degrees. C3 is now 0.8 pF (20 um square), so the total is close
   to the design value again.

2.12 Resistors without a temperature coefficient
   Under the sign-off models res_xhigh_po reads about 25 % above the kit's
   ngspice library and has no temperature coefficient (W 0.35 um, L 5 um:
   36.63 kOhm from -40 to 125 C, against 32.3 to 25.8 kOhm in the
   library), so the bias currents, the window references and the filter time
   constants were judged flat over temperature. Every resistor in
   lilac_bias, lilac_lf and lilac_outbuf is now res_high_po of the same
   width, which agrees between the two model sets within 4 % and has the
   same coefficient in both, at lengths that keep each value at tt. The
   window string's units went to their 50 kOhm design value (xhigh_po gave
   64 kOhm), so the string carries the intended 2 uA. R_b and R1 stay on
   one poly and width, so Icp times R1 still holds. The bias output now
   moves from 25.46 uA at -40 C to 23.71 uA at 125 C at tt, and the
   string's operating point no longer needs source stepping.

2.13 Loaded oscillator operating point at fast
   With the high_po string, the model bench's loaded oscillator deck at
   fast (-40 C) failed gmin stepping, source stepping and the transient
   start, where the xhigh_po string had let true gmin stepping through. The
   divider then had no state defined at DC, so the outcome of the search
   depended on small changes anywhere in the deck. With the divider of
   section 5, whose cells have a state defined at DC, true gmin stepping
   converges and the period reads within 0.15 ps of the former bias.

3. Oscillator
=============

3.1 Tail in deep triode
   With the first cross-coupled pairs (nfet 16 um, pfet 32 um) the tail node
   sat at 26 mV and the core drew 1.5 mA. The pfet_01v8 source-gate voltage of
   about 0.9 V plus the NMOS gate-source voltage used up the headroom. The
   pairs are now nfet_01v8_lvt 64 um and pfet_01v8 160 um.

3.2 pfet_01v8_lvt stalls the transient
   With low-threshold PMOS in the cross-coupled pair, ngspice covered under
   1 ns of simulated time in 5 CPU minutes, for every finger count tried. The
   cause was not isolated. The pair uses pfet_01v8.

3.3 Varactor units squared
   The kit's varactor symbol passes VM as both vm and m, so VM=8 gave 64
   units. The instance format drops m. Placing the units as separate
   instances instead made every point about 25 times slower.

3.4 Wide varactors barely tuned
   cap_var_lvt W 20 L 0.5 moved the capacitance by only 15 fF differential
   under full swing, with a Q of 1.5 to 6 at 3 GHz. cap_var_hvt W 2 L 0.35
   has a Q of 13 to 19 at tt and is used instead.

3.5 Slow varactor bias
   66 kOhm gate bias resistors gave a 60 ns time constant. They are about
   3 kOhm.

3.6 Gain not flat at the low end
   The first slice weights gave -5.9 % of gain at 0.4 to 0.6 V at tt. A
   heavier first slice and a smaller fixed capacitor brought tt within
   +-3.3 %. The fast corner stays at -11 %/+7 %, because the slice ladder
   scales with vdd while the varactor threshold moves with process.

3.7 Band 15 lost at 0.4 V at slow
   At 2.58 GHz twenty cycles did not fit in the 8 ns window of the tuning
   deck, so the measure failed. The deck runs to 17 ns.

3.8 Band step too coarse for tracking
   With a 72 fF bank unit the band step near 3 GHz was 38.4 MHz at slow,
   and the lock point after calibration could land +-0.15 V from its
   target, which with 0.255 V of temperature drift and 0.09 V of spread
   left no margin to the window edges. The bank unit is now 30 fF (3.72 um
   square, 5 um switches) and the fixed capacitor about 630 fF, so the step
   is 16.4 MHz at slow and 12 MHz at fast and every corner still reaches
   2.90 and 3.05 GHz. The band check counts 1024 cycles and walks on while a
   further neighbour reads nearer on the same side, because the 128-cycle
   search (23 MHz a count) can land two bands from the nearest. With the
   old mid-spread target the margin was 54.9 mV at slow (125 mV of room on
   the low side, 55 mV on the high side), so the search now aims at
   3.000 GHz, which gives 81.6 mV.

3.9 Operating point at -40 C
   At tt neither a fresh start nor a direct step from 27 C converged at
   -40 C, and band 6 at 0.9 V failed with a cosh overflow in the varactor
   model. The first singular pivot was in the divider, whose CML and TSPC
   cells have no state defined at DC. The vco bench now holds the divider's
   enable low through every operating point (en_div rises 0.2 ns into the
   run), seeds the bias generator's string nodes in the first operating
   point, and checks the bias reference (1.10 to 1.40 V) at the start of
   every point, because plain gmin stepping can report success with the
   string at hundreds of volts. Each temperature still gets its own seed run,
   reached from a solved temperature in halving steps when it fails. With
   the oscillator and bias on res_high_po the seed runs at -40 and 125 C
   converge directly from the corner's temperature at tt and slow, and band
   6 at 0.9 V at -40 C reads 2.998 GHz at tt.

3.10 Slow settling after start
   The period moved from 334.11 to 332.82 ps between 20 and 192 ns after
   start (tt, band 4). Two parts of the bias were kicked at start, because
   the benches started the tank at vdd/2 while it runs at about 1.02 V. The
   tail gate sat behind RF1 (xhigh_po, 36.6 kOhm) on 6 pF of MT1 gate, a
   220 ns time constant, and took the kick through MT1's gate-drain
   capacitance. The varactor ladder (xhigh_po, 26 kOhm a segment) took it
   through the 840 fF coupling capacitors. RF1 is now res_high_po (5.9 kOhm)
   with a 49 pF MOS capacitor (MCF1) on the tail gate, which keeps the tail
   filter's corner at 0.5 MHz and holds the gate within 0.2 mV through the
   start. The ladder is res_high_po at 4.45 kOhm a segment (about 100 uA,
   MPL1 16 um), and the bank's plate resistors are res_high_po as well.
   Every oscillator point now starts at the tank's natural common mode,
   measured in the run at each temperature.

   The table gives the period of band 4 at 0.9 V at tt on the bench's deck
   (lilac_lf on vtune, vctrl through 1 kOhm), started at the natural common
   mode, before and after the change (schematic).

   ============  ===========  ===========  ============  ============
   Circuit       1 to 3 ns    20 to 30 ns  90 to 100 ns  190 to 200 ns
   ============  ===========  ===========  ============  ============
   Before        329.147 ps   329.446 ps   329.298 ps    329.045 ps
   After         328.103 ps   328.462 ps   328.554 ps    328.541 ps
   ============  ===========  ===========  ============  ============

   A part with a time constant of 10 to 20 ns remains. When the swing
   builds up, the varactors' mean charge changes, and the charge moves vtune
   (about +20 mV, back through R3 of the filter) and the middle ladder nodes
   (about +5 mV). Driving vctrl through 10 Ohm instead of 1 kOhm left it as
   it was, and starting vtune 20 mV low still left 690 ppm at 0.5 to 2.2 ns.
   The vco bench therefore reads the range ends 36 to 40 ns after start and
   prints the change from its own 1.0 to 3.0 ns window as the settling
   figure (1710, 2480 and 3040 ppm at slow, tt and fast). The other points,
   and so the overlap, band search, tracking and the band tables, still
   carry that offset, in which every point reads high.

3.11 Range ends too close to the specification's
   With settled readings the 30 fF bank left band 15 at 0.4 V at 2.901 GHz
   at ff, -40 C and 1.71 V, above 2.90 GHz, while band 0 at vdd - 0.4 V
   reached 3.113 GHz at slow. A 33 fF unit (3.87 um square) with CF1 at
   658 fF put the two ends at 2.866 and 3.085 GHz, 34 and 35 MHz outside
   2.90 and 3.05 GHz, but not at the passives crossings (note 3.15).

3.12 Bias noise through the tail filter
   With RF1 at 5.9 kOhm on about 55 pF of gate capacitance (MT1 and MCF1)
   the tail filter's corner was 0.5 MHz, and the bias generator's baseband
   noise reached the tail gate through and beyond the loop bandwidth (note
   11.7). At slow the tail term read 5.26 ps and the jitter 5.31 ps. RF1 is
   now res_high_po of 210 kOhm (L 210 um), which puts the corner at 14 kHz
   with the same capacitance. RF1 carries no DC current, so the gate still
   sits at the mirror diode's voltage. MEN1 is now L 0.5 um, because its
   leakage flows through RF1. At the operating point the gate sits 0.03 mV
   below the diode at slow (125 C) and within 0.001 mV of it at fast.

   The model bench at slow then gives the shares below.

   ===========  ===========
   Source       Jitter
   ===========  ===========
   Pump         0.628 ps
   Tail         0.480 ps
   Bias         0.324 ps
   Filter       0.185 ps
   Oscillator   0.162 ps
   Total        0.889 ps
   ===========  ===========

   The gate noise is 231 nV/sqrt(Hz) at 10 kHz and 1.35 nV/sqrt(Hz) at
   1 MHz. Split by device through the same shaping, the tail term holds
   0.40 ps from the bias generator, 0.22 ps from RF1's own thermal noise
   and 0.16 ps from MB1. The start-up devices below add 0.0006 nV/sqrt(Hz)
   at 1 MHz.

   The filter's time constant is now 11.5 us, while the sequencer leaves 2
   us in its Bias state. Two pulses, charge and settle, follow the rising
   edge of en, and each ends when an RC delay (RD1 on CD1, RD2 on CD2)
   crosses an inverter's threshold. While charge is high, MCS1 ties the gate
   to a replica of eight MB1 units that RCH1 feeds with about 210 uA from
   vdd, which charges the gate within about 0.3 us and lands within 2 mV of
   its final voltage (+0.6, -0.35 and +1.9 mV at tt, slow and fast). Settle
   then closes MSS1 across RF1, and MB1 takes the gate the rest of the way
   with a time constant of 0.21 us at tt and 0.33 us at slow. MSS1 stays
   open during charge, because the bias generator needs 0.5 to 0.8 us to
   start and would otherwise pull the replica low. Settle ends after the
   Bias state at tt and slow, which moves the frequency by only 8 ppm
   (below). Both pulses are low at DC with en high, so every operating point
   sees the filter as drawn.

   The table gives the start-up from en in the start-up deck (vco_start.sp,
   band 4, vtune 0.9 V, tank damped by 20 Ohm so that the 4 us run is
   short), with times after en and the gate's error against the bias line
   at the end of the run. The tail current's error follows from MT1's gm/I
   (15.8 /V at tt, 13.5 /V at slow and 17.9 /V at fast).

   ======  ============  ===========  ============  ============  ============
   Corner  Charge ends   Settle ends  Gate, 1 us    Gate, 2 us    Tail, 2 us
   ======  ============  ===========  ============  ============  ============
   tt      0.60 us       2.55 us      +0.071 mV     +0.001 mV     +0.002 %
   slow    0.84 us       3.53 us      -0.158 mV     -0.003 mV     -0.004 %
   fast    0.44 us       1.87 us      +0.056 mV     -0.028 mV     -0.050 %
   ======  ============  ===========  ============  ============  ============

   At fast settle has already ended at 2 us, so that row holds the charge
   injected by MSS1.

   With RCH1 at 5.9 kOhm (about 180 uA) the replica ended the charge
   6.6 mV low at slow, and the tail current was still 0.30 % low at 2 us. A
   replica fed from eight times the bias current lands closer, but charges
   only as fast as the bias generator starts, and left the gate 12 mV low at
   1 us at tt.

   When MSS1 opens, its charge moves the gate by -0.025 to -0.028 mV at the
   three corners (0.034 to 0.050 % of tail current), which is +8 ppm of
   frequency at the slow corner's -955 MHz/V and decays with RF1's time
   constant.

   Started from its operating point, the running oscillator (band 4, vtune
   0.9 V, tt, same deck) settles as before, because the start kick moves the
   gate by only 0.62 mV through MT1's gate-drain capacitance. With RF1 at
   210 kOhm that offset decays over tens of microseconds instead of 0.3 us,
   and in the chip the replica and then MB1 absorb it.

   ==========  ===========  ============  ==============  =============
   Circuit     1 to 3 ns    36 to 40 ns   Settling        Gate at 40 ns
   ==========  ===========  ============  ==============  =============
   Before      331.223 ps   331.885 ps    2000 ppm        +0.56 mV
   After       331.223 ps   331.895 ps    2027 ppm        +0.62 mV
   ==========  ===========  ============  ==============  =============

3.13 Start-up pulses after a short disable
   The delays that end the charge and settle pulses (RD1 on CD1, RD2 on
   CD2) discharged only through their resistors when en fell, in about 1
   and 3 us. A disable of tens of ns would leave both delays high, so the
   next rising edge of en would start neither pulse, while MEN1 had already
   pulled the tail gate down, and the gate would then recover only through
   RF1's 11.5 us. MDR1 and MDR2 (W 4 um) now empty both delays while en is
   low. In the start-up deck at tt with the tank held (vco_start.sp, en low
   for 50 ns at 4.02 us), the gate fell 166 mV during the disable, the second
   charge pulse ended 0.60 us after en rose again and settle 2.55 us after
   it, and 2 us after the second edge the gate sat 0.1 uV from its final
   voltage. The first start was unchanged (charge ends 0.62 us, settle
   2.57 us, gate error 1 uV at 2 us).

3.14 Bench CPU over its share of the machine
   The vco bench ran up to two ngspice processes at once, while sign-off
   runs up to eight benches side by side and gives each one core, and it
   took 19.4, 18.3 and 22.6 CPU minutes at tt, slow and fast in a
   clean-clone CI run. Every band at a temperature had its own deck, and
   each deck loaded the kit and the netlist again. The bench now runs the
   points of each step in one ngspice process for each temperature, one
   process at a time. A point sets its band and vtune by alterparam, and
   reset rebuilds the circuit (about 1.3 s of CPU), so the .nodeset from the
   temperature's seed solution carries the point's own bank and vtune
   entries. Before, the later points of a deck were seeded at the first
   point's vtune. The deck keeps abstol at 1e-15, because the varactors'
   charge currents (about 1e-13 A) sit under the default, and a point seeded
   from another vtune could otherwise start unconverged.

   The table gives the bench's time on one machine before (commit 2a2b535,
   run with one process at a time) and after (commit 4f2bb32), schematic.
   Other simulations shared the machine, and the same 40 ns point took
   218 s of CPU in the first tt run and about 170 s in the second, so much
   of the difference is the machine's load. Counted by process, the change
   saves the load of the kit and netlist (about 7 s) for each of the 22
   decks it no longer starts and spends 1.3 s on each of the 46 resets,
   about 1.6 CPU minutes a corner.

   ======  ==========  ===========  ==========  ===========
   Corner  CPU before  Wall before  CPU after   Wall after
   ======  ==========  ===========  ==========  ===========
   tt      25.53 min   25.35 min    21.36 min   21.52 min
   slow    23.48 min   23.54 min    20.67 min   20.73 min
   fast                             26.25 min   26.35 min
   ======  ==========  ===========  ==========  ===========

   Every figure the bench prints is unchanged at tt and slow. The early
   frequencies of the 46 points moved by at most 37 Hz at tt and 56 Hz at
   slow, and the settled range-end readings by at most 7 and 16 Hz, because
   each operating point converges within Newton's tolerance from a slightly
   different seed. At fast the bench was not run in full before the change.

   The transient sets the rest of the time. The three range-end points run
   40 ns at 5.6 ps a step and take about 3 CPU minutes each, and each 3 ns
   point about 14 s, so the bench still takes 21 to 27 CPU minutes a
   corner, well above the estimate of about 21 CPU minutes for all three
   corners. Its sign-off limit is 80 minutes, three times the 26.35-minute
   wall time at fast.

3.15 Band set outside the range at the passives crossings
   The MIM capacitors' corner (2.00 fF/um2 with 0.19 fF/um of edge at tt,
   1.778 with 0.03 at low and 2.231 with 0.35 at high) moves the whole band
   set against the transistors' corner. In the locked corners the two
   partly cancel, but crossed they do not. With the 33 fF bank unit and a
   658 fF CF1, band 15 at 0.4 V settled at 2.9427 GHz at ss with low
   passives and band 0 at vdd - 0.4 V at 3.0329 GHz at ff with high
   passives (vco bench short form on the crossings configuration, commit
   fe62b0c). At ff with high passives band 0 read 2.9505 GHz at 0.9 V,
   16500 ppm under 3.000 GHz, so the band check stopped in FAILED and the
   loop never locked (logic bench on that crossing's band table, commit
   62edfe8), although band 0 holds 3.000 GHz near 1.3 V.

   The bank unit is now 50 fF (4.83 um square, still one 5 um switch a
   unit) and CF1 612 fF (17.3 um square). The larger bank reaches down at
   ss with low passives, and the smaller CF1 lifts band 0 at ff with high
   passives. The table gives the settled range ends before (commit
   fe62b0c and the vco bench runs named in the README) and after (the
   clean-clone CI run of commit e2934d8 at slow and fast, the vco bench's
   short form on commit 8af334c at the crossings), schematic.

   ===============  =====================  =====================
   Corner           range_low              range_high
   ===============  =====================  =====================
   slow             2.7303 to 2.6647 GHz   3.0855 to 3.1450 GHz
   fast             2.8550 to 2.7978 GHz   3.2078 to 3.2595 GHz
   ss_passive_low   2.9427 to 2.8824 GHz   3.2838 to 3.3403 GHz
   ff_passive_high  2.6616 to 2.5986 GHz   3.0329 to 3.0887 GHz
   ===============  =====================  =====================

   The band step near 3 GHz grew from about 17.5 to 27.4 MHz at slow,
   23.4 MHz at tt and 20.0 MHz at fast, which leaves 91.4, 106.5 and
   124.0 MHz of least overlap and 150.9, 195.0 and 245.9 mV of tracking
   margin (same CI run). On the band tables of commit 8af334c the logic
   bench calibrates and locks in band 13 at 0.962 V at ss with low
   passives and in band 0 at 0.887 V at ff with high passives.

   In the same CI run the model bench's worst hk_ceiling figure moved from
   -2.95 to -3.26 ppm (slow), and the agreement bench gave no figure at
   slow (6.99 % on the 33 fF bank). The model bench there read the pump at
   codes 28, 32 and 40. Read at 28, 32, 36 and 40 the slow figure is
   -3.23 ppm (signoff sim on commit 6b7b77c), 9.5 % worse than on the
   33 fF bank. The agreement bench's lost figure came from its start off
   the detector's balance (note 13.11), and it now reads 5.69 % at slow.
   With the divider's loads of note 5.9, the loop locks on transistors at
   both passives crossings (band 12 at 0.820 V at ss with low passives and
   band 0 at 0.891 V at ff with high passives, make crossings on commit
   6b7b77c). The full vco bench there gives 100.4 and 122.3 MHz of least
   overlap and 178.7 and 193.1 mV of tracking (signoff sim on commit
   d57346c).

3.16 Runs stopped at the divider's enable edge
   With the 50 fF bank, ngspice stopped runs with "Timestep too small" a
   few fs before a corner of the PWL source that enables the divider,
   after the varactor model's cosh overflowed: three of the vco bench's
   points (band 1 at 0.4 V and band 8 at 0.9 V at tt, band 3 at 1.4 V at
   ff with high passives, commit 2930df5), and in the CI run of commit
   460bafb the lock bench's search at fast, on every retry, and the
   agreement bench's oscillator run at fast. ngspice shortens the step to
   land on a breakpoint, and the varactor's charge, a log-cosh of its
   voltage, took a Newton step out of range in that short step. The enable
   is now a B source, vdd (1 + tanh((t - t0) / tau)) / 2, with the same
   mid-point and no breakpoint, in the vco, lock, agreement, noise and
   model oscillator decks. The lock deck of fast and the agreement deck of
   fast from that CI run ran through with it, the lock deck also with its
   enable level set by alterparam and reset.

   The vco bench also runs a point that ngspice stops once more, in a deck
   of its own at 0.9 times the time step. The trapezoidal period error
   falls with the square of the step. From the 1.13 ps that 25 instead of
   50 steps a cycle add at tt (section 13), it is about 0.38 ps at 50
   steps, so a retried point reads about 0.07 ps (about 220 ppm) shorter
   than at the bench's own step.

3.17 Bank switches of 7.5 um that stopped transients
   With the 50 fF unit the bank switches first grew to 7.5 um a unit, to
   keep the on-resistance times capacitance of the 33 fF unit. In the
   clean-clone CI run of that schematic (commit 2f7b8ef) six transistor
   runs stopped with "Timestep too small" after the varactor model's cosh
   overflowed: the lock bench's search at fast, the model bench's
   oscillator runs at slow, and the agreement bench at tt, slow and fast.
   The kit's varactor overflows in some Newton steps with every bank
   (nine times in the model bench's slow deck of the 33 fF bank, which ran
   through), but with the 7.5 um switches the steps no longer recovered.
   The failing decks of the model bench at slow and the agreement bench at
   slow and fast stopped again when rerun, ran through with 5 um switches,
   and with the 7.5 um switch split in two fingers one of the two still
   stopped. The switches stay at 5 um a unit, so the on-branches' series
   resistance times capacitance is 1.5 times that of the 33 fF bank. The
   5 um switches alone did not end the stops at the divider's enable edge
   (note 3.16).

4. Detector and pump
====================

4.1 PMOS headroom in the pump
   pfet_01v8 has a threshold near 1.0 V, so the cascoded DAC had no headroom
   and the up current fell 3 % by vctrl 1.4 V. The PMOS DAC, cascodes,
   switches and follower use pfet_01v8_lvt.

4.2 No low-threshold PMOS at L 0.15 um
   Netlisting failed with "could not find a valid modelname". The steering
   switches use L 0.35 um.

4.3 Slow edges and crossing skew
   dfrtp_1 driving the output splitters gave 200 ps edges and 45 to 60 ps of
   up/up_b skew. dfrtp_2 and inv_4 output stages brought the skew to 30 ps.

4.4 Reset delay too long
   Two buf_1 in the reset path gave 265 ps with the stronger flip-flops. One
   buf_1 gives 207 to 213 ps at tt. The slow corner still gives 289 to
   292 ps, over the 250 ps of the plan.

4.5 Operating point with the dn flip-flop set
   At the fast corner the operating point latched the dn flip-flop high and
   parked the dummy node at the rail. The detector is held in reset by its
   enable at the operating point, the dummy node has a nodeset in the block
   deck, and the follower tails went from 12.5 to 25 uA each.

4.6 Low slope with fb leading
   The charge slope with fb leading was 8 % low with a 1.3 pF capacitor on
   the dummy node. 5 pF brought it to 185 to 190 uA.

4.7 Static phase offset in the loop
   The pump delivered +7.5 fC at zero phase error at tt, from switching
   transients and the 47 ps longer dn pulse, so a settling run with spread
   off locked with fb 57 ps ahead of ref. With spread on, the MASH phase
   pattern spans about -360 to +480 ps every few cycles, and the detector's
   16-cycle means settled at -100 to -145 ps, outside the +-100 ps lock
   window. A 1 uA bleed from vctrl to vss, mirrored from the pump's bias at
   1/25 of the reference diode, cancels the charge at zero error. The block
   deck then gives -2.3 fC at zero error and a zero crossing at +11 ps.

4.8 Up current off for tens of us after a code change
   Each cascode gate was selected by a single W 0.42 um pass device that
   worked in subthreshold, so after a step from code 31 to 32 at slow and
   125 C the 32-unit up cascode gate had moved only from 1.710 V to 1.674 V
   in 2 us. The cascode gates are now static at vcp and vcn, and each unit
   is steered by its own select switch either to the output path or to a
   dump (up units to vss, down units to vdd). No bias node moves on a code
   change, and the currents settle within 10 to 50 ns. The unselected units
   keep running, so the pump draws 683 uA at tt.

4.9 Headroom lost in the select switches
   The first select switches cut the up current by 2.1 % at 1.4 V (tt) and
   3.4 % at 1.31 V (slow), and the down current by 2.5 % at 0.4 V (slow).
   The selects were made four times wider, and the output switches were
   doubled (48 um up, 8 um down).

4.10 A zero-current state reached from a supply ramp
   The pump has a state with ibias at vdd and vcn at 0, and a supply ramp
   lands in it (the first pump had the same state). An NMOS follower from
   ibias to vcn (W 0.42 um, L 1 um), 0.2 V off in operation, starts it.

4.11 Ringing between time points in the pump step bench
   Trapezoidal ringing of +-2.4 uA between time points in the ammeter
   currents made the error depend on the sample point, up to 4.5 %. The
   bench averages over 20 ns centred 200 ns after each step.

4.12 Heavier switch gates at the detector outputs
   The wider output switches load the detector's inv_4 stages more. The
   up_b to up skew grew to 62 to 105 ps, the reset delay at slow to 306 to
   341 ps, and the charge at zero phase error at slow to +7.2 fC (a zero
   crossing near -36 ps, inside the 100 ps lock window). It is left as is.

4.13 Weak up switch drivers
   At slow the inv_4 stages drove the 48 um up switches, about 190 fF with
   their route, in edges of about 120 ps, and up_b fell 105 ps before up
   rose. Both up switches were on together for that time at every pulse
   start. The last stage of each up path is now an inverter with the inv_16
   sizes as two devices (W 10 um and 16 um hvt, eight fingers each), behind
   an inv_4, which costs four transistors in simulation where the cell
   costs 64. The detector and pump deck at slow gives a skew of +24 ps.

4.14 Charge that the pulse widths do not explain
   At zero phase error at slow, the first detector's pump moved +7.2 fC a
   cycle, bleed included, where its up and dn widths at vdd/2 and its static
   currents give -23.8 fC. The dn switch conducts only above about 1.25 V,
   because its source sits at 0.6 to 0.7 V, so it conducts for less than
   its width at vdd/2 on slow edges. Each edge of the 48 um up switch also
   draws or returns its channel charge through vctrl in spikes of about
   450 uA, and the two halves do not cancel exactly. With the drivers of
   note 4.13 the gap is 14 fC a cycle. A half-size dummy switch on vctrl,
   driven in antiphase, moved the charge at zero error by less than 0.5 fC
   and was not kept. The loop cancels such a charge by a static phase
   offset (about -46 ps at slow), and the lock bench measures it (note
   7.21).

5. Divider
==========

5.1 P applied straight to the 2/3 cells
   With P taken by the cells directly and fb from the last cell, ratios 25 to
   30 counted wrong at 3.6 GHz with P changing every cycle. One cycle's swallow
   decisions spread over 14 or more input periods, p3 first and p0 last, and
   straddle any output edge. An internal P register, loaded by the cell-2
   modulus output, and fb taken from that output fixed it. The word launched
   at fb edge k now sets the cycle that starts at edge k + 2.

5.2 Speed-up that broke the slow corner
   A larger converter and an early clock for the swallow flip-flop passed
   4.2 GHz at tt but miscounted odd ratios at the slow corner at 3.6 GHz. The
   cause was not found. The first sizing, which passes all three corners at
   3.6 GHz, was restored.

5.3 Ideal delay line in the block deck
   An ideal transmission line used to delay P caused "timestep too small".
   Kit delay cells selected by resistor taps replace it.

5.4 Sub-schematic symbols not found
   xschem did not find the divider's sub-symbols by bare name with the kit's
   rcfile. The top schematic names them by their path from the repository
   root, where the Makefile runs xschem.

5.5 No defined state at DC
   The divider's state was left to the operating point. The CML cell's
   latches, the converter's cross-coupled stage and the static flip-flops of
   cells 3 and 4 and the P register are bistable, and a TSPC cell's qb node
   floats while its clock is low. In the oscillator decks the solver's first
   singular pivot was at ibias_mmd, and at tt, -40 C the operating point
   failed. The enable now parks every stage while it is low: a switch
   grounds the tail mirror, so both outputs of each CML latch sit at vdd,
   the converter's first inputs are pulled to opposite rails (clk2 low), a
   small PMOS holds each TSPC qb high (q low), and the kit flip-flops are
   sky130_fd_sc_hd__dfrtp_1, reset by the enable. With the divider's enable
   low, the deck of the vco bench at band 6 and vtune 0.9 V converges from
   scratch without rshunt at tt, slow and fast at -40 and 125 C, in 4 to
   15 CPU s, with the bandgap reference at 1.226 to 1.230 V. Parked, the
   divider draws about 70 uA, most of it through the converter's bias
   resistors. After en rises the tail mirror charges for about 13 ns, clk2
   starts 13.5 ns and fb 21.4 ns after the edge (tt and ss, -40 C, 1.71 V,
   3.6 GHz), and the first cycle counts 16, the P register's reset word.
   In the oscillator deck at tt, -40 C (2.99 GHz) fb starts 21.5 ns after
   en, and its first two cycles count 16 and 30.

5.6 Converter stuck at ss, -40 C and 1.71 V
   The first inverter (W 1 and 0.5 um) swung 0.54 V at 1.8 GHz, and the
   cross-coupled keeper (W 0.5 and 0.42 um) then held c1 low and c2 high
   against the second inverter, so clk2 never moved and cells 2 to 4 stood
   still. With the inverters enlarged and the keeper lengthened to 0.5 um,
   clk2 swung fully but still skipped a cell-1 cycle after each swallow at
   3.7 GHz, and the divider counted 40 and 44 for ratios of 28 to 31. The
   keeper's hysteresis and too little gain were the cause. Without the
   keeper the divider still counted 33 to 38, and with a third inverter but
   the keeper kept it counted 31 throughout. The keeper is gone, the first
   inverter is W 5 and 2.5 um, the second W 3 and 1.5 um, and a third (W 2
   and 1 um) on the c1 side drives the clk2 inverter, while a dummy of the
   same size loads c2.

5.7 Self-bias resistor in high_po
   The converter's self-bias resistors moved from xhigh_po (73.5 kOhm at
   tt) to high_po. At 31 kOhm (L 30 um) the first inverter's swing at
   4.0 GHz and ss, -40 C fell from 0.90 to 0.70 V, and at 10.9 kOhm to
   0.27 V, through the lower value and the longer resistor's capacitance on
   the inverter's output. Biasing the inputs from a replica inverter instead
   freed that output, but the mean of its swing then drifted off the next
   stage's threshold and clk2 reached only 0.72 V. The self-bias stays, in
   high_po at L 40 um (40.9 kOhm at tt), with the larger first inverter.

5.8 Late launch past the next fb edge at ff and 1.71 V
   The bench sizes its late-launch chain from kit cell delays measured at
   each corner's own supply and temperature. At ff with 1.71 V the cells are
   slower, so at 4.3 GHz P reached the divider after the next fb edge (about
   7.1 ns against a 6.26 ns bound). Its change then showed 0.5 to 1.4 ns
   after that edge, the correction shortened nothing, and the run at 125 C
   stopped on words out of the ring's order. A passing late run whose
   arrival lies more than half a cycle before the chain's prediction is now
   taken to have landed a cycle late, a passing late run whose words leave
   the ring's order is never accepted, and either runs again with its chain
   corrected, with one more rerun allowed for the correction to settle.
   This is not enough at ff, 125 C, 1.71 V: each coarse stage there is
   slower than the fast corner's figure, so the third run's chain of 14
   stages still brought P 192 ps past its bound, and the crossing has no
   late-launch figure. The early launch counts right to 4.3 GHz at both ff
   crossings at 1.71 V.

5.9 CML swing lost with low resistors at ss and 125 C
   At ss, 125 C and 1.71 V with the resistors and capacitors at their low
   corner, lilac_mmd counted no cycle from 2.9 to 3.6 GHz and missed cycles
   up to 4.3 GHz (mmd bench on commit 2f7b8ef and again on eadb909), so the
   loop could not lock there. The CML loads (high_po, L 1.05 um) fell to
   1.74 kOhm, and the tail mirror, whose drain sits near 0.15 V below the
   clock pair, gave 186 uA instead of its nominal 250 uA. The latch held
   only 0.23 V of differential swing at DC against 0.35 V at the slow
   corner, the hold pair no longer steered fully, and the latch worked only
   dynamically at the top of the range. The loads are now L 1.6 um
   (2.56 kOhm at tt, 2.22 kOhm at ss with low resistors), which gives about
   0.39 V there and 0.47 to 0.58 V at the other corners. With them the
   divider counts right at 2.9 GHz at ss with low passives (block deck of
   the mmd bench's point) and at 4.3 GHz at tt, slow, fast and both passives
   crossings (mmd bench, signoff sim).

6. Logic
========

6.1 Presets lost in the cosimulation wrapper
   Presets written while the reset synchronizers were still asserted were
   overwritten by reset values. The wrapper releases both synchronizers in
   the same step as the presets.

6.2 P driven unknown after a long output delay
   With a long P delay the delayed copy of P started unknown. It now starts at
   the reset value, 14.

6.3 MASH sum-error check compared the wrong cycle
   The first modulator test compared P with F of the same cycle, while P
   carries F from two cycles earlier, and reported errors up to 3.58. The test
   compares against F delayed by two cycles, and the bound is 2.

6.4 Reference edges lost in the loop model
   The loop model of the logic testbench advanced its clock by a 50 ps
   settle step past reference edges, so some reference periods read 20 to
   30 ns, the counts read up to 4 high, and the slow corner picked band 5.
   The settle wait no longer moves the model clock.

6.5 Hand-off to N = 30 with a residue
   Handing over to the fixed ratio with the MASH residue anywhere in
   (-1, 0] made the loop's phase-step response dip by 412 ppm and then
   overshoot by 73 ppm. The register stop now ramps F by the remaining
   area, chosen so that the first accumulator reaches exactly 0 when the
   ramp ends, and N = 30 takes over with no residue and no flush.

6.6 A 29 at every spread start
   The MASH started from cleared accumulators without its carry, so the
   first ratio was 29, a step of -1 division at each start and a residue
   offset of -1. The idle MASH state is now the state at F = 16384.

6.7 MASH noise at the end of the stop ramp
   With F close to 16384 the MASH noise put the end of the ramp 8.8 ppm above
   nominal. The deficit from N = 30 is held at no less than 5 LSB until the
   ramp area runs out, which leaves +2.5 ppm after the hand-off (loop model,
   tt).

6.8 Testbench divider running free
   The cosimulation smoke test ran its divider at a fixed 3 GHz. With the
   lock detector in the logic, lock dropped after about 9 us and the wait for
   a cusp hung. The testbench divider follows the ratio.

6.9 A closing-phase sweep that never slipped
   Closing in the calibrated band, the first sweep of the closing phase never
   slipped a cycle, so it did not test the restart of the lock count. The
   sweep closes one band away from the calibrated one.

7. Closed-loop bench
====================

7.1 Logic outputs absent at the operating point
   d_cosim passes new outputs to ngspice only when one of its inputs changes,
   so every logic output reads 0 at the operating point and until the first
   clock edge. The lock bench holds the buffered controls at their preset
   levels with `.ic` for the operating point, and a power-on input edge at
   about 2.5 ps makes the logic drive them from then on.

7.2 Controls collapsed for the first nanosecond
   d_cosim delays every output by 1 ns unless its delay parameter is set, so
   the preset controls fell to 0 for about 1 ns after the operating point.
   The analog enable dropped with them, the bias generator restarted, and
   the pump ran with a collapsed bias for the first cycles. The first
   transistor run reported a correction of the wrong sign (vctrl rising while
   the divider led). The cosimulation now has a 10 ps delay, the power-on
   edge comes at 2.5 ps, and the P outputs carry an explicit 400 ps for the
   logic's clock-to-output and routing.

7.3 Icarus and Verilator in one ngspice process
   Only one Icarus simulation fits in an ngspice process, so the behavioural
   divider was built with Verilator. With the Icarus logic beside it, ngspice
   ended in a segmentation fault. The behavioural divider therefore runs only
   in its own deck without the logic, and the lock bench refuses it.

7.4 Behavioural oscillator measured on the wrong nodes
   The first oscillator search measured the frequency across lp and ln, which
   the behavioural oscillator does not drive, and read 22 GHz. The search now
   measures across outp and outn, which every oscillator drives.

7.5 A floating bias output crashed ngspice
   A first behavioural check deck left one 25 uA bias output unloaded. The
   node voltage ran away and ngspice ended in a segmentation fault rather than
   an error. Every bias output is loaded in every deck.

7.6 The whole transistor loop needs hours for 3 us
   One iteration of the whole loop took 5 to 8 ms, about 4 iterations a time
   step, at 50 steps an oscillator cycle. The kit's FET models carry body
   resistor networks (rbodymod 1) and series resistances, so each transistor
   adds several nodes. 3 us would need about 2 CPU hours at tt. The lock bench
   therefore uses the two-run replacement: ten reference cycles on
   transistors and a 3 us settling run with fitted oscillator and divider.

7.7 Phase error read across unequal buffers
   The first settling run read the phase error between ref_clk, behind the
   detector's clkbuf_4, and fb at the detector's pin, ahead of its own
   clkbuf_4, and reported a residual of -152 ps. The error is now read at the
   two flip-flop clocks, ref_clk and the buffered fb.

7.8 The divider's first cycle is partial
   The divider's flip-flops take an arbitrary state at the operating point,
   so its first output cycle was 5.7 ns long. A detector enabled from the
   start then saw a 6 ns error at the second edge. The logic wrapper enables
   the detector at the first falling edge of clk_div, and the settling run
   aligns the reference to the second divider edge.

7.9 Divider latency assumed as one cycle
   The first transistor run compared each divider cycle with the P word
   launched at its own start edge and found 8 of 10 cycles wrong. The counted
   ratios matched the words launched two edges earlier exactly, as the
   divider's internal P register makes it. The bench compares against that
   latency, and the behavioural divider of the settling run has it too.

7.10 Reference generated inside the logic simulator
   To start the loop in lock without an alignment run, the reference was
   made for a while by the logic wrapper, a fixed time after the second
   divider edge. In a 3 us settling run it lost a whole cycle twice (periods
   of 20 ns at 2.26 and 2.84 us): d_cosim does not deliver every output that
   comes from a delay inside the Verilog. Each lost edge gave a 150 mV dn
   pulse, and the phase error wandered by 200 ps, which read as a failed
   lock. The reference is a pulse source again. The settling run finds the
   second divider edge in a 30 ns run with the reference held off, and the
   transistor run starts its reference at 15 ns.

7.11 P = 12 seldom seen at mid-sweep
   At mid-sweep F is 15247, and a MASH 1-1 gives y = -1 (P = 12) in about
   0.13 % of cycles there. A 300-cycle settling run shows 13, 14 and 15. The
   modulator test shows all four values over whole profiles.

7.12 Counting window on an oscillator edge
   At the fast corner the divider's edge fell 22 ps before an oscillator
   edge. Counting oscillator edges between divider edges then moved one edge
   from cycle to cycle with a few ps of timing noise, and two cycles read 30
   and 29 where 29 and 30 were right. The count now takes the divider's
   delay from the oscillator as a circular mean and opens each window half a
   period away from the oscillator edges.

7.13 Correction paired with the wrong divider edge
   The correction check paired the first reference edge with the nearest
   divider edge. At the fast corner the detector had already seen the
   divider edge 7.8 ns before it and lowered vctrl, while the nearest edge
   was 2 ns after it, so a right correction read as wrong. The check now
   takes the last divider edge ahead of the reference, after the divider's
   first edge, as the one the detector saw first.

7.14 Search deck without C3
   The oscillator search loaded vtune with nothing, while the loop has C3
   and the varactor bias on it, so the loop's oscillator ran 0.22 % slow at
   fast and the phase deviation of the transistor run read 270 ps. The
   search deck carries C3 and the top level's wire loads, and the period
   shift between search and loop is now -0.04 to -0.12 ps.

7.15 Slow divider start at the slow corner
   The operating point left the divider's P register at 0 and its first
   edge at 11.6 ns, so a 24 ns start-point run held no whole cycle. The run
   lasts 32 ns.

7.16 First P word raced the divider
   A divider load 0.7 ns into the transistor run raced the logic's first P
   word at slow and counted 31 where 29 was given. The snapshot places the
   divider edge 2 ns into the run.

7.17 Time step too small with xtrtol=2
   With xtrtol=2 the transistor run stopped at about 106 ns with "timestep
   too small" (a varactor node at tt, band3 at slow). The transistor run
   keeps the default; the settling run uses xtrtol=2.

7.18 Bands switched inside one transient
   Stepping band and vtune by PWL inside one search transient to save
   operating points gave no frequency change within 4 ns of a band switch,
   because the bank's switch nodes are biased through xhigh_po resistors
   and settle slowly. The search runs one transient a point.

7.19 Correction predicted through the nominal filter
   The correction check predicted the change of vctrl through the nominal
   R1, C1, C2, R3 and C3. At slow the MIM capacitors are about 12 % larger
   (2.231 against 2.00 fF/um2) and the correction read 0.686 of the
   prediction, under the 0.7 floor, while tt read 0.779. The bench measures
   the filter's step response at its corner (10 uA into a copy of lilac_lf
   with the top level's wire loads, less a quiet copy) and predicts through
   it. In a development run at tt the measured filter responded about 11 %
   less than the nominal one 50 ns after a step.

7.20 Cosimulation time reversals passed unseen
   The log check looked for error lines with Tcl's \b, which is a backspace
   in a Tcl regular expression, so no "Error:" line was ever caught. With
   the word boundary fixed, every lock run stopped on "time reversal in
   Icarus Shim VPI": ngspice rejects a step after the logic has advanced,
   and the logic cannot step back. The shifts are 1 to 85 ps, while the P
   word leaves 400 ps after an fb edge and may arrive from 0 ps on. The
   bench counts the reversals, prints the largest, and fails a run with one
   over 200 ps.

7.21 Correction predicted from the widths alone
   The transistor run moved vctrl by 0.693 (slow) to 0.782 (tt) of the
   change predicted from its pulse widths and the pump's static currents,
   because each cycle carries the charge of note 4.14. The bench now runs
   one cycle of detector and pump at its corner with the edges together,
   takes the charge beyond what the widths and static currents explain, and
   adds that charge at the end of every pulse of the prediction. It reads
   +5.2 fC a pulse at tt and +3.9 fC at slow, and the correction reads
   0.874 at tt and 0.822 at slow.

7.22 Operating point by gmin stepping
   The transistor run's operating point took 130 to 270 s, because Newton
   from the .ic alone failed and ngspice went through gmin stepping, and at
   fast through source stepping as well. Seeding groups of nodes from a
   solved run showed that the pump and the filter sufficed at tt and slow,
   while fast also needed the oscillator, the output buffer and the top
   level's nodes. The run is now seeded by .nodeset, the oscillator and the
   output buffer from the start point (same kick on the tank) and the rest
   from the first solution of the settling deck's alignment run, and its
   operating point takes a few seconds at every corner. A .nodeset on the
   varactors' internal nodes stops ngspice under KLU ("KLU mode cannot
   create a new element"), so those nodes are left out.

7.23 Oscillator points one after another
   The search ran its points in sequence, one operating point each, about
   six minutes before the start point. The points now run side by side, one
   ngspice each.

7.24 Settling run on the critical path
   With the search shortened, the settling run (about 19 CPU minutes at tt)
   set the bench's wall time. At xtrtol=4 it takes 24 % less time than at
   xtrtol=2. Over the whole run at tt the single-cycle phase errors moved by
   up to 18 ps and the settling time stayed at 1.446 us.

7.25 Transistor run at a tighter tolerance than its search
   XSPICE devices force trtol to 1 in the transistor run, while the search
   decks carry none and run at the default of 7, and the phase check
   predicts from the search's oscillator frequency. At fast the transistor
   run rejected 7,600 time points and took 17 CPU minutes, and in a
   clean-clone CI run the bench took 23.1 minutes, over half of its 45. The
   run now sets xtrtol=7. It rejects almost no time points and takes about
   11 CPU minutes at every corner, its oscillator period lies within 0.01 ps
   of the search's (-0.03 to -0.13 ps before), and the phase deviation fell
   to 22 to 33 ps. The "timestep too small" of note 7.17 did not return at
   any corner.

7.26 Start point and its neighbours in sequence
   The alignment run, the pump's DC deck and the 32 ns start point ran one
   after another ahead of the transistor run. They now run side by side,
   and the start point stops at 24 ns and runs again to 32 ns only when it
   holds no whole divider cycle, which happens at slow, where the first
   divider edge comes at 11.6 ns.

7.27 Search points from a cold operating point
   Every oscillator point of the search found its operating point from
   nothing, 2,058 Newton iterations and about half of its CPU at tt. The
   first point (band 0) now runs alone and every later point starts from its
   solution (varactor inner nodes left out): 57 iterations, 40 s down to
   21 s a point, the same frequency to every printed digit. At fast the
   first Newton attempt meets a singular matrix at xbias.xl and falls back
   to gmin stepping with or without the start values, and the cause was not
   found.

7.28 Start point after a seeded search
   Seeded from band 0's solution, the divider's P register started at 0,
   so the cycle after the first edge counted 16 and the 24 ns start point
   held no whole cycle, which cost a 32 ns rerun (295 CPU s at tt). The
   bench now starts the four kit flip-flops whose data pins are p3 to p0
   at the preset word 14, so 24 ns suffices at every corner. If it cannot
   find them it runs 32 ns and says so.

7.29 Filter, charge and settling steps
   The filter run now steps by up to 100 ps (49 s down to 6 s of CPU, the
   step response within 56 nV of a 40 mV peak) and the charge run by up to
   10 ps (50 s down to 28 s, pulse charge 5.42 to 5.44 fC; 50 ps read
   6.06 fC and was not used). The settling run uses xtrtol=7 like the
   transistor run, with 18 % fewer Newton iterations at tt. Its settling
   time at slow moved from 1.49 to 1.64 us, because near settling the
   16-cycle mean falls only about 25 ps every 100 ns, and the 2.5 us record
   still holds 22 cycles after settling beside the criterion's 64. A
   reltol of 2e-3 moved phase errors by up to 80 ps and was not used.

7.30 Search decks with the former C3
   The oscillator decks of the lock bench (lock_osc.sp, an ideal 2 pF on
   vtune) and of the model bench (model_osc.sp, the kit capacitor at
   30 x 33 um) still carry C3 at its former 2 pF after C3 became 0.8 pF
   (design note 2.11). In the CI run of commit 3b7ae48 the transistor run's
   oscillator period then sat 0.29 ps (tt) and 0.22 ps (slow) below the
   search's (0.32 ps at fast), where it had been within 0.01 ps, and the
   phase deviation of the lock check rose from 24 to 76 ps at tt, from 33
   to 54 ps at slow and from 22 to 92 ps at fast, still inside its
   100 ps. The decks must take C3 from the filter's schematic.

7.31 Ideal filter parts on vtune
   The search deck loaded vtune with an ideal 4 kOhm and 2 pF in place of
   the filter. It now holds lilac_lf itself with the force switches open,
   and the bench source drives vctrl through a 30 kOhm high_po resistor,
   which carries no current at DC. vtune then sees R3, C3 (0.8 pF), C2 and
   the varactors as in the loop, and the top level's wire loads on vctrl
   and the window nets are added.

7.32 Tank kicked about vdd/2
   The 0.2 V kick on the tank was centred on vdd/2 (0.90 V at tt), while
   the tank oscillates about 0.98 to 1.02 V, so the common mode stepped at
   start and moved charge into the oscillator's bias nodes. A 3 ns probe
   from a kick about vdd/2 (band 0 at 0.9 V) now gives the common mode at
   the corner, every search point starts about it, and the start point and
   the transistor run start about the common mode measured at the chosen
   band. At tt the probe read 0.991 V and band 8 at 0.9 V 1.026 V.

7.33 Varactor overflow in the first operating point
   The first search point, solved without a seed, printed "out of range
   for cosh" from a varactor in its first Newton steps and then completed
   dynamic gmin stepping. The log check now accepts that line only when a
   stepping method completes after it and before the transient starts, and
   every run that holds the bias generator checks its reference (xbias.vref,
   1.10 to 1.35 V) after the operating point.

7.34 Varactor charge on vtune at start
   With the oscillator's repaired bias (tail gate on 49 pF, ladder on
   high_po), the tail gate holds 0.6976 V and the ladder top 1.777 V from
   the first ns after the kick, and the tank's common mode is steady from
   2 ns. What still moves is vtune: as the swing builds, the varactors push
   charge onto it, and at tt (band 8, 0.9 V, search deck) it read 0.925 V
   at 1 ns, 0.911 V at 8 ns and 0.901 V at 100 ns, draining through R3, C2
   and R1. The period moved from 334.20 ps at 2 ns to 334.41 ps at 30 ns
   and 334.45 ps at 100 ns, and in the first transistor run on the repaired
   oscillator the phase deviation read 59.3 ps and the correction gain
   0.794, because the prediction counts only the pump's charge. Band 0 now
   measures that step, every later point and the transistor run start vtune
   that far below vctrl, and the chosen band's point at 0.9 V corrects it
   once more for the start point. The step reads +35 mV at tt and +36 mV at
   slow, the curve points then sit within 5 mV of their sources, and the
   phase deviation fell to 6.3 ps at tt and 13.8 ps at slow.

7.35 Tuning curve read before the varactor bias settled
   With vtune started below vctrl, the transistor run's period still fell
   from 333.51 ps at 1 ns to 333.31 ps at 7 ns while vtune stayed within
   2 mV, as the varactors' bias nodes settled through their 4.25 kOhm
   resistors. The curve points, read over crossings 4 to 11, then lay about
   2.9 MHz below the start point, read over crossings 10 to 30, and at tt
   the curve fell by 0.6 MHz between the start point (0.885 V) and 0.9 V,
   which the settling run's fitted oscillator took as a negative gain. The
   curve points are now read over crossings 10 to 20 (7.5 ns runs), past
   that settling.

7.36 P register of reset flip-flops
   The divider's P register moved from dfxtp_1 to dfrtp_1, whose latch
   nodes have other names, so the seed of the register was empty and the
   start point ran to 32 ns. The seed now knows the latch nodes of both
   cells (dfrtp_1: a_1108_47# and a_761_289# follow Q).

7.37 Search operating point at fast with the parked divider
   With the divider that parks on its enable, the first search point at
   fast (ff, -40 C) failed its operating point: gmin and source stepping
   failed at a varactor node and the transient fallback drove vtune to
   -1.77 V. The divider runs through the search's operating points as in
   the loop, but when the probe fails the search now parks the divider
   (its enable held low through the operating point, rising 0.1 ns into the
   run), reads the start point over crossings 80 to 110 of a 44 ns run,
   after the divider has started, and leaves the P register unseeded. The
   curve points are then read while the divider's tail mirror still
   charges. With the divider's enable on a buffer of its own the probe
   converged at fast in the next run, so the fallback was not taken there.

7.38 Search operating points at the cold crossings
   At ss, -40 C and 1.71 V the operating point of band 15 at 0.9 V, seeded
   from band 0's solution with the divider running, failed gmin stepping,
   source stepping and the transient fallback (singular matrix at
   xvco.xcvp4.p2). At ff, -40 C and 1.71 V the chosen band's point at
   1.3 V failed the same way. Both points converged by true gmin stepping
   with the divider parked, seeded or not. With the divider running and no
   seed the ff point failed, and the ss point converged only when the P
   register was left unseeded as well. A point whose operating point fails
   is now made again with the divider parked (enable low through the
   operating point, rising 0.1 ns into the run), seeded and then unseeded.
   A start point made that way runs 44 ns and is read over crossings 80 to
   110, after the divider has started and its P register has loaded the
   preset word from the bus. A curve point made that way is read while the
   divider's tail mirror still charges.

   With the retry the bench locks at both crossings. At ss, band 15 was
   made again with the divider parked and seeded, after an unseeded attempt
   with the divider running that the bench no longer makes (77 s of CPU in
   the figure below). At ff the chosen band was 11 and every point
   converged with the divider running.

   The following table gives the lock bench's figures at the crossings
   before note 7.39.

   ==================  ============  ============
   Figure              ss, -40 C     ff, -40 C
   ==================  ============  ============
   band                3             11
   lock point          0.870 V       0.928 V
   settling time       1.357 us      1.516 us
   phase deviation     6.3 ps        20.8 ps
   correction gain     0.837         0.733
   CPU time            26.7 min      25.8 min
   ==================  ============  ============

7.39 Filter step response without the varactors
   The filter deck that gives the predicted change of vctrl carried only C3
   (0.8 pF) and 20 fF of wire on vtune, while the loop's vtune also carries
   the oscillator's varactors. In the tt transistor run the charge through
   R3 (taken as 4 kOhm), fitted against the mean of vtune, gives 2.38 pF on
   vtune, about 1.56 pF beyond C3 and wires, and the oscillator with its
   tank at rest reads 1.60 pF on vtune at band 8 and 0.96 V. Each copy of
   the filter in the deck now carries an oscillator at the chosen band,
   enabled with its tail unbiased. The deck's CPU time rises from about 1.4
   to 6.7 s. Recomputed from the records of the runs before the change, the
   correction gain rises from 0.750 to 0.799 at tt, from 0.759 to 0.800 at
   slow, from 0.737 to 0.792 at fast, from 0.837 to 0.884 at ss, -40 C and
   1.71 V and from 0.733 to 0.785 at ff, -40 C and 1.71 V, and the phase
   deviation is unchanged.

   The following table gives the lock bench's figures with the loaded deck.
   The former deck's gain is recomputed from the same run's record. At ff,
   125 C and 1.71 V the former deck would have failed the correction check.

   ==================  ============  ============  ===============
   Figure              tt            slow          ff, 125 C
   ==================  ============  ============  ===============
   band                5             2             9
   lock point          0.867 V       0.916 V       0.884 V
   settling time       1.446 us      0.727 us      1.356 us
   phase deviation     8.0 ps        11.6 ps       17.6 ps
   correction gain     0.811         0.801         0.751
   former deck's gain  0.760         0.760         0.699
   CPU time            20.0 min      15.8 min      17.5 min
   ==================  ============  ============  ===============

7.40 Search transient stopped at its last step at fast
   At fast (ff, -40 C, 1.89 V) the search chose band 9. Seeded with the
   divider running, the operating points at 0.5 and 0.9 V failed as in note
   7.38, and 0.5 V converged with the divider parked. At 0.9 V the parked
   point, seeded and unseeded, converged and measured its crossings (cm
   1.051 V, vtune 0.901 V), but its transient stopped at 7.49999 ns of the
   7.5 ns run with "timestep too small" after a cosh overflow in the
   varactor xvco.xcvn4. The log check counts that line, so the bench fails
   at fast. The failure lies past every measured crossing. The last retry
   of a failed point now runs 2 % longer, so its final step no longer falls
   in the few fs before the stop time. The clean-clone CI run is the first
   run of the lock bench at fast with it.

7.41 Start point without a whole divider cycle at slow
   In the clean-clone CI run of commit 9ef06a6 the start point at slow
   (band 2, 24 ns, P register seeded with the preset word) gave fb edges at
   10.2 and 15.6 ns, 16 tank cycles apart, so the seed had not held and the
   first whole cycle of 30 would have ended after the run. The bench now
   makes such a start point again as with a parked divider, which loads the
   preset word from the bus before its first whole cycle. At 44 ns that run
   was too short at slow: the parked divider's first edges came at 29.5 and
   34.9 ns, still counting 16 from its reset word, so the parked start point
   now runs 60 ns, and the bench then locked at slow (settling 0.71 us,
   14.61 mW, 20.5 CPU minutes, commit ccecea6). The cause of the lost seed
   is not yet found.

7.42 Two ngspice processes at once
   The bench ran its search points one ngspice each, two at a time, and the
   alignment run, pump deck, start point, settling run, transistor run,
   charge run and filter run side by side, while sign-off runs eight benches
   on eight cores and gives each one core. Every run now waits for the one
   before it. The search points run in one ngspice process in pipe mode,
   each point set by alterparam and reset (about 1.5 s of CPU, where loading
   the deck takes 4.4 s), with the .nodeset of the probe's solution fixed
   when the deck is loaded. The probe and an unseeded retry run in a session
   of their own. Seeded points after the first reset converged without gmin
   stepping at tt.

7.43 Start point run past its first whole cycle
   The start point ran a fixed 24 ns, or 60 ns with the divider parked, and
   at slow a 24 ns run without a whole divider cycle was followed by a 60 ns
   parked run (92 and 209 s of CPU in the run of note 7.41). The run now
   pauses every 4 ns from 24 ns on (stop when, resume) and ends at the first
   pause that holds a whole cycle with 0.5 ns after its edge, 60 ns at most.
   A running divider whose seeded register lost its word therefore goes on
   to its next whole cycle, and only a run without one in 60 ns is made
   again with the divider parked. At tt the parked start point ended at
   40 ns.

7.44 Snapshot written at every time step
   The start point wrote the 305 state nodes at every time step, about
   3,600 rows at 24 ns and 9,000 at 60 ns, and the bench read them back to
   take one instant. The session now saves those nodes and reads them with
   meas at the snapshot time, and only lp, ln, fb and the fb clock are
   written.

7.45 Probe operating point at tt with the divider running
   On the present netlist the probe's operating point at tt with the
   divider running failed dynamic gmin stepping, true gmin stepping, source
   stepping and the transient fallback (13, 17, 9 and 53 s), with the former
   deck as well, so the search parks the divider at tt as at ff, -40 C. The
   parked probe converged by true gmin stepping. The cause was not found.
   Once a point has needed the parked divider, every later point but the
   start point now starts parked, so a failed operating point is paid once.

7.46 CPU time with one process at a time
   The following table gives the bench's figures on the schematic after
   notes 7.42 to 7.45 (tt on the working tree of commit 1232429 ahead of its
   last rule of note 7.45, which does not act when the probe parks the
   divider, slow and fast on commit 1232429). They were run one corner at a
   time while other simulations loaded the machine (load about 6 on 8
   cores). The settling deck at slow took 533 s of CPU for the same run that
   took 276 s in the run of note 7.41, so CPU time per iteration was about
   1.9 times that of the earlier runs.

   ==================  ============  ============  ============
   Figure              tt            slow          fast
   ==================  ============  ============  ============
   band                5             2             9
   lock point          0.851 V       0.916 V       0.890 V
   settling time       1.376 us      0.697 us      1.436 us
   phase deviation     15.3 ps       11.3 ps       11.9 ps
   correction gain     0.819         0.801         0.797
   power               17.61 mW      14.63 mW      21.33 mW
   CPU time            27.7 min      24.0 min      31.2 min
   wall time           28.0 min      24.1 min      31.4 min
   ==================  ============  ============  ============

   The bench's time limit in the sign-off configuration is 95 minutes,
   three times the longest wall time in the table, which overstates the
   wall time on an idle machine.

7.47 Search point stopped just before its stop time at ss, -40 C
   At ss, -40 C and 1.71 V (make crossings on commit 6b7b77c) the search
   point of band 4 at 0.9 V stopped with "Timestep too small" at
   7.49999 ns, 10 fs before its 7.5 ns stop, with the divider parked, both
   seeded and unseeded. The third try, 2 % longer, ran through, and the
   bench locked (settling 1.207 us, 14.17 mW), but ngspice's error text in
   its log voids the run for signoff, so the crossing has no lock figure.
   Ending the point on a pause just past its stop time, with the run set
   5 % longer, stopped at the same 7.49999 ns, so the pause also sets a
   breakpoint there, and that change was left out. The cause is still the
   varactor model in a step of a few fs (note 3.16).

7.48 Search point stuck in the transient operating point at tt
   In the clean-clone CI run of commit d57346c, with the divider's loads
   at L 1.6 um (note 5.9), the lock bench's probe converged at tt with the
   divider running, but the next point, band 5 at 0.5 V, failed dynamic
   and true gmin stepping and source stepping (singular matrix at
   xvco.xcvp4.p2) and then ran in ngspice's transient operating point for
   over 40 CPU minutes without an answer, toward the bench's 95-minute
   limit. Only a failed operating point sent the search to the parked
   divider, and this one never failed. The search now parks the divider
   through every operating point, as the fast corner and the crossings
   already did after their probes failed, and the start point always runs
   to the parked divider's first whole cycle (about 50 ns).

8. Lock-bench measurement
=========================

8.1 Settling time on an oscillating record
   A settling time defined only by the sliding means in band at the end of the
   record called a 300 ps oscillation settled, because the oscillation passed
   through zero in its last cycles. A settled stretch must now start at or
   before the first of the last 64 cycles, so a settling time always comes
   with a lock.

8.2 Trailing cycles dropped
   lockmeas::phase_errors dropped reference edges with no matching fb edge
   at the end of a record. It now counts missing and extra edges, and the
   verdict fails on either.

8.3 Nan read as a number
   Tcl accepts nan and inf as doubles, so a garbled table passed the pump
   measurement. The readers reject them.

8.4 Sign of the bench's own mean_value
   The first mean_value of the verdict had a sign error, which its
   known-answer test caught.

8.5 Pause lines read as a failure
   A transient paused by a stop condition prints "simulation interrupted",
   which the log check counts as a failure. lockmeas::session_text drops the
   condition line, the pause request and the interruption that follows them
   from a session's output, and keeps an interruption without a requested
   pause. Its first form read only "13 : condition met" and missed "2171:
   condition met", so the first paused start point at tt failed and was made
   again twice.

9. Phase-domain model
=====================

9.1 Overshoot after a register stop
   After a register stop the 1 us filtered frequency rises 2.4 (Hershey-Kiss)
   and 2.7 ppm (triangular) above 3.000 GHz in the model at tt, so rows
   hk_ceiling and tri_ceiling fail. The stop ramp holds a deficit of 5 LSB
   until its area runs out and then hands off to N = 30, and the loop's 24 %
   peaking overshoots on that last step. Three designs were tried, each run
   through the model at tt (development corner file) over the loops of least
   phase margin and of least and greatest bandwidth:

   1. The MASH ramp with floors of 0 to 16 LSB: 2.0 to 8.7 ppm above nominal
      on one profile or the other (5 LSB, shipped: 2.43 and 2.68 ppm).
   2. A frame modulator taking the last division as 100 events of 1/100
      division, each lowering one slot of a rotating 100-cycle pattern, at an
      exponentially falling rate (commit acadfff): 1.36 ppm.
   3. The same with its last 20 events spaced by a step growing 3/32 each
      (commit f40ec8d): 1.16 ppm on both profiles.

   The 1 us average is the loop's response to whole-number sums of
   (ratio - 30) over 100 cycles, and the last change of those sums is at
   least one division in 100 cycles. Its response rebounds about 0.95 ppm
   above nominal at every tt loop, and a search of up to three further steps
   of either sign, and of the last 20 event spacings, found nothing below
   0.94 ppm. Holding 0 ppm needs a loop whose phase step response does not
   peak.

   The frame modulator was not kept. Its 100-cycle pattern moves the output
   phase by about 52 ps peak to peak (14.5 ps rms) at 1 MHz for the 26 us of
   the frame part, with sidebands near -16.5 dBc at +-1 MHz, where the MASH
   ramp leaves 10 to 15 ps, and it cost 140 flip-flops, all for 1.3 ppm less
   overshoot in rows that fail either way. The rows stay pending with the
   shipped design's figure.

9.2 Depth read from a bottom-cusp start
   A test profile that started at its bottom cusp read 5127 ppm of depth,
   the 4565 ppm step times the loop's peaking. Test profiles start at a top
   cusp, as the modulators do.

9.3 Window past the end of the record
   The driver moved a window that ran past the record back to fit, so the
   periods it averaged were not whole. It now drops the last period.

9.4 Underscores in numbers
   Python's int and float accept 3_0 and 4_200, so a garbled corner file or
   sequence read as valid. Inputs are matched against a plain decimal
   pattern, with tests.

9.5 Test cases that could not fail
   A window check used a start of 4000, a multiple of the 32-cycle period,
   and an acquisition test used an offset too small to slip a cycle. Both
   were changed so that the fault they guard makes them fail.

9.6 Pump sweeps by operating point
   The model bench's first pump deck swept vctrl by .dc, and every point
   started its operating point afresh with gmin stepping, 160 s of CPU a
   temperature. One transient a temperature that steps codes, vctrl and
   pump states takes about 11 s.

9.7 Operating-point overflow in the first Newton steps
   The xhigh_po resistors' voltage coefficient prints an out-of-range line
   for ^ in the first Newton steps of some operating points. The bench's log
   check accepts that line only when a stepping method completes after it.

9.8 Detector and divider runs that ended too early
   At slow the detector deck ended before its second cycle and the divider
   gave no feedback edge within 4 to 7 ns (its operating point leaves the
   first edge at about 10.7 ns). The detector deck runs one cycle from
   reset over 4.5 ns, and the divider's delay is taken from the loaded
   oscillator records, with a 13 ns run at ratio 16 as fallback.

9.9 Loaded tank below the bare one
   The divider, detector and output buffer pull the tank 41 to 53 MHz below
   the bare oscillator. The bench measures that offset at loaded anchor
   points, fits it as a straight line in vtune in 1/f^2 and applies it to
   every bare point (fit error 0.29 to 0.35 MHz at a third anchor).

9.10 Varactor capacitance on vtune
   The varactors and wires on vtune raise the filter's C3 from its 2 pF
   design value to 3.2 to 3.4 pF as fitted, which costs 2 to 3 degrees of
   phase margin. At fast, where R1 and C1 are both low, the least phase
   margin is 50.03 degrees (band 4, lock point 0.44 V, gain count 43,
   code 30).

9.11 Oscillator deck with the former C3 and a kick about vdd/2
   model_osc.sp held vtune through R3 and a 2 pF MIM capacitor after C3
   became 0.8 pF, and kicked the tank about vdd/2. It now holds lilac_lf
   with its force switches open, driven at vctrl through a 30 kOhm high_po
   resistor, and the tank starts about its common mode in oscillation. The
   first run at each temperature probes that common mode with a 3 ns run
   from a kick about vdd/2 and restarts the deck about it (0.982 V at
   27 C, 0.949 V at -40 C and 1.062 V at 125 C at tt). Every run checks
   the bias generator's reference after its operating point.

9.12 Loaded oscillator without an operating point at fast
   At ff and -40 C the model bench's loaded anchor run (load_home.sp)
   overflowed cosh in a varactor through dynamic gmin, true gmin and
   source stepping, and stopped. With the ladder and varactor gate nodes
   seeded by .nodeset and abstol at 1e-15 alone, the first anchor converged
   and the second failed. The divider is now parked through the operating
   point by its enable, which gives it a state defined at DC, and enabled
   from 0.1 to 0.2 ns, as in the noise decks. True gmin stepping then
   completes at both anchors. The parked divider gives no edge inside the
   3.1 ns record, so the divider's delay always comes from its own run at
   ratio 16. At tt it reads 206.9 ps there against 144.0 ps from the loaded
   record, which moves the sampled phase margin by about 0.02 degrees.

9.13 Model bench CPU
   In the clean-clone CI run the model bench took 10.3, 7.5 and 10.1 CPU
   minutes at tt, slow and fast, and the filter_c1_multiplier fault runs it
   again at each corner. At tt on a shared machine the noise estimate took
   about 450 s of CPU and the block measurements 512 s. By the times of
   their logs the kick run took 143 s, the tail gain runs 196 s, the
   estimate's own band search 45 s, and the divider run 60 s for a first
   edge at 1.88 ns of its 13 ns. Three repeats were
   cut. The noise estimate takes the model's search (note 11.14). The
   divider run stops by two ngspice breakpoints once fb has been low after
   0.5 ns and then risen past 80 % of vdd, and runs again to 13 ns only when
   that record holds no edge. Its record matches the full run's point for
   point, and divider_delay_ps stays at 206.9 ps at tt. ngspice reports the
   first stop as "Too many iterations without convergence" followed by
   "tran simulation interrupted", so the divider run's log check drops the
   lines of exactly two stops. The mid-window points of bands 0 and 15,
   measured by the first run, are no longer measured again. The bench now
   prints the CPU of every ngspice run and stage.

   The table below gives the CPU minutes of the bench on the same shared
   machine before (commit 2a2b535) and after (commit 90e4f5e) the change.
   Every block and model figure is unchanged at each corner.

   ======  ==========  =========
   corner  before      after
   ======  ==========  =========
   tt      16.48       13.82
   slow    9.44        9.65
   fast    15.24       16.06
   ======  ==========  =========

   The kick run, the tail gain runs and the tank's noise runs remain the
   largest stages (122, 166 and 78 s at tt after the change), so the bench
   does not reach 6 CI minutes a corner. The tail gain runs spend their
   first 40 ns on the varactor gates' settling, and the tank's noise runs
   solve each of their 8 operating points three times, once for each
   sensed output. CPU on the shared machine varies from deck to deck of the
   same size (9.5 to 18.0 s for the three-point oscillator decks at tt, and
   the kick run took 122 to 156 s over the three corners after the change),
   so the totals above carry 10 to 20 % of noise from the load of other
   runs. That noise hides the saving at slow and fast, about one CPU minute
   each: the search, one oscillator point and, at fast, 7 ns of the divider
   run, whose first edge comes at 5.73 ns there (10.7 ns at slow).

10. Reference spur bench
========================

10.1 Balance search that missed the balance
   The first search phases assumed a balance near -46 ps, but the kit
   buffer on fb puts the fb clock 156 ps behind the reference clock at tt,
   so the balance lies at -105 to -223 ps at the sources. The phases were
   moved to bracket it at every corner.

10.2 Mismatch drawn differently in two decks
   The balance search first ran in its own deck with vctrl held. A sample
   draws its mismatch in netlist order, so that deck was a different sample
   and the spur run missed balance by 13 to 15 fC. The search now runs on
   the spur deck itself, and the charge left at balance is -1.2 to -3.4 fC.

10.3 Overflow in the varactor bias and in xhigh_po
   At slow the filter run's operating point overflowed cosh in the varactor
   model, from the varactor bias ladder, which now gets starting values. In
   4 of 20 mismatch samples gmin stepping overflowed an xhigh_po resistor of
   a bias string, while source stepping failed other samples, so a run
   whose operating point fails is made once more with source stepping.

10.4 Window past the record
   The stop time was rounded to six digits and fell before the end of the
   measured window. The run now stops 0.1 ns after it.

10.5 Band search in one transient
   With the band bits altered inside one run, the bank's switch nodes
   settled over several ns through their bias resistors, so a bank bit had
   almost no effect within 1 ns. The spur bench runs one transient a point.

10.6 vtune off its force in a short run
   The tank swing builds faster than R3 and C3 let vtune settle, so vtune
   sat 16 to 56 mV above its force. The first run measures the shift and
   later runs start vtune that far the other way, checked within 15 mV.

10.7 Balance search across runs
   In a mismatch sample the first cycle after the enable moved several fC
   more than later ones, and settled cycles of two runs differed by about
   5 fC at the same phase. Each balance search repeats its first phase,
   drops the first cycle and takes its charges from one run.

10.8 Tank kicked about vdd/2
   The oscillator runs kicked the tank about vdd/2, 0.1 V below its common
   mode in oscillation. A 3 ns probe from that kick (band 8 at the middle
   force) now measures the common mode, every later run starts about it,
   and the probe checks the bias generator's reference.

10.9 vtune read past the record
   The vtune read at the end of a window was placed at the stop time, which
   the record missed by a rounding, as in 10.4, so the measure failed. The
   failure set off the retry with source stepping, which had not finished
   after 1.5 CPU minutes, and on a copy of the probe deck ran for 10 minutes
   without a solution. The value is now read 0.1 ns before the stop, and a
   run that fails after its operating point fails the bench at once.

10.10 Probe kicked about vdd/2
   With the band search gone, the probe's vtune shift sets the start of the
   gain runs. Kicked about vdd/2, the probe read vtune 67 mV above its
   force, twice the 33 mV of a run kicked about the common mode, and would
   have started the gain runs 34 mV low (trial run ahead of commit
   9a43002). The probe is kicked about 0.556 of vdd, the common mode at tt,
   and reads a shift of 33.2 mV there (schematic, commit c060d88).

10.11 vtune still moving in the gain windows
   Started at its force less the probe's shift, vtune rose 42 mV over the
   window at the low force and fell 41 mV at the high force (tt, schematic,
   commit c060d88), because the varactors' charge settles through R3 over
   10 to 20 ns. A settled read would cost about seven times the CPU of a
   run. Each point is taken at its mean vtune over the window, and the
   frequencies at the forces follow from the line through both points. At
   tt the gain (147.2 MHz/V), band, gain count and code agree with the band
   search and three-point curve of the earlier bench (147.7 MHz/V local,
   147.3 MHz/V chord, commit 2a2b535).

10.12 vtune sweep limit too tight at fast
   A first limit of 60 mV on the sweep of vtune over a window failed band 9
   at the low force at fast, where vtune rose 64.1 mV (schematic, commit
   9a43002). The limit had no basis in the measurement. Pairing the mean
   frequency with the mean vtune of a linear sweep errs by the curve's
   second derivative times the square of the sweep over 24, which for a
   gain that changes 10 % in 0.4 V and a 0.1 V sweep is under 20 kHz. The
   limit is now 0.1 V.

10.13 Probe operating point lost at tt
   With the probe kicked about the common mode and the varactor ladder
   left to the solver, gmin and source stepping both failed at tt, and
   ngspice's transient operating point then ran for over 4 CPU minutes
   without an answer. With the ladder taps seeded at their divided levels
   (0.261, 0.503, 0.745 and 0.987 of vdd), true gmin stepping completes it
   in about 50 s at tt. At fast the seeded operating point failed every
   stepping and the transient operating point ended in a time step too
   small (commit a0e1fac), while the unseeded one had converged (commit
   9a43002). The seeded probe is therefore a first try, followed by the
   unseeded one and then by source stepping.

10.14 Late start after the transient operating point
   In mismatch sample 2 at tt (commit c060d88), gmin and source stepping
   both failed on the probe and ngspice's transient operating point
   supplied the solution. From it the tank's second rising crossing came
   only at 1.07 ns, and the eighth fell after the stop, so the common mode
   was not measured. A run whose operating point came that way and failed
   is now made again the other way.

   In samples 2, 6, 7, 12, 18 and 19 both ways ended in the transient
   operating point, which also drops the kick of .ic, so the tank started
   from rest. The probe is then run once more from that solution with the
   kick kept, as the gain runs start, which gave samples 6, 7, 12, 18 and
   19 their figures (commit a0e1fac). Sample 2 ran before that change and
   has no figure.

10.15 Bias reference outside its window under mismatch
   The probe checks the bias generator's reference against 1.10 to 1.35 V,
   because gmin stepping can report a false state. In mismatch samples 1,
   5, 8, 16 and 20 at tt (commits 2464a67 and a0e1fac) the reference read
   1.479, 1.396, 1.429, 1.058 and 1.432 V against 1.231 V without mismatch,
   so those samples give no figure. In sample 1 the reference held 1.479 V
   over the probe's 3.1 ns, and a deck of the generator alone, which draws
   its mismatch differently, held 1.450 V over 5 us. This points to the
   generator's spread under mismatch rather than to the solver. The bench
   keeps failing such samples.

10.16 Detector and pump runs over the CPU budget
   With 23 runs in the sign-off run (tt, slow, fast and 20 mismatch
   samples at tt), the spur bench took 2.6 to 5.6 CPU minutes a run and
   about 55 minutes for the samples, which breaks the sign-off run's budget.
   The search and spur runs took fixed 10 ps steps under trap, about 1000
   points a reference cycle, although the current flows only for about
   1.6 ns after each edge. They now run under gear with trtol=1 and a
   100 ps step limit, which places the steps on the pulses and needs 2.6
   times fewer iterations. On the spur deck of a tt run before commit
   e6dc036, the reference-rate current differs from a run with 5 ps steps
   by 0.6 % and the cycle charge by 0.13 fC, against 0.9 % and 0.14 fC
   with 10 ps steps under trap. On the spur deck of commit e6dc036 at fast
   the current is 2.2 % (0.2 dB) below the 5 ps run and the cycle charge
   0.41 fC more negative, against 1.4 % above and 0.17 fC with 10 ps
   steps under trap. Together with the balance, which moved by 2 ps, this
   takes 0.6 dB off the figure at fast.

   The spur run starts from the same state as the search, because fb and
   the enable are low until the first cycle. It now holds the nodes of
   bias, detector, pump and filter at the search's operating point, which
   takes about 30 iterations where gmin stepping took about 2000.

   The following table gives the CPU of each run at tt before (commit
   a0e1fac, nominal run of the mismatch set) and after (commit e6dc036).

   ==================  ===========  ==========
   Run                 Before (s)   After (s)
   ==================  ===========  ==========
   Probe               49.0         53.3
   Gain runs           39.0         42.5
   Filter              2.2          2.7
   Search              43.0         20.7
   Spur                36.1         10.1
   Whole bench (min)   2.83         2.16
   ==================  ===========  ==========

   At slow the bench fell from 3.07 to 2.90 CPU minutes and at fast from
   5.59 to 4.54 (commits 2af28df and e6dc036). Both corners make four gain
   runs, because the band that the LC law predicts from the probe is one
   off the band kept, and at fast the probe's seeded first try fails after
   about 45 s.

   The probe's operating point still takes 25 to 35 s of true gmin
   stepping. Holding the divider and output buffer at a tt state, or
   setting the bias nodes as .nodeset, did not spare it, and holding the
   bias nodes would hide the reference check of note 10.15. Source
   stepping from the bias string's levels failed at tt and then ran for
   10 minutes in ngspice's transient operating point. The target of 1.5
   CPU minutes a run is not met.

10.17 Source of the bias reference spread
   The probe's operating points of the 20 mismatch samples at tt (commits
   2464a67 and a0e1fac) show where the reference of note 10.15 moves. In
   every sample its error from 1.231 V follows the difference between the
   core's nodes vr1 and ve1, which ranges from -14.6 mV (sample 16,
   1.058 V) to +23.2 mV (sample 1, 1.479 V). In the 11 samples where that
   difference exceeds 5 mV the ratio is 10.1 to 11.7, while vref and vb at
   the amplifier's inputs differ by -9.8 to +4.0 mV. The ratio is
   close to the core's 1 + R2/R1 of 10.4 (361.22 and 38.48 um of high_po
   in XRB2A, XRB2B and XRB1), so the
   spread is the core's input-referred offset (PNP, resistor and amplifier
   matching) times the core's gain. The bench's check stays at 1.10 to
   1.35 V, and the generator is left unchanged here.

10.18 Probe operating point with the divider running
   The spur bench's oscillator deck was the only one that left the divider
   enabled through its operating point. With the divider's loads at
   L 1.6 um (note 5.9) its latches hold a gain above one with the clocks
   balanced, and every stepping then failed on the probe at tt and at ff
   with high passives, where ngspice's transient operating point either
   ran on or ended in a time step too small. The same deck converged at ff
   with high passives when only a buffer was added on the divider's
   enable, so the outcome hung on small changes anywhere in the deck. The
   divider is now parked through the operating point and enabled on a
   smooth edge 0.15 ns into each run, as in the other oscillator decks.
   It does not start within the 3 ns runs, so the tank carries a parked
   divider. The table gives ref_spur before (clean-clone CI run of commit
   e2934d8, and signoff sim on commit eadb909 at the crossing) and after
   (signoff sim on the parked deck), schematic.

   ===============  ===========  ===========
   Corner           Before       After
   ===============  ===========  ===========
   tt               -86.96 dBc   -87.22 dBc
   slow             -85.20 dBc   -85.36 dBc
   fast             -86.03 dBc   -85.24 dBc
   ff_passive_high  -92.28 dBc   -92.38 dBc
   ===============  ===========  ===========

   At ss, -40 C and 1.71 V the probe now converges, and the bench stops
   later, on vtune 30.5 mV off its force in band 4 at v_hi, beyond the
   bench's tolerance (note 10.6).

11. Noise estimate
==================

11.1 Noiseless xhigh_po bodies
   The kit models the res_xhigh_po body as a resistor whose value depends
   on its own voltage, and ngspice gives it no noise. R1, R3, the bias
   resistor and the oscillator's ladders were silent, and the filter read
   0.019 ps at tt. For the .noise decks only, each of the 47 instances gets a
   4kT/R current across its terminals. The filter then reads 0.153 ps at tt.

11.2 Nan channel noise of fully-on switches
   At fast (ff, -40 C) the bank switches xms0 to xms2 (nfet_01v8 fully on
   at zero Vds) give nan channel noise. They are counted as silent, named in
   the log and counted in noise_generators_not_finite, and any other nan
   fails the run. At tt the same switches give about 1e-12 A/sqrt(Hz)
   against 3e-11 A/sqrt(Hz) of tank current noise.

11.3 Pump flicker weighted by the on-time share
   The first pump model weighted flicker by the on-time share rather than
   its square, although the slow mean current moves by share times the
   current's change. The pump's share at tt fell from 0.87 to 0.47 ps.

11.4 Kick phases bunched
   Kicks 1 + 7/24 cycles apart fell into three phase clusters because the
   loaded tank runs about 2 % below the search's frequency. The kicks are
   now 1.5 cycles apart plus half a cycle times a van der Corput sequence.

11.5 Kicks inside the start-up
   At slow, kicks from 1.5 ns fell inside the amplitude start-up, and the
   fitted sensitivities scattered by half their rms. Kicks start at 2.5 ns
   (scatter 0.016 against 0.196 rad/pC rms), and the model fails a kick run
   whose scatter exceeds a fifth of its rms.

11.6 Noise plot after an operating point
   After op runs, a noise run's plot is not noise1, so the deck read the
   wrong vectors. Every plot is destroyed before each noise run.

11.7 Tail modulation counted through the held tank only
   The bias generator and the tail mirror reached the phase only as
   currents into the held tank nodes, weighted by the mean of the impulse
   sensitivity, and their white noise below the carrier was not counted at
   all. That weighting leaves out the conversion of amplitude into
   frequency by the varactors. At slow the oscillator moves by -945 MHz/V
   of tail gate, against about 140 MHz/V of vtune, and its amplitude
   follows the tail current. The estimate now takes the tail gate's noise
   from .noise with the tank held at its mean and multiplies it by that
   gain, measured from two runs with the mirror's input moved by 1 uA
   either way, and the tank path drops the tail devices' flicker. In the
   model bench at slow the tail term reads 5.26 ps, where the held-tank
   weighting of the same devices gave 0.88 ps, and the jitter 5.31 ps. The
   gate noise comes mostly from the bias core's mirror pair (XMB1, XMB2),
   its input pair (XMA1, XMA2), the tail mirror's diode and the core's
   resistors, and the tail filter passes it up to about 0.3 MHz. With the
   filter's corner scaled to 50 kHz the tail term would fall to 1.49 ps,
   and at 15 kHz to 0.51 ps. MT1's own noise, referred to its gate by its
   37.7 mS, is 1.8 nV/sqrt(Hz) at 1 MHz and stays with the tank path.

11.8 Oscillator decks loaded by an ideal 2 pF
   The search, kick and tank decks held vtune through an ideal 4 kOhm and
   2 pF, after C3 had gone to 0.8 pF. They now load vtune with lilac_lf,
   whose force switches stay open, with vctrl held by a source at the
   lock point.

11.9 Varactor overflow in the search deck
   With lilac_lf on vtune, the operating point of band 6 at 1.3 V at slow
   printed "out of range for cosh" in a varactor and recovered by gmin
   stepping. The decks now set the ladder and varactor gate nodes by
   .nodeset and run with abstol 1e-15, below the varactors' charge currents.

11.10 Tank started off its common mode
   The decks started the tank at vdd/2 while it runs at 1.01 V at slow,
   which kicks the tail gate and the varactor ladder. The band search now
   starts at 0.57 vdd and measures the common mode, and every later run
   starts there.

11.11 Tail gain read before the varactor gates settled
   Read over 4 to 14 ns of the loaded oscillator at slow, the tail gain was
   -696 MHz/V, and the first and second halves of that span agreed within
   2.2 %. The varactor gates, kicked by the start, settle over about 30 ns,
   and the gain of the oscillator alone rose from -745 MHz/V at 9 to 14 ns
   to -949 MHz/V at 70 to 80 ns (-945 MHz/V in the bench, 4.2 % above the
   reading at 40 to 60 ns). The gain is now read from crossings 180 to
   240 of the oscillator with lilac_lf on vtune but without the divider and
   buffer, whose inputs lower the gain by about 7 % and take four times the
   oscillator's own time, and crossings 120 to 180 must agree within 10 %.

11.12 Time step collapse at the stop time
   At tt the kick run stopped with "Timestep too small" at exactly its stop
   time, 13.24 ns, after a varactor overflow in its last step, although
   every earlier point had converged. With the stop 17 ps later the same
   deck ran to its end. A kick or tail gain run that collapses within a
   tenth of a period of its stop now runs once more with every stop a third
   of a period later, and any other failure, or a second one, stops the
   bench.

11.13 Recovered varactor overflow that stopped the estimate
   The noise runs treated every error line as fatal, so a varactor cosh
   overflow in the first Newton steps stopped the estimate at tt
   (vco_1.log) although gmin stepping then completed. The runs now apply
   the lock bench's rule, under which such an overflow passes only when a
   stepping method completes after it and before the solution. Any other
   error line still stops the bench.

11.14 Band search on the oscillator without its loads
   The estimate searched its band on the oscillator without the divider
   and buffer, which runs 41 to 53 MHz above the loaded tank (note 9.9),
   and set the lock point by the chord from 0.5 to 1.3 V. At tt it chose
   band 8 and 0.916 V, where the loaded kick run ran at 2.9625 GHz, while
   the model's search holds 3.000 GHz in band 5. In the model bench the
   estimate now takes the band, chord and lock point of the model's
   searched band (spread_band, spread_chord_mhz_v and spread_vtune_v) and
   the tank common mode of the oscillator runs' probe. The kick run then
   runs at 3.0028 GHz in band 5 at 0.902 V, and the jitter estimate reads
   0.7555 ps against 0.7468 ps at tt (commit 90e4f5e, model). At slow the
   band moves from 4 to 2 and the jitter estimate from 0.8892 to 0.8903 ps.
   The pump code still follows the estimate's own rule from the chord,
   which gives 35 at slow where the sequencer's trim sets 34. The search
   cost about 45 s of CPU a corner. Run alone, noise.tcl still searches for
   itself.

11.15 Operating point solved anew for every tank noise run
   Each of the tank deck's 25 .noise runs (three sensed outputs at each of
   the 8 bias points, and the tail gate) solves its own operating point.
   From the deck's seeds every one of them failed plain Newton and dynamic
   gmin stepping before true gmin stepping completed, and the deck took
   49 s of CPU at tt and 95 s at fast. A first run now solves one
   operating point with the tank held at its mean and writes its node
   voltages (wrnodev), and the tank deck seeds every node from them by
   .nodeset, except the held and sensed nodes and the ladder and varactor
   gate nodes, which keep their own seeds. Every run then converges
   without stepping. At tt every generator above a thousandth of its
   table's total agrees with the unseeded tables within 0.13 %, and the
   totals within 3e-5. The exceptions are the band switches, fully on at
   zero drain voltage, whose series resistance noise is a few parts in
   1e8 of the total.

   The table below gives the CPU seconds of the tank runs (seed and noise
   runs together) before (commit 692d658 at tt, 90e4f5e at fast) and after
   (commit 5a91428) the change, on a shared machine.

   ======  ==========  =========
   corner  before      after
   ======  ==========  =========
   tt      49.2 s      15.1 s
   fast    95.3 s      13.0 s
   ======  ==========  =========

   At tt the model's jitter estimate stays at 0.7555 ps and every noise
   term is unchanged. The tail gain runs were not shortened. In an 80 ns
   run at tt, vtune rises by 30 mV as the tank starts and falls back to the lock point with a time constant of about
   6 ns, while the ladder nodes relax over about 20 ns, both driven by the
   varactors' rectification as the amplitude builds up. A start with the
   tank 40 mV apart in place of 400 mV followed the same course, so only
   starting these nodes with their settled charge would shorten the runs.

11.16 Pump code by the estimate's own rule
   In the model bench the estimate set its pump code by its own rule from
   the chord, which gave 35 at slow where the sequencer's trim sets 34
   (note 11.14), and 33 at fast where the trim sets 34. It now takes the
   model's trimmed code (spread_code) with the band, chord and lock point.
   At tt both give 33. The table below gives the model's estimate at fast
   before (commit 90e4f5e) and after (commit 5a91428), in ps rms. The
   higher pump current widens the loop, so the oscillator's and the tail's
   terms fall, while the tail gain stays at -2226 MHz/V.

   ==========  ======  =====
   term        before  after
   ==========  ======  =====
   jitter      0.7055  0.6915
   oscillator  0.1228  0.1209
   tail        0.5788  0.5614
   pump        0.3452  0.3464
   filter      0.1184  0.1167
   bias        0.1197  0.1215
   detector    0.0039  0.0039
   divider     0.0061  0.0061
   reference   0.0064  0.0065
   ==========  ======  =====

   At slow the lower code narrows the loop, and the jitter estimate moves
   from 0.8903 to 0.8932 ps (commit 5a91428, model). Run alone, noise.tcl
   keeps its own rule.

12. Divider speed bench
=======================

12.1 Feedback pulse lost in a delay chain
   The late P register was clocked from fb through a chain of delay cells,
   and fb, high for only 0.6 to 0.9 ns, shrank by about 50 ps a cell until
   it vanished and P stuck at 0000. The late register is now clocked by a
   pulse flip-flop (dfrtp_1, reset from a chain tap) followed by stages that
   alternate the edge's polarity.

12.2 P flip-flops flipping at the start
   With .ic on Q only, a kit flip-flop's slave latch could settle in the
   other state and P flipped 0.3 ns into the run. The slave latch nodes are
   set by .ic as well.

12.3 Erratic first divider cycle
   The first feedback edge comes 2.7 ns into a run or a whole cycle later,
   the first cycle can be short (26.86 input periods at tt, 3.9 GHz), and at
   slow the converter after the CML cell idles for 5.4 to 7.0 ns whatever
   its .ic. The first cycle is not checked, and the run-in before the checked
   cycles is a start-up allowance plus one ratio-31 cycle. A failing run
   whose first edge came after that run-in stops the bench, unless it
   miscounted.

12.4 Truncation tolerance
   Against xtrtol=1, xtrtol=7 moved the feedback edges by 2.8 to 5.8 ps and
   each cycle by at most 2.0 ps (under 1 % of an input period at 3.6 GHz)
   for half the Newton iterations, so the bench runs at xtrtol=7 with a
   maximum step of a tenth of an input period (T/5 and T/8 rejected steps,
   T/12 and T/15 took more points).

12.5 Search runs below a passing grid top
   The speed search bisected the 3.6 to 4.3 GHz grid from the limit, which
   it took to pass, so a divider that counts at 4.3 GHz still ran 4.0, 4.2
   and 4.3 GHz before its late launch. On commit 2a2b535 every corner took
   four runs, and the bench used 12.01, 9.44 and 17.22 CPU minutes at tt,
   slow and fast on a shared machine. The top of the grid now runs first
   and ends the search when it passes, and halvings between the limit and
   the failing top follow otherwise, which costs one run more when the top
   fails. On commit 131669c every corner passed at 4.3 GHz with both
   launches in two runs, in 6.87, 6.53 and 10.07 CPU minutes, with the same
   figures on the schematic.

13. Agreement bench
===================

13.1 Tank kick copied from the lock bench
   The lock bench's 0.2 V kick on the tank starts the coil with about
   105 mA, and the tank reached 2.9 V differential in the first ns,
   forward-biasing junctions and pumping charge into the oscillator's bias
   nodes. The agreement bench kicks by 0.07 V.

13.2 Loop out of lock before the step
   Started in lock from the search's frequencies, the whole transistor loop
   drifted away before the step: the detector's phase error went from
   -63 ps to -143 ps in twelve cycles while the output ran 1421 ppm high,
   because the oscillator still settles with the 240 ns time constant of
   note 3.10 and the loop must follow about 60 kHz/ns of drift. A start in
   lock needs the oscillator's settled state (about 1 us of oscillation,
   about 90 CPU minutes a corner) or a faster-settling oscillator bias, so
   the bench stays out of the sign-off run.

13.3 Ideal filter parts and a kick about vdd/2
   agreement_osc.sp loaded vtune with an ideal 4 kOhm and 2 pF and kicked
   the tank about vdd/2. It now holds lilac_lf with its force switches
   open, driven at vctrl through a 30 kOhm high_po resistor. Its first run
   probes the tank's common mode with a 3 ns run from a kick about vdd/2
   and restarts about it, and later runs and the loop start about the mean
   common mode of the last run's points.

13.4 Committed corner file in place of a fit
   The bench built its model from a committed tt file that held the
   filter's design values (C3 = 2 pF) and the band table of an earlier
   bank, and had no file for slow or fast. It now fits the model from
   runs of the same corner: the filter's AC run loaded by the lock band's
   varactors and the pump at the trimmed code over the window, both from
   the model bench's procedures, and the lock band's tuning curve from the
   search. These runs take about 10 s of CPU.

13.5 Operating point of the oscillator deck with the divider running
   At tt the first oscillator run stopped in its operating point: the
   varactor model's cosh overflowed in xvco.xcvn4, gmin and source
   stepping failed, and the transient operating point ran for over three
   CPU minutes. The deck now parks the divider through the operating point
   and seeds the varactor ladder, as model_osc.sp does, and gmin stepping
   completes in about 10 s. Runs after the first are seeded from its
   solution, which saves about 20 s a run. The parked divider starts
   about 22 ns after its enable, so the start point runs 60 ns.

13.6 Loop pulled off lock by the tank's restart
   With the detector enabled 0.5 ns into the transistor run, the tank,
   restarted from its kick, ran 1012, 547, 301 and 148 ppm fast in the
   first four reference cycles, and the detector's phase error moved from
   -62 to -83 ps. The loop answered with about -200 ppm for 100 ns, so the
   step started from a fifth of the step off nominal and the comparison
   stopped (schematic, tt, working tree on 2a2b535). The start point shows
   the cause: at the lock point the kicked tank reads 2.9996 GHz in its
   first 6 ns and settles to 2.9932 GHz by 50 ns, as the varactors' charge
   leaves vtune. The detector is now held in reset for four reference
   cycles and released 1.5 ns ahead of the divider edge predicted from the
   start point's tank, so that the loop closes on a settled oscillator with
   its filter at rest. The record starts at the closing edge, where the
   model's start state (filter at rest, fitted phase) holds. With four
   open cycles the loop's tank still ran 435, 329 and 256 ppm fast in the
   cycles around the closing (schematic, tt, commit 66dda32), more slowly
   settled than the start point's, so the loop now closes after eight.

13.7 Transient stopped on a varactor overflow
   The transistor run of commit 66dda32 at tt stopped at 261.7 ns with
   "timestep too small" after the varactor model's cosh overflowed in
   xtop.xvco.xcvn1, 190 ns after the step and short of the 0.26 us
   window. The run before it, with the same settings but the detector
   enabled at 0.5 ns, completed 322 ns. The bench fails on such a run, and
   no retry is made.

13.8 Loop gain below the model's
   At tt (commit 1318dcd) the loop closed quietly: the detector's phase
   error held -64.3 to -64.5 ps over the three closed cycles before the
   step and the output stayed within 5.3 % of the step of nominal. The
   step error was 11.96 %, but the loop gain that fits the record best is
   85.26 % of the model's (0.894 against 1.033 MHz), below the project's
   90 %. The cause is not yet found. The model's tuning gain comes from
   points read 1.2 to 3.6 ns after the tank's kick, while the settled
   start point reads 2197 ppm below them at the lock point, so the settled
   gain may differ from the early one. The fitted start phase (86 to
   103 ps) also shows that the loop closed about 90 ps from its balance,
   where the pump's charge is not the product of its pulse widths and
   currents (note 4.14). At slow the same commit gave a step error of
   6.99 % and a loop gain of 86.16 % (0.881 against 1.017 MHz). A settled
   point at each end of the tuning curve would separate the two causes.

13.9 CPU time
   The tt run took 32.5 CPU minutes against the aim of 20, and the slow
   run 27.7. At tt 7.0 went to the oscillator runs (60 ns of the start
   point among them), 0.2 to the block runs and 25.2 to the 372 ns
   transistor run, 2.9 of it in its operating point. Halving the step limit to 25 steps a cycle brought the
   transistor run to about 3.6 s of CPU a simulated ns.

13.10 Varactor overflow at fast
   At fast (commit 650bba8, by signoff sim and again in the clean-clone CI
   run) the transistor run stopped at 146.8 ns, 35 ns after the reference
   step, with "timestep too small". Just before, the varactor model's cosh
   overflowed in xtop.xvco.xcvp4 (argument -852), as in xtop.xvco.xcvn1 at
   tt in note 13.7. The cause is not yet shown. A Newton step that sends a
   varactor's internal node far outside its range would give it, and the
   step limit of 25 steps a cycle may make such a jump larger. Fast has no
   agreement figure
   until the run is made robust, for example by a retry at 50 steps a cycle
   from the last good state.

13.11 Loop closed off its balance at slow
   On the 50 fF bank at slow the transistor record reached only 0.23 of the
   step over the last third of its window, under the 0.25 that the
   comparison requires, and the bench gave no figure. The loop itself
   followed the model. The output frequency against the cycle mean of vtune
   gave 140.7 MHz/V, against the fitted 141.0 MHz/V, and the comparison run
   on the same record without that check gave 6.75 % and a loop gain of
   85.1 %. The cause was the start. The reference was placed on the divider
   edge, but its path from the source to ref_clk took 232 ps and fb to
   fb_clk took 169 ps, so the loop closed with the fb clock 54 ps ahead of
   the reference clock. Detector, pump and bleed balance near 0 ps in the
   spur bench's deck and near +24 ps in the loop, read from the charge on
   the filter's capacitors cycle by cycle. The start therefore drove vctrl
   down, and the output fell to 0.19 of the step below nominal before the
   step. The model with its fitted start phase of 91 ps showed the same dip.

   The bench now runs the spur bench's deck of detector, pump and filter at
   the lock point and code, at fb phases of -290 and -50 ps, and places the
   reference so that the fb clock follows the reference clock by the
   balance at the closing edge. The search costs about 6 s of CPU. The table
   gives the slow run before and after the change (signoff sim on commit
   eadb909, schematic).

   ===============================  ===========  ===========
   Figure                           Before       After
   ===============================  ===========  ===========
   Phase error at the closing edge  -53.8 ps     +7.2 ps
   Fitted start phase               91.1 ps      43.8 ps
   Largest pre-step response        16.3 %       10.1 %
   Last third of the window         0.23         0.38
   Step error                       none         5.17 %
   Loop gain                        none         88.08 %
   ===============================  ===========  ===========

   In the loop the filter's charge a cycle rises by 0.141 fC for each ps of
   phase error, against 0.173 fC in the search deck, which is in line with
   a loop gain under the model's (note 13.8).

14. Corner crossings
====================

14.1 Crossings that make crossings did not run
   The crossings target ran only the pump, window and spur benches, so the
   divider's converter failure at ss, -40 C and 1.71 V and the thin band
   margin at ff, -40 C and 1.71 V were found by hand. The target now also
   runs the output buffer on its oscillator, the oscillator's short form,
   the divider and the closed loop at ss and -40 C, ff and 125 C, and ff
   and -40 C, all at 1.71 V. Each corner
   runs into its own folder, so a failed bench keeps its log and stops no
   other, and a summary lists every row at every corner.
