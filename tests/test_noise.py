#!/usr/bin/env python3
# ==============================================================================
# test_noise.py                  known answers of the noise estimate
# ==============================================================================

import contextlib
import io
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import loop as loopmodel  # noqa: E402
import noise  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "noise")
BENCH = os.path.join(ROOT, "benches", "noise.tcl")


def plan_loop(**changes):
    values = dict(icp=200e-6, r1=4200.0, c1=150e-12, c2=10e-12, r3=4000.0, c3=2e-12,
                  kvco=150e6, n=30.0)
    values.update(changes)
    return loopmodel.Loop(**values)


def kicked_sine(frequency, kicks, width, charge, sensitivity, stop, step=1e-12):
    """lp - ln of an ideal oscillator whose phase jumps by sensitivity(phase)
    times charge at the end of each kick, phase 0 at a rising crossing."""
    times = np.arange(0.0, stop, step)
    phase = np.zeros_like(times)
    offset = 0.0
    for kick in kicks:
        centre = kick + 0.5 * width
        cycle = (2 * math.pi * frequency * centre + offset) % (2 * math.pi)
        jump = sensitivity(cycle) * charge
        offset += jump
        phase[times >= kick + width] += jump
    return times, np.sin(2 * math.pi * frequency * times + phase)


# ------------------------------------------------------------------------------
# integration
# ------------------------------------------------------------------------------
class IntegrationTest(unittest.TestCase):
    def test_flat_spectrum(self):
        # L(f) = -100 dBc/Hz is S_phi = 2e-10 rad^2/Hz, so 10 kHz to 50 MHz
        # holds 2e-10 * 49.99e6 = 9.998e-3 rad^2: 0.09999 rad rms, which at
        # 3 GHz is 0.09999 / (2 pi 3e9) = 5.3046 ps.
        grid = noise.frequency_grid()
        power = np.full_like(grid, 2e-10)
        self.assertAlmostEqual(noise.jitter_s(grid, power, 3e9) * 1e12, 5.3046, places=3)
        self.assertAlmostEqual(float(noise.ssb_dbc(power[0])), -100.0, places=6)

    def test_falling_spectrum(self):
        # S_phi = K / f^2 integrates to K (1/f1 - 1/f2)
        grid = noise.frequency_grid(1e4, 1e6, 7)
        power = 1e-2 / grid ** 2
        self.assertAlmostEqual(noise.integrate(grid, power) / (1e-2 * (1e-4 - 1e-6)), 1.0, places=9)

    def test_bad_spectrum(self):
        grid = noise.frequency_grid()
        with self.assertRaises(noise.NoiseError):
            noise.integrate(grid, -np.ones_like(grid))
        with self.assertRaises(noise.NoiseError):
            noise.integrate(grid[::-1], np.ones_like(grid))
        with self.assertRaises(noise.NoiseError):
            noise.integrate(grid, np.full_like(grid, np.nan))


# ------------------------------------------------------------------------------
# loop transfer
# ------------------------------------------------------------------------------
class TransferTest(unittest.TestCase):
    def test_oscillator_high_pass(self):
        loop = plan_loop()
        low, high = noise.oscillator_transfer(loop, np.array([1e3, 1e9]))
        self.assertLess(low, 1e-4)
        self.assertAlmostEqual(high, 1.0, places=3)

    def test_pump_low_pass(self):
        loop = plan_loop()
        low, high = noise.current_transfer(loop, np.array([1e3, 1e9]))
        self.assertAlmostEqual(low / (2 * math.pi * 30 / 200e-6) ** 2, 1.0, places=3)
        self.assertLess(high / low, 1e-6)

    def test_timing_in_band(self):
        # An input edge's timing moves the output by the same time in band
        loop = plan_loop()
        value = noise.timing_transfer(loop, np.array([1e3]), 100e6)[0]
        self.assertAlmostEqual(value / (2 * math.pi * 3e9) ** 2, 1.0, places=3)

    def test_tune_band_pass(self):
        loop = plan_loop()
        low, middle, high = noise.tune_transfer(loop, np.array([1e3, 1e6, 1e9]))
        self.assertLess(low, middle)
        self.assertLess(high, middle)
        self.assertAlmostEqual(high / (150e6 / 1e9) ** 2, 1.0, places=3)


