import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import sim_progress  # noqa: E402

SCRIPT = Path(sim_progress.__file__)
TICKS = sim_progress.CLOCK_TICKS


class SimulatorSeconds(unittest.TestCase):
    TABLE = {
        10: (1, "make", 0.0),
        11: (10, "python3", 1.0),
        12: (11, "ngspice", 90.0),
        13: (11, "magic", 5.0),
        14: (12, "ngspice", 30.0),
        20: (1, "ngspice", 600.0),
    }

    def test_sums_ngspice_below_root(self):
        self.assertEqual(sim_progress.simulator_seconds(10, self.TABLE), 120.0)

    def test_none_before_ngspice_starts(self):
        self.assertIsNone(sim_progress.simulator_seconds(13, self.TABLE))

    def test_report(self):
        self.assertEqual(sim_progress.report("ramp", 185, 150.0),
                         "ramp: 3 min elapsed, ngspice at 2.5 CPU-min")
        self.assertEqual(sim_progress.report("ramp", 30, None),
                         "ramp: 0 min elapsed, ngspice not running yet")


class ProcessTable(unittest.TestCase):
    def test_name_with_spaces_and_parentheses(self):
        with tempfile.TemporaryDirectory() as proc:
            os.makedirs(os.path.join(proc, "42"))
            os.makedirs(os.path.join(proc, "self"))
            fields = ["S", "7"] + ["0"] * 9 + [str(3 * TICKS), str(TICKS)] + ["0"] * 10
            with open(os.path.join(proc, "42", "stat"), "w") as stat:
                stat.write("42 (odd (name) x) " + " ".join(fields) + "\n")
            self.assertEqual(sim_progress.process_table(proc), {42: (7, "odd (name) x", 4.0)})


class Run(unittest.TestCase):
    def run_script(self, *command):
        return subprocess.run([sys.executable, str(SCRIPT), "--label", "job", "--every", "0.3",
                               "--", *command], capture_output=True, text=True, timeout=60)

    def test_lines_while_alive_and_exit_code_kept(self):
        done = self.run_script(sys.executable, "-c", "import sys, time; time.sleep(1.2); sys.exit(3)")
        self.assertEqual(done.returncode, 3)
        lines = done.stdout.splitlines()
        self.assertGreaterEqual(len(lines), 2)
        self.assertTrue(all(line == "job: 0 min elapsed, ngspice not running yet" for line in lines))

    def test_missing_command_fails(self):
        done = self.run_script("/nonexistent/simulator")
        self.assertNotEqual(done.returncode, 0)


if __name__ == "__main__":
    unittest.main()
