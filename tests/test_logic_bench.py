import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import logic  # noqa: E402

NAMES = ("failures", "checks")


class ReadFigures(unittest.TestCase):
    def test_clean_run(self):
        output = "full table: 3 7\nfailures = 2\nchecks = 799\nlogic_tb.sv:181: $finish called at 5 (1ps)\n"
        self.assertEqual(logic.read_figures(output, NAMES, "case"), {"failures": 2, "checks": 799})

    def test_missing_figure_fails(self):
        with self.assertRaises(logic.BenchError):
            logic.read_figures("checks = 799\n", NAMES, "case")
        with self.assertRaises(logic.BenchError):
            logic.read_figures("", NAMES, "case")

    def test_no_checks_fails(self):
        with self.assertRaises(logic.BenchError):
            logic.read_figures("failures = 0\nchecks = 0\n", NAMES, "case")

    def test_fatal_line_fails(self):
        output = "FATAL: model/rhiqcol_model.sv:150: rhiqcol_model: unknown key\nfailures = 0\nchecks = 9\n"
        with self.assertRaises(logic.BenchError):
            logic.read_figures(output, NAMES, "case")

    def test_mismatch_lines_are_not_faults(self):
        output = "FAIL reset in the sweep: dac error at 5\nfailures = 1\nchecks = 9\n"
        self.assertEqual(logic.read_figures(output, NAMES, "case")["failures"], 1)

    def test_figure_printed_twice_fails(self):
        with self.assertRaises(logic.BenchError):
            logic.read_figures("failures = 0\nchecks = 9\nfailures = 3\n", NAMES, "case")

    def test_garbled_figure_is_not_read(self):
        with self.assertRaises(logic.BenchError):
            logic.read_figures("failures = x\nchecks = 9\n", NAMES, "case")


if __name__ == "__main__":
    unittest.main()
