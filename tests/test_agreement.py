#!/usr/bin/env python3
# ==============================================================================
# test_agreement.py              known answers of the step comparison
# ==============================================================================

import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import agreement  # noqa: E402
import loop as loopmodel  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "agreement")
SCRIPT = os.path.join(ROOT, "model", "agreement.py")

BEFORE = 10e-9
AFTER = BEFORE / 1.001
STEP = 2
CYCLES = 33


def plan_loop(**changes):
    values = dict(icp=200e-6, r1=4200.0, c1=150e-12, c2=10e-12, r3=4000.0, c3=2e-12,
                  kvco=150e6, n=30.0)
    values.update(changes)
    return loopmodel.Loop(**values)


def reference_edges(before=BEFORE, after=AFTER):
    edges = [2e-9]
    for index in range(CYCLES):
        edges.append(edges[-1] + (before if index < STEP else after))
    return np.array(edges)


def make_record(response, start_hz=3.0e9, before=BEFORE, after=AFTER):
    """Record whose cycle frequencies follow response (0 before the step, 1
    after it), with tank crossings at a constant rate inside each cycle and
    divider edges every 30 crossings."""
    ref = reference_edges(before, after)
    low, high = 30 / before, 30 / after
    cycles = (low + (high - low) * np.asarray(response)) * np.diff(ref)
    rates = cycles / np.diff(ref)
    first = 0.3
    phase = np.concatenate(([first], first + np.cumsum(cycles)))
    times = np.concatenate(([ref[0] - first / rates[0]], ref, [ref[-1] + 3 / rates[-1]]))
    phases = np.concatenate(([0.0], phase, [phase[-1] + 3]))
    osc = np.interp(np.arange(0, int(phases[-1]) + 1), phases, times)
    fb = osc[::30] + 150e-12
    return dict(ratio=30, period_before_s=before, period_after_s=after, step_edge=STEP,
                start_frequency_hz=start_hz, ref=ref, osc=osc, fb=fb[fb < osc[-1]])


def model_record(model, gain=1.0, start_ps=0.0, start_hz=3.0e9):
    """Record of the model's own answer at a loop gain and start phase."""
    shell = make_record(np.zeros(CYCLES), start_hz)
    response = agreement.model_response(model, shell, gain, start_ps * 1e-12 * 3e9)
    return make_record(response, start_hz)


def write_record(record, path):
    with open(path, "w") as handle:
        for name in agreement.HEADER:
            handle.write(f"{name} {record[name]}\n")
        for name in agreement.EDGES:
            for value in record[name]:
                handle.write(f"{name} {float(value)!r}\n")


PLAN = dict(r1=4200.0, c1=150e-12, c2=10e-12, r3=4000.0, c3=0.8e-12)


def write_filter(path, values=PLAN):
    """AC run of the plan's filter in the columns of the model bench's deck."""
    frequency = np.logspace(3, 9, 121)
    s = 2j * np.pi * frequency
    admittance = s * values["c2"] + 1 / (values["r1"] + 1 / (s * values["c1"])) \
        + 1 / (values["r3"] + 1 / (s * values["c3"]))
    impedance = 1 / admittance
    transfer = 1 / (1 + s * values["r3"] * values["c3"])
    with open(path, "w") as handle:
        for row in zip(frequency, impedance.real, impedance.imag, transfer.real, transfer.imag):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def tuning(vtune):
    return 3.0e9 + 150e6 * (vtune - 0.9) + 20e6 * (vtune - 0.9) ** 2


BLOCKS = """# block runs
vdd_v         1.8
band          6
code          32
vtune_lock_v  0.95
tune          0.5 {low:.6e}
tune          0.9 {middle:.6e}
tune          1.3 {high:.6e}
pump          0.4 220e-6 180e-6
pump          1.4 200e-6 200e-6
filter        filter.txt
""".format(low=tuning(0.5), middle=tuning(0.9), high=tuning(1.3))


