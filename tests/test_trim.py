import importlib.util
import itertools
import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import ideal_quantizer  # noqa: E402

SCRIPT = HERE.parent / "benches" / "trim.py"
CASES = HERE / "cases"
_spec = importlib.util.spec_from_file_location("trim_bench", SCRIPT)
trim = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(trim)

HEADER = "* run at tt\n.option seed=1 \n.temp 25\n.param vdd=1.8\n.param other=3\n"


def ideal_wave(levels, centers=(1.0, 29.0), glitch=None):
    return ideal_quantizer.ideal_wave(trim, levels, centers, glitch)


write_wave = ideal_quantizer.write_wave


def levels_with(t1, t15):
    levels = [2.0 * k - 1.0 for k in range(1, 16)]
    levels[0], levels[14] = t1, t15
    return levels


class TrimCode(unittest.TestCase):
    def test_ideal_full_scale_keeps_mid_code(self):
        self.assertEqual(trim.trim_code(29.0), 16)

    def test_high_full_scale_lowers_code(self):
        self.assertEqual(trim.trim_code(29.5), 14)
        self.assertEqual(trim.trim_code(28.5), 18)

    def test_nearest_step(self):
        # One step is T_15 / 116, so 29.13 uA sits just past half a step
        self.assertEqual(trim.trim_code(29.0 + 0.6 * 29.0 / 116), 15)
        self.assertEqual(trim.trim_code(29.0 - 0.4 * 29.0 / 116), 16)

    def test_clamps(self):
        self.assertEqual(trim.trim_code(29.0 * 116 / 100), 0)
        self.assertEqual(trim.trim_code(36.0), 0)
        self.assertEqual(trim.trim_code(24.0), 31)
        self.assertEqual(trim.trim_code(29.0 * 116 / 131), 31)

    def test_bad_values_fail(self):
        for value in (None, math.nan, math.inf, 0.0, -29.0, "29"):
            with self.assertRaises(trim.TrimError, msg=repr(value)):
                trim.trim_code(value)


def after(t1_40, t15_40, t1_25, t15_25, t1_105, t15_105):
    return {-40.0: {1: t1_40, 15: t15_40}, 25.0: {1: t1_25, 15: t15_25}, 105.0: {1: t1_105, 15: t15_105}}


class PickedCodes(unittest.TestCase):
    def test_two_steps_either_side(self):
        self.assertEqual(list(trim.picked_codes(16)), [14, 15, 16, 17, 18])
        self.assertEqual(list(trim.picked_codes(2)), [0, 1, 2, 3, 4])

    def test_clipped_at_both_ends(self):
        self.assertEqual(list(trim.picked_codes(0)), [0, 1, 2])
        self.assertEqual(list(trim.picked_codes(1)), [0, 1, 2, 3])
        self.assertEqual(list(trim.picked_codes(30)), [28, 29, 30, 31])
        self.assertEqual(list(trim.picked_codes(31)), [29, 30, 31])

    def test_bad_codes_fail(self):
        for code in (-1, 32, 16.0, True, None, "16"):
            with self.assertRaises(trim.TrimError, msg=repr(code)):
                trim.picked_codes(code)

    def test_trim_law(self):
        # T_15 at n = 16 is 29 uA x 116 / 116; at n = 0 it is 29 x 100 / 116
        self.assertAlmostEqual(trim.t15_at(29.0, 16, 0), 25.0)
        self.assertAlmostEqual(trim.t15_at(25.0, 0, 16), 29.0)
        self.assertEqual(trim.t15_at(28.3, 7, 7), 28.3)


