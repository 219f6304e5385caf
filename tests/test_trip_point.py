import os
import shutil
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "scripts", "trip_point.py")
sys.path.insert(0, os.path.dirname(SCRIPT))
sys.path.insert(0, HERE)
import trip_point  # noqa: E402
from support import FIRST_EDGE, PERIOD, VDD, clock, run_script  # noqa: E402

DECIDE = 2e-9  # t settles this long after the rising edge
HEADER = " time            v(clk)          v(t)            v(mon)\n"


def write_wave(path, start, slope, level, edge_count=40, step=0.25e-9, stuck=None):
    # Ideal comparator: t is 1 when mon at the rising edge exceeds level; mon moves by
    # slope per period. stuck maps a conversion index to a fixed t level.
    stuck = stuck or {}
    edges = [FIRST_EDGE + n * PERIOD for n in range(edge_count)]

    def mon(t):
        return start + slope * (t - edges[0]) / PERIOD

    decisions = [VDD if mon(edge) > level else 0.0 for edge in edges]
    for n, value in stuck.items():
        decisions[n] = value
    with open(path, "w") as out:
        out.write(HEADER)
        for i in range(int((edges[-1] + PERIOD) / step) + 1):
            t = i * step
            clk = clock(t)
            done = [n for n, edge in enumerate(edges) if t >= edge + DECIDE]
            level_t = decisions[done[-1]] if done else 0.0
            out.write(f" {t: .8e}  {clk: .8e}  {level_t: .8e}  {mon(t): .8e}\n")


def run(*args):
    return run_script(SCRIPT, *args)


class KnownAnswers(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.path = {}
        cases = {
            "rising": dict(start=13.6, slope=0.1, level=14.55),
            "falling": dict(start=16.4, slope=-0.1, level=14.55),
            "undecided_at_trip": dict(start=13.6, slope=0.1, level=14.52, stuck={9: 0.5 * VDD}),
            "undecided_away": dict(start=13.6, slope=0.1, level=14.55, stuck={20: 0.5 * VDD}),
            "early_high": dict(start=13.6, slope=0.1, level=14.55, stuck={2: VDD}),
            "never_high": dict(start=13.6, slope=0.1, level=30.0),
        }
        for name, settings in cases.items():
            cls.path[name] = os.path.join(cls.folder.name, name + ".txt")
            write_wave(cls.path[name], **settings)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_rising_ramp(self):
        # A read at the falling edge would give 14.60, one conversion late 14.65.
        code, figures, _ = run(self.path["rising"], "--threshold", "15")
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["trip_ua"], 14.55, delta=0.01)
        self.assertAlmostEqual(figures["offset_ua"], -0.45, delta=0.01)
        self.assertEqual(figures["undecided"], 0)

    def test_default_file_from_signoff_dir(self):
        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(self.path["rising"], os.path.join(folder, "comparator_trip.txt"))
            env = dict(os.environ, SIGNOFF_DIR=folder)
            code, figures, _ = run_script(SCRIPT, "--threshold", "15", env=env)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["trip_ua"], 14.55, delta=0.01)
        env.pop("SIGNOFF_DIR")
        code, figures, error = run_script(SCRIPT, "--threshold", "15", env=env)
        self.assertEqual((code, figures), (1, {}))
        self.assertIn("SIGNOFF_DIR is not set", error)

    def test_offset_sign_and_scale(self):
        _, figures, _ = run(self.path["rising"], "--threshold", "14")
        self.assertAlmostEqual(figures["offset_ua"], 0.55, delta=0.01)

    def test_falling_ramp(self):
        code, figures, _ = run(self.path["falling"], "--threshold", "15")
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["trip_ua"], 14.55, delta=0.01)

    def test_skip_drops_warm_up(self):
        code, figures, _ = run(self.path["early_high"], "--threshold", "15", "--skip", "3")
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["trip_ua"], 14.55, delta=0.01)

    def test_undecided_at_trip_point_is_counted(self):
        code, figures, _ = run(self.path["undecided_at_trip"], "--threshold", "15")
        self.assertEqual(code, 0)
        self.assertEqual(figures["undecided"], 1)
        # the undecided 14.5 uA is left out: midpoint of 14.4 and 14.6
        self.assertAlmostEqual(figures["trip_ua"], 14.5, delta=0.01)

    def test_undecided_away_from_trip_fails(self):
        code, _, error = run(self.path["undecided_away"], "--threshold", "15")
        self.assertEqual(code, 1)
        self.assertIn("away from the trip point", error)

    def test_non_monotonic_decisions_fail(self):
        code, _, error = run(self.path["early_high"], "--threshold", "15")
        self.assertEqual(code, 1)
        self.assertIn("not monotonic", error)

    def test_no_crossing_fails(self):
        code, _, error = run(self.path["never_high"], "--threshold", "15")
        self.assertEqual(code, 1)
        self.assertIn("never crosses", error)


class BadInputs(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def write(self, text):
        path = os.path.join(self.folder.name, "wave.txt")
        with open(path, "w") as out:
            out.write(text)
        return path

    def test_missing_file(self):
        code, figures, error = run(os.path.join(self.folder.name, "absent.txt"), "--threshold", "15")
        self.assertEqual((code, figures), (1, {}))
        self.assertIn("cannot read", error)

    def test_garbled_row(self):
        path = self.write(HEADER + " 0 0 0 13.6\n 1e-9 0 zero 13.6\n")
        code, _, error = run(path, "--threshold", "15")
        self.assertEqual(code, 1)
        self.assertIn("not numeric", error)

    def test_missing_column(self):
        path = self.write(" time v(clk) v(t)\n 0 0 0\n 1e-9 0 0\n")
        code, _, error = run(path, "--threshold", "15")
        self.assertEqual(code, 1)
        self.assertIn("bad header", error)

    def test_dead_clock(self):
        rows = "".join(f" {n * 1e-9:e} 0.1 0 13.6\n" for n in range(100))
        code, _, error = run(self.write(HEADER + rows), "--threshold", "15")
        self.assertEqual(code, 1)
        self.assertIn("clock swings only", error)

    def test_threshold_is_required(self):
        path = self.write(HEADER)
        code, figures, _ = run(path)
        self.assertEqual((code, figures), (2, {}))


class Pieces(unittest.TestCase):
    def test_midpoint_both_directions(self):
        self.assertAlmostEqual(trip_point.trip_point([1.0, 2.0, 3.0, 4.0], [0, 0, 1, 1])[0], 2.5)
        self.assertAlmostEqual(trip_point.trip_point([4.0, 3.0, 2.0, 1.0], [1, 1, 0, 0])[0], 2.5)

    def test_unordered_input_fails(self):
        with self.assertRaises(trip_point.TripError):
            trip_point.trip_point([1.0, 3.0, 2.0, 4.0], [0, 0, 1, 1])


if __name__ == "__main__":
    unittest.main()