class BlockLoop(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        write_filter(os.path.join(self.folder.name, "filter.txt"))

    def tearDown(self):
        self.folder.cleanup()

    def write(self, text):
        path = os.path.join(self.folder.name, "blocks.txt")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_known_loop(self):
        case = agreement.block_loop(agreement.read_blocks(self.write(BLOCKS)))
        model = case["loop"]
        # slope of the tuning parabola at 0.95 V: 150 + 2 * 20 * 0.05 MHz/V
        self.assertAlmostEqual(model.kvco / 1e6, 152.0, delta=0.01)
        # up 210 and down 190 uA at 0.95 V by interpolation
        self.assertAlmostEqual(case["up"] * 1e6, 209.0, delta=0.01)
        self.assertAlmostEqual(case["down"] * 1e6, 191.0, delta=0.01)
        self.assertAlmostEqual(model.icp * 1e6, 200.0, delta=0.01)
        for name, value in PLAN.items():
            self.assertAlmostEqual(getattr(model, name) / value, 1.0, delta=0.005, msg=name)
        self.assertEqual((case["band"], case["code"], model.n), (6, 32, 30))

    def test_falling_curve_fails(self):
        text = BLOCKS.replace(f"0.5 {tuning(0.5):.6e}", f"0.5 {tuning(1.3) + 1e6:.6e}")
        with self.assertRaises(ValueError):
            agreement.block_loop(agreement.read_blocks(self.write(text)))

    def test_lock_point_outside(self):
        for value in ("0.30", "1.45"):
            with self.subTest(value=value):
                text = BLOCKS.replace("vtune_lock_v  0.95", f"vtune_lock_v  {value}")
                with self.assertRaises(ValueError):
                    agreement.block_loop(agreement.read_blocks(self.write(text)))

    def test_missing_and_garbled_fail(self):
        cases = {
            "no filter": BLOCKS.replace("filter        filter.txt\n", ""),
            "two tune points": BLOCKS.replace(f"tune          0.9 {tuning(0.9):.6e}\n", ""),
            "one pump point": BLOCKS.replace("pump          1.4 200e-6 200e-6\n", ""),
            "no code": BLOCKS.replace("code          32\n", ""),
            "code twice": BLOCKS + "code          33\n",
            "code below range": BLOCKS.replace("code          32", "code          7"),
            "fractional band": BLOCKS.replace("band          6", "band          6.5"),
            "band 16": BLOCKS.replace("band          6", "band          16"),
            "garbled": BLOCKS.replace("220e-6", "220u"),
            "unknown": BLOCKS + "spare 1\n",
            "negative current": BLOCKS.replace("180e-6", "-180e-6"),
        }
        for name, text in cases.items():
            with self.subTest(case=name):
                with self.assertRaises(ValueError):
                    agreement.block_loop(agreement.read_blocks(self.write(text)))

    def test_filter_file_fails(self):
        with open(os.path.join(self.folder.name, "filter.txt"), "w") as handle:
            handle.write("1e3 1 2 3\n" * 20)
        with self.assertRaises(ValueError):
            agreement.block_loop(agreement.read_blocks(self.write(BLOCKS)))
        os.remove(os.path.join(self.folder.name, "filter.txt"))
        with self.assertRaises(OSError):
            agreement.block_loop(agreement.read_blocks(self.write(BLOCKS)))
        with self.assertRaises(OSError):
            agreement.read_blocks(os.path.join(CASES, "blocks_absent.txt"))


class Frequencies(unittest.TestCase):
    def test_cycle_count_with_fractions(self):
        response = np.full(CYCLES, 0.5)
        record = make_record(response)
        expected = 30 / BEFORE + 0.5 * (30 / AFTER - 30 / BEFORE)
        frequencies = agreement.cycle_frequencies(record)
        self.assertLess(np.max(np.abs(frequencies / expected - 1)), 1e-9)
        self.assertLess(np.max(np.abs(agreement.transistor_response(record) - 0.5)), 1e-4)

    def test_phase_counts_forward(self):
        osc = np.array([0.0, 1.0, 2.0, 4.0])
        phase = agreement.oscillator_phase(osc, [0.5, 3.0])
        self.assertEqual(list(phase), [0.5, 2.5])
        with self.assertRaises(ValueError):
            agreement.oscillator_phase(osc, [4.5])

    def test_divider_count(self):
        record = make_record(np.zeros(CYCLES))
        self.assertEqual(agreement.ratio_errors(record)[0], 0)
        record["fb"] = np.delete(record["fb"], 3)
        self.assertEqual(agreement.ratio_errors(record)[0], 1)
        with self.assertRaises(ValueError):
            agreement.compare(plan_loop(), record)


class Comparison(unittest.TestCase):
    def setUp(self):
        self.model = plan_loop()

    def test_own_response(self):
        result = agreement.compare(self.model, model_record(self.model))
        self.assertLess(result["step_error_pct"], 0.5)
        self.assertAlmostEqual(result["loop_gain_ratio"], 1.0, delta=0.005)
        self.assertAlmostEqual(result["start_phase_ps"], 0.0, delta=0.5)
        self.assertAlmostEqual(result["window_us"], 31 * AFTER * 1e6, delta=1e-9)

    def test_gain_of_1_2(self):
        result = agreement.compare(self.model, model_record(self.model, gain=1.2))
        self.assertAlmostEqual(result["loop_gain_ratio"], 1.2, delta=0.03)
        # the review's estimate for 1.2 times the gain is 9.8 % within 0.4 us
        self.assertTrue(7 < result["step_error_pct"] < 13, result["step_error_pct"])

    def test_gain_of_0_8_with_start_phase(self):
        result = agreement.compare(self.model, model_record(self.model, gain=0.8, start_ps=20))
        self.assertAlmostEqual(result["loop_gain_ratio"], 0.8, delta=0.03)
        self.assertAlmostEqual(result["fit_start_phase_ps"], 20, delta=1)
        self.assertAlmostEqual(result["start_phase_ps"], 20, delta=5)

    def test_factor_of_two(self):
        high = agreement.compare(self.model, model_record(self.model, gain=2.0))
        low = agreement.compare(self.model, model_record(self.model, gain=0.5))
        self.assertAlmostEqual(high["loop_gain_ratio"], 2.0, delta=0.05)
        self.assertAlmostEqual(low["loop_gain_ratio"], 0.5, delta=0.02)
        self.assertGreater(high["step_error_pct"], 20)
        self.assertGreater(low["step_error_pct"], 20)

    def test_start_frequency_enters_the_model(self):
        record = model_record(self.model, start_hz=3.0e9 * (1 + 100e-6))
        result = agreement.compare(self.model, record)
        self.assertLess(result["step_error_pct"], 0.5)
        self.assertAlmostEqual(result["start_error_ppm"], 100, delta=0.01)
        record["start_frequency_hz"] = 3.0e9
        self.assertGreater(agreement.compare(self.model, record)["step_error_pct"], 3)

    def test_start_out_of_lock(self):
        shell = make_record(np.zeros(CYCLES))
        response = agreement.model_response(self.model, shell) + 0.5
        with self.assertRaises(ValueError):
            agreement.compare(self.model, make_record(response))

    def test_swapped_sign(self):
        shell = make_record(np.zeros(CYCLES))
        response = agreement.model_response(self.model, shell)
        with self.assertRaises(ValueError):
            agreement.compare(self.model, make_record(-response))

    def test_worst_in_both_orders(self):
        shell = make_record(np.zeros(CYCLES))
        response = agreement.model_response(self.model, shell)
        for first, second in ((0.3, -0.5), (-0.5, 0.3), (0.5, -0.3), (-0.3, 0.5)):
            bumped = response.copy()
            bumped[STEP + 6] += first
            bumped[STEP + 12] += second
            result = agreement.compare(self.model, make_record(bumped))
            self.assertAlmostEqual(result["step_error_pct"], 50, delta=1, msg=(first, second))
            where = STEP + 6 if abs(first) > abs(second) else STEP + 12
            self.assertAlmostEqual(result["worst_cycle_us"], (where - STEP) * AFTER * 1e6, delta=1e-6)


class Records(unittest.TestCase):
    def test_round_trip(self):
        model = plan_loop()
        record = model_record(model, gain=1.1)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "step.rec")
            write_record(record, path)
            result = agreement.compare(model, agreement.read_record(path))
        self.assertAlmostEqual(result["loop_gain_ratio"], 1.1, delta=0.01)

    def test_bad_records_fail(self):
        for name in ("record_missing.txt", "record_garbled.txt", "record_twice.txt",
                     "record_periods.txt", "record_absent.txt"):
            with self.subTest(name=name):
                with self.assertRaises((ValueError, OSError)):
                    agreement.read_record(os.path.join(CASES, name))

    def test_empty_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "empty.rec")
            open(path, "w").close()
            with self.assertRaises(ValueError):
                agreement.read_record(path)


