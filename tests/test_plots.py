import importlib.util
import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import plot_ramp  # noqa: E402
import plot_testmode  # noqa: E402

_spec = importlib.util.spec_from_file_location("testmode_bench", ROOT / "benches" / "testmode.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

VDD = 1.8
START_RISE = 100e-9


def write_run(folder, codes, drive_rows=None):
    wave, start_fall = bench.synthetic_wave(codes, vdd=VDD)
    names = bench.WAVE_NAMES
    with open(folder / "testmode.txt", "w") as out:
        out.write(" ".join(names) + "\n")
        for i in range(len(wave["time"])):
            out.write(" ".join(f"{wave[name][i]:.6e}" for name in names) + "\n")
    times = wave["time"] if drive_rows is None else wave["time"][:drive_rows]
    with open(folder / "testmode_drive.txt", "w") as out:
        out.write(" ".join(plot_testmode.DRIVE_COLUMNS) + "\n")
        for t in times:
            start = VDD if START_RISE < t < start_fall else 0.0
            out.write(f"{t:.6e} {start:.6e}" + " 0" * 7 + "\n")


def quiet(function, *args):
    with redirect_stderr(io.StringIO()):
        return function(*args)


class TestModeDrawing(unittest.TestCase):
    codes = [2, 6, 10, 14, 18, 22, 26, 30, 34, 38, 42, 46, 50, 54, bench.NOT_REACHED]

    def test_draws_a_whole_run(self):
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            write_run(folder, self.codes)
            png = folder / "timing.png"
            self.assertEqual(plot_testmode.main(["plot_testmode.py", str(folder), str(png)]), 0)
            self.assertGreater(png.stat().st_size, 1000)

    def test_missing_drive_file_fails(self):
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            write_run(folder, self.codes)
            (folder / "testmode_drive.txt").unlink()
            self.assertEqual(quiet(plot_testmode.main, ["plot_testmode.py", str(folder), str(folder / "t.png")]), 1)

    def test_files_of_different_runs_fail(self):
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            write_run(folder, self.codes, drive_rows=100)
            self.assertEqual(quiet(plot_testmode.main, ["plot_testmode.py", str(folder), str(folder / "t.png")]), 1)


class RampDrawing(unittest.TestCase):
    def test_missing_ramp_fails(self):
        missing = os.path.join(tempfile.gettempdir(), "no_such_ramp.txt")
        self.assertEqual(quiet(plot_ramp.main, ["plot_ramp.py", missing, "out.png"]), 1)


if __name__ == "__main__":
    unittest.main()
