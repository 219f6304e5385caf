"""The test-mode bench's own reading of tdo, thresholds and exit codes, on synthetic waves.

The cases are in benches/testmode.py (self_test) beside the code they exercise; this runs
them in CI and checks that a broken case is reported, not passed.
"""
import importlib.util
import io
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "testmode.py"
_spec = importlib.util.spec_from_file_location("testmode_bench", SCRIPT)
testmode = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(testmode)


class SelfTest(unittest.TestCase):
    def run_quiet(self):
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            code = testmode.self_test()
        return code, out.getvalue(), err.getvalue()

    def test_cases_pass(self):
        code, out, err = self.run_quiet()
        self.assertEqual(code, 0, err)
        self.assertRegex(out, r"^\d+ passed, 0 failed")

    def test_wrong_lsb_is_caught(self):
        # a code-to-current slip of a factor of 2 must show as a failed case
        saved = testmode.DAC_STEP_UA
        testmode.DAC_STEP_UA = 2 * saved
        try:
            code, out, err = self.run_quiet()
        finally:
            testmode.DAC_STEP_UA = saved
        self.assertNotEqual(code, 0)
        self.assertIn("FAIL code 59", err)


class FinishedRun(unittest.TestCase):
    def write(self, folder, wave, names):
        path = Path(folder) / "testmode.txt"
        rows = zip(*(wave[name] for name in testmode.WAVE_NAMES))
        path.write_text(" ".join(names) + "\n" + "".join(" ".join(f"{v:.8e}" for v in row) + "\n" for row in rows))
        return path

    def test_codes_read_back_from_file(self):
        codes = [1, 4, 10, 15, 21, 26, 33, 37, 44, 47, 54, 61, 69, 79, testmode.NOT_REACHED]
        wave, start_fall = testmode.synthetic_wave(codes)
        with tempfile.TemporaryDirectory() as folder:
            path = self.write(folder, wave, testmode.WAVE_NAMES)
            read = testmode.measure.parse_file(path, testmode.WAVE_NAMES, exact=True)
        self.assertEqual(testmode.decode_tdo(read, 1.8), codes)
        self.assertEqual(testmode.invalid_after_exit(testmode.exit_codes(read, 1.8, start_fall), testmode.PIXEL_CODE), 0)

    def test_swapped_columns_fail(self):
        wave, _ = testmode.synthetic_wave([0] * testmode.LEVELS)
        names = list(testmode.WAVE_NAMES)
        names[3], names[4] = names[4], names[3]
        with tempfile.TemporaryDirectory() as folder:
            path = self.write(folder, wave, names)
            with self.assertRaisesRegex(testmode.measure.MeasureError, "header is 'time clk test tdo done"):
                testmode.measure.parse_file(path, testmode.WAVE_NAMES, exact=True)


if __name__ == "__main__":
    unittest.main()
