import bisect
import math
import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "scripts", "rhiqcol_measure.py")
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.dirname(SCRIPT))
sys.path.insert(0, HERE)
import rhiqcol_measure as measure  # noqa: E402
from support import FIRST_EDGE, PERIOD, RISE, VDD, clock, run_script  # noqa: E402

HEADER = " time            v(clk)          v(d3)           v(d2)           v(d1)           v(d0)           v(mon)\n"


def ramp(t):
    return -0.9 + 0.2 * (t - FIRST_EDGE) / PERIOD


def sine(t):
    return 16.0 + 16.4 * math.sin(2 * math.pi * 0.47 / PERIOD * t + 0.3)


def write_wave(path, source, edge_count, step, levels=measure.IDEAL_THRESHOLDS_UA,
               aperture=0.0, latency=1, bit_order=(3, 2, 1, 0), falling=False, stuck=None,
               tail=0.7):
    # Ideal quantizer: samples on the clock edge less the aperture, and its
    # code shows up 1 ns after the rising edge `latency` cycles later.
    rising = [FIRST_EDGE + n * PERIOD for n in range(edge_count)]
    taken = [(e + PERIOD / 2 if falling else e) - aperture for e in rising]
    codes = [sum(1 for level in levels if level < source(t)) for t in taken]
    updates = [rising[n + latency] + 1e-9 for n in range(len(codes) - latency)]

    with open(path, "w") as out:
        out.write(HEADER)
        for i in range(int(round((rising[-1] + tail * PERIOD) / step)) + 1):
            t = i * step
            clk = clock(t)
            m = bisect.bisect_right(updates, t)
            new = codes[m - 1] if m else 0
            old = codes[m - 2] if m > 1 else 0
            weight = min(1.0, (t - updates[m - 1]) / RISE) if m else 1.0
            bits = [VDD * ((old >> b & 1) + ((new >> b & 1) - (old >> b & 1)) * weight)
                    for b in bit_order]
            if stuck is not None:
                bits[3] = stuck
            out.write("".join(f" {v: .8e} " for v in [t, clk] + bits + [source(t)]).rstrip() + "\n")


def run(*args, env=None):
    return run_script(SCRIPT, *args, env=env)


