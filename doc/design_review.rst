.. ============================================================================
.. design_review.rst              review findings of the LILAC plan
.. ============================================================================

=========================
LILAC design review table
=========================

1. Findings on the plan
=======================

The plan was reviewed against the specification before design work began, by
reviewers who worked concrete cases through it. The table below holds each
finding, its severity, the fix taken into the plan, and the test or run that
covers it. A cover that is not built yet stands in the pending list of the
sign-off configuration (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With a free-running mode accumulator the odd beta step lands on the same
       sign every fourth half period, so the top cusp climbs about 3 LSB of F
       a period and F wraps after about 0.3 ms.
     - Serious
     - The mode accumulator is cleared at every sign flip, and F saturates at
       its 14-bit ends.
     - Modulator test tb/tb_spread.sv (make unit): F checked at every top and
       bottom cusp over at least 100 periods of each profile.
   * - R2
     - A peak-hold 100 kHz reading gives 11.4 dB (Hershey-Kiss) and 10.4 dB
       (triangular), short of both reduction rows.
     - Serious
     - The spectrum is the power average of a Gaussian 100 kHz filter over
       whole profile periods against the unspread carrier. Peak hold is
       printed beside it.
     - Model rows hk_reduction and tri_reduction. The model (model/) reads
       18.6 and 18.9 dB at tt from a development corner file, with peak hold
       12.1 and 10.9 dB; its tests check a carrier (0 dB) and flat spreads
       against 10 log10(delta_f / ENBW). The per-corner bench is not built
       (pending: model).
   * - R3
     - A 3 us lock run that waits for lock before spread never drives the
       divider from the modulators, so P stays at 14.
     - Serious
     - The cosimulated logic is preset in lock with spread on at mid-sweep,
       and the lock bench prints how many values P took. At mid-sweep
       (F = 15247) the MASH gives P = 12 in about 0.13 % of cycles, so a
       300-cycle run shows 13, 14 and 15 and seldom 12. All four values
       are checked over whole profiles by the modulator test.
     - Bench lock (rows lock_typical and lock_corners), figure p_values;
       modulator test tb/tb_spread.sv for all four values.
   * - R4
     - A spread control written mid-profile moves the integrating profile
       counter for good (a profile change a quarter into a falling half adds
       239 ppm), and a stop at the bottom cusp steps the ratio by 4500 ppm.
     - Serious
     - Enable, profile bit, depth scales and F_top go through shadow
       registers applied at a top cusp. Spread starts at a top cusp with
       cleared accumulators and stops only at a top cusp.
     - Modulator test tb/tb_spread.sv: every control written at 0, 1/4, 1/2
       and 3/4 of a half period, cusps checked after each change.
   * - R5
     - Fresh 256-cycle windows call an output 6 MHz low locked while it slips
       a cycle every 500 reference cycles.
     - Serious
     - A running count difference that is never cleared after lock, loss of
       lock at +-2, control-voltage window comparators, a 20 us time-out, and
       spread stop and recalibration on loss of lock.
     - Logic bench cases with the oscillator clamped 0.2 % short and with a
       loop that never locks (rows logic_failures and logic_checks).
       Window comparators: own rows window_low, window_high and
       window_load.
   * - R6
     - Band search with 256-cycle windows leaves the lock point anywhere from
       0.82 to 1.18 V, and drift from -40 to 125 C was not budgeted.
     - Serious
     - A band check over 512 cycles keeps the lock point within +-0.15 V of
       0.9 V, and a tracking row covers the drift.
     - Row tracking of the vco bench. Not built yet (pending:
       lilac:spec:tracking).
   * - R7
     - A 5-bit trim and a 31-count gain measurement leave the bandwidth from
       0.75 to 1.19 MHz over lock points and C1 spread.
     - Serious
     - A 6-bit pump DAC (code 8 to 63), gain counts over 1024 cycles at 0.5
       and 1.3 V, varactor slices at staggered offsets, and bandwidth taken
       with the local gain at every possible lock point.
     - Model rows bandwidth_low, bandwidth_high and phase_margin. The model
       reads 0.994 to 1.063 MHz and 55.9 degrees at tt over 84 cases of band,
       gain count and lock point, from a development corner file; its tests
       check a second-order loop against the textbook. The per-corner bench
       is not built (pending: model).
   * - R8
     - No bench changed the divide ratio every cycle, so a P word that arrives
       after a 2/3 cell samples it would go unseen.
     - Serious
     - The divider registers P internally, and the word launched at fb edge k
       sets the cycle that starts at edge k + 2. The transistor run of the lock
       bench compares every divider cycle, counted in oscillator cycles, with
       the word the modulators launched for it.
     - Bench lock, figure count_errors (transistor run, P from the
       modulators). Bench mmd, row divider_speed: P follows the dumped MASH
       ring through kit flip-flops and every cycle is checked, 3.90, 3.90
       and at least 4.35 GHz at tt, slow and fast.
   * - R9
     - CI took about 61 minutes on 8 cores.
     - Serious
     - Spur from the pump current's reference-rate component, an agreement
       run that starts in lock and stops at 2.5 us, vco points in one
       process.
     - Wall time of the sign-off run, recorded in the README.
   * - M1
     - The true reference spur lies near -130 dBc, below ngspice's
       tolerances, so a ripple reading is numerical noise.
     - Minor
     - Spur from the pump current's reference-rate component through the
       filter impedance.
     - Spur bench (benches/spur_bench.tcl): -87.6 to -90.0 dBc at the
       corners and -87.2 dBc at worst over 20 samples in development runs;
       tests of the spur arithmetic with a planted pump mismatch in
       tests/test_spurmeas.tcl (make unit). Not yet in the sign-off run
       (pending: lilac:spec:ref_spur).
   * - M2
     - A gain count of 12 gives trim code 41, which wrapped to 9 in 5 bits.
     - Minor
     - An out-of-range gain count fails calibration.
     - Logic bench: gain counts of 12 and 204 end in calibration failed.
       The model's trim arithmetic fails at the same counts (tests).
   * - M3
     - The forced gain step settles within half a count only with a force
       switch under about 1.1 kOhm.
     - Minor
     - Force switches under 1 kOhm.
     - Filter and bias bench benches/lfbias_dev.sp (switch resistance and
       forced settling).
   * - M4
     - The highest reachable frequency needs vtune at 0 and vdd.
     - Minor
     - The range_ceiling row is taken at vtune 0 and vdd.
     - vco bench. Not built yet (pending: lilac:spec:range_ceiling).
   * - M5
     - A reset value of P other than 14 lets clk_div reach 225 MHz against
       its 7 ns constraint.
     - Minor
     - P resets to 14.
     - Modulator test, cosimulation smoke test and the Icarus reset test of
       the logic bench (row logic_reset).
   * - M6
     - Timed as related clocks, clk_ref and clk_div have edges 1 ns apart and
       the crossings fail setup.
     - Minor
     - Asynchronous clock groups, crossings by toggle only, set_max_delay on
       the bundles.
     - Logic flow. Not built yet (pending: logic_flow).
   * - M7
     - The power average gives -0.3 to +0.4 dB of Hershey-Kiss advantage and
       peak hold about +1 dB, against the 2 dB stretch row.
     - Minor
     - None within the specification's alpha, beta and K. The stretch row
       stays printed as unmet.
     - Model row hk_advantage (stretch): -0.33 dB at tt from the model's
       development corner file. The per-corner bench is not built (pending:
       model).

2. Cases from the second review
===============================

A second reading of the plan raised four cases. Each is entered below with
its state in this revision.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The gain state leaves vctrl at 1.3 V, so the loop closes fast and can
       slip one cycle while acquiring. The running difference then rests at
       +1 and reads +1 or +2 with jitter, so a sound loop times out.
     - Serious
     - Until lock is declared, the difference is cleared and the 512-cycle
       count restarts whenever it leaves +-1. It is never cleared after lock.
       The logic bench sweeps the closing phase.
     - Logic bench: the closing phase swept over one reference period, one
       band off the calibrated one, locks after a slip and a restart.
   * - S2
     - If the pump runs while vctrl is forced, the forced points move by about
       0.1 V, the gain count reads about 31 instead of 41, and the trimmed
       bandwidth rises to about 1.35 MHz.
     - Serious
     - The detector has its own enable (det_en at the top level), and en low
       holds both of its flip-flops in reset. The sequencer must hold it low
       from band search until close.
     - Deck benches/force_dev.sp on detector, pump, filter and bias: with the
       enable low the forced vctrl is within 2.2 mV of 0.5, 0.9 and 1.3 V
       after 2 us, with it high the error reaches 200 mV (tt). The logic
       bench checks that the sequencer keeps the pump off from band search
       until close.
   * - S3
     - The tracking row took one search temperature and one lock point per
       corner. A slow part calibrated at -40 C with the +0.15 V search offset
       leaves the window when heated to 125 C.
     - Serious
     - The vco bench reports the worst margin over searches at both -40 and
       125 C with the lock point anywhere within the +-0.15 V offset.
     - Not built yet (pending: lilac:spec:tracking).
   * - S4
     - Nothing bounds when the routed logic changes P against the 2/3 cells
       that read it, so a late P can make the divider use 1100 and divide by
       28 instead of 29 or 30.
     - Serious
     - The rising edge of fb launches P. The divider loads it into an
       internal register, so P may change from 0 ns after fb rise k until
       fb's lag behind that register's clock plus its set-up time before fb
       rise k + 1 (about 0.30 ns at tt, 0.51 ns at slow and 0.23 ns at
       fast), and it sets the cycle that starts at edge k + 2. The flow
       must constrain p[3:0] to that window.
     - Bench mmd at every corner with P at its earliest arrival (0.71, 0.97
       and 0.54 ns after fb at tt, slow and fast) and at the latest the
       register allows, within 53 to 117 ps of that bound. The lock bench
       uses 400 ps. The flow constraint is not built yet (pending:
       logic_flow).

3. Findings on the first closed loop
====================================

The first closed loop was reviewed by reading its netlists, benches and
waveforms, with short runs of a pump code step, an oscillator sweep at -40
and 125 C and the closed-loop deck under several simulator settings, and by
a clean-clone CI run. The table below holds each finding with its fix and
cover in this revision.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Stepping the pump code from 31 to 32 at slow and 125 C, the gate of
       the 32-unit up cascode moves from 1.710 V to only 1.674 V in 2 us,
       because single 0.42 um pass devices select it in subthreshold. The
       loop closes after trim with no up current at code 32.
     - Serious
     - The cascode gates are static, and each unit has its own select switch
       that steers it to the output path or to a dump, so no bias node moves
       on a code change.
     - Own row pump_step (bench pump_step, every corner): both currents 200
       ns after steps 31 to 32, 32 to 31, 8 to 63 and 63 to 8 against a
       separate static run. The first pump fails it at slow.
   * - L2
     - At slow the oscillator drifts 0.255 V of vtune from -40 to 125 C.
       With the +-0.15 V band-check offset and the 0.09 V spread, the
       tracking row keeps 5 mV against its 50 mV.
     - Serious
     - Bank unit 30 fF and fixed capacitor about 630 fF (step 16.4 MHz at
       slow, 12 MHz at fast), 1024-cycle band checks that walk on while a
       further neighbour reads nearer on the same side, and the search aimed
       at 3.000 GHz.
     - Row tracking of the vco bench: 81.6 mV at slow, 127.8 mV at fast. At
       tt the bench stops at a -40 C operating point (pending:
       lilac:spec:tracking). Logic bench walk case.
   * - L3
     - The transistor run started with up to a whole reference period of
       phase error, the correction check passed any change of 0.1 mV with
       the right sign (a dead pump passed whenever fb led), and the count
       check passed a free-running oscillator.
     - Serious
     - The transistor run starts from a snapshot of every divider, detector
       and bias state node, with the reference 0.3 ns after a divider edge.
       Its verdict needs every fb edge, every divider count, the phase error
       within 100 ps of the start error plus the dumped ratio pattern, and
       the vctrl change at 0.7 to 1.3 of the change predicted from the run's
       own pulses, the pump's static currents and the charge a pulse moves
       beyond its width, both measured at the corner. The settling deck is
       lilac_top with only the oscillator and divider replaced.
     - Bench lock (rows lock_typical and lock_corners). Tests of the verdict
       in tests/test_lockmeas.tcl (make unit): an open-loop record and a
       dead-pump record give locked = 0, as do a half pump, swapped pulses, a
       slip and a miscount.
   * - L4
     - Only three divider nets carried wire loads. 20 fF on each tank side
       lowers the frequency by about 11 MHz and moves every fitted curve.
     - Serious
     - Cw elements with stated route lengths on every net that leaves a
       device's neighbourhood, in every schematic and in lilac_top (tank
       routes 7.5 and 21 fF a side, vctrl 10 fF, vtune 20 fF, fb 25 fF, ref
       30 fF, bias lines 15 to 30 fF, logic interface 30 fF).
     - The lock bench and its oscillator search at every corner, with the top
       level's loads on the search deck. The oscillator development deck at
       every corner still meets range and overlap with the loads. Rows
       range_low, range_high and band_overlap wait for the vco bench
       (pending).
   * - L5
     - Dropping the MASH at a register stop discards up to 1.71 divisions and
       steps the ratio by 65 ppm at the steepest point of the profile, so the
       1 us filtered frequency rises 74 to 151 ppm above 3.000 GHz.
     - Serious
     - At a register stop F ramps by the remaining area toward N = 30, with a
       deficit of at least 5 LSB until the area runs out, and fixed N = 30
       takes over when the first MASH accumulator reaches exactly zero, with
       no flush.
     - Logic bench: the stop cases (1 us average from -285 ppm to +2.5 ppm
       after the hand-off in the loop model) and the hand-off residue check
       over 10 starts and stops. The 2.5 ppm that remains is left to the
       model rows hk_ceiling and tri_ceiling (pending).
   * - L6
     - The lock bench ran past its 45-minute limit at tt and fast in a
       clean-clone CI run on a loaded machine.
     - Serious
     - KLU in every transient deck, a .ic snapshot of 282 state nodes, the
       pump and filter of the transistor run seeded by .nodeset from the
       settling deck's first solution, an oscillator search of six points
       run side by side, a 2.5 us settling run beside the transistor run,
       and CPU time printed by stage.
     - CPU time figures of each bench, recorded in the README. The lock bench
       still takes more than its 20-minute CPU target (see the README). The
       side-by-side runs were later replaced by one ngspice process at a
       time (item Q7).
   * - L7
     - The crossing bundle was captured when the first synchronizer stage
       differed from the second, so a late resolution of the first stage
       could advance the second without a capture.
     - Minor
     - The bundle is captured on the change of the second synchronizer stage,
       and it is stable for a whole slope clock.
     - Modulator testbench in the logic bench and the cosimulation smoke
       tests.
   * - L8
     - The profile counter was unsigned, so a net negative value wrapped and
       the low clamp set F to 0 at a top cusp.
     - Minor
     - The profile counter is signed and clamped at both ends.
     - Modulator testbench in the logic bench (F at every cusp over 100
       periods of each profile, every control written at 0, 1/4, 1/2 and 3/4
       of a half period).
   * - L9
     - The output buffer bench used an ideal 25 uA bias and a sine through
       50 Ohm, and counted overshoot above vdd in its swing (109.5 %).
     - Minor
     - The bench takes its bias from lilac_bias and its input from a source
       made of the tank's own harmonics behind 187 Ohm, and reads the swing
       from the mean levels between 40 and 55 % of each half period.
     - Rows output_duty and output_swing (bench outbuf, every corner), and
       tests/outbuf_meas_test.tcl.
   * - L10
     - The block development decks use an ideal 25 uA bias, load the tank
       with 40 fF instead of the divider and buffer, and walk P on a counter.
     - Minor
     - The signed-off vco, mmd and spur benches use lilac_bias and the real
       loads.
     - Spur bench (lilac_bias, the real filter, the oscillator's varactors
       on vtune), not yet in the sign-off run. The vco and mmd benches are
       not built yet (pending: lilac:spec:range_low,
       lilac:spec:divider_speed, lilac:spec:ref_spur).
   * - L11
     - lockmeas::phase_errors dropped trailing cycles that had no matching fb
       edge without saying so.
     - Minor
     - phase_errors counts missing and extra fb edges, and the verdict fails
       on either.
     - Tests phase-trailing, phase-gap, phase-slip and phase-no-fb in
       tests/test_lockmeas.tcl.

