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

3. Modulators and logic wrapper
===============================

3.1 Presets lost in the cosimulation wrapper
   Presets written while the reset synchronizers were still asserted were
   overwritten by reset values. The wrapper releases both synchronizers in
   the same step as the presets.

3.2 P driven unknown after a long output delay
   With a long P delay the delayed copy of P started unknown. It now starts at
   the reset value, 14.

3.3 MASH sum-error check compared the wrong cycle
   The first modulator test compared P with F of the same cycle, while P
   carries F from two cycles earlier, and reported errors up to 3.58. The test
   compares against F delayed by two cycles, and the bound is 2.

4. Closed-loop bench
====================

4.1 Logic outputs absent at the operating point
   d_cosim passes new outputs to ngspice only when one of its inputs changes,
   so every logic output reads 0 at the operating point and until the first
   clock edge. The lock bench holds the buffered controls at their preset
   levels with `.ic` for the operating point, and a power-on input edge at
   about 2.5 ps makes the logic drive them from then on.

4.2 Controls collapsed for the first nanosecond
   d_cosim delays every output by 1 ns unless its delay parameter is set, so
   the preset controls fell to 0 for about 1 ns after the operating point.
   The analog enable dropped with them, the bias generator restarted, and
   the pump ran with a collapsed bias for the first cycles. The first
   transistor run reported a correction of the wrong sign (vctrl rising while
   the divider led). The cosimulation now has a 10 ps delay, the power-on
   edge comes at 2.5 ps, and the P outputs carry an explicit 400 ps for the
   logic's clock-to-output and routing.

4.3 Icarus and Verilator in one ngspice process
   Only one Icarus simulation fits in an ngspice process, so the behavioural
   divider was built with Verilator. With the Icarus logic beside it, ngspice
   ended in a segmentation fault. The behavioural divider therefore runs only
   in its own deck without the logic, and the lock bench refuses it.

4.4 Behavioural oscillator measured on the wrong nodes
   The first oscillator search measured the frequency across lp and ln, which
   the behavioural oscillator does not drive, and read 22 GHz. The search now
   measures across outp and outn, which every oscillator drives.

4.5 A floating bias output crashed ngspice
   A first behavioural check deck left one 25 uA bias output unloaded. The
   node voltage ran away and ngspice ended in a segmentation fault rather than
   an error. Every bias output is loaded in every deck.

5. Lock-bench measurement
=========================

5.1 Settling time on an oscillating record
   A settling time defined only by the sliding means in band at the end of the
   record called a 300 ps oscillation settled, because the oscillation passed
   through zero in its last cycles. A settled stretch must now start at or
   before the first of the last 64 cycles, so a settling time always comes
   with a lock.