# ------------------------------------------------------------------------------
# impulse sensitivity
# ------------------------------------------------------------------------------
class SensitivityTest(unittest.TestCase):
    frequency = 3e9
    width = 10e-12
    charge = 100e-15

    def fit(self, sensitivity):
        period = 1 / self.frequency
        kicks = 1e-9 + np.arange(24) * (1 + 7 / 24) * period
        times, difference = kicked_sine(self.frequency, kicks, self.width, self.charge,
                                        sensitivity, kicks[-1] + 3e-9)
        return noise.isf_fit(times, difference, kicks, self.width, self.charge)

    def test_known_sensitivity(self):
        # 0.3 rad/pC peak at the rising crossing and 0.04 rad/pC of mean
        result = self.fit(lambda phase: 0.3e12 * math.cos(phase) + 0.04e12)
        coefficients = result["coefficients"]
        self.assertAlmostEqual(result["frequency"] / self.frequency, 1.0, places=5)
        self.assertAlmostEqual(coefficients[0] / 0.04e12, 1.0, delta=0.03)
        self.assertAlmostEqual(coefficients[1] / 0.3e12, 1.0, delta=0.02)
        self.assertLess(abs(coefficients[2]), 0.01e12)

    def test_swapped_sign_and_edge(self):
        # A sine sensitivity tells a rising from a falling reference, and its
        # sign must come back unchanged
        result = self.fit(lambda phase: -0.2e12 * math.sin(phase))
        coefficients = result["coefficients"]
        self.assertAlmostEqual(coefficients[2] / -0.2e12, 1.0, delta=0.02)
        self.assertLess(abs(coefficients[1]), 0.01e12)

    def test_scattered_fit_fails(self):
        # A scatter of a quarter of the rms fails
        good = self.fit(lambda phase: 0.3e12 * math.cos(phase))
        self.assertAlmostEqual(noise.check_fit(good) / (0.3e12 / math.sqrt(2)), 1.0, delta=0.02)
        bad = dict(good, scatter=0.25 * 0.3e12 / math.sqrt(2))
        with self.assertRaises(noise.NoiseError):
            noise.check_fit(bad)

    def test_too_few_kicks(self):
        times = np.arange(0, 5e-9, 1e-12)
        with self.assertRaises(noise.NoiseError):
            noise.isf_fit(times, np.sin(2 * math.pi * 3e9 * times), [1e-9, 2e-9], 10e-12, 1e-13)

    def test_bias_points(self):
        times = np.arange(0, 3e-9, 1e-13)
        positive = 0.9 + 0.7 * np.sin(2 * math.pi * 3e9 * times)
        negative = 0.9 - 0.7 * np.sin(2 * math.pi * 3e9 * times)
        high, low = noise.bias_points(times, positive, negative, 1e-9, 4)
        np.testing.assert_allclose(high, [0.9, 1.6, 0.9, 0.2], atol=1e-3)
        np.testing.assert_allclose(low, [0.9, 0.2, 0.9, 1.6], atol=1e-3)


# ------------------------------------------------------------------------------
# weighting of the device noise
# ------------------------------------------------------------------------------
def tank_table(frequency, columns):
    table = {"frequency": np.asarray(frequency, dtype=float)}
    for name, value in columns.items():
        table[name] = np.full(len(frequency), float(value))
    return table


