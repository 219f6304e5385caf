"""The CPU table's reading of timed ngspice runs."""
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import cpu_table  # noqa: E402

RAMP_TT = "236.62 1.78 239.07 /usr/local/bin/ngspice -b run.sp :: /p/build/signoff/rhiqcol/spec/ramp/tt_025C_1v80"
RAMP_SS = "284.50 2.50 287.59 /usr/local/bin/ngspice -b run.sp :: /p/build/signoff/rhiqcol/spec/ramp/ss_n40C_1v71"
LOOP_TT = "5.00 1.00 6.20 /usr/local/bin/ngspice -b run.sp :: /p/build/signoff/rhiqcol/spec/rgc_loop/tt_025C_1v80"


class CpuTable(unittest.TestCase):
    def test_known_sums(self):
        rows, total = cpu_table.table(cpu_table.read_log([RAMP_TT, RAMP_SS, LOOP_TT]))
        self.assertEqual([row[0] for row in rows], ["ramp", "rgc_loop"])
        self.assertAlmostEqual(rows[0][2], (238.4 + 287.0) / 60, places=6)
        self.assertEqual(rows[0][1], 2)
        self.assertAlmostEqual(rows[1][2], 0.1, places=6)
        self.assertAlmostEqual(total, (238.4 + 287.0 + 6.0) / 60, places=6)

    def test_order_does_not_matter(self):
        one = cpu_table.table(cpu_table.read_log([LOOP_TT, RAMP_SS, RAMP_TT]))
        other = cpu_table.table(cpu_table.read_log([RAMP_TT, LOOP_TT, RAMP_SS]))
        self.assertEqual(one, other)
        # the costlier bench comes first whichever way round
        self.assertEqual(one[0][0][0], "ramp")

    def test_run_names_are_literal(self):
        trim = "60.0 0.0 60.0 ngspice -b before.sp :: /p/build/signoff/rhiqcol/spec/trim/ss_n40C_1v71_temp_-40"
        text = cpu_table.rst(*cpu_table.table(cpu_table.read_log([trim, LOOP_TT])))
        self.assertIn("``ss_n40C_1v71_temp_-40`` 1.0", text)
        self.assertIn("``tt_025C_1v80`` 0.1", text)

    def test_garbled_line_fails(self):
        with self.assertRaises(cpu_table.TableError):
            cpu_table.read_log([RAMP_TT, "236.62 1.78 ngspice -b run.sp"])

    def test_failed_run_counted(self):
        runs = cpu_table.read_log(["Command exited with non-zero status 1", LOOP_TT])
        self.assertEqual(runs, [("rgc_loop", "tt_025C_1v80", 6.0)])

    def test_folder_without_bench_counted_apart(self):
        runs = cpu_table.read_log(["1.0 0.5 1.0 ngspice -b x.sp :: /tmp/tmpabc", LOOP_TT])
        self.assertEqual(runs[0], (cpu_table.OUTSIDE, "/tmp/tmpabc", 1.5))
        rows, total = cpu_table.table(runs)
        self.assertEqual([row[0] for row in rows], ["rgc_loop", cpu_table.OUTSIDE])
        self.assertAlmostEqual(total, 7.5 / 60, places=6)

    def test_empty_log_fails(self):
        with self.assertRaises(cpu_table.TableError):
            cpu_table.read_log(["", "  "])


if __name__ == "__main__":
    unittest.main()