class Waves(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.path = {}
        moved = list(measure.IDEAL_THRESHOLDS_UA)
        moved[7] = 13.4
        waves = {
            "ramp": (ramp, 171, 0.5e-9, {}),
            "ramp_moved": (ramp, 171, 0.5e-9, {"levels": moved}),
            "ramp_swapped": (ramp, 171, 0.5e-9, {"bit_order": (0, 1, 2, 3)}),
            "ramp_short": (ramp, 100, 0.5e-9, {}),
            "ramp_midswing": (ramp, 20, 0.5e-9, {"stuck": 0.5 * VDD}),
            "sine": (sine, 101, 0.25e-9, {"aperture": 3e-9}),
            "sine_falling": (sine, 101, 0.25e-9, {"falling": True}),
            "sine_cut": (sine, 20, 0.25e-9, {"aperture": 3e-9, "tail": 0.3}),
            "sine_late": (sine, 101, 0.25e-9, {"aperture": 3e-9, "latency": 2}),
        }
        for name, (source, edge_count, step, options) in waves.items():
            cls.path[name] = os.path.join(cls.folder.name, name + ".txt")
            write_wave(cls.path[name], source, edge_count, step, **options)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    # RAMP
    def test_ideal_ramp(self):
        code, figures, _ = run("ramp", self.path["ramp"], "--expect", "170")
        self.assertEqual(code, 0)
        self.assertEqual(figures["conversions"], 170)
        self.assertEqual(figures["code_errors"], 0)
        self.assertEqual(figures["missing_codes"], 0)
        self.assertLess(figures["dnl_max_lsb"], 0.05)
        self.assertLess(figures["threshold_error_max_lsb"], 0.05)
        for k in range(1, 16):
            self.assertAlmostEqual(figures[f"threshold_{k:02d}_ua"], 2 * k - 1, delta=0.1)

    def test_moved_threshold(self):
        code, figures, _ = run("ramp", self.path["ramp_moved"], "--expect", "170")
        self.assertEqual(code, 0)
        # Inputs 13.5 to 14.3 uA read 8: outside the band of 15 uA, and code 8 does not meet
        # at 13 uA, so all five are wrong.
        self.assertEqual(figures["code_errors"], 5)
        self.assertAlmostEqual(figures["threshold_08_ua"], 13.4, delta=0.1)
        self.assertAlmostEqual(figures["dnl_max_lsb"], 0.8, delta=0.05)
        self.assertAlmostEqual(figures["threshold_error_max_lsb"], 0.8, delta=0.05)

        widths = measure.dnl(measure.thresholds(*measure.conversions(
            measure.parse_file(self.path["ramp_moved"]))))
        self.assertAlmostEqual(widths[6], -0.8, delta=0.05)
        self.assertAlmostEqual(widths[7], 0.8, delta=0.05)

    def test_swapped_bits(self):
        code, figures, _ = run("ramp", self.path["ramp_swapped"], "--expect", "170")
        self.assertEqual(code, 0)
        self.assertGreater(figures["code_errors"], 100)

    def test_missing_thresholds_fail_after_counts(self):
        code, figures, err = run("ramp", self.path["ramp_short"], "--expect", "99")
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {"conversions": 99, "code_errors": 0, "missing_codes": 6})
        self.assertIn("thresholds 10, 11, 12, 13, 14, 15 not found", err)

    def test_wrong_count_fails(self):
        code, figures, err = run("ramp", self.path["ramp"], "--expect", "171")
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})
        self.assertIn("found 170 conversions, expected 171", err)

    def test_bit_between_rails_fails(self):
        code, figures, err = run("ramp", self.path["ramp_midswing"], "--expect", "19")
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})
        self.assertIn("d0 is at 50% of the swing", err)

    def test_default_file_from_signoff_dir(self):
        env = dict(os.environ, SIGNOFF_DIR=self.folder.name)
        code, figures, _ = run("ramp", "--expect", "170", env=env)
        self.assertEqual(code, 0)
        self.assertEqual(figures["code_errors"], 0)
        env.pop("SIGNOFF_DIR")
        code, figures, err = run("ramp", "--expect", "170", env=env)
        self.assertNotEqual(code, 0)
        self.assertIn("SIGNOFF_DIR is not set", err)

    # SINE
    def test_sine_aperture(self):
        code, figures, _ = run("sine", self.path["sine"], "--expect", "100")
        self.assertEqual(code, 0)
        self.assertEqual(figures["conversions"], 100)
        self.assertEqual(figures["code_errors"], 0)
        self.assertEqual(figures["missing_codes"], 0)
        self.assertAlmostEqual(figures["aperture_delay_ns"], 3.0, delta=0.1)

    def test_falling_edge_sampling_is_caught(self):
        code, figures, _ = run("sine", self.path["sine_falling"], "--expect", "100")
        self.assertEqual(code, 0)
        self.assertGreater(figures["code_errors"], 50)

    def test_extra_cycle_is_caught(self):
        code, figures, _ = run("sine", self.path["sine_late"], "--expect", "100")
        self.assertEqual(code, 0)
        self.assertGreater(figures["code_errors"], 50)

    def test_last_read_past_end_is_not_counted(self):
        code, figures, _ = run("sine", self.path["sine_cut"], "--expect", "18")
        self.assertEqual(code, 0)
        self.assertEqual(figures["conversions"], 18)


