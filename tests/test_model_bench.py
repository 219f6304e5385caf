import importlib.util
import sys
import tempfile
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import ideal_quantizer  # noqa: E402

write_wave = ideal_quantizer.write_wave
SCRIPT = HERE.parent / "benches" / "model.py"
_spec = importlib.util.spec_from_file_location("model_bench", SCRIPT)
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

IDEAL = [2.0 * k - 1.0 for k in range(1, 16)]


def ideal_wave(levels, centers):
    return ideal_quantizer.ideal_wave(bench, levels, centers)


def read_levels(levels, centers, **options):
    """Thresholds that window_levels reads from an ideal converter's windows."""
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "windows.txt"
        write_wave(path, ideal_wave(levels, centers))
        windows, _, _ = bench.schedule(centers)
        return bench.window_levels(path, windows, centers, **options)


class Windows(unittest.TestCase):
    def test_schedule(self):
        windows, points, stop = bench.schedule([1.0, 3.0])
        self.assertEqual(windows, [(6, 12), (14, 20)])
        expected = [(0.0, 0.4), (bench.edge_ns(6), 0.4), (bench.edge_ns(12), 1.6),
                    (bench.edge_ns(14), 2.4), (bench.edge_ns(20), 3.6)]
        self.assertEqual(len(points), len(expected))
        for (t, value), (t_want, value_want) in zip(points, expected):
            self.assertAlmostEqual(t, t_want)
            self.assertAlmostEqual(value, value_want)
        self.assertGreater(stop, bench.edge_ns(21))

    def test_known_levels(self):
        # The model says 1.0 and 3.0 uA; the circuit sits 0.13 uA high and 0.25 uA low
        got = read_levels([1.13, 2.75] + IDEAL[2:], [1.0, 3.0])
        self.assertAlmostEqual(got[0], 1.1, delta=0.01)
        self.assertAlmostEqual(got[1], 2.7, delta=0.01)

    def test_levels_of_a_later_deck(self):
        # Windows around thresholds 6 and 7 in a deck of their own
        centers = [11.0, 13.0]
        levels = list(IDEAL)
        levels[5], levels[6] = 11.13, 12.75
        got = read_levels(levels, centers, first_k=6)
        self.assertAlmostEqual(got[0], 11.1, delta=0.01)
        self.assertAlmostEqual(got[1], 12.7, delta=0.01)

    def test_level_outside_window_fails(self):
        with self.assertRaisesRegex(bench.BenchError, "threshold 2 lies more than 0.3 LSB"):
            read_levels([1.0, 3.75] + IDEAL[2:], [1.0, 3.0])

    def test_level_outside_window_reported_with_its_side(self):
        got = read_levels([1.0, 3.75] + IDEAL[2:], [1.0, 3.0], outside_ok=True)
        self.assertAlmostEqual(got[0], 1.0, delta=0.11)
        self.assertEqual(got[1], 1)
        self.assertEqual(read_levels([1.0, 2.25] + IDEAL[2:], [1.0, 3.0], outside_ok=True)[1], -1)

    def test_worst_gap_counts_outside_thresholds_as_a_bound(self):
        model = [2.0 * k - 1.0 for k in range(1, 16)]
        measured = [level + 0.2 for level in model]
        self.assertAlmostEqual(bench.outside_gap_lsb(), 0.35)
        worst, outside = bench.worst_gap_lsb(model, measured)
        self.assertAlmostEqual(worst, 0.1)
        self.assertEqual(outside, 0)
        # a real gap larger than the bound wins, in either order
        for outside_at, large_at in ((3, 9), (9, 3)):
            mixed = list(measured)
            mixed[outside_at] = -1
            mixed[large_at] = model[large_at] + 1.0
            worst, outside = bench.worst_gap_lsb(model, mixed)
            self.assertAlmostEqual(worst, 0.5)
            self.assertEqual(outside, 1)
        mixed = list(measured)
        mixed[5] = 1
        self.assertAlmostEqual(bench.worst_gap_lsb(model, mixed)[0], 0.35)
        with self.assertRaises(bench.BenchError):
            bench.worst_gap_lsb(model, measured[:14])

    def test_short_missing_and_garbled_files_fail(self):
        centers = [1.0, 3.0]
        windows, _, _ = bench.schedule(centers)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "windows.txt"
            wave = ideal_wave(IDEAL, centers)
            write_wave(path, {name: values[:len(values) // 2] for name, values in wave.items()})
            with self.assertRaisesRegex(bench.BenchError, "the windows need"):
                bench.window_levels(path, windows, centers)
            path.write_text(" time v(clk) v(d3) v(d2) v(d1) v(d0) v(mon)\n0 0 0 0 0 0 x\n1 0 0 0 0 0 0\n")
            with self.assertRaises(bench.BenchError):
                bench.window_levels(path, windows, centers)
            with self.assertRaises(bench.BenchError):
                bench.window_levels(Path(folder) / "absent.txt", windows, centers)


class Parameters(unittest.TestCase):
    def test_trim_step(self):
        mid = [level * 1.01 for level in IDEAL]
        fit = [level * (1.01 + 15 / 116) for level in IDEAL]
        self.assertAlmostEqual(bench.trim_step(mid, fit), 1 / 116, places=9)
        self.assertAlmostEqual(bench.trim_step(fit, mid), -1 / 116, places=9)

    def test_carry_step(self):
        def law(code, bit4_units=16):
            units = 100 + (bit4_units if code & 16 else 0) + (code & 15)
            return [level * units / 116 for level in IDEAL]
        self.assertAlmostEqual(bench.carry_step(law(16), law(15), law(31)), 1.0, places=9)
        # bit 4 fed by 8 units: code 16 sits 7 steps under code 15
        self.assertAlmostEqual(bench.carry_step(law(16, 8), law(15, 8), law(31, 8)), -7.0, places=9)
        # bit 4 fed by 18 units: a carry of 3 steps, not 1
        self.assertAlmostEqual(bench.carry_step(law(16, 18), law(15, 18), law(31, 18)), 3.0, places=9)
        # 15 and 16 swapped turn the carry's sign (the mean step is then 16/15 of a unit)
        self.assertAlmostEqual(bench.carry_step(law(15), law(16), law(31)), -15 / 16, places=9)
        with self.assertRaises(bench.BenchError):
            bench.carry_step(law(16), law(15), law(16))

    def test_offset_errors_and_dac(self):
        levels = [level + 0.3 for level in IDEAL]
        levels[4] += 0.2
        values = bench.parameters(levels, -0.1, 1 / 116, [(2.0, 9.0), (30.0, 7.0)], [0.05, 32.45])
        self.assertAlmostEqual(values["offset_ua"][0], 0.3 + 0.2 / 15 - 0.1)
        self.assertAlmostEqual(values["error_ua"][4], 0.2 - 0.2 / 15)
        self.assertAlmostEqual(values["error_ua"][0], -0.2 / 15)
        self.assertAlmostEqual(values["dac_gain_error"][0], (32.4 / 64) / 0.5 - 1)
        self.assertAlmostEqual(values["dac_offset_ua"][0], 0.05)
        text = bench.parameter_text(values, "tt")
        self.assertIn("delay_ns 2 9.0000\ndelay_ns 30 7.0000\n", text)

    def test_equivalent_column_current(self):
        sweep = {"sweep": [-6e-6 + 2e-6 * i for i in range(23)]}
        sweep["in8"] = [15e-6 - x for x in sweep["sweep"]]
        self.assertAlmostEqual(bench.equivalent_column_ua(sweep, "in8", -17e-6), 32.0, places=6)
        self.assertAlmostEqual(bench.equivalent_column_ua(sweep, "in8", 14.5e-6), 0.5, places=6)
        with self.assertRaises(bench.BenchError):
            bench.equivalent_column_ua(sweep, "in8", -25e-6)

    def test_comparator_trip(self):
        inputs = [14.0 + 0.02 * n for n in range(100)]
        skip = [0] * bench.COMPARATOR_SKIP
        ramp = skip + inputs
        clean = skip + [1 if x > 15.05 else 0 for x in inputs]
        self.assertAlmostEqual(bench.comparator_trip(ramp, clean), 15.05, delta=0.011)
        low = skip + [1 if x > 14.71 else 0 for x in inputs]
        self.assertAlmostEqual(bench.comparator_trip(ramp, low), 14.71, delta=0.011)
        dither = list(clean)
        dither[bench.COMPARATOR_SKIP + 54] = 0  # low again at 15.08 after high at 15.06
        self.assertAlmostEqual(bench.comparator_trip(ramp, dither), 15.07, delta=0.011)
        wide = list(clean)
        wide[bench.COMPARATOR_SKIP + 60] = 0
        with self.assertRaisesRegex(bench.BenchError, "wider than"):
            bench.comparator_trip(ramp, wide)
        undecided = list(clean)
        undecided[bench.COMPARATOR_SKIP + 80] = None
        with self.assertRaises(bench.BenchError):
            bench.comparator_trip(ramp, undecided)
        with self.assertRaises(bench.BenchError):
            bench.comparator_trip(ramp, skip + [0] * 100)

    def test_delay_table(self):
        text = "".join(f"delay_{int(c)}ua_ns = {9 - c / 10:.2f}\n" for c in bench.DELAY_CURRENTS_UA)
        self.assertEqual(bench.delay_table(text)[0], (2.0, 8.8))
        with self.assertRaisesRegex(bench.BenchError, "expected"):
            bench.delay_table(text.replace("delay_16ua_ns", "delay at 16 uA not measured"))


class Decks(unittest.TestCase):
    ARRAY = ("title\n.include ../spice/ref_bias.sp\n.include ../spice/mirror_array.sp\n"
             "Rt4 hi trim4 1k\nRt3 trim3 0 1k\nRt2 trim2 0 1k\nRt1 trim1 0 1k\nRt0 trim0 0 1k\n"
             "Rte test 0 1k\n" + "".join(f"Rd{b} dac{b} 0 1k\n" for b in range(6, -1, -1))
             + ".control\ndc Ipix -6u 38u 2u\nwrdata array.txt i(vin1)\n.endc\n")

    def test_retarget(self):
        text = bench.retarget(self.ARRAY, "/h.spice", "/n.spice", ".include /o.sp\n", ".subckt rhiqcol\n.ends")
        self.assertEqual(text.splitlines()[:4], ["title", ".include /h.spice", ".include /n.spice", ".include /o.sp"])
        self.assertNotIn("../spice", text)
        self.assertNotIn("subckt rhiqcol", text)
        top = bench.retarget("t\n.include ../spice/rhiqcol.sp\n", "/h", "/n", "", ".subckt rhiqcol\n.ends")
        self.assertIn(".subckt rhiqcol", top)
        with self.assertRaises(bench.BenchError):
            bench.retarget("t\n.include other.sp\n", "/h", "/n", "", "")

    def test_pins_and_operating_point(self):
        text = bench.pins(self.ARRAY, trim=8, test=1, dac=64)
        self.assertIn("Rt3 hi trim3 1k", text)
        self.assertIn("Rt4 trim4 0 1k", text)
        self.assertIn("Rte hi test 1k", text)
        self.assertIn("Rd6 hi dac6 1k", text)
        self.assertIn("Rd0 dac0 0 1k", text)
        op = bench.operating_point(text, "vin8")
        self.assertIn("op\nprint i(vin8)", op)
        self.assertNotIn("dc Ipix", op)
        with self.assertRaises(bench.BenchError):
            bench.pins(self.ARRAY.replace("Rt2 trim2 0 1k\n", ""))
        with self.assertRaises(bench.BenchError):
            bench.printed_current("i(vin8) = 1e-6\ni(vin8) = 2e-6\n", "vin8")
        self.assertEqual(bench.printed_current("i(vin8) = -2.5e-05\n", "vin8"), -2.5e-05)


if __name__ == "__main__":
    unittest.main()
