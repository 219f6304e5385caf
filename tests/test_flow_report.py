"""Route violations and corner slack read from the flow's reports."""
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"
sys.path.insert(0, str(SCRIPTS))
import flow_report  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
TAIL = Path("sky130hd") / "rhiqcol_sequencer" / "base"


def work_tree(root, drc="flow_drc_two.rpt", log="flow_route.log", slack="flow_slack_known.rpt",
              sdc="flow_sdc_derate.sdc", slow_spef="flow_corner.spef", fast_spef="flow_corner.spef"):
    files = {"reports": [(drc, "5_route_drc.rpt"), (slack, "6_corner_slack.rpt")],
             "logs": [(log, "5_2_route.log")],
             "results": [(sdc, "6_final.sdc"), (slow_spef, "6_final_slow.spef"),
                         (fast_spef, "6_final_fast.spef")]}
    for folder, pairs in files.items():
        target = Path(root) / folder / TAIL
        target.mkdir(parents=True)
        for case, name in pairs:
            if case is not None:
                shutil.copy(CASES / case, target / name)
    return root


class RouteViolations(unittest.TestCase):
    def test_two_listed_and_logged(self):
        self.assertEqual(flow_report.route_violations(CASES / "flow_drc_two.rpt", CASES / "flow_route.log"), 2)

    def test_last_iteration_counts(self):
        # 48 and 70 come from earlier iterations
        self.assertEqual(flow_report.logged_violations(CASES / "flow_route.log"), 2)

    def test_empty_report_is_clean(self):
        with tempfile.TemporaryDirectory() as folder:
            empty = Path(folder) / "5_route_drc.rpt"
            empty.write_text("")
            self.assertEqual(flow_report.route_violations(empty, CASES / "flow_route_clean.log"), 0)

    def test_report_and_log_disagree(self):
        with self.assertRaises(flow_report.ReportError):
            flow_report.route_violations(CASES / "flow_drc_two.rpt", CASES / "flow_route_clean.log")

    def test_unfinished_route_fails(self):
        with self.assertRaises(flow_report.ReportError):
            flow_report.logged_violations(CASES / "flow_route_unfinished.log")

    def test_garbled_report_fails(self):
        for case in ("flow_drc_garbled.rpt", "flow_drc_no_box.rpt"):
            with self.subTest(case=case), self.assertRaises(flow_report.ReportError):
                flow_report.drc_violations(CASES / case)

    def test_missing_report_fails(self):
        with self.assertRaises(flow_report.ReportError):
            flow_report.drc_violations(CASES / "no_such_report.rpt")


class CornerSlack(unittest.TestCase):
    def test_known_answer(self):
        slack = flow_report.corner_slack(CASES / "flow_slack_known.rpt")
        self.assertAlmostEqual(slack["slow"], 0.2186, places=6)
        self.assertAlmostEqual(slack["fast"], 0.1899, places=6)

    def test_setup_worst(self):
        slack = flow_report.corner_slack(CASES / "flow_slack_setup_worst.rpt")
        self.assertAlmostEqual(slack["slow"], -0.3120, places=6)
        self.assertAlmostEqual(slack["fast"], 0.0800, places=6)

    def test_hold_worst(self):
        slack = flow_report.corner_slack(CASES / "flow_slack_hold_worst.rpt")
        self.assertAlmostEqual(slack["fast"], -0.0210, places=6)
        self.assertAlmostEqual(slack["slow"], 0.0450, places=6)

    def test_order_does_not_matter(self):
        for case in ("flow_slack_setup_worst.rpt", "flow_slack_hold_worst.rpt"):
            lines = (CASES / case).read_text().splitlines()
            with self.subTest(case=case), tempfile.TemporaryDirectory() as folder:
                reversed_report = Path(folder) / "6_corner_slack.rpt"
                reversed_report.write_text("\n".join(reversed(lines)) + "\n")
                self.assertEqual(flow_report.corner_slack(reversed_report),
                                 flow_report.corner_slack(CASES / case))

    def test_bad_reports_fail(self):
        for case in ("flow_slack_missing.rpt", "flow_slack_garbled.rpt", "flow_slack_untimed.rpt",
                     "flow_drc_two.rpt", "no_such_report.rpt"):
            with self.subTest(case=case), self.assertRaises(flow_report.ReportError):
                flow_report.corner_slack(CASES / case)


class Derate(unittest.TestCase):
    def test_five_percent_passes(self):
        flow_report.check_derate(CASES / "flow_sdc_derate.sdc")

    def test_weak_or_missing_derate_fails(self):
        for case in ("flow_sdc_weak_derate.sdc", "flow_sdc_no_derate.sdc"):
            with self.subTest(case=case), self.assertRaises(flow_report.ReportError):
                flow_report.check_derate(CASES / case)


class Command(unittest.TestCase):
    def run_script(self, work):
        return subprocess.run([sys.executable, str(SCRIPTS / "flow_report.py"), str(work)],
                              capture_output=True, text=True)

    def test_figures_printed(self):
        with tempfile.TemporaryDirectory() as folder:
            result = self.run_script(work_tree(folder))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.splitlines(),
                         ["route_violations = 2", "slack_slow_ns = 0.2186", "slack_fast_ns = 0.1899"])

    def test_failure_prints_no_figure(self):
        trees = {"missing slack report": {"slack": None},
                 "garbled slack": {"slack": "flow_slack_garbled.rpt"},
                 "missing route log": {"log": None},
                 "weak derate": {"sdc": "flow_sdc_weak_derate.sdc"},
                 "no fast corner parasitics": {"fast_spef": None},
                 "slow parasitics not a SPEF": {"slow_spef": "flow_slack_known.rpt"}}
        for label, change in trees.items():
            with self.subTest(label), tempfile.TemporaryDirectory() as folder:
                result = self.run_script(work_tree(folder, **change))
                self.assertNotEqual(result.returncode, 0)
                self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