class Functions(unittest.TestCase):
    def test_ideal_code(self):
        for input_ua, code in ((-1.0, 0), (0.95, 0), (1.0, 0), (1.05, 1), (16.0, 8), (29.01, 15)):
            self.assertEqual(measure.ideal_code(input_ua), code, input_ua)

    def test_interpolate(self):
        times, values = [0.0, 2.0, 4.0], [1.0, 5.0, 3.0]
        self.assertAlmostEqual(measure.interpolate(times, values, 1.5), 4.0)
        self.assertAlmostEqual(measure.interpolate(times, values, 3.0), 4.0)
        self.assertEqual(measure.interpolate(times, values, -1.0), 1.0)
        with self.assertRaises(measure.MeasureError):
            measure.interpolate(times, values, 4.5)
        with self.assertRaises(measure.MeasureError):
            measure.interpolate([1.0, 2.0], [0.0, 1.0], 0.5)

    def test_code_errors(self):
        ok = [(0.5, 0), (1.55, 0), (1.55, 1), (2.45, 2), (2.0, 1), (30.0, 15), (29.4, 14)]
        wrong = [(1.65, 0), (2.0, 0), (2.0, 2), (2.5, 3), (0.5, 2), (16.0, 6), (33.0, 14)]
        for pairs, count in ((ok, 0), (wrong, len(wrong))):
            inputs, codes = zip(*pairs)
            self.assertEqual(measure.code_errors(inputs, codes), count, pairs)
        with self.assertRaises(measure.MeasureError):
            measure.code_errors([1.0, 2.0], [0])

    def test_band_accepts_only_the_two_codes_of_its_threshold(self):
        # 2.9 uA and 3.1 uA sit inside the band of threshold 2 (3 uA): codes 1 and 2 meet
        # there, while 0 and 3 are one off the ideal code but belong to no nearby threshold
        ok = [(2.9, 1), (2.9, 2), (3.1, 2), (3.1, 1)]
        wrong = [(2.9, 0), (3.1, 3)]
        self.assertEqual(measure.code_errors(*zip(*ok)), 0)
        self.assertEqual(measure.code_errors(*zip(*wrong)), 2)

    def test_thresholds_any_order(self):
        pairs = [(0.0, 0), (0.8, 0), (1.4, 1), (3.2, 2), (2.6, 1), (5.0, 3)]
        for ordered in (pairs, pairs[::-1]):
            levels = measure.thresholds(*zip(*ordered))
            self.assertAlmostEqual(levels[0], 1.1)
            self.assertAlmostEqual(levels[1], 2.9)
            self.assertAlmostEqual(levels[2], 4.1)
            self.assertEqual(levels[3:], [None] * 12)
        with self.assertRaises(measure.MeasureError):
            measure.dnl(levels)

    def test_worst_dnl_at_either_end(self):
        ideal = list(measure.IDEAL_THRESHOLDS_UA)
        cases = [
            (2.4, 29.8, -0.7, 0.4, 0.7),
            (0.2, 27.6, 0.4, -0.7, 0.7),
            (-0.2, 28.4, 0.6, -0.3, 0.6),
        ]
        for first, last, first_dnl, last_dnl, worst in cases:
            levels = [first] + ideal[1:14] + [last]
            widths = measure.dnl(levels)
            self.assertEqual(len(widths), 14)
            self.assertAlmostEqual(widths[0], first_dnl)
            self.assertAlmostEqual(widths[-1], last_dnl)
            self.assertAlmostEqual(measure.dnl_max(levels), worst)
        self.assertAlmostEqual(measure.threshold_error_max([1.6] + ideal[1:14] + [28.0]), 0.5)
        self.assertAlmostEqual(measure.threshold_error_max([0.0] + ideal[1:14] + [29.6]), 0.5)

    def test_best_run_middle(self):
        self.assertEqual(measure.best_run_middle([3, 0, 0, 1, 0, 0, 0, 2]), 5)
        self.assertEqual(measure.best_run_middle([2, 0, 0, 0, 1, 0, 0, 3]), 2)
        self.assertEqual(measure.best_run_middle([5, 4, 4, 4, 1, 2]), 4)
        self.assertEqual(measure.best_run_middle([1, 2, 2, 2, 5, 4]), 0)
        self.assertEqual(measure.best_run_middle([0, 0, 1, 0, 0]), 0)
        self.assertEqual(measure.best_run_middle([1, 0, 0, 0, 0, 1]), 2)

    def test_edges_are_rising_and_interpolated(self):
        times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
        clk = [0.0, 1.8, 1.8, 0.0, 0.0, 1.2]
        self.assertEqual(measure.edges(times, clk, 0.9), [0.5, 4.75])


class BadFiles(unittest.TestCase):
    def check_fails(self, name, message):
        code, figures, err = run("ramp", os.path.join(CASES, name), "--expect", "1")
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})
        self.assertIn(message, err)

    def test_missing_file(self):
        self.check_fails("no_such_file.txt", "cannot read")

    def test_truncated_row(self):
        self.check_fails("truncated_row.txt", "line 5 has 4 values")

    def test_non_numeric(self):
        self.check_fails("non_numeric.txt", "line 4 is not numeric")

    def test_short_header(self):
        self.check_fails("short_header.txt", "header has 6 columns")

    def test_one_clock_edge(self):
        self.check_fails("one_edge.txt", "found 1 rising clock edges")

    def test_weak_clock(self):
        self.check_fails("weak_clock.txt", "clock swings only 0.100 V")


