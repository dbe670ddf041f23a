#!/usr/bin/env python3
# ==============================================================================
# test_model.py                  known answers of the phase-domain model
# ==============================================================================

import contextlib
import io
import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import coldstart  # noqa: E402
import fit  # noqa: E402
import loop as loopmodel  # noqa: E402
import run  # noqa: E402
import spectrum  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "model")
TT = os.path.join(ROOT, "model", "tt.txt")
SEQUENCER = os.path.join(ROOT, "rtl", "lilac_sequencer.sv")


def plan_loop(**changes):
    values = dict(icp=200e-6, r1=4200.0, c1=150e-12, c2=10e-12, r3=4000.0, c3=2e-12,
                  kvco=150e6, n=30.0)
    values.update(changes)
    return loopmodel.Loop(**values)


def second_order(natural_hz, damping, icp=100e-6, kvco=100e6, n=30.0):
    """Loop with R1 and C1 alone, sized for a natural frequency and damping."""
    omega = 2 * math.pi * natural_hz
    c1 = icp * kvco / (n * omega ** 2)
    r1 = 2 * damping / (c1 * omega)
    return loopmodel.Loop(icp=icp, r1=r1, c1=c1, c2=0.0, r3=0.0, c3=0.0, kvco=kvco, n=n)


def textbook(natural_hz, damping):
    """-3 dB bandwidth and phase margin of the type-II second-order loop."""
    spread = 1 + 2 * damping ** 2
    bandwidth = natural_hz * math.sqrt(spread + math.sqrt(spread ** 2 + 1))
    crossing = math.sqrt(2 * damping ** 2 + math.sqrt(4 * damping ** 4 + 1))
    margin = math.degrees(math.atan(2 * damping * crossing))
    return bandwidth, margin


def sweep_phase(spread_hz, modulation_hz, periods, guard):
    """Output phase in cycles of a triangular frequency sweep from the carrier
    down by spread_hz."""
    cycles = int(round(spectrum.REFERENCE_HZ / modulation_hz))
    k = np.arange(periods * cycles + 2 * guard)
    triangle = 2 * np.abs((k / cycles) % 1.0 - 0.5)
    return np.cumsum(-spread_hz * triangle) / spectrum.REFERENCE_HZ


# ------------------------------------------------------------------------------
# loop gain and closed loop
# ------------------------------------------------------------------------------
class LoopTest(unittest.TestCase):

    def test_second_order_textbook(self):
        for natural, damping in ((300e3, 0.707), (150e3, 1.2)):
            loop = second_order(natural, damping)
            bandwidth, margin = textbook(natural, damping)
            self.assertAlmostEqual(loopmodel.bandwidth_hz(loop) / bandwidth, 1.0, delta=2e-3)
            self.assertAlmostEqual(loopmodel.phase_margin_deg(loop), margin, delta=0.1)

    def test_pump_current_doubled(self):
        # natural frequency and damping both grow by root 2
        natural, damping = 300e3, 0.707
        loop = second_order(natural, damping)
        doubled = loop.scaled(icp=2 * loop.icp)
        bandwidth, margin = textbook(natural * math.sqrt(2), damping * math.sqrt(2))
        self.assertAlmostEqual(loopmodel.bandwidth_hz(doubled) / bandwidth, 1.0, delta=2e-3)
        self.assertAlmostEqual(loopmodel.phase_margin_deg(doubled), margin, delta=0.1)
        self.assertGreater(loopmodel.bandwidth_hz(doubled), 1.3 * loopmodel.bandwidth_hz(loop))
        self.assertGreater(loopmodel.phase_margin_deg(doubled), loopmodel.phase_margin_deg(loop) + 5)

    def test_plan_loop(self):
        # the loop design figures at tt: 0.651 MHz, 56.1 degrees, 1.03 MHz, 2.3 dB
        loop = plan_loop()
        self.assertAlmostEqual(loopmodel.crossover_hz(loop) / 1e6, 0.651, delta=0.002)
        self.assertAlmostEqual(loopmodel.phase_margin_deg(loop), 56.1, delta=0.1)
        self.assertAlmostEqual(loopmodel.bandwidth_hz(loop) / 1e6, 1.03, delta=0.005)
        self.assertAlmostEqual(loopmodel.peaking_db(loop), 2.3, delta=0.05)
        sampled = loopmodel.phase_margin_deg(loop, delay=5e-9)
        self.assertAlmostEqual(loopmodel.phase_margin_deg(loop) - sampled, 360 * 0.651e6 * 5e-9, delta=0.01)

    def test_bad_parameters(self):
        for change in (dict(icp=float("nan")), dict(c1=-1e-12), dict(kvco=0.0), dict(r3=0.0),
                       dict(n="30")):
            with self.assertRaises(ValueError):
                plan_loop(**change)


# ------------------------------------------------------------------------------
# trim arithmetic of the sequencer
# ------------------------------------------------------------------------------
class TrimTest(unittest.TestCase):

    def test_known_codes(self):
        # round(1311 / gain), with the logic bench's gains 39, 40 and 41
        for gain, code in ((39, 34), (40, 33), (41, 32), (21, 62), (174, 8), (52, 25), (50, 26)):
            self.assertEqual(loopmodel.trim_code(gain), code, gain)

    def test_out_of_range(self):
        for gain in (0, -3, 12, 20, 175, 204):
            with self.assertRaises(loopmodel.TrimFailed):
                loopmodel.trim_code(gain)

    def test_garbled_count(self):
        for gain in (40.0, "40", None, True):
            with self.assertRaises(ValueError):
                loopmodel.trim_code(gain)

    def test_gain_counts(self):
        # exact counts give one value, fractional ones the floor and ceiling of each window
        self.assertEqual(loopmodel.gain_counts(10.0 * 30 * 100e6 / 1024, 51.0 * 30 * 100e6 / 1024), [41])
        self.assertEqual(loopmodel.gain_counts(10.5 * 30 * 100e6 / 1024, 51.25 * 30 * 100e6 / 1024),
                         [40, 41, 42])


