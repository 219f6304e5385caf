import os
import re
import sys
import tempfile
import unittest
import unittest.mock
from pathlib import Path

HERE = Path(__file__).resolve().parent
CASES = HERE / "cases"
sys.path.insert(0, str(HERE.parent / "scripts"))
import rhiqcol_measure as measure  # noqa: E402

COLUMNS = ("time", "clk", "t", "mon")
LEVEL = re.compile(r"^\s*level_(\w+)\s*=\s*(\S+)")
LOOP = re.compile(r"^\s*(phase_margin_deg|unity_gain_mhz)\s*=\s*(\S+)\s*$")


class WaveFile(unittest.TestCase):
    def test_known_columns(self):
        wave = measure.parse_file(CASES / "wave_known.txt", COLUMNS, exact=True)
        self.assertEqual(wave["time"], [0.0, 1e-9, 2e-9])
        self.assertEqual(wave["clk"], [0.0, 1.8, 1.8])
        self.assertEqual(wave["t"], [0.0, 0.0, 1.8])
        self.assertEqual(wave["mon"], [1.5, 2.5, -3.5])

    def test_time_in_seconds(self):
        wave = measure.parse_file(CASES / "wave_known.txt", COLUMNS, exact=True)
        self.assertAlmostEqual(measure.interpolate(wave["time"], wave["mon"], 1.5e-9), -0.5)

    def test_swapped_columns_fail_when_exact(self):
        with self.assertRaisesRegex(measure.MeasureError, "header is 'time +clk +t +mon', expected 'time clk mon t'"):
            measure.parse_file(CASES / "wave_known.txt", ("time", "clk", "mon", "t"), exact=True)

    def test_column_count_checked_when_not_exact(self):
        with self.assertRaisesRegex(measure.MeasureError, "bad header line, the header has 4 columns, expected 3"):
            measure.parse_file(CASES / "wave_known.txt", ("time", "clk", "t"))

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "cannot read .*wave_absent.txt"):
            measure.parse_file(CASES / "wave_absent.txt", COLUMNS)

    def test_empty_file_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "wave_empty.txt: empty file"):
            measure.parse_file(CASES / "wave_empty.txt", COLUMNS)

    def test_garbled_line_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "wave_garbled.txt: line 3 is not numeric"):
            measure.parse_file(CASES / "wave_garbled.txt", COLUMNS, exact=True)

    def test_blank_line_inside_the_table_fails(self):
        lines = (CASES / "wave_known.txt").read_text().splitlines()
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "wave.txt"
            path.write_text("\n".join(lines[:2] + [""] + lines[2:]) + "\n\n")
            with self.assertRaisesRegex(measure.MeasureError, "line 3 has 0 values"):
                measure.parse_file(path, COLUMNS)


class PrintedFigures(unittest.TestCase):
    def setUp(self):
        self.text = (CASES / "figures_known.log").read_text()

    def test_known_levels(self):
        levels = measure.read_figures(self.text, LEVEL, ("x", "supply_current", "d"), "known.log")
        self.assertEqual(levels, {"x": "1.418112e+00", "supply_current": "-1.236890e-03", "d": "9.828431e-01"})
        self.assertEqual(list(levels), ["x", "supply_current", "d"])

    def test_values_kept_as_printed(self):
        figures = measure.read_figures(self.text, LOOP, ("phase_margin_deg", "unity_gain_mhz"), "known.log")
        self.assertEqual(figures, {"phase_margin_deg": "75.2115", "unity_gain_mhz": "23.4325"})

    def test_missing_figure_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "known.log: expected one gn line, found 0"):
            measure.read_figures(self.text, LEVEL, ("x", "gn"), "known.log")

    def test_figure_printed_twice_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "expected one x line, found 2"):
            measure.read_figures(self.text + "level_x = 1.5\n", LEVEL, ("x",), "known.log")

    def test_garbled_value_fails(self):
        garbled = self.text.replace("9.828431e-01", "9.8284e-0l")
        with self.assertRaisesRegex(measure.MeasureError, "d is not a number: 9.8284e-0l"):
            measure.read_figures(garbled, LEVEL, ("x", "d"), "known.log")

    def test_non_finite_value_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "x is not finite"):
            measure.read_figures(self.text.replace("1.418112e+00", "nan"), LEVEL, ("x",), "known.log")

    def test_empty_output_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "found 0"):
            measure.read_figures("", LOOP, ("phase_margin_deg",), "empty.log")


class DefaultFile(unittest.TestCase):
    def test_given_file_wins(self):
        with unittest.mock.patch.dict(os.environ, {"SIGNOFF_DIR": "/run"}):
            self.assertEqual(measure.default_file("wave.txt", "ramp.txt"), "wave.txt")

    def test_file_in_run_folder(self):
        with unittest.mock.patch.dict(os.environ, {"SIGNOFF_DIR": "/run"}):
            self.assertEqual(measure.default_file(None, "ramp.txt"), "/run/ramp.txt")

    def test_no_folder_fails(self):
        with unittest.mock.patch.dict(os.environ, {"SIGNOFF_DIR": ""}):
            with self.assertRaisesRegex(measure.MeasureError, "SIGNOFF_DIR is not set"):
                measure.default_file(None, "ramp.txt")


if __name__ == "__main__":
    unittest.main()