4. Findings on the revised plan
===============================

The plan as revised for the first loop's findings was reviewed once more
against the specification. Its findings and their state follow.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - F stops at 16383, so the last move to N = 30 is a step up, and the
       loop overshoots every step up (peak 1.24). Linear ramps of 2 to 20 us
       leave the filtered frequency 17 to 204 ppm high, and flushing 1.71
       divisions in one cycle gives N = 32.
     - Serious
     - The exponential ramp and zero-residue hand-off of L5, with at most one
       extra division a cycle.
     - Logic bench stop cases. make dump writes divide sequences that contain
       a start and a stop for the model, whose rows hk_ceiling, tri_ceiling
       and division_high are pending.
   * - P2
     - With a third less band span and 512-cycle checks, the lock point lands
       up to 16.7 MHz from target against the 15.7 MHz that drift and spread
       leave at 1.71 V.
     - Serious
     - About 0.57 of the first band step with 1024-cycle checks lands within
       0.082 V. The band-check window is a parameter of the logic.
     - Row tracking. Not built yet (pending: lilac:spec:tracking).
   * - P3
     - Lost at the bottom cusp with recalibration on, a stop that waits for
       a top cusp and ramps lets band search run with the ratio moving, so
       the band check reads 2.3 counts high and the trim errs by 7 %.
     - Serious
     - On loss of lock the spread stops at once through a request and ready
       handshake (MASH and profile cleared, P = 14), and band search starts
       only once ready has fallen with P = 14.
     - Logic bench case with the oscillator clamped 0.2 % short at the bottom
       cusp: P = 14 within four cycles, recalibration from N = 30 and lock
       again.
   * - P4
     - With spread on at mid-sweep the MASH pattern summed over ten cycles
       (-3.4 to +3.6 ns) outweighs a 300 ps offset, so a sign-only
       correction check fails a sound loop in 15 % of start states, and a
       pump at a quarter of its current passes with spread off.
     - Serious
     - The correction is judged against the change predicted from the run's
       own up and down pulses, the measured pump currents and the filter's
       step response at the corner (0.7 to 1.3), and the phase error against
       the start error plus the dumped ratio pattern within 100 ps.
     - Bench lock at every corner, and the verdict tests in
       tests/test_lockmeas.tcl (half pump, swapped pulses, early and late
       phase, a filter twice as stiff).
   * - P5
     - A loop gain 0.8 or 1.2 times nominal changes the step response by only
       11.8 or 9.8 % of the step within 0.4 us, and 400 ns of the transistor
       loop costs 47 to 87 CPU minutes a corner.
     - Serious
     - A row of the project's own that fits the loop gain from the
       transistor record within +-10 %, beside the specification's row, and
       KLU with the xtrtol shift stated where figures are relative.
     - The model bench prints the step change for 0.8 and 1.2 times the
       loop gain at each corner (12.0 to 12.5 and 10.0 to 10.5 %). The
       agreement bench and its fit (tests/test_agreement.py: 1.2 times the
       gain fits 1.200) are built, but the transistor loop is not in lock
       at its step, so the bench and its row are not in the sign-off run
       (pending: lilac:spec:model_agreement).

