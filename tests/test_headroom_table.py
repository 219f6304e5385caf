import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "headroom_table.py"
NAMES = ["vdd_minus_x_mv", "m1_gate_v", "x_minus_d_v", "d_v", "in_min_v", "in_max_v",
         "dac_units_vsd_v", "dac_master_vsd_v", "col_v", "master_ua", "master_offset_ua",
         "m1_vsd_minus_vdsat_v"]


def log_text(first, second, skip=None):
    lines = ["column current 0 uA:"] + [f"{n} = {first + i}" for i, n in enumerate(NAMES) if n != skip]
    lines += ["column current 32 uA:"] + [f"{n} = {second + i}" for i, n in enumerate(NAMES)]
    return "\n".join(lines) + "\n"


class HeadroomTable(unittest.TestCase):
    def run_table(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "run.log")
            with open(path, "w") as log:
                log.write(text)
            return subprocess.run([sys.executable, str(SCRIPT), f"tt={path}"],
                                  capture_output=True, text=True)

    def test_rows_in_order(self):
        done = self.run_table(log_text(100, 300))
        self.assertEqual(done.returncode, 0, done.stderr)
        rows = [line.split() for line in done.stdout.splitlines() if line[:1] not in ("=", "C")]
        self.assertEqual(rows[0][:3], ["tt", "0", "100"])      # 0 uA first, VDD - x first
        self.assertEqual(rows[1][:2], ["32", "300"])
        self.assertEqual(rows[1][-4], "308.000")              # col
        self.assertEqual(rows[1][-1], "311.000")              # M1's margin last

    def test_missing_figure_fails(self):
        done = self.run_table(log_text(100, 300, skip="d_v"))
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("d_v printed 1 times", done.stderr)

    def test_garbled_value_fails(self):
        done = self.run_table(log_text(100, 300).replace("col_v = 108", "col_v = nan-ish"))
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("not a number", done.stderr)

    def test_missing_log_fails(self):
        done = subprocess.run([sys.executable, str(SCRIPT), "tt=/nonexistent/run.log"],
                              capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)


if __name__ == "__main__":
    unittest.main()
