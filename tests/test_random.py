import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import random_gen  # noqa: E402
import rhiqcol_measure as measure  # noqa: E402
from test_measure import FIRST_EDGE, PERIOD, run, write_wave  # noqa: E402

# Mid-code values, 1 uA from every threshold, so no code falls in a band.
VALUES = [2.0, 30.0, 14.0, 6.0, 22.0, 10.0, 26.0, 18.0, 0.0, 28.0]
CONVERSIONS = 40
HOLD = 1e-9
SLEW = 0.5e-9


def stepped(values, hold=HOLD):
    # Value n is held across rising edge n and moves to value n + 1 from `hold` after it.
    def source(t):
        n = int((t - FIRST_EDGE - hold) // PERIOD) + 1
        n = max(0, min(n, len(values) - 1))
        if n == 0:
            return values[0]
        start = FIRST_EDGE + (n - 1) * PERIOD + hold
        weight = min(1.0, (t - start) / SLEW)
        return values[n - 1] + (values[n] - values[n - 1]) * weight
    return source


class RandomWaves(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.path = {}
        inputs = (VALUES * 5)[:CONVERSIONS + 2]
        shifted = [level + 2.0 for level in measure.IDEAL_THRESHOLDS_UA]
        nudged = [level + 0.5 for level in measure.IDEAL_THRESHOLDS_UA]
        waves = {
            "held": (stepped(inputs), {}),
            "shifted": (stepped(inputs), {"levels": shifted}),
            "nudged": (stepped(inputs), {"levels": nudged}),
            "falling": (stepped(inputs), {"falling": True}),
            "late": (stepped(inputs), {"latency": 2}),
            "moving": (stepped(inputs, hold=0.2e-9), {}),
        }
        for name, (source, options) in waves.items():
            cls.path[name] = os.path.join(cls.folder.name, f"{name}.txt")
            write_wave(cls.path[name], source, CONVERSIONS + 1, 0.1e-9, **options)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_held_input_converts_without_error(self):
        code, figures, _ = run("random", self.path["held"], "--expect", str(CONVERSIONS))
        self.assertEqual(code, 0)
        self.assertEqual(figures, {"conversions": CONVERSIONS, "code_errors": 0})

    def test_thresholds_one_lsb_high_make_every_code_wrong(self):
        code, figures, _ = run("random", self.path["shifted"], "--expect", str(CONVERSIONS))
        self.assertEqual(code, 0)
        # 0 uA stays at code 0 however high the thresholds sit.
        self.assertEqual(figures["code_errors"], CONVERSIONS - CONVERSIONS // len(VALUES))

    def test_quarter_lsb_shift_is_not_an_error(self):
        code, figures, _ = run("random", self.path["nudged"], "--expect", str(CONVERSIONS))
        self.assertEqual((code, figures["code_errors"]), (0, 0))

    def test_sampling_on_the_falling_edge_is_caught(self):
        code, figures, _ = run("random", self.path["falling"], "--expect", str(CONVERSIONS))
        self.assertEqual(code, 0)
        self.assertGreater(figures["code_errors"], CONVERSIONS // 2)

    def test_extra_cycle_is_caught(self):
        code, figures, _ = run("random", self.path["late"], "--expect", str(CONVERSIONS))
        self.assertEqual(code, 0)
        self.assertGreater(figures["code_errors"], CONVERSIONS // 2)

    def test_input_moving_at_the_edge_fails(self):
        code, figures, err = run("random", self.path["moving"], "--expect", str(CONVERSIONS))
        self.assertEqual(code, 1)
        self.assertEqual(figures, {})
        self.assertIn("not held", err)

    def test_wrong_count_fails(self):
        code, _, err = run("random", self.path["held"], "--expect", str(CONVERSIONS + 1))
        self.assertEqual(code, 1)
        self.assertIn("expected", err)


class HeldInputs(unittest.TestCase):
    def wave(self, mon):
        times = [i * 1e-9 for i in range(len(mon))]
        return {"time": times, "mon": mon}

    def test_value_at_the_edge(self):
        wave = self.wave([1.0, 1.0, 1.0, 5.0, 5.0, 5.0])
        self.assertEqual(measure.held_inputs(wave, [1e-9, 4e-9]), [1.0, 5.0])

    def test_step_inside_the_guard_fails(self):
        wave = self.wave([1.0, 1.0, 5.0, 5.0])
        with self.assertRaises(measure.MeasureError):
            measure.held_inputs(wave, [1.6e-9])

    def test_edge_at_the_end_of_the_file_fails(self):
        wave = self.wave([1.0, 1.0, 1.0])
        with self.assertRaises(measure.MeasureError):
            measure.held_inputs(wave, [2e-9])


class Generator(unittest.TestCase):
    def test_values_are_seeded_and_in_range(self):
        first = random_gen.values()
        self.assertEqual(first, random_gen.values())
        self.assertNotEqual(first, random_gen.values(seed=random_gen.SEED + 1))
        self.assertEqual(len(first), random_gen.CONVERSIONS)
        self.assertTrue(all(0.0 <= value <= random_gen.FULL_SCALE_UA for value in first))

    def test_committed_deck_is_current(self):
        with open(os.path.join(HERE, "..", "benches", "random.sp")) as deck:
            self.assertEqual(deck.read(), random_gen.deck())

    def test_each_value_is_held_across_its_edge(self):
        levels = [1.0, 2.0, 3.0]
        points = random_gen.pwl(levels, 1, "")
        times = [float(item[:-1]) for item in points.split()[0::2]]
        edges = [random_gen.FIRST_EDGE_NS + n * random_gen.PERIOD_NS for n in range(len(levels))]
        moves = times[1:]
        self.assertTrue(all(not (edge - 0.5 < t < edge + 0.5) for t in moves for edge in edges))


if __name__ == "__main__":
    unittest.main()