class WeightingTest(unittest.TestCase):
    frequency = [1e4, 1e6, 1e8, 1e10]
    instances = {"xvco": "oscillator", "xbias": "bias"}
    white = "onoise.m.xvco.xmn1.msky130_fd_pr__nfet_01v8.id"
    flicker = "onoise.m.xbias.xmt.msky130_fd_pr__nfet_01v8.1overf"

    def tables(self, points, into_p, into_n, into_both):
        return [[tank_table(self.frequency, {self.white: into_p[0], self.flicker: into_p[1]}),
                 tank_table(self.frequency, {self.white: into_n[0], self.flicker: into_n[1]}),
                 tank_table(self.frequency, {self.white: into_both[0], self.flicker: into_both[1]})]
                for _ in range(points)]

    def test_white_mean_square(self):
        # 1e-11 A/rtHz into lp alone, sensitivity 0.3 rad/pC cos: the phase
        # rate is 1e-22 * 0.09e24 / 2 = 4.5 (rad/s)^2/Hz
        tables = self.tables(8, (1e-11, 0), (0, 0), (1e-11, 0))
        coefficients = np.array([0.0, 0.3e12, 0.0])
        grid = np.array([1e6])
        result = noise.oscillator_noise(tables, coefficients, 3e9, grid, self.instances)
        self.assertAlmostEqual(result["oscillator"][0] * (2 * math.pi * 1e6) ** 2, 4.5, places=6)
        self.assertLess(result["bias"][0], 1e-300)

    def test_flicker_mean(self):
        # 1e-10 A/rtHz into lp and ln alike: only the mean of the two sides'
        # sensitivities is left, 2 * 0.05 rad/pC, so the rate is 1e-20 * 1e22
        tables = self.tables(8, (0, 1e-10), (0, 1e-10), (0, 2e-10))
        coefficients = np.array([0.05e12, 0.3e12, 0.0])
        grid = np.array([1e6])
        result = noise.oscillator_noise(tables, coefficients, 3e9, grid, self.instances)
        self.assertAlmostEqual(result["bias"][0] * (2 * math.pi * 1e6) ** 2 / 100.0, 1.0, places=6)

    def test_opposite_sides_cancel(self):
        # The same flicker current out of ln as into lp leaves only the
        # difference of the sensitivities, whose mean is zero
        tables = self.tables(8, (0, 1e-10), (0, 1e-10), (0, 0))
        coefficients = np.array([0.05e12, 0.3e12, 0.0])
        result = noise.oscillator_noise(tables, coefficients, 3e9, np.array([1e6]), self.instances)
        self.assertLess(result["bias"][0] * (2 * math.pi * 1e6) ** 2, 1e-6)

    def test_unknown_instance(self):
        tables = self.tables(8, (1e-11, 0), (0, 0), (1e-11, 0))
        with self.assertRaises(noise.NoiseError):
            noise.oscillator_noise(tables, np.array([0.0, 0.3e12, 0.0]), 3e9,
                                   np.array([1e6]), {"xvco": "oscillator"})

    def test_flicker_corner(self):
        grid = noise.frequency_grid(1e4, 1e8, 41)
        self.assertAlmostEqual(noise.flicker_corner(1.0, 1e6 / grid, grid), 1e6, delta=1.0)
        self.assertIsNone(noise.flicker_corner(1.0, 1e3 / grid, grid))

    def test_gated_power(self):
        # On for 4 % of the cycle: white adds 4 % of the on power, flicker
        # moves the mean by 4 % of its amplitude, and an element on in both
        # states keeps its whole power either way
        self.assertAlmostEqual(noise.gated_power(1.0, 0.0, 0.04, False), 0.04)
        self.assertAlmostEqual(noise.gated_power(1.0, 0.0, 0.04, True), 0.0016)
        self.assertAlmostEqual(noise.gated_power(0.0, 1.0, 0.04, True), 0.9216)
        self.assertAlmostEqual(noise.gated_power(2.0, 2.0, 0.04, True), 2.0)
        self.assertAlmostEqual(noise.gated_power(2.0, 2.0, 0.04, False), 2.0)

    def test_generators(self):
        table = {"frequency": np.ones(2), "onoise_spectrum": np.ones(2),
                 "onoise.m.xvco.xmn1.msky130_fd_pr__nfet_01v8": np.ones(2),
                 self.white: np.ones(2), "onoise_r.xlf.xr1a.x0.rend1": np.ones(2),
                 "onoise_r.xlf.xr1a.x0.rend1_thermal": np.ones(2), "onoise_rtune": np.ones(2)}
        leaves = noise.generators(table)
        self.assertEqual(sorted(leaves), sorted([self.white, "onoise_r.xlf.xr1a.x0.rend1_thermal",
                                                 "onoise_rtune"]))
        self.assertEqual(noise.instance_of(self.white), "xvco")
        self.assertEqual(noise.instance_of("onoise_r.xlf.xr1a.x0.rend1_thermal"), "xlf")
        self.assertEqual(noise.instance_of("onoise_rtune"), "rtune")