# ------------------------------------------------------------------------------
# time-domain loop
# ------------------------------------------------------------------------------
class PhaseTest(unittest.TestCase):

    def test_ratio_step_settles(self):
        ratios = np.concatenate((np.full(200, 30.0), np.full(3000, 29.9)))
        ppm = spectrum.filtered_ppm(spectrum.output_phase(plan_loop(), ratios))
        self.assertAlmostEqual(ppm[0], 0.0, delta=1e-9)
        self.assertAlmostEqual(ppm[-1], -0.1 / 30 * 1e6, delta=0.01)
        ratios = np.concatenate((np.full(200, 30.0), np.full(3000, 30.1)))
        ppm = spectrum.filtered_ppm(spectrum.output_phase(plan_loop(), ratios))
        self.assertAlmostEqual(ppm[-1], 0.1 / 30 * 1e6, delta=0.01)

    def test_closed_loop_response(self):
        # a sinusoidal ratio comes out as frequency scaled by the closed loop
        loop = plan_loop()
        for frequency in (100e3, 1.0e6, 2.0e6):
            k = np.arange(40000)
            ratios = 30 + 0.01 * np.sin(2 * np.pi * frequency * k / spectrum.REFERENCE_HZ)
            phase = spectrum.output_phase(loop, ratios)
            output = np.diff(phase)[20000:]
            carrier = np.exp(-2j * np.pi * frequency * k[20000:] / spectrum.REFERENCE_HZ)
            measured = 2 * abs(np.mean(output * carrier)) / 0.01
            expected = abs(loop.closed_loop(frequency))
            self.assertAlmostEqual(measured / expected, 1.0, delta=0.03, msg=frequency)

    def test_doubled_pump_moves_response(self):
        k = np.arange(40000)
        ratios = 30 + 0.01 * np.sin(2 * np.pi * 2e6 * k / spectrum.REFERENCE_HZ)
        responses = []
        for icp in (200e-6, 400e-6):
            output = np.diff(spectrum.output_phase(plan_loop(icp=icp), ratios))[20000:]
            carrier = np.exp(-2j * np.pi * 2e6 * k[20000:] / spectrum.REFERENCE_HZ)
            responses.append(2 * abs(np.mean(output * carrier)) / 0.01)
        expected = abs(plan_loop(icp=400e-6).closed_loop(2e6)) / abs(plan_loop().closed_loop(2e6))
        self.assertAlmostEqual(responses[1] / responses[0] / expected, 1.0, delta=0.03)

    def test_matrix_exponential(self):
        rotation = spectrum.expm(np.array([[0.0, -3.0], [3.0, 0.0]]))
        self.assertTrue(np.allclose(rotation, [[math.cos(3), -math.sin(3)], [math.sin(3), math.cos(3)]],
                                    atol=1e-12))
        self.assertTrue(np.allclose(spectrum.expm(np.diag([-40.0, 0.0])), np.diag([math.exp(-40), 1.0]),
                                    atol=1e-15))

    def test_step_response(self):
        response = spectrum.step_response(plan_loop(), 3000)
        self.assertAlmostEqual(response[-1], 1.0, delta=1e-3)
        self.assertAlmostEqual(response[0], 0.0, delta=0.05)
        self.assertAlmostEqual(np.max(response), 1.24, delta=0.03)

    def test_bad_sequence(self):
        for ratios in ([30.0], [30.0, float("nan"), 30.0], [[30.0, 30.0]]):
            with self.assertRaises(ValueError):
                spectrum.output_phase(plan_loop(), ratios)


# ------------------------------------------------------------------------------
# filtered frequency, depth and ceiling
# ------------------------------------------------------------------------------
class FrequencyTest(unittest.TestCase):

    def test_ramp_below_and_above(self):
        below = -0.1 * np.arange(1000)
        self.assertEqual(tuple(round(value, 6) for value in spectrum.ceiling_and_depth(below)),
                         (3333.333333, 3333.333333))
        above = 0.1 * np.arange(1000)
        self.assertEqual(tuple(round(value, 6) for value in spectrum.ceiling_and_depth(above)),
                         (-3333.333333, -3333.333333))

    def test_highest_and_lowest_in_both_orders(self):
        # +10 ppm and -20 ppm, in either order
        high = np.full(500, 10e-6 * 30)
        low = np.full(500, -20e-6 * 30)
        for steps in (np.concatenate((high, low)), np.concatenate((low, high))):
            margin, depth = spectrum.ceiling_and_depth(np.concatenate(([0.0], np.cumsum(steps))))
            self.assertAlmostEqual(margin, -10.0, delta=1e-6)
            self.assertAlmostEqual(depth, 20.0, delta=1e-6)

    def test_short_record(self):
        with self.assertRaises(ValueError):
            spectrum.filtered_ppm(np.zeros(100))

    def test_division_range_both_orders(self):
        first = np.array([30, 29, 31, 30])
        second = np.array([28, 30, 30, 29])
        self.assertEqual(spectrum.division_range(first, second), (28, 31))
        self.assertEqual(spectrum.division_range(second, first), (28, 31))


