import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
sys.path.insert(0, HERE)
import output_timing  # noqa: E402
import rhiqcol_measure as measure  # noqa: E402
from support import FIRST_RISE, PERIOD, RISE, VDD, clock  # noqa: E402

STEP = 0.05e-9


def level(t, start, rise):
    """0 before start, VDD after start + rise, linear between."""
    return VDD * min(1.0, max(0.0, (t - start) / rise))


def make_wave(delays, clock_edges=8, falling_clock=False):
    """Clock from FIRST_RISE; d0 toggles after rising edge n by delays[n % len(delays)],
    d1 toggles once, d2 and d3 stay low."""
    count = int((FIRST_RISE + clock_edges * PERIOD) / STEP)
    wave = {name: [] for name in measure.COLUMNS}
    toggles = [FIRST_RISE + RISE / 2 + n * PERIOD + delays[n % len(delays)] for n in range(clock_edges - 1)]
    if falling_clock:
        toggles = [t + PERIOD / 2 for t in toggles]
    for i in range(count):
        t = i * STEP
        clk = clock(t)
        passed = sum(1 for toggle in toggles if toggle - RISE / 2 <= t)
        d0 = level(t, toggles[passed - 1] - RISE / 2, RISE) if passed else 0.0
        if passed % 2 == 0 and passed:
            d0 = VDD - d0
        d1 = level(t, toggles[0] - RISE / 2, RISE)
        for name, value in (("time", t), ("clk", clk), ("d3", 0.0), ("d2", 0.0),
                            ("d1", d1), ("d0", d0), ("mon", 0.0)):
            wave[name].append(value)
    return wave


class OutputDelays(unittest.TestCase):
    def test_known_delay(self):
        delays, period = output_timing.output_delays(make_wave([1.5e-9]))
        self.assertAlmostEqual(period, PERIOD, delta=1e-12)
        self.assertEqual(len(delays), 8)  # 7 on d0, 1 on d1
        for delay in delays:
            self.assertAlmostEqual(delay, 1.5e-9, delta=0.02e-9)

    def test_spread_either_order(self):
        for order in ([1.0e-9, 3.0e-9], [3.0e-9, 1.0e-9]):
            delays, _ = output_timing.output_delays(make_wave(order))
            self.assertAlmostEqual(min(delays), 1.0e-9, delta=0.02e-9)
            self.assertAlmostEqual(max(delays), 3.0e-9, delta=0.02e-9)

    def test_falling_edge_outputs_are_timed_from_the_rising_edge(self):
        delays, _ = output_timing.output_delays(make_wave([1.5e-9], falling_clock=True))
        self.assertAlmostEqual(max(delays), 14.0e-9, delta=0.02e-9)

    def test_still_outputs_fail(self):
        wave = make_wave([1.5e-9])
        wave["d0"] = [0.0] * len(wave["time"])
        wave["d1"] = [0.0] * len(wave["time"])
        with self.assertRaises(measure.MeasureError):
            output_timing.output_delays(wave)

    def test_dead_clock_fails(self):
        wave = make_wave([1.5e-9])
        wave["clk"] = [0.1] * len(wave["time"])
        with self.assertRaises(measure.MeasureError):
            output_timing.output_delays(wave)

    def test_change_before_any_clock_edge_fails(self):
        wave = make_wave([1.5e-9])
        wave["d3"] = [VDD if t > 5e-9 else 0.0 for t in wave["time"]]
        with self.assertRaises(measure.MeasureError):
            output_timing.output_delays(wave)


class CommandLine(unittest.TestCase):
    def test_missing_file_fails(self):
        self.assertEqual(output_timing.main([os.path.join(tempfile.gettempdir(), "no_such_ramp.txt")]), 1)

    def test_garbled_file_fails(self):
        with tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False) as handle:
            handle.write(" time v(clk) v(d3) v(d2) v(d1) v(d0) v(mon)\n 0 0 0 0 0 0 0\n 1e-9 x 0 0 0 0 0\n")
        try:
            self.assertEqual(output_timing.main([handle.name]), 1)
        finally:
            os.unlink(handle.name)


if __name__ == "__main__":
    unittest.main()