class CommandLine(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        write_filter(os.path.join(self.folder.name, "filter.txt"))
        self.blocks = os.path.join(self.folder.name, "blocks.txt")
        with open(self.blocks, "w") as handle:
            handle.write(BLOCKS)

    def tearDown(self):
        self.folder.cleanup()

    def run_script(self, *arguments):
        return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)

    def test_trim(self):
        result = self.run_script("trim", "41")
        self.assertEqual(result.returncode, 0)
        self.assertIn("code = 32", result.stdout)
        self.assertNotEqual(self.run_script("trim", "12").returncode, 0)

    def test_compare_prints_figures(self):
        model = agreement.block_loop(agreement.read_blocks(self.blocks))["loop"]
        path = os.path.join(self.folder.name, "step.rec")
        write_record(model_record(model, gain=1.2), path)
        result = self.run_script("compare", self.blocks, path)
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines())
        self.assertAlmostEqual(float(figures["loop_gain_pct"]), 120, delta=3)
        self.assertAlmostEqual(float(figures["model_kvco_mhz_v"]), 152.0, delta=0.01)
        self.assertGreater(float(figures["fitted_bw_mhz"]), float(figures["model_bw_mhz"]))
        self.assertIn("step_error_pct", figures)

    def test_compare_garbled_fails(self):
        result = self.run_script("compare", self.blocks, os.path.join(CASES, "record_garbled.txt"))
        self.assertEqual(result.returncode, 1)
        self.assertNotIn("step_error_pct", result.stdout)
        result = self.run_script("loop", os.path.join(CASES, "record_garbled.txt"))
        self.assertEqual(result.returncode, 1)
        self.assertNotIn("model_bw_mhz", result.stdout)


if __name__ == "__main__":
    unittest.main()