5. Findings on the changed band plan and stop
=============================================

The band plan of finding L2 and a frame-modulator register stop were
reviewed against the specification by a reviewer given only the
specification and the changed plan, who worked each case through a noiseless
phase-domain model of the plan's loop. The frame-modulator stop was then
withdrawn (design note 9.1), so findings B1, B3 and B7 concern a design that
is not shipped. Findings the reviewer checked and found sound included the
walk's termination, count noise inside the 11.1 MHz pick error, and the
adjacent-band overlap.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - A start written during the frame part, if held only until the MASH
       is idle, restarts the MASH over lowered slots and asks for 32 or 27;
       loss of lock might leave the frame register set.
     - Serious
     - The frame modulator was withdrawn. Its RTL had held the ramp mode
       through the frame part and cleared the frame register on loss of
       lock. With the MASH ramp a start during a stop continues from the
       ramp's MASH state.
     - No testbench case writes a start inside a stop ramp or drops lock
       there (pending: start_during_stop).
   * - B2
     - With the smaller bank, the corners are covered only if the band set
       moves less than about 188 MHz from slow to fast, against about
       141 to 176 MHz expected from MIM spread and temperature.
     - Serious
     - A unit of about 36 fF, chosen from the corner spread the vco bench
       measures, with a band table in the plan.
     - Taken with finding Q3 below: a 33 fF unit, with the range ends read
       on settled frequencies at every corner and crossing (vco bench).
   * - B3
     - The frame part's 100-cycle pattern puts about 52 ps peak to peak of
       phase at 1 MHz on the clock for 26 us after each stop, with sidebands
       near -16.5 dBc at +-1 MHz, about ten times the spread-off jitter.
     - Moderate
     - Keep the MASH-only stop ramp, whose tail leaves 10 to 15 ps.
     - Taken: the stop is the MASH ramp with its 5 LSB floor (tb_spread and
       the logic bench's stop cases).
   * - B4
     - The 1 us filtered frequency rises above 3.000 GHz after every stop,
       1.2 to 1.75 ppm with the frame modulator over the plan's loops.
     - Moderate
     - Report the stop's excess as a model figure at the worst loop and
       leave the rows unmet; the limit is not relaxed.
     - Model bench: hk_margin_ppm and tri_margin_ppm at each corner over
       the loops of least phase margin and least and greatest bandwidth
       (pending: lilac:spec:hk_ceiling, tri_ceiling).
   * - B5
     - At a 12 MHz step the 128-cycle search can land three bands from the
       nearest, and each walk step adds about 10 us, so cold start grows
       to 60 to 90 us against the 60 us stretch row.
     - Moderate
     - Jump to the predicted nearest band from the measured step, or cap
       the walk.
     - Model bench cold_lock (stretch, 60.35 us at tt and 60.67 us at fast
       with one neighbour), logic bench walk case. The jump is not built.
   * - B6
     - At a band end the neighbour of band 0 would wrap to band 15, and the
       acceptance range was not defined.
     - Moderate
     - Saturate the band and fail outside an acceptance range.
     - The sequencer walks only while the band is not 0 or 15, keeps the
       current band on a tie (strict comparison) and fails beyond its
       check range (rtl/lilac_sequencer.sv); logic bench no-band case.
   * - B7
     - The plan's residue expression for the frame hand-over is off by two
       divisions when carry1 is 0.
     - Minor
     - Define the residue as the running sum of divisions sent less asked.
     - Withdrawn with the frame modulator.
   * - B8
     - After loss of lock with recalibrate clear, whether the spread
       restarts by itself is not stated.
     - Minor
     - Clear enable on loss of lock, or state the rule.
     - Not yet decided.
   * - B9
     - Aiming the search at 3.000 GHz lowers the spread by about 45 mV at
       150 MHz/V, not 23 mV, and at 135 MHz/V the top margin falls near
       45 mV.
     - Minor
     - Give the window arithmetic with the gain at each corner.
     - vco bench tracking row with the measured curves (81.6 mV at slow,
       127.8 mV at fast), which takes the local gain at each voltage.

6. Findings on the calibrated loop
==================================

The calibrated loop (calibration logic, block benches at three corners, the
phase-domain model) was reviewed by reading its schematics, benches, logic
and model with short runs of its own, and the plan revised after it was
reviewed again by a reviewer given only the specification and the revision
(items V1 to V4). The table holds the findings taken up with the oscillator
and divider repairs. Q4 and Q5 concern the logic and the stop and stay on
the pending list, and Q7 and Q8 are in section 8.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - The oscillator's period moved from 330.86 to 329.66 ps between 20
       and 192 ns after start (tt, band 4, 0.9 V), because the tail gate
       (36.6 kOhm of xhigh_po on 6 pF) and the varactor ladder (26 kOhm a
       segment) were kicked by a tank started at vdd/2, so every bench read
       the oscillator up to 0.8 % from its settled frequency.
     - Serious
     - RF1 and the varactor ladder on res_high_po (4.45 kOhm a segment, MPL1
       16 um), a MOS capacitor on the tail gate, and every bench starts the
       tank at its common mode measured in the run (design note 3.10). The
       tail gate then moves 0.2 mV in a run instead of 3.5 mV. A 10 to 20 ns
       part remains, as the varactors' charge pushes vtune about 20 mV up
       through R3. The tail filter later moved to 14 kHz (item V4).
     - Project row oscillator_settling in the vco bench (1708, 2480 and
       3038 ppm at slow, tt and fast between 1.0 to 3.0 ns and 36 to 40 ns,
       limit 4000), which reads the range ends at 36 to 40 ns. The other
       points are still read early (pending: oscillator_early_points).
   * - Q2
     - The vco bench's operating point at tt, -40 C, band 6, 0.9 V failed
       (singular pivot at ibias_mmd, then a varactor node at -217 V), so the
       oscillator rows had no figure at tt.
     - Serious
     - The divider's enable parks it at DC (CML tails off, converter and
       TSPC cells set, kit dfrtp_1 flip-flops reset), and the oscillator
       benches hold it low through the operating point. The bias string is
       seeded and the bias reference checked after every operating point.
       The point converges without simulator options and reads 3.000 GHz.
     - vco bench at tt, slow and fast, whose seed runs at -40 and 125 C now
       converge directly; the development deck of design note 5.5 at every
       corner and temperature end.
   * - Q3
     - Band 15 at 0.4 V read 2.8976 GHz at ff, -40 C and 1.71 V, 2.4 MHz
       inside 2.90 GHz, before settling added another 0.06 to 0.44 %.
     - Serious
     - Bank unit 33 fF and CF1 658 fF (design note 3.11), four bits kept.
       Settled range ends of 2.8664 GHz at worst (ff, -40 C, 1.71 V) and
       3.0855 GHz at worst (slow), 33.6 and 35.5 MHz outside the
       specification's range.
     - Rows range_low, range_high, band_overlap, tracking and range_ceiling
       at tt, slow and fast; the vco bench's short form at the three
       crossings in make crossings.
   * - Q6
     - res_xhigh_po reads 25 % above the kit's library value under the
       sign-off header and has no temperature coefficient there, so bias
       currents, thresholds and time constants carried an unmeasured error
       of up to +-10 % at the temperature ends.
     - Serious
     - Every resistor of the bias generator, filter, oscillator, divider and
       output buffer is res_high_po at its value at tt. R_b and R1 are both
       high_po 1.41 um, so Icp times R1 still tracks (within -3.6 to +0.7 %
       of tt over the corners and temperature ends).
     - Rows window_low, window_high, window_load, pump_step, output_duty and
       output_swing at every corner and in make crossings; design notes 2.12
       and 2.13.
   * - Q9
     - The output buffer and divider benches were driven by committed tank
       terms of a superseded oscillator, so output_duty, output_swing and
       divider_speed came from no simulation of this run's oscillator.
     - Moderate
     - A shared procedure runs the loaded oscillator at the corner in the
       same run (band and vtune near 3.0 GHz found by three probes, tank at
       its common mode, read after its bias has settled), and both benches
       take its waveform.
     - Rows output_duty, output_swing and divider_speed at every corner;
       its tests (tests/tank_terms_test.tcl).
   * - Q10
     - At ss, -40 C and 1.71 V the converter's first inverter swung 0.68 V
       and clk2 only 0.28 V, so cells 2 to 4 never toggled and the lock
       bench found no divider cycle.
     - Serious
     - Converter inverters W 5/2.5 um and 3/1.5 um, the cross-coupled keeper
       removed (its hysteresis skipped a clk2 cycle after each swallow), a
       third inverter before clk2 (design notes 5.6 and 5.7). The divider
       counts right to 4.1 GHz there.
     - mmd bench at ss, -40 C, 1.71 V (make crossings); lock bench at ss,
       -40 C, 1.71 V, which locked once its search retried failed points
       with the divider parked (settling 1.36 us, phase deviation 6.3 ps,
       design note 7.38).
   * - V1
     - A 36 fF bank unit leaves 46.3 to 48.5 mV of tracking at slow with
       38 MHz of drift and 1024-cycle band checks.
     - Serious
     - Drift measured again after the move to res_high_po: 14.5 to 22.1 MHz
       from -40 to 125 C. With the 33 fF unit the 1024-cycle checks and the
       3.000 GHz target are kept.
     - Row tracking (170.8 mV at slow, 211.9 at tt, 253.4 at fast).
   * - V4
     - The model counted bias noise only as current into the held tank.
       The oscillator moves by about -945 MHz/V of tail gate at slow
       (amplitude into frequency through the varactors), and the bias
       core's baseband noise through the tail filter adds 5.26 ps.
     - Serious
     - RF1 of 210 kOhm (res_high_po) on about 55 pF, a 14 kHz corner. Two
       pulses timed from en charge the gate from a replica and then settle
       it through a switch across RF1, so the tail current is within 0.05 %
       of its final value 2 us after enable at tt, slow and fast (design
       note 3.12). Estimated jitter at slow 0.889 ps, tail term 0.480 ps.
     - Row jitter, whose estimate now carries a tail term of its own
       (model bench); tests of the term in tests/test_noise.py.
   * - V5
     - Crossed passives put band 0 at 2.951 GHz at 0.9 V (ff, high), so
       calibration failed, and stopped the divider (ss, low).
     - Serious
     - 50 fF bank unit, 612 fF CF1, divider loads L 1.6 um (design notes
       3.15, 5.9).
     - make crossings, logic bench at both crossings.

