import importlib.util
import math
import os
import shutil
import subprocess
import sys
import tempfile
import threading
import time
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


class Errors(unittest.TestCase):
    def test_figures(self):
        got = dict(trim.figures({1: 1.6, 15: 28.2}, {1: 0.7, 15: 29.9}, 12))
        self.assertEqual(set(got), {"fs_error_after_lsb", "fs_error_before_lsb", "zs_error_before_lsb",
                                    "zs_error_after_lsb", "trim_code"})
        self.assertAlmostEqual(got["fs_error_after_lsb"], 0.45)
        self.assertAlmostEqual(got["fs_error_before_lsb"], -0.4)
        self.assertAlmostEqual(got["zs_error_before_lsb"], 0.3)
        self.assertAlmostEqual(got["zs_error_after_lsb"], -0.15)
        self.assertEqual(got["trim_code"], 12)

    def test_figures_swapped(self):
        got = dict(trim.figures({1: 0.7, 15: 29.9}, {1: 1.6, 15: 28.2}, 20))
        self.assertAlmostEqual(got["fs_error_after_lsb"], 0.4)
        self.assertAlmostEqual(got["fs_error_before_lsb"], 0.45)
        self.assertAlmostEqual(got["zs_error_before_lsb"], -0.15)
        self.assertAlmostEqual(got["zs_error_after_lsb"], 0.3)

    def test_missing_threshold_fails(self):
        with self.assertRaises(trim.TrimError):
            trim.figures({1: 1.0, 15: None}, {1: 1.0, 15: 29.0}, 16)
        with self.assertRaises(KeyError):
            trim.figures({15: 29.0}, {1: 1.0, 15: 29.0}, 16)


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


class SearchHeader(unittest.TestCase):
    def test_same_copy_at_every_temperature(self):
        cold = trim.search_header("header.spice", "* tt temp=-40\n" + HEADER.replace(".temp 25", ".temp -40"))
        hot = trim.search_header("header.spice", "* tt temp=105\n" + HEADER.replace(".temp 25", ".temp 105"))
        self.assertEqual(cold, hot)
        self.assertNotIn("temp=", cold)
        self.assertEqual(trim.header_conditions(cold), (25.0, 1.8))
        self.assertIn(".option seed=1", cold)

    def test_seed_stays_apart(self):
        first = trim.search_header("header.spice", HEADER)
        second = trim.search_header("header.spice", HEADER.replace("seed=1", "seed=2"))
        self.assertNotEqual(first, second)


class RunKey(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)

    def tree(self, name, leaf="R1 a 0 1k\n"):
        """A deck that includes a header, which includes a kit file by a quoted relative path."""
        root = self.folder / name
        (root / "kit" / "models").mkdir(parents=True)
        (root / "kit" / "models" / "fet.spice").write_text(".model n nmos level=1\n")
        (root / "kit" / "corner.spice").write_text('* corner\n.include "models/fet.spice"\n.lib lib.spice tt\n')
        (root / "kit" / "lib.spice").write_text(".lib tt\n.param x=1\n.endl\n")
        (root / "header.spice").write_text(f".include {root / 'kit' / 'corner.spice'}\n.temp 25\n")
        (root / "leaf.sp").write_text(leaf)
        (root / "before.sp").write_text(f"title\n.include {root / 'header.spice'}\n.include leaf.sp\n.end\n")
        return root

    def test_same_contents_in_two_folders_share_a_key(self):
        first, second = self.tree("first"), self.tree("second")
        self.assertEqual(trim.run_key(first / "before.sp"), trim.run_key(second / "before.sp"))

    def test_any_included_file_changes_the_key(self):
        root = self.tree("one")
        base = trim.run_key(root / "before.sp")
        for name in ("before.sp", "header.spice", "leaf.sp", "kit/corner.spice", "kit/models/fet.spice", "kit/lib.spice"):
            path = root / name
            text = path.read_text()
            path.write_text(text + "* one more line\n")
            self.assertNotEqual(trim.run_key(root / "before.sp"), base, name)
            path.write_text(text)
        self.assertEqual(trim.run_key(root / "before.sp"), base)

    def test_startup_file_changes_the_key(self):
        root = self.tree("one")
        startup = root / ".spiceinit"
        startup.write_text("set ngbehavior=hsa\n")
        with_startup = trim.run_key(root / "before.sp", startup)
        self.assertNotEqual(with_startup, trim.run_key(root / "before.sp"))
        startup.write_text("set ngbehavior=ps\n")
        self.assertNotEqual(with_startup, trim.run_key(root / "before.sp", startup))

    def test_missing_include_fails(self):
        root = self.tree("one")
        (root / "kit" / "models" / "fet.spice").unlink()
        with self.assertRaisesRegex(trim.TrimError, "fet.spice, which does not exist"):
            trim.run_key(root / "before.sp")
        (root / "kit" / "models" / "fet.spice").write_text(".model n nmos level=1\n")
        with self.assertRaisesRegex(trim.TrimError, "cannot read"):
            trim.run_key(root / "absent.sp")
        with self.assertRaisesRegex(trim.TrimError, "cannot read"):
            trim.run_key(root / "before.sp", root / "absent_spiceinit")

    def test_include_loop_fails(self):
        root = self.tree("one")
        (root / "leaf.sp").write_text(".include before.sp\n")
        with self.assertRaisesRegex(trim.TrimError, "includes itself"):
            trim.run_key(root / "before.sp")


