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
     - Model rows hk_reduction and tri_reduction. Not built yet (pending:
       model).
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
       loop that never locks. Not built yet (pending: lock_detect,
       logic_bench).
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
     - Model rows bandwidth_low, bandwidth_high and phase_margin. Not built
       yet (pending: model).
   * - R8
     - No bench changed the divide ratio every cycle, so a P word that arrives
       after a 2/3 cell samples it would go unseen.
     - Serious
     - The divider registers P internally, and the word launched at fb edge k
       sets the cycle that starts at edge k + 2. The transistor run of the lock
       bench compares every divider cycle, counted in oscillator cycles, with
       the word the modulators launched for it.
     - Bench lock, figure count_errors (transistor run, P from the
       modulators). Divider deck benches/mmd_dev.sp at 3.6 GHz at every
       corner. Row divider_speed not built yet (pending:
       lilac:spec:divider_speed).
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
     - Spur bench. Not built yet (pending: lilac:spec:ref_spur).
   * - M2
     - A gain count of 12 gives trim code 41, which wrapped to 9 in 5 bits.
     - Minor
     - An out-of-range gain count fails calibration.
     - Logic bench. Not built yet (pending: trim, logic_bench).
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
     - Modulator test and cosimulation smoke test. The Icarus reset test is
       not built yet (pending: lilac:spec:logic_reset).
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
     - Model row hk_advantage (stretch). Not built yet (pending: model).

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
     - Not built yet (pending: sequencer, logic_bench).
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
       after 2 us, with it high the error reaches 200 mV (tt). The sequencer
       rule is not built yet (pending: sequencer).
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
       about 0.25 ns before fb rise k + 1, and it sets the cycle that starts
       at edge k + 2. The flow must constrain p[3:0] to that window.
     - Deck benches/mmd_dev.sp with P arriving 0.36 and 3.0 ns after fb at
       tt and 0.28 ns at fast, every cycle counted right at 3.6 GHz. The lock
       bench uses 400 ps. The flow constraint is not built yet (pending:
       logic_flow).