# ------------------------------------------------------------------------------
# tail gate
# ------------------------------------------------------------------------------
class TailTest(unittest.TestCase):
    frequency = [1e3, 1e6, 1e9]
    devices = ("xbias", "xvco.xmb1", "xvco.xrf1")
    bias = "onoise.m.xbias.xmo2.msky130_fd_pr__pfet_01v8_lvt.1overf"
    mirror = "onoise.m.xvco.xmb1.msky130_fd_pr__nfet_01v8.id"
    resistor = "onoise_r.xvco.xrf1.x0.rend1_thermal"
    companion = "onoise_r.xvco.rnz_xrf1_thermal"
    core = "onoise.m.xvco.xmn1.msky130_fd_pr__nfet_01v8_lvt.1overf"

    def test_flat_known_answer(self):
        # 1e-8 V/rtHz through 100 MHz/V is 1 Hz/rtHz of frequency noise, so
        # S_phi = 1 / f^2: 1e-12 rad^2/Hz at 1 MHz
        table = tank_table(self.frequency, {self.bias: 1e-8})
        grid = np.array([1e4, 1e6, 1e8])
        for gain in (100e6, -100e6):
            with self.subTest(gain=gain):
                power, gate = noise.tail_noise(table, gain, grid, self.devices)
                np.testing.assert_allclose(power * grid ** 2, 1.0, rtol=1e-9)
                np.testing.assert_allclose(gate, 1e-16, rtol=1e-9)

    def test_devices_add_by_power(self):
        # Two tail generators of 3e-9 and 4e-9 V/rtHz make 5e-9; the core's
        # own flicker at the gate is left to the tank tables
        table = tank_table(self.frequency, {self.mirror: 3e-9, self.companion: 4e-9,
                                            self.core: 1e-6})
        power, _ = noise.tail_noise(table, 100e6, np.array([1e6]), self.devices)
        self.assertAlmostEqual(power[0] / (100e6 * 5e-9 / 1e6) ** 2, 1.0, places=9)

    def test_membership(self):
        for name in (self.bias, self.mirror, self.resistor, self.companion):
            with self.subTest(name=name):
                self.assertTrue(noise.in_devices(name, self.devices))
        capacitor = "onoise.m.xvco.xmcf1.msky130_fd_pr__nfet_01v8.id"
        self.assertTrue(noise.in_devices(capacitor, self.devices + ("xvco.xmcf*",)))
        self.assertFalse(noise.in_devices(capacitor, self.devices + ("xbias.xmcf*",)))
        for name in (self.core, "onoise.m.xvco.xrf10.msky130_fd_pr__nfet_01v8.id",
                     "onoise_r.xvco.rnz_xrf10_thermal", "onoise_r.xvco.xrf1_thermal_x",
                     "onoise_rtune", "onoise.m.xbias2.xmo2.msky130_fd_pr__pfet_01v8.id"):
            with self.subTest(name=name):
                self.assertFalse(noise.in_devices(name, self.devices))

    def test_bad_inputs_fail(self):
        table = tank_table(self.frequency, {self.bias: 1e-8})
        grid = np.array([1e6])
        for gain in (0.0, math.nan, math.inf):
            with self.subTest(gain=gain), self.assertRaises(noise.NoiseError):
                noise.tail_noise(table, gain, grid, self.devices)
        with self.assertRaises(noise.NoiseError):
            noise.tail_noise(tank_table(self.frequency, {self.core: 1e-8}), 1e8, grid, self.devices)
        with self.assertRaises(noise.NoiseError):
            noise.tail_noise(table, 1e8, np.array([1e2, 1e6]), self.devices)

    def test_tank_path_drops_tail_flicker(self):
        # The tail devices' flicker leaves the tank path, their white stays
        white = "onoise.m.xbias.xmo2.msky130_fd_pr__pfet_01v8_lvt.id"
        frequency = [1e4, 1e6, 1e8, 1e10]
        table = tank_table(frequency, {white: 1e-11, self.bias: 1e-10})
        tables = [[table, tank_table(frequency, {white: 0, self.bias: 0}), table]] * 8
        coefficients = np.array([0.05e12, 0.3e12, 0.0])
        instances = {"xbias": "bias"}
        grid = np.array([1e6])
        rate = lambda result: result["bias"][0] * (2 * math.pi * 1e6) ** 2
        kept = noise.oscillator_noise(tables, coefficients, 3e9, grid, instances)
        dropped = noise.oscillator_noise(tables, coefficients, 3e9, grid, instances, self.devices)
        # white 1e-22 * mean((0.05 + 0.3 cos)^2) e24 = 4.75; flicker (1e-10 * 0.05e12)^2 = 25
        self.assertAlmostEqual(rate(dropped) / 4.75, 1.0, places=6)
        self.assertAlmostEqual(rate(kept) / 29.75, 1.0, places=6)