# ------------------------------------------------------------------------------
# resolution-bandwidth analyser
# ------------------------------------------------------------------------------
class AnalyserTest(unittest.TestCase):

    def test_enbw(self):
        self.assertAlmostEqual(spectrum.enbw_hz(), 106.45e3, delta=10)

    def test_carrier(self):
        phase = np.zeros(20000)
        average, peak = spectrum.reduction_db(phase, 4096, 9600, step_hz=10e3, low_hz=-300e3, high_hz=300e3)
        self.assertAlmostEqual(average, 0.0, delta=0.01)
        self.assertAlmostEqual(peak, 0.0, delta=0.01)

    def test_offset_carrier(self):
        # a tone 1 MHz below the carrier is found there at full power
        phase = -1e6 / spectrum.REFERENCE_HZ * np.arange(20000)
        offsets = np.array([-1e6, 0.0, 1e6, -1.05e6])
        averages, peaks = spectrum.analyse(phase, 4096, 9600, offsets)
        self.assertAlmostEqual(averages[0], 1.0, delta=0.01)
        self.assertLess(averages[1], 1e-6)
        self.assertLess(averages[2], 1e-6)
        # 50 kHz off is the filter's half-power point
        self.assertAlmostEqual(averages[3], 0.5, delta=0.01)
        self.assertAlmostEqual(peaks[3], 0.5, delta=0.01)

    def test_flat_spread(self):
        for spread in (2.5e6, 5e6):
            phase = sweep_phase(spread, 250.0, 2, 4096)
            average, _ = spectrum.reduction_db(phase, 4096, 800000, step_hz=20e3,
                                               low_hz=-spread - 0.5e6, high_hz=0.5e6)
            self.assertAlmostEqual(average, 10 * math.log10(spread / spectrum.enbw_hz()), delta=0.3)

    def test_window_checked(self):
        phase = np.zeros(20000)
        for start, length in ((4001, 9600), (4096, 9601), (16384, 9600), (-32, 9600)):
            with self.assertRaises(ValueError):
                spectrum.analyse(phase, start, length, [0.0])


# ------------------------------------------------------------------------------
# cold start
# ------------------------------------------------------------------------------
class ColdStartTest(unittest.TestCase):

    def test_schedule(self):
        # bias 201, four searches, two checks and two gain windows of 80 more
        # cycles each, then 25 trim steps to code 32
        sequencer = coldstart.read_sequencer(SEQUENCER)
        self.assertEqual(coldstart.schedule_cycles(sequencer, 32), (5474, 25, 528))
        self.assertEqual(coldstart.schedule_cycles(sequencer, 40, neighbour=False)[0], 5474 - 1104 + 8)

    def test_in_lock(self):
        sequencer = coldstart.read_sequencer(SEQUENCER)
        cycles, error = coldstart.acquire(plan_loop(), (0.0, 0.0, 0.0, 0.0), sequencer, starts=[0.0])
        self.assertEqual(cycles, 512)
        self.assertAlmostEqual(error, 0.0)

    def test_far_from_lock(self):
        # 1.5 V on the whole filter is 225 MHz, which slips cycles
        sequencer = coldstart.read_sequencer(SEQUENCER)
        with self.assertRaises(ValueError):
            coldstart.acquire(plan_loop(), (1.5, 1.5, 1.5, 0.0), sequencer, starts=[0.0])

    def test_release_state(self):
        state = coldstart.release_state(plan_loop(), 0, 0.9)
        self.assertAlmostEqual(state[0], 0.4)
        later = coldstart.release_state(plan_loop(), 43, 0.9)
        self.assertAlmostEqual(later[0], 0.4 * math.exp(-0.43e-6 / (4300 * 150e-12)))

    def test_sequencer_garbled(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "sequencer.sv")
            with open(SEQUENCER) as source, open(path, "w") as target:
                target.write(source.read().replace("GAIN_WINDOW    = 1024", "GAIN_WINDOW    = 1k"))
            with self.assertRaises(ValueError):
                coldstart.read_sequencer(path)


# ------------------------------------------------------------------------------
# inputs of the driver
# ------------------------------------------------------------------------------
class InputTest(unittest.TestCase):

    def test_corner_file(self):
        corner, values, points, bands = run.read_parameters(TT)
        self.assertEqual(corner, "tt")
        self.assertAlmostEqual(values["c1_pf"], 150e-12)
        self.assertEqual(points, [0.4, 0.9, 1.4])
        self.assertAlmostEqual(bands[15][2], 2.7928e9)

    def test_spread_case(self):
        # The searched band's chord over 0.5 to 1.3 V and the lock point,
        # where the band's parabola reads 3.000 GHz
        data = run.read_corner(TT)
        main = data["sections"][0]
        case = run.spread_case(data)
        band = run.Band(case["band"], main["points"], main["bands"][case["band"]])
        self.assertAlmostEqual(case["chord"], (band.frequency(1.3) - band.frequency(0.5)) / 0.8, delta=1.0)
        self.assertAlmostEqual(band.frequency(case["vtune"]), 3.000e9, delta=1e3)
        self.assertGreater(case["chord"], 50e6)
        self.assertLess(case["chord"], 500e6)
        others = [abs(run.Band(code, main["points"], row).frequency(0.9) - 3.000e9)
                  for code, row in main["bands"].items()]
        self.assertEqual(abs(band.frequency(0.9) - 3.000e9), min(others))

    def test_bad_corner_files(self):
        for name in ("params_missing", "params_garbled", "params_nan", "params_bands",
                     "params_twice", "params_unknown", "no_such_file"):
            with self.assertRaises((ValueError, OSError), msg=name):
                run.read_parameters(os.path.join(CASES, name + ".txt"))

    def test_bad_sequences(self):
        for name in ("sequence_garbled", "sequence_empty", "sequence_fraction", "sequence_underscore",
                     "no_such_file"):
            with self.assertRaises((ValueError, OSError), msg=name):
                spectrum.read_sequence(os.path.join(CASES, name + ".txt"))

    def run_triangle(self, walk_lsb=0):
        """Figures of the driver for a triangular F profile 4500 ppm deep
        through a MASH 1-1, six periods after one at N = 30, with the profile
        moving walk_lsb up each period."""
        cycles = spectrum.PROFILE_CYCLES
        k = np.arange(7 * cycles)
        top = 16352 - 6 * walk_lsb
        depth = round(0.135 * 16384)
        values = (top - depth * (1 - 2 * np.abs((k / cycles) % 1.0 - 0.5)) + walk_lsb * k / cycles).astype(int)
        values[:cycles] = 16384
        ratios = []
        first = second = 0
        carry_first = 1
        carry_second = 0
        for value in values:
            sum_first = first + value
            sum_second = second + first
            ratios.append(29 + carry_first + (sum_second >> 14) - carry_second)
            first, second = sum_first & 16383, sum_second & 16383
            carry_first, carry_second = sum_first >> 14, sum_second >> 14
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "triangle.txt")
            np.savetxt(path, np.array(ratios), fmt="%d")
            output = io.StringIO()
            with contextlib.redirect_stdout(output):
                run.main([TT, path, path, "--sequencer", SEQUENCER, "--min-periods", "4"])
        figures = {}
        for line in output.getvalue().splitlines():
            name, value = line.split(" = ")
            self.assertNotIn(name, figures)
            figures[name] = value
        return figures, top, depth

    def test_driver_figures(self):
        figures, top, depth = self.run_triangle()
        for name in ("bw_min_mhz", "bw_max_mhz", "pm_min_deg", "hk_reduction_db", "tri_reduction_db",
                     "hk_margin_ppm", "tri_margin_ppm", "hk_depth_ppm", "tri_depth_ppm", "div_min",
                     "div_max", "hk_advantage_db", "cold_lock_us", "cpu_s"):
            self.assertIn(name, figures)
        self.assertAlmostEqual(float(figures["hk_depth_ppm"]), 1e6 * (16384 - top + depth) / 16384 / 30,
                               delta=40)
        self.assertEqual(float(figures["hk_advantage_db"]), 0.0)
        self.assertEqual((figures["div_min"], figures["div_max"]), ("28", "31"))
        self.assertGreater(float(figures["hk_margin_ppm"]), -1.0)
        self.assertLess(float(figures["hk_top_walk_ppm"]), 15.0)
        self.assertLess(float(figures["hk_bottom_walk_ppm"]), 15.0)

    def test_walking_profile(self):
        # 8 LSB of F a period is 16 ppm, so five periods move the cusps 80 ppm
        figures, _, _ = self.run_triangle(walk_lsb=8)
        self.assertGreater(float(figures["hk_top_walk_ppm"]), 60.0)
        self.assertGreater(float(figures["hk_bottom_walk_ppm"]), 60.0)

    def test_too_few_periods(self):
        # a ramp profile of four periods is refused under the 32-period rule
        cycles = spectrum.PROFILE_CYCLES
        k = np.arange(6 * cycles)
        profile = 0.135 * 2 * np.abs((k / cycles) % 1.0 - 0.5)
        fraction = 30 - profile
        ratios = np.floor(np.cumsum(fraction)) - np.floor(np.concatenate(([0.0], np.cumsum(fraction)[:-1])))
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "short.txt")
            np.savetxt(path, ratios.astype(int), fmt="%d")
            with contextlib.redirect_stdout(io.StringIO()):
                with self.assertRaises(ValueError):
                    run.main([TT, path, path, "--sequencer", SEQUENCER])