class Errors(unittest.TestCase):
    BEFORE = {1: 1.6, 15: 28.2}

    def got(self, afters, code=10, before=None):
        return dict(trim.figures(before or self.BEFORE, afters, code))

    def test_known_answer(self):
        # Code 10, so codes 8 to 12. Worst: -40 C at code 12, 29.40 x 112 / 110 = 29.93455 uA,
        # +0.46727 LSB; 105 C at code 8 gives 28.90 x 108 / 110 = 28.37455 uA, -0.31273 LSB.
        got = self.got(after(1.3, 29.40, 0.9, 29.05, 0.4, 28.90))
        self.assertAlmostEqual(got["fs_error_after_lsb"], 0.46727, delta=1e-5)
        self.assertAlmostEqual(got["fs_error_after_best_code_lsb"], 0.2, delta=1e-9)
        self.assertAlmostEqual(got["fs_error_after_m40_lsb"], 0.2, delta=1e-9)
        self.assertAlmostEqual(got["fs_error_after_25_lsb"], 0.025, delta=1e-9)
        self.assertAlmostEqual(got["fs_error_after_105_lsb"], -0.05, delta=1e-9)
        self.assertAlmostEqual(got["zs_error_after_m40_lsb"], 0.15, delta=1e-9)
        self.assertAlmostEqual(got["zs_error_after_25_lsb"], -0.05, delta=1e-9)
        self.assertAlmostEqual(got["zs_error_after_105_lsb"], -0.3, delta=1e-9)
        self.assertAlmostEqual(got["zs_error_after_lsb"], 0.3, delta=1e-9)
        self.assertAlmostEqual(got["fs_error_before_lsb"], -0.4, delta=1e-9)
        self.assertAlmostEqual(got["zs_error_before_lsb"], 0.3, delta=1e-9)
        self.assertEqual((got["trim_code"], got["trim_code_low"], got["trim_code_high"]), (10, 8, 12))

    def test_worst_at_the_low_code(self):
        # Low T_15: the lowest code is worst, 28.60 x 108 / 110 = 28.08 uA, -0.46 LSB
        got = self.got(after(1.0, 28.90, 1.0, 28.60, 1.0, 28.95))
        self.assertAlmostEqual(got["fs_error_after_lsb"], 0.46, delta=1e-9)
        self.assertAlmostEqual(got["fs_error_after_best_code_lsb"], 0.2, delta=1e-9)

    def test_worst_over_temperatures_in_any_order(self):
        # 29.40 at the high code, 29.93455 uA, beats 28.70 at the low code, 28.17818 uA
        values = [(1.3, 29.40), (1.0, 29.0), (0.3, 28.70)]
        for order in itertools.permutations(values):
            got = self.got(after(*order[0], *order[1], *order[2]))
            self.assertAlmostEqual(got["fs_error_after_lsb"], 0.46727, delta=1e-5, msg=order)
            self.assertAlmostEqual(got["fs_error_after_best_code_lsb"], 0.2, delta=1e-9, msg=order)
            # |0.3 - 1| = 0.7 uA beats 1.3 - 1 = 0.3 uA, so the sign is dropped
            self.assertAlmostEqual(got["zs_error_after_lsb"], 0.35, delta=1e-9, msg=order)

    def test_positive_zero_scale_worst(self):
        for order in itertools.permutations([(1.9, 29.0), (0.8, 29.0), (1.0, 29.0)]):
            got = self.got(after(*order[0], *order[1], *order[2]))
            self.assertAlmostEqual(got["zs_error_after_lsb"], 0.45, delta=1e-9, msg=order)

    def test_codes_clipped_at_zero(self):
        # Codes 0 to 2: 28.8 x 102 / 100 = 29.376 uA, +0.188 LSB. With codes -2 and -1 it
        # would be 28.8 x 98 / 100 = 28.224 uA, 0.388 LSB.
        got = self.got(after(1.0, 28.8, 1.0, 28.8, 1.0, 28.8), code=0)
        self.assertAlmostEqual(got["fs_error_after_lsb"], 0.188, delta=1e-9)
        self.assertEqual((got["trim_code_low"], got["trim_code_high"]), (0, 2))

    def test_codes_clipped_at_31(self):
        # Codes 29 to 31: 29.2 x 129 / 131 = 28.75420 uA, 0.12290 LSB. With 32 and 33 it
        # would be 29.2 x 133 / 131 = 29.64580 uA, 0.32290 LSB.
        got = self.got(after(1.0, 29.2, 1.0, 29.2, 1.0, 29.2), code=31)
        self.assertAlmostEqual(got["fs_error_after_lsb"], 0.12290, delta=1e-5)
        self.assertEqual((got["trim_code_low"], got["trim_code_high"]), (29, 31))

    def test_before_figures_keep_their_sign(self):
        got = self.got(after(1.0, 29.0, 1.0, 29.0, 1.0, 29.0), before={1: 0.7, 15: 29.9})
        self.assertAlmostEqual(got["fs_error_before_lsb"], 0.45, delta=1e-9)
        self.assertAlmostEqual(got["zs_error_before_lsb"], -0.15, delta=1e-9)
        self.assertAlmostEqual(got["fs_error_after_lsb"], trim.t15_at(29.0, 10, 12) / 2 - 14.5, delta=1e-9)

    def test_missing_or_garbled_input_fails(self):
        good = after(1.0, 29.0, 1.0, 29.0, 1.0, 29.0)
        two = {temp: good[temp] for temp in (-40.0, 25.0)}
        four = {**good, 125.0: {1: 1.0, 15: 29.0}}
        cases = [
            ("a temperature missing", two, self.BEFORE, 10),
            ("a temperature more", four, self.BEFORE, 10),
            ("not a mapping", list(good.values()), self.BEFORE, 10),
            ("T_15 missing", {**good, 25.0: {1: 1.0}}, self.BEFORE, 10),
            ("T_15 None", {**good, 105.0: {1: 1.0, 15: None}}, self.BEFORE, 10),
            ("T_15 nan", {**good, 105.0: {1: 1.0, 15: math.nan}}, self.BEFORE, 10),
            ("T_1 text", {**good, -40.0: {1: "1.0", 15: 29.0}}, self.BEFORE, 10),
            ("T_1 before missing", good, {15: 29.0}, 10),
            ("T_15 before None", good, {1: 1.0, 15: None}, 10),
            ("code out of range", good, self.BEFORE, 32),
            ("code not an integer", good, self.BEFORE, 10.0),
        ]
        for what, afters, before, code in cases:
            with self.assertRaises(trim.TrimError, msg=what):
                trim.figures(before, afters, code)


