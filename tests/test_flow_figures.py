import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "flow_figures.py")
CASES = os.path.join(ROOT, "tests", "cases", "flow")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import flow_figures  # noqa: E402


def run(folder, sta=("sta_slow.rpt", "sta_fast.rpt")):
    arguments = ["--drt-report", os.path.join(folder, "route_drc.rpt"),
                 "--route-log", os.path.join(folder, "route.log"),
                 "--antenna-report", os.path.join(folder, "antennas.log"),
                 "--klayout", os.path.join(folder, "drc.lyrdb")]
    for name in sta:
        arguments += ["--sta", os.path.join(folder, name)]
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)


class FlowFiguresTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        for name in os.listdir(CASES):
            shutil.copy(os.path.join(CASES, name), self.folder)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def fresh(self):
        self.tearDown()
        self.setUp()

    def edit(self, name, old, new):
        path = os.path.join(self.folder, name)
        with open(path) as report:
            text = report.read()
        self.assertIn(old, text)
        with open(path, "w") as report:
            report.write(text.replace(old, new))

    def assertFails(self, sta=("sta_slow.rpt", "sta_fast.rpt")):
        result = run(self.folder, sta)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("violations =", result.stdout)

    # KNOWN ANSWERS
    def test_known_case(self):
        result = run(self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.splitlines(), [
            "setup_slack_ns = 377.9000",
            "hold_slack_ns = 0.1850",
            "violations = 9",
        ])

    def test_worst_in_both_orders(self):
        result = run(self.folder, ("sta_fast.rpt", "sta_slow.rpt"))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("setup_slack_ns = 377.9000", result.stdout)
        self.assertIn("hold_slack_ns = 0.1850", result.stdout)

    def test_negative_slack_is_the_worst(self):
        self.edit("sta_slow.rpt", "hold_slack_ns 0.4400", "hold_slack_ns -0.0520")
        result = run(self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("hold_slack_ns = -0.0520", result.stdout)

    def test_each_count(self):
        with open(os.path.join(CASES, "route_drc.rpt")) as report, \
                open(os.path.join(CASES, "route.log")) as log:
            log_text = log.read()
            self.assertEqual(flow_figures.route_markers(report.read(), log_text), 2)
        self.assertEqual(flow_figures.antenna_nets(log_text), 1)
        with open(os.path.join(CASES, "drc.lyrdb")) as report:
            self.assertEqual(flow_figures.layout_markers(report.read()), (3, 1))

    def test_empty_router_report_counts_zero(self):
        open(os.path.join(self.folder, "route_drc.rpt"), "w").close()
        self.edit("route.log", "Number of violations = 2.", "Number of violations = 0.")
        self.edit("route.log", "Found 1 net violations", "Found 0 net violations")
        self.edit("sta_slow.rpt", "max_slew_violations 1", "max_slew_violations 0")
        self.edit("sta_fast.rpt", "max_capacitance_violations 2", "max_capacitance_violations 0")
        result = run(self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("violations = 3", result.stdout)

    # MISSING OR GARBLED REPORTS
    def test_missing_reports_fail(self):
        for name in os.listdir(CASES):
            with self.subTest(report=name):
                self.fresh()
                os.remove(os.path.join(self.folder, name))
                self.assertFails()

    def test_one_corner_fails(self):
        self.assertFails(("sta_slow.rpt",))

    def test_repeated_corner_fails(self):
        self.assertFails(("sta_slow.rpt", "sta_slow.rpt"))

    def test_garbled_timing_fails(self):
        for old, new in [("hold_slack_ns 0.4400", "hold_slack_ns nan"),
                         ("hold_slack_ns 0.4400", "hold_slack_ns 1.0000e+30"),
                         ("hold_slack_ns 0.4400\n", ""),
                         ("max_slew_violations 1", "max_slew_violations 1.5"),
                         ("corner slow", "corner slow fast")]:
            with self.subTest(new=new):
                self.fresh()
                self.edit("sta_slow.rpt", old, new)
                self.assertFails()

    def test_router_count_must_match_its_report(self):
        self.edit("route.log", "Number of violations = 2.", "Number of violations = 3.")
        self.assertFails()

    def test_route_log_without_checks_fails(self):
        for old in ["[INFO DRT-0199]", "[INFO ANT-0002]"]:
            with self.subTest(line=old):
                self.fresh()
                self.edit("route.log", old, "[INFO XXX-0000]")
                self.assertFails()

    def test_garbled_drc_reports_fail(self):
        self.edit("route_drc.rpt", "  violation type: Short", "violation type: Short")
        self.assertFails()
        self.fresh()
        self.edit("drc.lyrdb", " </items>\n</report-database>\n", "")
        self.assertFails()
        self.fresh()
        self.edit("drc.lyrdb", "<category>'Act.a'</category>", "<category>'Act.q'</category>")
        self.assertFails()


if __name__ == "__main__":
    unittest.main()