# ------------------------------------------------------------------------------
# fits of the model bench
# ------------------------------------------------------------------------------
def filter_response(loop, frequency):
    s = 2j * np.pi * np.asarray(frequency)
    impedance = loop.impedance(s) * (1 + s * loop.r3 * loop.c3)
    transfer = 1 / (1 + s * loop.r3 * loop.c3)
    return impedance, transfer


def lc_frequency(band, vtune, load=0.0):
    """Tank of 2 nH with a 0.5 pF band step and a varactor falling with vtune."""
    capacitance = 0.9e-12 + 0.05e-12 * band + 0.4e-12 * math.exp(-vtune) + load
    return 1 / (2 * math.pi * math.sqrt(2e-9 * capacitance))


class FilterFitTest(unittest.TestCase):

    def test_plan_filter(self):
        frequency = np.logspace(3, 9, 121)
        for change in ({}, dict(c1=75e-12), dict(r3=8000.0)):
            loop = plan_loop(**change)
            result = fit.fit_filter(frequency, *filter_response(loop, frequency))
            for name in ("r1", "c1", "c2", "r3", "c3"):
                self.assertAlmostEqual(result[name] / getattr(loop, name), 1.0, delta=0.005, msg=(change, name))
            self.assertLess(result["error"], 1e-3)

    def test_ac_file(self):
        frequency = np.logspace(3, 9, 61)
        impedance, transfer = filter_response(plan_loop(), frequency)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "filter.txt")
            rows = np.stack([frequency, impedance.real, impedance.imag, transfer.real, transfer.imag], axis=1)
            np.savetxt(path, rows)
            result = fit.fit_filter(*fit.read_ac(path))
            self.assertAlmostEqual(result["c1"] / 150e-12, 1.0, delta=0.005)
            np.savetxt(path, rows[:, :4])
            with self.assertRaises(ValueError):
                fit.read_ac(path)
            np.savetxt(path, rows[::-1])
            with self.assertRaises(ValueError):
                fit.read_ac(path)
            np.savetxt(path, rows[:5])
            with self.assertRaises(ValueError):
                fit.read_ac(path)
            with open(path, "w") as handle:
                handle.write("1e3 1 2 3 nan\n" * 20)
            with self.assertRaises(ValueError):
                fit.read_ac(path)


class LoadFitTest(unittest.TestCase):

    def test_load_offset(self):
        # 30 fF across the tank, anchors given in either order
        bare = {(band, vtune): lc_frequency(band, vtune) for band in (3, 9) for vtune in (0.4, 0.9, 1.4)}
        anchors = [(3, 0.4, lc_frequency(3, 0.4, 30e-15)), (3, 1.4, lc_frequency(3, 1.4, 30e-15)),
                   (9, 0.9, lc_frequency(9, 0.9, 30e-15))]
        for order in (anchors, anchors[::-1]):
            offset, error = fit.load_offsets(bare, order)
            self.assertLess(error, 1e3)
            moved = fit.move(bare[(9, 1.4)], 1.4, offset)
            self.assertAlmostEqual(moved, lc_frequency(9, 1.4, 30e-15), delta=1e3)
            self.assertLess(moved, bare[(9, 1.4)])

    def test_single_vtune(self):
        bare = {(3, 0.9): lc_frequency(3, 0.9)}
        anchors = [(3, 0.9, lc_frequency(3, 0.9, 30e-15))]
        with self.assertRaises(ValueError):
            fit.load_offsets(bare, anchors)
        offset, error = fit.load_offsets(bare, anchors, slope=0.0)
        self.assertAlmostEqual(fit.move(bare[(3, 0.9)], 0.9, offset), anchors[0][2], delta=1.0)
        with self.assertRaises(ValueError):
            fit.load_offsets({}, anchors, slope=0.0)

    def test_complete_bands(self):
        points = [0.4, 0.9, 1.4]
        rows = {band: [lc_frequency(band, vtune) for vtune in points] for band in (5, 6, 7)}
        rows[0] = [lc_frequency(0, 0.9)]
        rows[15] = [lc_frequency(15, 0.9)]
        table = fit.complete_bands(rows, points)
        self.assertEqual(sorted(table), list(range(16)))
        for band in (0, 2, 11, 15):
            for index, vtune in enumerate(points):
                self.assertAlmostEqual(table[band][index] / lc_frequency(band, vtune), 1.0, delta=2e-3)
        with self.assertRaises(ValueError):
            fit.complete_bands({0: [3e9], 15: [2.7e9]}, points)