class EdgeTest(unittest.TestCase):
    def test_white_edge(self):
        # C = 20 fF, I = 1 mA, 1.8 V: t_d = 18 ps. S_w = 1e-22 gives a
        # variance of 1e-22 * 18e-12 / (2 * 1e-6) = 9e-28 s^2 an edge, spread
        # over 50 MHz: 1.8e-35 s^2/Hz
        timing = noise.edge_timing(1e-22, 0.0, 1e-3, 20e-15, 1.8, 100e6)
        self.assertAlmostEqual(float(timing) / 1.8e-35, 1.0, places=9)

    def test_flicker_edge(self):
        # Slow current noise moves the delay by t_d dI / I
        timing = noise.edge_timing(0.0, 1e-20, 1e-3, 20e-15, 1.8, 100e6)
        self.assertAlmostEqual(float(timing) / ((18e-12 / 1e-3) ** 2 * 1e-20), 1.0, places=9)

    def test_no_current(self):
        with self.assertRaises(noise.NoiseError):
            noise.edge_timing(1e-22, 0.0, 0.0, 20e-15, 1.8, 100e6)


# ------------------------------------------------------------------------------
# inputs
# ------------------------------------------------------------------------------
class InputTest(unittest.TestCase):
    def test_case_table(self):
        table = noise.read_columns(os.path.join(CASES, "pump_on.txt"))
        self.assertEqual(len(table["frequency"]), 3)
        self.assertEqual(len(noise.generators(table)), 2)

    def test_channel_not_finite(self):
        # A nan channel generator counts as silent and is listed; a nan in
        # any other generator or in the frequency column fails
        noise.NOT_FINITE.clear()
        table = noise.read_columns(os.path.join(CASES, "channel_nan.txt"))
        leaves = noise.generators(table)
        self.assertEqual(noise.NOT_FINITE, {"onoise.m.xvco.xms0.msky130_fd_pr__nfet_01v8.id"})
        self.assertEqual(float(np.sum(leaves["onoise.m.xvco.xms0.msky130_fd_pr__nfet_01v8.id"])), 0.0)
        noise.NOT_FINITE.clear()
        table["onoise.m.xvco.xms0.msky130_fd_pr__nfet_01v8.1overf"] = np.array([np.nan, 1.0])
        with self.assertRaises(noise.NoiseError):
            noise.generators(table)
        with self.assertRaises(noise.NoiseError):
            noise.read_columns(os.path.join(CASES, "frequency_nan.txt"))

    def test_missing_file(self):
        with self.assertRaises(noise.NoiseError):
            noise.read_columns(os.path.join(CASES, "absent.txt"))

    def test_garbled_tables(self):
        for name in ("garbled_number.txt", "short_row.txt", "header_only.txt"):
            with self.subTest(name=name), self.assertRaises(noise.NoiseError):
                noise.read_columns(os.path.join(CASES, name))

    def test_settings(self):
        settings = noise.read_settings(os.path.join(CASES, "settings_bad.txt"))
        with self.assertRaises(noise.NoiseError):
            noise.setting(settings, "tail_gain")
        with self.assertRaises(noise.NoiseError):
            noise.setting(settings, "icp")
        with self.assertRaises(noise.NoiseError):
            noise.setting(settings, "kvco")
        with self.assertRaises(noise.NoiseError):
            noise.setting(settings, "filter", float, 5)

    def test_estimate_of_empty_folder_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            stderr = io.StringIO()
            with contextlib.redirect_stderr(stderr):
                self.assertEqual(noise.main(["estimate", folder]), 1)
            self.assertIn("cannot read", stderr.getvalue())