def write_sweep(path, levels_ua, sign=1.0, points=129, step_ua=0.25, header=None):
    # Difference current k falls through zero at levels_ua[k - 1], 1 uA per uA of column.
    names = ["i-sweep"] + [f"i(vin{k})" for k in range(1, 16)]
    with open(path, "w") as out:
        out.write(header if header is not None else " ".join(names) + "\n")
        for n in range(points):
            column = n * step_ua
            currents = [sign * (level - column) * 1e-6 for level in levels_ua]
            out.write(" ".join(f"{v: .10e}" for v in [column * 1e-6] + currents) + "\n")


class ArraySweep(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def sweep(self, levels, **options):
        path = os.path.join(self.folder.name, "array.txt")
        write_sweep(path, levels, **options)
        return run("array", path, "--expect", "129")

    def moved(self, changes):
        levels = list(measure.IDEAL_THRESHOLDS_UA)
        for k, shift in changes.items():
            levels[k - 1] += shift
        return levels

    def test_ideal_thresholds(self):
        code, figures, _ = self.sweep(measure.IDEAL_THRESHOLDS_UA)
        self.assertEqual(code, 0)
        self.assertLess(figures["dnl_max_lsb"], 0.001)
        for k in range(1, 16):
            self.assertAlmostEqual(figures[f"threshold_{k:02d}_ua"], 2 * k - 1, delta=0.001)

    def test_moved_threshold_between_points(self):
        # 13.6 uA lies between sweep points: the step below is 1.3 LSB wide, the one above 0.7
        code, figures, _ = self.sweep(self.moved({7: 0.6}))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["threshold_07_ua"], 13.6, delta=0.001)
        self.assertAlmostEqual(figures["dnl_max_lsb"], 0.3, delta=0.001)
        self.assertAlmostEqual(figures["threshold_error_max_lsb"], 0.3, delta=0.001)

    def test_worst_in_either_order(self):
        for changes in ({3: -0.3, 11: 0.9}, {3: 0.9, 11: -0.3}):
            code, figures, _ = self.sweep(self.moved(changes))
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["dnl_max_lsb"], 0.45, delta=0.001)

    def test_sign_of_the_difference_does_not_matter(self):
        levels = self.moved({5: 0.4})
        _, rising, _ = self.sweep(levels, sign=-1.0)
        _, falling, _ = self.sweep(levels)
        self.assertEqual(rising, falling)

    def test_threshold_past_the_sweep_fails(self):
        code, _, err = self.sweep(self.moved({15: 4.0}))
        self.assertNotEqual(code, 0)
        self.assertIn("thresholds 15 not found", err)

    def test_current_that_crosses_twice_fails(self):
        path = os.path.join(self.folder.name, "array.txt")
        write_sweep(path, measure.IDEAL_THRESHOLDS_UA)
        with open(path) as handle:
            lines = handle.read().splitlines()
        fields = lines[50].split()
        fields[3] = "1e-6"  # in3 at 12.25 uA, long past its 5 uA threshold
        lines[50] = " ".join(fields)
        with open(path, "w") as out:
            out.write("\n".join(lines) + "\n")
        code, _, err = run("array", path, "--expect", "129")
        self.assertNotEqual(code, 0)
        self.assertIn("difference current 3 changes sign 3 times", err)

    def test_wrong_point_count_fails(self):
        code, figures, err = self.sweep(measure.IDEAL_THRESHOLDS_UA, points=100)
        self.assertNotEqual(code, 0)
        self.assertIn("found 100 sweep points, expected 129", err)

    def test_missing_column_fails(self):
        code, figures, err = self.sweep(measure.IDEAL_THRESHOLDS_UA, header="i-sweep i(vin1)\n")
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})
        self.assertIn("header has 2 columns, expected 16", err)

    def test_transient_file_is_refused(self):
        code, _, err = run("array", os.path.join(CASES, "short_header.txt"), "--expect", "129")
        self.assertNotEqual(code, 0)
        self.assertIn("header has 6 columns", err)

    def test_sweep_going_backwards_fails(self):
        path = os.path.join(self.folder.name, "array.txt")
        write_sweep(path, measure.IDEAL_THRESHOLDS_UA)
        with open(path) as handle:
            lines = handle.read().splitlines()
        lines[10], lines[11] = lines[11], lines[10]
        with open(path, "w") as out:
            out.write("\n".join(lines) + "\n")
        code, _, err = run("array", path, "--expect", "129")
        self.assertNotEqual(code, 0)
        self.assertIn("i-sweep goes backwards at line 12", err)


if __name__ == "__main__":
    unittest.main()