7. Findings on the tail bias change
===================================

The 14 kHz tail filter and its start-up pulses (item V4) change the plan's
tail bias, so the change was given, with the specification, to a reviewer
who had no part in it and who worked by arithmetic and a loop model of
their own. The reviewer found the filter arithmetic, the jitter budget,
leakage at 125 C, the switch's charge injection, supply and temperature
steps, and recalibration without a new enable sound.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The delays that end the pulses discharge only through their
       resistors when en falls, so a disable of 10 to 200 ns leaves them
       high and the next enable starts no pulse, while the enable pull-down
       has discharged the gate (18 mV for each 10 ns of disable at 100 uA).
       With RF1's 11.5 us the gate is still 15 mV off when band search
       starts after a 10 ns disable (33 MHz at fast).
     - Serious
     - MDR1 and MDR2 empty both delays while en is low (design note 3.13).
     - Start-up deck at tt with a 50 ns disable: both pulses ran again and
       the gate was 0.1 uV from its final voltage 2 us after the second
       edge. The logic bench has no disable case (pending:
       start_disable_case).
   * - T2
     - Benches start from an operating point with en high, and the tank's
       start kicks the gate by about 0.6 mV (191 to 430 ppm), which now
       decays over 11.5 us instead of 0.3 us. A frequency step compared
       with the model would carry that drift.
     - Moderate
     - None in the circuit, since a chip starts from en and the pulses
       absorb the kick. Benches read the oscillator within 40 ns of its
       start, where the drift is a few ppm, and the agreement bench must
       place its step after the kick has died or start from en.
     - Lock bench transistor run (its period against the search within
       0.05 ps); agreement bench not in the sign-off run (pending:
       model_agreement).
   * - T3
     - The replica (eight MB1 units fed 210 uA through 4.95 kOhm from vdd)
       runs 5 % above MB1's current and follows the supply (+-7.7 % over
       +-90 mV), about 19 mV of gate error at a passives crossing, leaving
       about 0.25 mV (0.17 % of tail current, about 80 ppm) when the settle
       switch opens.
     - Minor
     - Feed the replica from a 1:8 mirror of the bias reference. Not taken:
       the error decays with RF1's time constant and moves no band count.
     - Start-up deck at tt, slow and fast (design note 3.12); not run at
       the passives crossings (pending: start_disable_case).
   * - T4
     - The settle pulse ends up to 3.53 us after en, inside the first band
       search count, and its switch's charge steps the frequency by 8.6 to
       19 ppm.
     - Minor
     - None: the step is far below one count of the 128-cycle search
       (about 23 MHz).
     - Start-up deck (injection -25.6 uV at tt).