# ------------------------------------------------------------------------------
# bench procs in Tcl
# ------------------------------------------------------------------------------
def tcl(script, path=None, folder=None):
    """Runs script after sourcing the bench's procs; returns stdout."""
    with tempfile.NamedTemporaryFile("w", suffix=".tcl", delete=False) as handle:
        handle.write(script + "\n")
    program = (f"source {{{BENCH}}}\n"
               f"if {{[catch {{source {{{handle.name}}}}} message]}} {{puts stderr $message; exit 1}}\n")
    environment = dict(os.environ)
    if path is not None:
        environment["PATH"] = path + os.pathsep + environment["PATH"]
    try:
        done = subprocess.run(["tclsh"], input=program, capture_output=True, text=True, timeout=60,
                              env=environment, cwd=folder)
    finally:
        os.unlink(handle.name)
    if done.returncode != 0:
        raise RuntimeError(done.stderr.strip())
    return done.stdout.strip()


@unittest.skipIf(shutil.which("tclsh") is None, "tclsh is needed")
class BenchProcTest(unittest.TestCase):
    def test_band_law(self):
        # Frequencies that follow 1/f^2 = a + b band give back the band
        a, b = 1 / 3.3e9 ** 2, (1 / 2.7e9 ** 2 - 1 / 3.3e9 ** 2) / 15
        target = 1 / math.sqrt(a + 6 * b)
        self.assertEqual(tcl(f"puts [noise::predict_band 3.3e9 2.7e9 {target}]"), "6")
        self.assertEqual(tcl(f"puts [noise::predict_band 2.7e9 3.3e9 {target}]"), "9")
        with self.assertRaises(RuntimeError):
            tcl("noise::predict_band 3e9 3e9 3e9")

    def test_kicks(self):
        text = tcl("puts [noise::kick_pwl {1e-9} 10e-3 2e-12 8e-12]\n"
                   "puts [noise::kick_charge 10e-3 2e-12 8e-12]")
        pwl, charge = text.split("\n")
        values = [float(value) for value in pwl.split()]
        times, levels = np.array(values[0::2]), np.array(values[1::2])
        self.assertAlmostEqual(float(np.sum(0.5 * (levels[1:] + levels[:-1]) * np.diff(times))) / 100e-15, 1.0, places=9)
        self.assertAlmostEqual(float(charge) / 100e-15, 1.0, places=9)
        # 1.5 cycles apart plus half a cycle of 0, 0, 1/2, 1/2
        spacing = tcl("puts [noise::kick_times 1e-9 1e-9 4]")
        np.testing.assert_allclose([float(value) for value in spacing.split()],
                                   [1e-9, 2.5e-9, 4.25e-9, 5.75e-9])
        phases = tcl("puts [noise::kick_times 0 1.0 16]")
        fractions = sorted(float(value) % 1.0 for value in phases.split())
        self.assertLess(max(np.diff(fractions)), 0.07)

    def test_tagged(self):
        output = "junk line {\\nPUMP up -2.0E-04\\nPUMP dn 2.0E-04\\nVCOPOINT 5_0.9 1e-9 2e-9"
        self.assertEqual(tcl(f'puts [noise::tagged "{output}" PUMP 1 up]'), "-2.0E-04")
        self.assertEqual(tcl(f'puts [noise::tagged "{output}" VCOPOINT 2 5_0.9]'), "1e-9 2e-9")
        for script in (f'noise::tagged "{output}" PUMP 1 off',
                       f'noise::tagged "{output}" PUMP 1',
                       'noise::tagged "PULSE 4e-10 nan" PULSE 2',
                       'noise::tagged "PULSE 4e-10" PULSE 2'):
            with self.subTest(script=script), self.assertRaises(RuntimeError):
                tcl(script)

    def test_tail_gain(self):
        # 3 MHz over 10 mV is 300 MHz/V; a frequency that falls as the gate
        # rises keeps its sign, and the late window is the one kept
        rising = tcl("puts [dict get [noise::gain_figures {3.000e9 3.000e9 0.700 0.700} "
                     "{3.0029e9 3.003e9 0.7097 0.710} 0.1] gain]")
        self.assertAlmostEqual(float(rising) / 300e6, 1.0, places=9)
        falling = tcl("puts [dict get [noise::gain_figures {3.003e9 3.003e9 0.70 0.70} "
                      "{3.000e9 3.000e9 0.71 0.71} 0.1] gain]")
        self.assertAlmostEqual(float(falling) / -300e6, 1.0, places=9)
        # an early gain of 200 MHz/V against a late one of 300 MHz/V drifts
        # by a third; a gate or frequency that did not move fails
        for script in ("noise::gain_figures {3.000e9 3.000e9 0.70 0.70} {3.002e9 3.003e9 0.71 0.71} 0.1",
                       "noise::gain_figures {3.000e9 3.000e9 0.70 0.70} {3.002e9 3.003e9 0.705 0.71} 0.1",
                       "noise::gain_figures {3.000e9 3.000e9 0.70 0.70} {3.003e9 3.003e9 0.70 0.70} 0.1",
                       "noise::gain_figures {3.000e9 3.000e9 0.70 0.70} {3.000e9 3.000e9 0.71 0.71} 0.1",
                       "noise::gain_figures {3.000e9 3.000e9 0.70} {3.003e9 3.003e9 0.71 0.71} 0.1"):
            with self.subTest(script=script), self.assertRaises(RuntimeError):
                tcl(script)

    def test_given_search(self):
        # The model bench's search passes through, checked as the own search is
        given = "band 5 frequency 3.0e9 chord 1.52e8 lock 0.8731 common 0.982 code 34"
        result = tcl(f"puts [noise::given_search {{{given}}} 1.8]")
        self.assertEqual(result, "band 5 frequency 3.0e9 chord 1.52e8 lock 0.8731 common 0.982 code 34")
        for broken in ("band 5 frequency 3.0e9 chord 1.52e8 lock 0.8731 code 34",
                       "band 5 frequency 3.0e9 chord 1.52e8 lock 0.8731 common 0.982",
                       "band 5 frequency 3.0e9 chord -1.52e8 lock 0.8731 common 0.982 code 34",
                       "band 16 frequency 3.0e9 chord 1.52e8 lock 0.8731 common 0.982 code 34",
                       "band 5.5 frequency 3.0e9 chord 1.52e8 lock 0.8731 common 0.982 code 34",
                       "band 5 frequency 3.0e9 chord 1.52e8 lock nan common 0.982 code 34",
                       "band 5 frequency 0 chord 1.52e8 lock 0.8731 common 0.982 code 34",
                       "band 5 frequency 3.0e9 chord 1.52e8 lock 0.8731 common 1.9 code 34",
                       "band 5 frequency 3.0e9 chord 1.52e8 lock 0.8731 common 0.982 code 64",
                       "band 5 frequency 3.0e9 chord 1.52e8 lock 0.8731 common 0.982 code 7",
                       "band 5 frequency 3.0e9 chord 1.52e8 lock 0.8731 common 0.982 code 34.0"):
            with self.subTest(given=broken), self.assertRaises(RuntimeError):
                tcl(f"noise::given_search {{{broken}}} 1.8")

    def test_nodeset_lines(self):
        # wrnodev lines become seeds, except for nodes that match a pattern
        text = ("* Intermediate Transient Solution\n* Circuit: deck\n"
                ".ic v(lp) = 1.2\n.ic v(xbias.net3) = 0.731245\n.ic v(xvco.gp1) = 0.48\n"
                ".ic v(xvco.tail) = -1.5e-03\n")
        seeds = tcl(f"puts [noise::nodeset_lines {{{text}}} {{lp xvco.gp?}}]")
        self.assertEqual(seeds, ".nodeset v(xbias.net3)=0.731245\n.nodeset v(xvco.tail)=-1.5e-03")
        # a garbled value or line, or nothing left to seed, fails
        for broken in (".ic v(lp) = nan", ".ic v(lp) 1.2", ".ic v(xbias.net3) = 0.7 0.8",
                       "* header only", ".ic v(lp) = 1.2"):
            with self.subTest(text=broken), self.assertRaises(RuntimeError):
                tcl(f"noise::nodeset_lines {{{broken}}} {{lp}}")

    def test_collapse_at_stop(self):
        # Only a collapse within the tolerance of the stop time is retried
        log = 'doAnalyses: TRAN:  Timestep too small; time = 1.324e-08, timestep = 4.2e-24'
        self.assertEqual(tcl(f"puts [noise::collapsed_at_stop {{{log}}} 1.3241e-8 3e-11]"), "1")
        self.assertEqual(tcl(f"puts [noise::collapsed_at_stop {{{log}}} 1.2e-8 3e-11]"), "0")
        self.assertEqual(tcl("puts [noise::collapsed_at_stop {Error: out of range} 1.324e-8 3e-11]"), "0")
        self.assertEqual(tcl("puts [noise::collapsed_at_stop {Timestep too small; time = nan,} 1e-8 1]"), "0")

    def test_tank_start(self):
        self.assertEqual(tcl("set noise::common 1.02\nputs [noise::tank_ic 1.8]"),
                         "v(lp)=1.2200 v(ln)=0.8200")
        self.assertEqual(tcl("set noise::common {}\nputs [noise::tank_ic 1.8]"),
                         "v(lp)=1.2260 v(ln)=0.8260")

    def test_log_overflow(self):
        # A cosh overflow passes only when a stepping method completes after
        # it and before the solution
        def check(name):
            path = os.path.join(CASES, name)
            return tcl(f"puts [noise::log_error [noise::read_text {{{path}}}]]")
        self.assertEqual(check("log_recovered.txt"), "")
        self.assertEqual(check("log_standing.txt"), "Error: 320486 out of range for cosh")
        self.assertEqual(check("log_failed.txt"), "Error: Transient op failed, timestep too small")
        self.assertEqual(tcl('puts [noise::log_error "Initial Transient Solution\nError: -2488.48 out of range for cosh"]'),
                         "Error: -2488.48 out of range for cosh")
        self.assertEqual(tcl('puts [noise::log_error "doAnalyses: TRAN:  Timestep too small; time = 1.3e-08"]'),
                         "doAnalyses: TRAN:  Timestep too small; time = 1.3e-08")
        self.assertEqual(tcl('puts [noise::log_error "Error: measure t_a: out of interval"]'),
                         "Error: measure t_a: out of interval")

    def test_run_log(self):
        # noise::run through a stand-in ngspice that prints a case log
        with tempfile.TemporaryDirectory() as folder:
            tools = os.path.join(folder, "tools")
            os.mkdir(tools)
            stand_in = os.path.join(tools, "ngspice")
            with open(stand_in, "w") as handle:
                handle.write(f"#!/bin/sh\ncat {CASES}/$(head -n 1 \"$2\")\n")
            os.chmod(stand_in, 0o755)
            output = tcl("puts [noise::tagged [noise::run vco_1.sp log_recovered.txt] VCOPOINT 3 6_0.9]",
                         path=tools, folder=folder)
            self.assertEqual(output.split("\n")[-1], "1.0e-09 2.3e-09 1.01")
            for name in ("log_standing.txt", "log_failed.txt"):
                with self.subTest(name=name), self.assertRaisesRegex(RuntimeError, "reported"):
                    tcl(f"noise::run vco_1.sp {name}", path=tools, folder=folder)

    def test_cpu_seconds(self):
        self.assertAlmostEqual(float(tcl('puts [noise::cpu_seconds "1m3.5s 0m0.5s"]')), 64.0)
        with self.assertRaises(RuntimeError):
            tcl('noise::cpu_seconds "0m3.5s"')

    def test_noisy_netlist(self):
        netlist = (".subckt cell a b vss\n"
                   "XR1 a mid vss sky130_fd_pr__res_xhigh_po_1p41 L=5.655 mult=1 m=1\n"
                   "XR2 mid b vss sky130_fd_pr__res_high_po_0p35 L=3.3 mult=1 m=1\n.ends cell")
        text = tcl(f"puts [noise::noisy_netlist {{{netlist}}}]")
        self.assertIn("fnz_xr1 a mid vnz_xr1 1", text)
        self.assertIn("(5.655-0.0592)/(1.41-0.056", text)
        self.assertNotIn("xr2", text.lower().replace("xr2 mid", ""))
        # A netlist without xhigh_po passes unchanged; an instance that the
        # pattern cannot read fails
        plain = "XR2 a b vss sky130_fd_pr__res_high_po_0p35 L=3.3"
        self.assertEqual(tcl(f"puts [noise::noisy_netlist {{{plain}}}]"), plain)
        for line in ("XR3 a b vss sky130_fd_pr__res_xhigh_po_1p41 mult=1",
                     "XR4 a vss sky130_fd_pr__res_xhigh_po_1p41 L=2"):
            with self.subTest(line=line), self.assertRaises(RuntimeError):
                tcl(f"noise::noisy_netlist {{{line}}}")


if __name__ == "__main__":
    unittest.main()