class Thresholds(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.windows, _, _ = trim.schedule([1.0, 29.0])

    def test_known_thresholds(self):
        # Samples every 0.2 uA from -2 and 26 uA, so the midpoints are 1.3 and 28.5 uA
        wave = ideal_wave(levels_with(1.33, 28.43))
        self.assertAlmostEqual(trim.window_threshold(wave, self.windows[0], 1, 1.0), 1.3, delta=0.01)
        self.assertAlmostEqual(trim.window_threshold(wave, self.windows[1], 15, 29.0), 28.5, delta=0.01)

    def test_settling_glitch_is_outside_window(self):
        # Code 15 on a held conversion just after the jump must not move T_15
        wave = ideal_wave(levels_with(0.9, 29.53), glitch=(self.windows[1][0] - 2, 15))
        self.assertAlmostEqual(trim.window_threshold(wave, self.windows[1], 15, 29.0), 29.5, delta=0.01)

    def test_search_window_starts_low(self):
        windows, points, _ = trim.schedule([29.0])
        self.assertEqual(points[0], (0.0, trim.START_UA))
        self.assertEqual(points[-2:], [(trim.edge_ns(windows[0][0]), 26.0), (trim.edge_ns(windows[0][1]), 32.0)])
        wave = ideal_wave(levels_with(1.0, 29.77), centers=(29.0,))
        self.assertAlmostEqual(trim.window_threshold(wave, windows[0], 15, 29.0), 29.7, delta=0.01)

    def test_threshold_beyond_window_fails(self):
        wave = ideal_wave(levels_with(1.0, 32.5))
        with self.assertRaisesRegex(trim.TrimError, "threshold 15 not found between 26 and 32 uA"):
            trim.window_threshold(wave, self.windows[1], 15, 29.0)

    def test_threshold_below_window_fails(self):
        wave = ideal_wave(levels_with(-2.5, 29.0))
        with self.assertRaisesRegex(trim.TrimError, "threshold 1 not found"):
            trim.window_threshold(wave, self.windows[0], 1, 1.0)

    def test_trimmed_windows(self):
        spans = [trim.TRIMMED[1], trim.TRIMMED[15]]
        windows, points, _ = trim.schedule(spans)
        self.assertEqual([last - first + 1 for first, last in windows], [31, 21])
        self.assertEqual(points[-2:], [(trim.edge_ns(windows[1][0]), 27.0), (trim.edge_ns(windows[1][1]), 31.0)])
        wave = ideal_wave(levels_with(1.33, 29.37), centers=spans)
        self.assertAlmostEqual(trim.window_threshold(wave, windows[1], 15, *trim.TRIMMED[15]), 29.3, delta=0.01)
        wave = ideal_wave(levels_with(1.33, 31.5), centers=spans)
        with self.assertRaisesRegex(trim.TrimError, "threshold 15 not found between 27 and 31 uA"):
            trim.window_threshold(wave, windows[1], 15, *trim.TRIMMED[15])

    def test_file_round_trip(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "after.txt"
            write_wave(path, ideal_wave(levels_with(1.13, 29.07)))
            got = trim.read_thresholds(path, self.windows, (1, 15))
        self.assertAlmostEqual(got[1], 1.1, delta=0.01)
        self.assertAlmostEqual(got[15], 29.1, delta=0.01)

    def test_short_file_fails(self):
        wave = ideal_wave(levels_with(1.0, 29.0))
        cut = {name: values[:len(values) // 2] for name, values in wave.items()}
        with self.assertRaisesRegex(trim.TrimError, "waveform covers"):
            trim.window_threshold(cut, self.windows[1], 15, 29.0)

    def test_missing_and_garbled_files_fail(self):
        with self.assertRaisesRegex(trim.TrimError, "cannot read"):
            trim.read_thresholds(CASES / "trim_absent.txt", self.windows, (1, 15))
        with self.assertRaisesRegex(trim.TrimError, "trim_garbled.txt: line 3 is not numeric"):
            trim.read_thresholds(CASES / "trim_garbled.txt", self.windows, (1, 15))


class Netlist(unittest.TestCase):
    def test_header_moved_to_search(self):
        text = trim.header_at(HEADER.replace("25", "-40").replace("1.8", "1.71"), 25.0, 1.8)
        self.assertEqual(trim.header_conditions(text), (25.0, 1.8))
        self.assertIn(".param other=3", text)
        self.assertIn(".option seed=1", text)
        last = trim.header_at(".temp -40\n.param vdd=1.71\n.include x.spice\n", 25.0, 1.8)
        self.assertEqual(last, ".temp 25\n.param vdd=1.8\n.include x.spice\n")

    def test_header_without_temp_fails(self):
        with self.assertRaises(trim.TrimError):
            trim.header_at(HEADER.replace(".temp 25\n", ""), 25.0, 1.8)
        with self.assertRaises(trim.TrimError):
            trim.header_at(HEADER + ".temp 27\n", 25.0, 1.8)
        with self.assertRaises(trim.TrimError):
            trim.header_conditions(HEADER.replace(".param vdd=1.8", ".param vdd={x}"))

    def test_top_without_includes(self):
        text = ".include a.sp\n.subckt rhiqcol vdda d0\n.include b.sp\nXa vdda d0 leaf\n.ends rhiqcol\n.subckt other a\n.ends\n"
        self.assertEqual(trim.top_subckt(text), ".subckt rhiqcol vdda d0\nXa vdda d0 leaf\n.ends rhiqcol")

    def test_top_missing_or_twice_fails(self):
        with self.assertRaises(trim.TrimError):
            trim.top_subckt(".include a.sp\n.subckt other a\n.ends\n")
        with self.assertRaises(trim.TrimError):
            trim.top_subckt(".subckt rhiqcol a\n.ends\n.subckt rhiqcol a\n.ends\n")
        with self.assertRaises(trim.TrimError):
            trim.top_subckt(".subckt rhiqcol a\nXa a leaf\n")

    def test_deck_pins_and_schedule(self):
        text, windows, stop = trim.deck("title", Path("/h.spice"), Path("/c.spice"), ".subckt rhiqcol a\n.ends",
                                        14, [1.0, 29.0], "after.txt")
        lines = text.splitlines()
        self.assertEqual(lines[:3], ["title", ".include /h.spice", ".include /c.spice"])
        for bit, rail in zip((4, 3, 2, 1, 0), ("0", "vddd", "vddd", "vddd", "0")):
            self.assertIn(f"Rtrim{bit} trim{bit} {rail} 1k", lines)
        self.assertIn("set num_threads=1", lines)
        self.assertEqual([last - first + 1 for first, last in windows], [31, 31])
        self.assertGreater(stop, trim.edge_ns(windows[1][1] + 1) + trim.PERIOD_NS / 2)


class HeaderCopy(unittest.TestCase):
    def test_copy_at_other_conditions(self):
        text = trim.header_copy("header.spice", "* ss temp=-40\n" + HEADER.replace(".temp 25", ".temp -40")
                                .replace("1.8", "1.71"), 105.0, 1.71, "for the trim check")
        self.assertTrue(text.startswith("* Copy of header.spice at 105 C and 1.71 V for the trim check\n"))
        self.assertNotIn("temp=", text)
        self.assertEqual(trim.header_conditions(text), (105.0, 1.71))
        self.assertIn(".option seed=1", text)
        self.assertIn(".param other=3", text)

    def test_labels(self):
        self.assertEqual([trim.temp_label(temp) for temp in trim.CHECK_TEMPS], ["m40", "25", "105"])


class Ngspice(unittest.TestCase):
    class Done:
        def __init__(self, code):
            self.code = code

        def wait(self):
            return self.code

    def test_log_faults(self):
        self.assertIsNone(trim.log_fault("Warning: Dynamic gmin stepping failed\nDoing analysis at TEMP = 25\n"))
        self.assertIsNotNone(trim.log_fault("doAnalyses: TRAN:  Timestep too small; time = 1e-9"))
        self.assertIsNotNone(trim.log_fault("Error: unknown subckt: xq.xarray mirror_array"))

    def test_finish_checks(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = Path(folder) / "before.sp"
            output = Path(folder) / "before.txt"
            deck.with_suffix(".log").write_text("Doing analysis at TEMP = 25\n")
            with self.assertRaisesRegex(trim.TrimError, "wrote no before.txt"):
                trim.finish_ngspice(self.Done(0), deck, output)
            output.write_text("time\n")
            trim.finish_ngspice(self.Done(0), deck, output)
            with self.assertRaisesRegex(trim.TrimError, "exited with 1"):
                trim.finish_ngspice(self.Done(1), deck, output)
            deck.with_suffix(".log").write_text("Error on line 12 :\n")
            with self.assertRaises(trim.TrimError):
                trim.finish_ngspice(self.Done(0), deck, output)


class CommandLine(unittest.TestCase):
    def run_bench(self, env):
        return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                              env=env, cwd=HERE.parent, timeout=60)

    def test_incomplete_environment_fails(self):
        result = self.run_bench({"PATH": os.environ.get("PATH", "")})
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("environment incomplete", result.stderr)
        self.assertIn("SIGNOFF_HEADER", result.stderr)
        self.assertEqual(result.stdout, "")

    def test_missing_header_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            netlist = Path(folder) / "cells.spice"
            netlist.write_text("* cells\n")
            env = {"PATH": os.environ.get("PATH", ""), "SIGNOFF_DIR": folder,
                   "SIGNOFF_HEADER": str(Path(folder) / "header.spice"), "SIGNOFF_NETLIST": str(netlist),
                   "SIGNOFF_CORNER": "tt_025C_1v80", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8",
                   "SIGNOFF_TEMP": "25", "SIGNOFF_SEED": ""}
            result = self.run_bench(env)
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("header.spice, which does not exist", result.stderr)
            self.assertEqual(result.stdout, "")

            Path(env["SIGNOFF_HEADER"]).write_text(HEADER)
            result = self.run_bench(dict(env, SIGNOFF_TEMP="-40"))
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("header is at 25 C", result.stderr)
            self.assertEqual(result.stdout, "")


# A stand-in for ngspice on PATH: an ideal quantizer whose gain depends on the header's
# temperature, written on the deck's own schedule. It records every deck it runs.
FAKE_NGSPICE = """#!{python}
import os, re, sys
from pathlib import Path
sys.path.insert(0, {tests!r})
import importlib.util
import ideal_quantizer
spec = importlib.util.spec_from_file_location("trim_bench", {script!r})
trim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim)

deck = Path(sys.argv[-1]).read_text()
header = Path(re.search(r"(?m)^\\.include (\\S+)", deck)[1]).read_text()
temp, vdd = trim.header_conditions(header)
code = sum(1 << bit for bit in range(5) if f"Rtrim{{bit}} trim{{bit}} vddd" in deck)
output = re.search(r"wrdata (\\S+)", deck)[1]
label = output[:-len(".txt")]
with open(os.environ["FAKE_RECORD"], "a") as record:
    record.write(f"{{label}} {{temp:g}} {{vdd:g}} {{code}}\\n")
print(f"Doing analysis at TEMP = {{temp}}")
if os.environ.get("FAKE_FAIL") == label:
    sys.exit(1)
if os.environ.get("FAKE_GARBLE") == label:
    Path(output).write_text(" time v(clk)\\n 0.0 x\\n")
    sys.exit(0)
gain = {{25.0: 1.0085, -40.0: 1.02, 105.0: float(os.environ.get("FAKE_HOT_GAIN", "0.99"))}}[temp]
levels = [(2 * k - 1) * gain * (100 + code) / 116 for k in range(1, 16)]
spans = trim.UNTRIMMED if label == "before" else trim.TRIMMED
ideal_quantizer.write_wave(output, ideal_quantizer.ideal_wave(trim, levels, [spans[1], spans[15]]))
"""


def sampled(level, span):
    """The threshold that the ramp reads: the middle of the 0.2 uA step that holds level."""
    low = span[0] - span[1]
    return low + trim.STEP_UA * math.floor((level - low) / trim.STEP_UA) + trim.STEP_UA / 2


class WholeRun(unittest.TestCase):
    """The bench end to end on the stand-in, at an ss-like corner: -40 C and 1.71 V."""

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(lambda: subprocess.run(["rm", "-rf", str(self.folder)]))
        bin_folder = self.folder / "bin"
        bin_folder.mkdir()
        fake = bin_folder / "ngspice"
        fake.write_text(FAKE_NGSPICE.format(python=sys.executable, tests=str(HERE), script=str(SCRIPT)))
        fake.chmod(0o755)
        run = self.folder / "run"
        run.mkdir()
        netlist = self.folder / "cells.spice"
        netlist.write_text(".subckt mirror_array a b\n.ends\n")
        header = self.folder / "header.spice"
        header.write_text("* ss temp=-40\n" + HEADER.replace(".temp 25", ".temp -40").replace("1.8", "1.71"))
        self.record = self.folder / "record.txt"
        self.env = {"PATH": f"{bin_folder}:{os.environ.get('PATH', '')}", "SIGNOFF_DIR": str(run),
                    "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                    "SIGNOFF_CORNER": "ss_n40C_1v71", "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.71",
                    "SIGNOFF_TEMP": "-40", "SIGNOFF_SEED": "", "FAKE_RECORD": str(self.record)}
        self.run_folder = run

    def bench(self, *args, **extra):
        return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True,
                              env=dict(self.env, **extra), cwd=HERE.parent, timeout=120)

    def test_four_decks_and_figures(self):
        result = self.bench("--jobs", "3")
        self.assertEqual(result.returncode, 0, result.stderr)
        printed = dict(line.split(" = ") for line in result.stdout.splitlines())

        # Before: 29 x 1.0085 = 29.2465 uA reads 29.3 uA, so n = 116 x 29 / 29.3 - 100 = 14.8 -> 15
        before = {k: sampled(level * 1.0085, trim.UNTRIMMED[k]) for k, level in ((1, 1.0), (15, 29.0))}
        self.assertAlmostEqual(before[15], 29.3, delta=1e-9)
        code = 15
        gains = {-40.0: 1.02, 25.0: 1.0085, 105.0: 0.99}
        afters = {temp: {k: sampled(level * gain * 115 / 116, trim.TRIMMED[k]) for k, level in ((1, 1.0), (15, 29.0))}
                  for temp, gain in gains.items()}
        # 105 C: 29 x 0.99 x 115 / 116 = 28.4621 uA reads 28.5, and at code 13 it is
        # 28.5 x 113 / 115 = 28.0043 uA, -0.4978 LSB. That beats -40 C, where 29.3250 uA
        # reads 29.3, and at code 17 it is 29.3 x 117 / 115 = 29.8096 uA, +0.4048 LSB.
        self.assertAlmostEqual(afters[105.0][15], 28.5, delta=1e-9)
        self.assertAlmostEqual(afters[-40.0][15], 29.3, delta=1e-9)
        self.assertEqual(printed["fs_error_after_lsb"], "0.4978")
        self.assertEqual(printed["fs_error_after_105_lsb"], "-0.2500")
        self.assertEqual(printed["fs_error_after_m40_lsb"], "0.1500")
        self.assertEqual(printed["trim_code"], "15")
        expected = {name: (str(value) if isinstance(value, int) else f"{value:.4f}")
                    for name, value in trim.figures(before, afters, code)}
        self.assertEqual(printed, expected)

        runs = sorted(line.split() for line in self.record.read_text().splitlines())
        self.assertEqual(runs, [["after_105", "105", "1.71", "15"], ["after_25", "25", "1.71", "15"],
                                ["after_m40", "-40", "1.71", "15"], ["before", "25", "1.8", "16"]])
        summary = (self.run_folder / "trim_summary.txt").read_text()
        self.assertIn("4 decks, 3 at once", summary)
        self.assertNotIn("shared", summary)

    def test_failed_deck_fails(self):
        for label in ("before", "after_105"):
            self.record.unlink(missing_ok=True)
            result = self.bench(FAKE_FAIL=label)
            self.assertNotEqual(result.returncode, 0, label)
            self.assertIn(f"ngspice exited with 1 on {label}.sp", result.stderr)
            self.assertEqual(result.stdout, "")
        # The three trimmed decks all ran, so each failure is reported
        self.assertEqual(len(self.record.read_text().splitlines()), 4)

    def test_garbled_output_fails(self):
        result = self.bench(FAKE_GARBLE="after_25")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("after_25.txt", result.stderr)
        self.assertEqual(result.stdout, "")

    def test_threshold_outside_window_fails(self):
        # 105 C at 0.93: 29 x 0.93 x 115 / 116 = 26.74 uA, below the trimmed window from 27 uA
        result = self.bench(FAKE_HOT_GAIN="0.93")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("after_105.txt: threshold 15 not found between 27 and 31 uA", result.stderr)
        self.assertEqual(result.stdout, "")

    def test_jobs_beyond_four_refused(self):
        result = self.bench("--jobs", "5")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertFalse(self.record.exists())


if __name__ == "__main__":
    unittest.main()