8. Findings on the sign-off run's budget and agreement
======================================================

Items Q7 and Q8 of the review of the calibrated loop, with two of its minor
findings, were taken up when the spur and agreement benches joined the
sign-off run. Every bench now runs one ngspice process at a time, because
signoff runs up to eight bench runs side by side and gives each one core.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q7
     - A clean-clone CI run on a loaded machine (load about 13 on 8 cores)
       took 73.8 minutes and 215.7 CPU minutes and failed, because the
       model bench passed its 25 minutes and the vco bench its 30 minutes,
       while the vco and lock benches each ran two ngspice processes.
     - Serious
     - One ngspice process at a time in every bench. The vco bench runs
       the points of one temperature in one seeded process (design note
       3.14), the mmd bench runs the top of its grid first (design note
       12.5), the model bench's noise estimate takes band, chord, lock
       point and trim from the model and seeds its tank runs (design notes
       9.13, 11.14), and the lock bench runs its search in one seeded
       session and stops its start point at the first whole divider cycle
       (design notes 7.42 to 7.46). Every bench's minutes are at least
       three times its wall time measured on this machine, and every bench
       prints cpu_min and wall_min from one shared set-up file.
     - The clean-clone CI run recorded in the README, section 1.4, with its
       CPU minutes by bench. With the spur and agreement benches the run of
       commit 650bba8 took 370.9 CPU minutes and 69.9 minutes of wall time,
       past the budget of 240 (pending: ci_time).
   * - Q8
     - The agreement bench read a committed tt corner file with a stale
       filter and band table, had no slow or fast file, and started the
       loop out of lock.
     - Serious
     - The bench fits filter, pump at the trimmed code and the lock band's
       tuning gain at its corner in the same run, starts the loop from a
       60 ns run of the loaded oscillator with the detector held for eight
       cycles, and compares 0.26 us after a reference frequency step
       (design notes 13.4 to 13.9). The project's row agreement_loop_gain
       (within 10 % of the model's loop gain) stands beside it (finding
       P5).
     - Rows model_agreement and agreement_loop_gain at tt, slow and fast
       in the sign-off run: 11.96 and 6.99 % at tt and slow, with the
       fitted loop gain at 85.3 and 86.2 % of the model's (pending:
       agreement_loop_gain). At fast the transistor run stopped on a
       varactor overflow (design note 13.10, pending: model_agreement).
   * - M1
     - The noise estimate ran its own band search on the oscillator without
       its divider and buffer, which runs 41 to 53 MHz fast, so at tt it
       estimated band 8 at 2.9625 GHz instead of the model's band 5.
     - Minor
     - The estimate takes band, chord, lock point and tank common mode from
       the model bench's own search (design note 9.13).
     - Row jitter (model bench), which now runs at 3.0028 GHz at tt.
   * - M2
     - Pending reasons quoted the spur from before the band plan and the C3
       cut, and hk_ceiling quoted a development corner file.
     - Minor
     - ref_spur is judged in the sign-off run; the hk_ceiling and
       tri_ceiling reasons quote the model bench.
     - signoff/pending, printed by every CI run.