class Sharing(unittest.TestCase):
    KEY = "0123abcd"

    def setUp(self):
        self.base = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.base)
        self.store = self.base / trim.SHARED_FOLDER
        self.calls = []

    def run_folder(self, name):
        folder = self.base / name
        folder.mkdir()
        (folder / "before.sp").write_text(f"deck of {name}\n")
        return folder

    def simulate(self, folder, wave="time clk\n1 0\n", fail=None, wait=None):
        def run():
            self.calls.append(folder.name)
            if wait:
                wait()
            if fail:
                raise trim.TrimError(fail)
            (folder / "before.txt").write_text(wave)
            (folder / "before.log").write_text("Doing analysis at TEMP = 25\n")
        return run

    def test_second_caller_reads(self):
        first, second = self.run_folder("temp_-40"), self.run_folder("temp_105")
        place, source, simulated = trim.share_untrimmed(self.store, self.KEY, first, self.simulate(first))
        self.assertTrue(simulated)
        self.assertEqual(place, self.store / self.KEY)
        got = trim.share_untrimmed(self.store, self.KEY, second, self.simulate(second))
        self.assertEqual(got, (place, str(first), False))
        self.assertEqual(self.calls, ["temp_-40"])
        self.assertEqual((second / "before.txt").read_text(), (first / "before.txt").read_text())
        self.assertTrue((second / "before.log").is_file())
        self.assertEqual((second / "before.sp").read_text(), "deck of temp_105\n")

    def test_other_key_simulates(self):
        first, second = self.run_folder("sample_1"), self.run_folder("sample_2")
        trim.share_untrimmed(self.store, self.KEY, first, self.simulate(first, "time clk\n1 0\n"))
        _, _, simulated = trim.share_untrimmed(self.store, "ffff0000", second, self.simulate(second, "time clk\n2 1\n"))
        self.assertTrue(simulated)
        self.assertEqual(self.calls, ["sample_1", "sample_2"])
        self.assertEqual((second / "before.txt").read_text(), "time clk\n2 1\n")

    def test_waiting_caller_reads_after_the_first_finishes(self):
        first, second = self.run_folder("temp_-40"), self.run_folder("temp_25")
        started, release, results = threading.Event(), threading.Event(), {}

        def hold():
            started.set()
            release.wait(10)

        def call(folder, simulate):
            try:
                results[folder.name] = trim.share_untrimmed(self.store, self.KEY, folder, simulate)
            except trim.TrimError as error:
                results[folder.name] = error

        owner = threading.Thread(target=call, args=(first, self.simulate(first, wait=hold)))
        owner.start()
        self.assertTrue(started.wait(10))
        waiter = threading.Thread(target=call, args=(second, self.simulate(second)))
        waiter.start()
        time.sleep(0.3)
        self.assertTrue(waiter.is_alive())
        release.set()
        owner.join(10)
        waiter.join(10)
        self.assertEqual(self.calls, ["temp_-40"])
        self.assertEqual(results["temp_25"][1:], (str(first), False))
        self.assertEqual((second / "before.txt").read_text(), (first / "before.txt").read_text())

    def test_failed_run_fails_every_reader(self):
        first, second = self.run_folder("temp_-40"), self.run_folder("temp_25")
        with self.assertRaisesRegex(trim.TrimError, "ngspice exited with 1"):
            trim.share_untrimmed(self.store, self.KEY, first, self.simulate(first, fail="ngspice exited with 1"))
        with self.assertRaisesRegex(trim.TrimError, "failed: .*temp_-40: ngspice exited with 1"):
            trim.share_untrimmed(self.store, self.KEY, second, self.simulate(second))
        self.assertEqual(self.calls, ["temp_-40"])
        self.assertFalse((second / "before.txt").exists())

    def test_crashed_run_fails(self):
        second = self.run_folder("temp_25")
        place = self.store / self.KEY
        place.mkdir(parents=True)
        (place / "owner.txt").write_text("temp_-40, process 1\n")
        with self.assertRaisesRegex(trim.TrimError, "started by temp_-40, process 1, ended without a result"):
            trim.share_untrimmed(self.store, self.KEY, second, self.simulate(second))
        self.assertEqual(self.calls, [])

    def shared(self):
        first = self.run_folder("temp_-40")
        trim.share_untrimmed(self.store, self.KEY, first, self.simulate(first))
        return self.store / self.KEY, self.run_folder("temp_25")

    def test_half_written_result_fails(self):
        place, second = self.shared()
        (place / "before.txt").write_text("time clk\n")
        with self.assertRaisesRegex(trim.TrimError, "before.txt is missing or differs"):
            trim.share_untrimmed(self.store, self.KEY, second, self.simulate(second))
        (place / "before.txt").unlink()
        with self.assertRaisesRegex(trim.TrimError, "before.txt is missing or differs"):
            trim.share_untrimmed(self.store, self.KEY, second, self.simulate(second))
        self.assertEqual(self.calls, ["temp_-40"])

    def test_garbled_marker_fails(self):
        place, second = self.shared()
        marker = (place / "done.txt").read_text()
        for text in ("", "garbled\n", marker.replace(self.KEY, "feed"), marker.replace("before.log", "other.log")):
            (place / "done.txt").write_text(text)
            with self.assertRaises(trim.TrimError, msg=text):
                trim.share_untrimmed(self.store, self.KEY, second, self.simulate(second))
        self.assertEqual(self.calls, ["temp_-40"])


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


if __name__ == "__main__":
    unittest.main()