class RawFileTest(unittest.TestCase):
    """A measurement file made from known blocks gives a corner file that
    holds them again."""

    def write_raw(self, folder, drop=None):
        points = [0.4, 0.9, 1.4]
        frequency = np.logspace(3, 9, 61)
        lines = ["corner tt", "vdd_v 1.8", "temperature_c 27", "tune_points_v 0.4 0.9 1.4",
                 "divider_delay_ps 217.5", "reset_delay_ps 425.0"]
        for temperature, shift in ((27.0, 0.0), (125.0, 20e-15)):
            bands = range(16) if temperature == 27.0 else (4, 5)
            for band in bands:
                for vtune in (points if band in (3, 4, 5, 6) else [0.9]):
                    lines.append(f"osc bare {temperature} {band} {vtune} {lc_frequency(band, vtune, shift):.6f}")
            for code in (28, 32, 36):
                for vtune in (0.4, 0.9, 1.4):
                    lines.append(f"pump {temperature} {code} {vtune} {code * 6.25e-6 * 1.01} {code * 6.25e-6 * 0.99}")
            impedance, transfer = filter_response(plan_loop(r1=4200.0 if temperature == 27.0 else 4300.0), frequency)
            path = os.path.join(folder, f"filter_{temperature}.txt")
            np.savetxt(path, np.stack([frequency, impedance.real, impedance.imag, transfer.real, transfer.imag],
                                      axis=1))
            lines.append(f"filter {temperature} {path}")
        for band, vtune in ((4, 0.4), (4, 1.4), (6, 0.9)):
            lines.append(f"osc loaded 27.0 {band} {vtune} {lc_frequency(band, vtune, 30e-15):.6f}")
        if drop is not None:
            lines = [line for line in lines if not line.startswith(drop)]
        raw = os.path.join(folder, "measured.txt")
        with open(raw, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        return raw

    def test_round_trip(self):
        with tempfile.TemporaryDirectory() as folder:
            corner = os.path.join(folder, "corner.txt")
            with contextlib.redirect_stdout(io.StringIO()):
                fit.main([self.write_raw(folder), corner])
            data = run.read_corner(corner)
            home, hot = data["sections"]
            self.assertEqual((home["temperature"], hot["temperature"]), (27.0, 125.0))
            self.assertAlmostEqual(data["delays"]["divider_delay_ps"], 217.5e-12)
            self.assertAlmostEqual(home["values"]["r1_ohm"] / 4200.0, 1.0, delta=0.005)
            self.assertAlmostEqual(hot["values"]["r1_ohm"] / 4300.0, 1.0, delta=0.005)
            self.assertAlmostEqual(home["values"]["icp_up_32_ua"], 202e-6, delta=1e-9)
            self.assertAlmostEqual(run.pump_current(home, 32, 0.9), 200e-6, delta=1e-9)
            # loaded frequencies, 30 fF below the bare tank, in a measured band and a filled one
            self.assertAlmostEqual(home["bands"][5][2] / lc_frequency(5, 1.4, 30e-15), 1.0, delta=2e-4)
            self.assertAlmostEqual(home["bands"][12][1] / lc_frequency(12, 0.9, 30e-15), 1.0, delta=5e-4)
            # the hot tank, 20 fF more, takes the home offset
            self.assertAlmostEqual(hot["bands"][4][0] / lc_frequency(4, 0.4, 50e-15), 1.0, delta=2e-4)
            self.assertEqual(sorted(hot["bands"]), [4, 5])

    def test_missing_parts(self):
        for drop in ("osc loaded", "filter 125", "pump 125", "divider_delay_ps", "tune_points_v"):
            with tempfile.TemporaryDirectory() as folder:
                with self.assertRaises(ValueError, msg=drop):
                    fit.write_corner(fit.read_raw(self.write_raw(folder, drop)), os.path.join(folder, "c.txt"))

    def test_garbled_line(self):
        with tempfile.TemporaryDirectory() as folder:
            raw = self.write_raw(folder)
            with open(raw, "a") as handle:
                handle.write("osc bare 27.0 4 0.9 fast\n")
            with self.assertRaises(ValueError):
                fit.read_raw(raw)


class PumpTableTest(unittest.TestCase):

    def test_mismatch_both_orders(self):
        rows = [(32, 0.4, 202e-6, 198e-6), (32, 1.4, 199e-6, 201e-6)]
        voltages, up, down = fit.pump_table(rows)
        self.assertEqual(voltages, [0.4, 1.4])
        self.assertAlmostEqual(fit.mismatch_pct(up, down), 2.0, delta=1e-9)
        voltages, up, down = fit.pump_table([(code, vtune, b, a) for code, vtune, a, b in rows])
        self.assertAlmostEqual(fit.mismatch_pct(up, down), -2.0, delta=1e-9)

    def test_missing_point(self):
        with self.assertRaises(ValueError):
            fit.pump_table([(32, 0.4, 2e-4, 2e-4), (32, 1.4, 2e-4, 2e-4), (36, 0.4, 2.25e-4, 2.25e-4)])
        with self.assertRaises(ValueError):
            fit.pump_table([(32, 0.4, 2e-4, -2e-4)])

    def test_dac_error(self):
        codes = (28, 32, 36)
        up = {code: [code * 6.25e-6] for code in codes}
        self.assertAlmostEqual(fit.dac_error_pct([0.9], up, up), 0.0, delta=1e-9)
        up[32] = [32 * 6.25e-6 * 1.03]
        self.assertGreater(fit.dac_error_pct([0.9], up, up), 1.5)


# ------------------------------------------------------------------------------
# corner file with temperature sections
# ------------------------------------------------------------------------------
SECTION = """
at_temperature_c 125
r1_ohm 4300
c1_pf 150
c2_pf 10
r3_ohm 4100
c3_pf 2
pump_points_v 0.4 1.4
pump_up 28 170 168
pump_down 28 169 168
pump_up 36 220 216
pump_down 36 219 217
tune_points_v 0.4 0.9 1.4
"""


def corner_text(extra="", shift_ghz=-0.02):
    with open(TT) as handle:
        text = handle.read()
    text = text.replace("corner           tt", "corner           tt\ntemperature_c    27")
    bands = "".join(f"band {band} " + " ".join(f"{float(value) + shift_ghz:.4f}" for value in line.split()[2:]) + "\n"
                    for band, line in zip(range(4, 10), [line for line in text.splitlines()
                                                         if line.startswith("band")][4:10]))
    return text + SECTION + bands + extra


class SectionTest(unittest.TestCase):

    def write(self, folder, text):
        path = os.path.join(folder, "corner.txt")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_sections(self):
        with tempfile.TemporaryDirectory() as folder:
            data = run.read_corner(self.write(folder, corner_text()))
            self.assertEqual([section["temperature"] for section in data["sections"]], [27.0, 125.0])
            hot = data["sections"][1]
            self.assertAlmostEqual(hot["values"]["r1_ohm"], 4300.0)
            # half way between codes 28 and 36, and between 0.4 and 1.4 V
            self.assertAlmostEqual(run.pump_current(hot, 32, 0.9), 0.5 * (168.75 + 218.0) * 1e-6, delta=1e-12)
            self.assertAlmostEqual(run.pump_current(hot, 28, 0.4), 169.5e-6, delta=1e-12)
            with self.assertRaises(ValueError):
                run.pump_current(hot, 40, 0.9)
            cases, failures, outside = run.loop_cases(data)
            hot_cases = [case for case in cases if case["temperature"] == 125.0]
            self.assertTrue(hot_cases)
            self.assertEqual({case["band"] for case in hot_cases}, set(run.check_bands(data["sections"][0])))
            # the hot section's bands run 20 MHz slower, so its lock points sit higher
            cold = {case["band"]: case["vtune"] for case in cases if case["temperature"] == 27.0}
            for case in hot_cases:
                self.assertGreater(case["vtune"], min(cold[case["band"]], 1.3) - 1e-9)

    def test_check_bands(self):
        corner, values, points, bands = run.read_parameters(TT)
        section = dict(points=points, bands=bands)
        saved = run.SEARCH_TARGET_PPM
        try:
            # 3.000 GHz at 0.9 V lies between band 5 (3.0309) and band 6 (2.9971)
            run.SEARCH_TARGET_PPM = 0
            self.assertEqual(run.check_bands(section), [5, 6])
            # 2.99325 GHz lies between band 6 and band 7 (2.9644)
            run.SEARCH_TARGET_PPM = 2250
            self.assertEqual(run.check_bands(section), [6, 7])
        finally:
            run.SEARCH_TARGET_PPM = saved

    def test_bad_sections(self):
        cases = {
            "no temperature": corner_text().replace("temperature_c    27\n", ""),
            "missing band": corner_text().replace("pump_points_v 0.4 1.4", "pump_points_v 0.4 1.4")
                                         .split("tune_points_v 0.4 0.9 1.4\n")[0] + "tune_points_v 0.4 0.9 1.4\n",
            "missing filter": corner_text().replace("r1_ohm 4300\n", ""),
            "short pump row": corner_text().replace("pump_up 28 170 168", "pump_up 28 170"),
            "one direction": corner_text().replace("pump_down 36 219 217\n", ""),
            "twice": corner_text(SECTION.replace("125", "27")),
        }
        with tempfile.TemporaryDirectory() as folder:
            for name, text in cases.items():
                with self.assertRaises(ValueError, msg=name):
                    run.read_corner(self.write(folder, text))

    def test_band_not_measured(self):
        text = corner_text()
        text = "\n".join(line for line in text.splitlines()
                        if not (line.startswith("band 6 ") and text.index(line) > text.index("at_temperature_c")))
        with tempfile.TemporaryDirectory() as folder:
            data = run.read_corner(self.write(folder, text))
            with self.assertRaises(ValueError):
                run.loop_cases(data)


# ------------------------------------------------------------------------------
# measurement procedures of the bench
# ------------------------------------------------------------------------------
def tcl(script):
    """Result of a Tcl script run after benches/modelmeas.tcl, or the error."""
    source = os.path.join(ROOT, "benches", "modelmeas.tcl")
    text = f"source {{{source}}}\nif {{[catch {{{script}}} result]}} {{puts ERROR:$result}} else {{puts $result}}\n"
    output = subprocess.run(["tclsh"], input=text, capture_output=True, text=True, check=True).stdout.strip()
    return output


class BenchProcTest(unittest.TestCase):

    def test_pulse_widths(self):
        widths = [float(value) for value in tcl("modelmeas::pulse_widths 1e-9 1.5e-9 1.1e-9 1.35e-9").split()]
        for value, expected in zip(widths, (0.25e-9, 0.5e-9, 0.25e-9)):
            self.assertAlmostEqual(value, expected, delta=1e-15)
        swapped = float(tcl("modelmeas::pulse_widths 1.1e-9 1.35e-9 1e-9 1.5e-9").split()[0])
        self.assertAlmostEqual(swapped, 0.25e-9, delta=1e-15)
        for edges in ("1.5e-9 1e-9 1.1e-9 1.35e-9", "-1 1e-9 1.1e-9 1.35e-9", "1e-9 1.5e-9 x 1.35e-9",
                      "1e-9 5e-9 1.1e-9 1.35e-9"):
            self.assertTrue(tcl(f"modelmeas::pulse_widths {edges}").startswith("ERROR:"), edges)

    def test_parabola(self):
        xs, ys = [0.4, 0.855, 1.31], [2.90e9, 3.00e9, 3.08e9]
        expected = float(np.polyval(np.polyfit(xs, ys, 2), 0.9))
        value = float(tcl("modelmeas::parabola {0.4 0.855 1.31} {2.90e9 3.00e9 3.08e9} 0.9"))
        self.assertAlmostEqual(value, expected, delta=1.0)
        # 0.9 V reads above the middle point, not at it
        self.assertGreater(value - 3.00e9, 5e6)
        swapped = float(tcl("modelmeas::parabola {1.31 0.855 0.4} {3.08e9 3.00e9 2.90e9} 0.9"))
        self.assertAlmostEqual(swapped, expected, delta=1.0)
        self.assertTrue(tcl("modelmeas::parabola {0.4 0.4 1.31} {2.9e9 3.0e9 3.08e9} 0.9").startswith("ERROR:"))
        self.assertTrue(tcl("modelmeas::parabola {0.4 0.855 1.31} {2.9e9 x 3.08e9} 0.9").startswith("ERROR:"))

    def test_edge_lag(self):
        self.assertAlmostEqual(float(tcl("modelmeas::edge_lag {1e-9 1.3e-9 1.6e-9} {0.5e-9 1.45e-9} 1")),
                               0.15e-9, delta=1e-15)
        self.assertAlmostEqual(float(tcl("modelmeas::edge_lag {1e-9 1.3e-9 1.6e-9} {1.45e-9 1.62e-9} end")),
                               0.02e-9, delta=1e-15)
        self.assertTrue(tcl("modelmeas::edge_lag {1e-9 1.3e-9} {0.5e-9} 1").startswith("ERROR:"))
        self.assertTrue(tcl("modelmeas::edge_lag {1e-9 1.3e-9} {} 0").startswith("ERROR:"))
        self.assertTrue(tcl("modelmeas::edge_lag {2e-9} {0.5e-9 1e-9} 1").startswith("ERROR:"))

    def test_mmd_breakpoints(self):
        # fb low after 0.5 ns first, then high; the transient sits between
        lines = tcl("modelmeas::mmd_breakpoints {tran 1p 13e-9 0 1p} 1.8").split("\n")
        self.assertEqual(lines, ["stop when time > 0.5n when v(fb) < 0.36", "tran 1p 13e-9 0 1p", "delete all",
                                 "stop when v(fb) > 1.44", "resume", "delete all"])
        self.assertIn("v(fb) < 0.324", tcl("modelmeas::mmd_breakpoints {tran} 1.62"))

    def test_without_pauses(self):
        # Lines of expected breakpoint stops go; a further stop or any other
        # error line stays for the log check
        log = ("Initial Transient Solution\n1 : condition met: stop  when time > 5e-10 when v(fb) < 0.36\n"
               "doAnalyses: Too many iterations without convergence\n\ntran simulation interrupted\n"
               "2 : condition met: stop  when v(fb) > 1.44\ndoAnalyses: pause requested\n\n"
               "simulation interrupted\nngspice-45 done")
        check = "modelmeas::log_error [modelmeas::without_pauses {%s} %d]"
        self.assertEqual(tcl(check % (log, 2)), "")
        self.assertNotEqual(tcl(check % (log, 1)), "")
        self.assertEqual(tcl(check % (log, 0)), "tran simulation interrupted")
        failed = log.replace("ngspice-45 done", "doAnalyses: TRAN:  Timestep too small; time = 1e-9")
        self.assertIn("Timestep too small", tcl(check % (failed, 2)))
        interrupted = "Initial Transient Solution\ntran simulation interrupted"
        self.assertEqual(tcl(check % (interrupted, 2)), "tran simulation interrupted")

    def test_record_lag(self):
        # A record stopped at its first edge after 0.5 ns gives the lag; one
        # whose only edge is before 0.5 ns gives none
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "mmd.txt")
            times = np.arange(0.0, 2.0e-9, 5e-12)
            tank = np.sin(2 * math.pi * 3e9 * times)
            fb = np.where(times > 1.47e-9, 1.8, 0.0)
            np.savetxt(path, np.column_stack([times, tank, fb]), header="time vd v(fb)", comments="")
            script = f"set env(SIGNOFF_VDD) 1.8\nmodelmeas::record_lag {{{path}}}"
            lag = float(tcl(script))
            crossing = math.floor(1.47e-9 * 3e9) / 3e9
            self.assertAlmostEqual(lag, 1.47e-9 - crossing, delta=6e-12)
            fb = np.where(times < 0.3e-9, 1.8, 0.0)
            np.savetxt(path, np.column_stack([times, tank, fb]), header="time vd v(fb)", comments="")
            self.assertEqual(tcl(script), "")

    def test_unmeasured(self):
        # The mid point of band 0 is kept from the first run, the others run
        bare = "{27.0 0 0.9000} 3.1e9 {27.0 15 0.9000} 2.8e9"
        points = tcl(f"modelmeas::unmeasured {{{bare}}} {{{{27.0 0 0.4000}} {{27.0 0 0.9000}} {{27.0 0 1.4000}}}}")
        self.assertEqual(points, "{27.0 0 0.4000} {27.0 0 1.4000}")
        self.assertEqual(tcl(f"llength [modelmeas::unmeasured {{{bare}}} {{{{27.0 1 0.9000}}}}]"), "1")
        self.assertEqual(tcl("llength [modelmeas::unmeasured {} {{27.0 1 0.9000} {27.0 1 1.4000}}]"), "2")

    def test_tank_common(self):
        # A probe keyed 27.0 answers 27 and 27.0; another temperature, or
        # one that is not a number, fails
        script = "set modelmeas::tank_cm {27.0 0.982 -40.0 0.949}\n"
        self.assertEqual(tcl(script + "modelmeas::tank_common 27"), "0.982")
        self.assertEqual(tcl(script + "modelmeas::tank_common -40"), "0.949")
        for temperature in ("125", "x", "{}"):
            self.assertTrue(tcl(script + f"modelmeas::tank_common {temperature}").startswith("ERROR:"), temperature)

    def test_run_cpu(self):
        # Each run's CPU is kept under its name, and a repeated name adds up
        with tempfile.TemporaryDirectory() as folder:
            tools = os.path.join(folder, "tools")
            os.mkdir(tools)
            with open(os.path.join(tools, "ngspice"), "w") as handle:
                handle.write("#!/bin/sh\ni=0; while [ $i -lt 200000 ]; do i=$((i+1)); done\necho done\n")
            os.chmod(os.path.join(tools, "ngspice"), 0o755)
            script = (f"set env(PATH) \"{tools}:$env(PATH)\"\ncd {{{folder}}}\n"
                      "modelmeas::ngspice first {* deck}\nmodelmeas::ngspice second {* deck}\n"
                      "set once [dict get [modelmeas::run_cpu] first]\n"
                      "modelmeas::ngspice first {* deck}\n"
                      "list [dict size [modelmeas::run_cpu]] $once [dict get [modelmeas::run_cpu] first]")
            result = tcl(script)
            size, once, twice = result.split()
        self.assertEqual(size, "2")
        self.assertGreater(float(once), 0.0)
        self.assertGreater(float(twice), 1.5 * float(once))

    def test_oscillator_points(self):
        points = "{27.0 4 0.4} {27.0 4 1.4}"
        log = "OSCPOINT 27.0 4 0.4 1e-9 2.5e-9\nOSCPOINT 27.0 4 1.4 1e-9 2.4e-9"
        result = tcl(f"modelmeas::oscillator_points {{{log}}} {{{points}}} 3 7").split()
        self.assertAlmostEqual(float(result[0]), 4 / 1.5e-9, delta=1.0)
        self.assertAlmostEqual(float(result[1]), 4 / 1.4e-9, delta=1.0)
        for broken in ("OSCPOINT 27.0 4 0.4 1e-9 2.5e-9", "OSCPOINT 27.0 4 0.4 -1 2.5e-9\nOSCPOINT 27.0 4 1.4 1e-9 2.4e-9",
                       "OSCPOINT 27.0 4 0.4 2.5e-9 1e-9\nOSCPOINT 27.0 4 1.4 1e-9 2.4e-9"):
            self.assertTrue(tcl(f"modelmeas::oscillator_points {{{broken}}} {{{points}}} 3 7").startswith("ERROR:"))

    def test_probed_modes(self):
        log = "OSCPOINT 27.0 4 0.4 1e-9 2.5e-9\nPROBE -40.0 6.1e-10 2.41e-09 1.0412\nPROBE 125.0 6.3e-10 2.45e-09 0.9987"
        result = tcl(f"modelmeas::probed_modes {{{log}}}").split()
        self.assertEqual(result[0::2], ["-40.0", "125.0"])
        self.assertAlmostEqual(float(result[1]), 1.0412, delta=1e-6)
        self.assertAlmostEqual(float(result[3]), 0.9987, delta=1e-6)
        self.assertEqual(tcl('modelmeas::probed_modes "OSCPOINT 27.0 4 0.4 1e-9 2.5e-9"'), "")
        for broken in ("PROBE 27.0 6.1e-10 2.41e-09 -1", "PROBE 27.0 -1 2.41e-09 1.02",
                       "PROBE 27.0 2.41e-09 6.1e-10 1.02", "PROBE 27.0 6.1e-10 2.41e-09 x"):
            self.assertTrue(tcl(f"modelmeas::probed_modes {{{broken}}}").startswith("ERROR:"), broken)

    def test_log_error(self):
        overflow = "Error: 1.29e+158, 2 out of range for ^"
        recovered = f"{overflow}\\nNote: Starting true gmin stepping\\nNote: True gmin stepping completed\\nOSCPOINT 1"
        self.assertEqual(tcl(f"modelmeas::log_error \"{recovered}\""), "")
        self.assertTrue(tcl(f"modelmeas::log_error \"{overflow}\\nOSCPOINT 1\"").startswith("Error: 1.29e+158"))
        self.assertTrue(tcl(f"modelmeas::log_error \"{overflow}\"").startswith("Error: 1.29e+158"))
        self.assertEqual(tcl("modelmeas::log_error \"Error: measure t_a: out of interval\""),
                         "Error: measure t_a: out of interval")
        self.assertEqual(tcl("modelmeas::log_error \"doAnalyses: TRAN:  Timestep too small\""),
                         "doAnalyses: TRAN:  Timestep too small")

    def test_load_fit(self):
        # the Tcl fit that steers the band search agrees with model/fit.py
        pairs = [(0.4, lc_frequency(3, 0.4), lc_frequency(3, 0.4, 30e-15)),
                 (1.4, lc_frequency(3, 1.4), lc_frequency(3, 1.4, 30e-15))]
        text = " ".join("{" + " ".join(repr(value) for value in pair) + "}" for pair in pairs)
        a, b = (float(value) for value in tcl(f"modelmeas::load_fit {{{text}}}").split())
        bare = {(3, vtune): plain for vtune, plain, _ in pairs}
        (a_fit, b_fit), _ = fit.load_offsets(bare, [(3, vtune, loaded) for vtune, _, loaded in pairs])
        self.assertAlmostEqual(a / a_fit, 1.0, delta=1e-9)
        self.assertAlmostEqual(b, b_fit, delta=abs(a_fit) * 1e-9)
        self.assertTrue(tcl("modelmeas::load_fit {}").startswith("ERROR:"))


if __name__ == "__main__":
    unittest.main()
