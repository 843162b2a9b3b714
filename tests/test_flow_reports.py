# ------------------------------------------------------------------------------
# test_flow_reports.py  known answers for the flow report reader
# ------------------------------------------------------------------------------
import contextlib
import io
import json
import os
import shutil
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "flow"))

import reports  # noqa: E402
from reports import ReportError  # noqa: E402

RUN = os.path.join(HERE, "cases", "flow_run")
TAIL = os.path.join(reports.PLATFORM, reports.DESIGN, reports.VARIANT)


# ------------------------------------------------------------------------------
# Work folders
# ------------------------------------------------------------------------------

class FlowFolder(unittest.TestCase):

    def setUp(self):
        self.work = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.work)
        self.logs = os.path.join(self.work, "logs", TAIL)
        self.reports = os.path.join(self.work, "reports", TAIL)
        os.makedirs(self.logs)
        os.makedirs(self.reports)
        for name in ("5_2_route.json", "6_report.json"):
            shutil.copy(os.path.join(RUN, name), self.logs)
        shutil.copy(os.path.join(RUN, "6_corner_slack.rpt"), self.reports)

    def path(self, name):
        folder = self.reports if name.endswith(".rpt") else self.logs
        return os.path.join(folder, name)

    def edit_metrics(self, name, **values):
        with open(self.path(name)) as source:
            metrics = json.load(source)
        metrics.update(values)
        with open(self.path(name), "w") as target:
            json.dump(metrics, target)

    def write_slack(self, text):
        with open(self.path("6_corner_slack.rpt"), "w") as target:
            target.write(text)

    def set_slack(self, slow_setup, slow_hold, fast_setup, fast_hold):
        self.write_slack(f"slow setup_slack_ns = {slow_setup}\n"
                         f"slow hold_slack_ns  = {slow_hold}\n"
                         f"fast setup_slack_ns = {fast_setup}\n"
                         f"fast hold_slack_ns  = {fast_hold}\n")
        self.edit_metrics("6_report.json",
                          **{"finish__timing__setup__ws": min(slow_setup, fast_setup),
                             "finish__timing__hold__ws": min(slow_hold, fast_hold)})


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

class KnownAnswers(FlowFolder):

    def test_recorded_run(self):
        figures = reports.read_run(self.work)
        self.assertEqual(figures["violations"], 0)
        self.assertAlmostEqual(figures["setup_slack_ns"], 2.1822, places=4)
        self.assertAlmostEqual(figures["hold_slack_ns"], 0.0911, places=4)
        self.assertAlmostEqual(figures["fast_setup_slack_ns"], 2.9620, places=4)
        self.assertAlmostEqual(figures["slow_hold_slack_ns"], 0.3705, places=4)
        self.assertEqual(figures["cell_count"], 373)
        self.assertAlmostEqual(figures["area_um2"], 5996.59, places=2)

    def test_routing_and_antenna_violations_add(self):
        self.edit_metrics("5_2_route.json",
                          **{"detailedroute__route__drc_errors": 3,
                             "detailedroute__antenna__violating__nets": 2})
        figures = reports.read_run(self.work)
        self.assertEqual(figures["drc_violations"], 3)
        self.assertEqual(figures["antenna_violations"], 2)
        self.assertEqual(figures["violations"], 5)

    def test_worst_at_slow(self):
        self.set_slack(1.0, 0.4, 2.0, 0.8)
        figures = reports.read_run(self.work)
        self.assertEqual(figures["setup_slack_ns"], 1.0)
        self.assertEqual(figures["hold_slack_ns"], 0.4)

    def test_worst_at_fast(self):
        self.set_slack(2.0, 0.8, 1.0, 0.4)
        figures = reports.read_run(self.work)
        self.assertEqual(figures["setup_slack_ns"], 1.0)
        self.assertEqual(figures["hold_slack_ns"], 0.4)

    def test_negative_slack_is_worst(self):
        self.set_slack(0.2, -0.05, -0.3, 0.01)
        figures = reports.read_run(self.work)
        self.assertEqual(figures["setup_slack_ns"], -0.3)
        self.assertEqual(figures["hold_slack_ns"], -0.05)

    def test_printed_lines(self):
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            status = reports.main(["reports.py", self.work])
        self.assertEqual(status, 0)
        lines = output.getvalue().splitlines()
        self.assertIn("violations = 0", lines)
        self.assertIn("setup_slack_ns = 2.1822", lines)
        self.assertIn("hold_slack_ns = 0.0911", lines)


# ------------------------------------------------------------------------------
# Missing and garbled reports
# ------------------------------------------------------------------------------

class BadReports(FlowFolder):

    def assertFails(self):
        with self.assertRaises(ReportError):
            reports.read_run(self.work)
        with contextlib.redirect_stderr(io.StringIO()):
            self.assertNotEqual(reports.main(["reports.py", self.work]), 0)

    def test_no_slack_report(self):
        os.remove(self.path("6_corner_slack.rpt"))
        self.assertFails()

    def test_no_route_metrics(self):
        os.remove(self.path("5_2_route.json"))
        self.assertFails()

    def test_no_final_metrics(self):
        os.remove(self.path("6_report.json"))
        self.assertFails()

    def test_empty_work_folder(self):
        with tempfile.TemporaryDirectory() as empty:
            with self.assertRaises(ReportError):
                reports.read_run(empty)

    def test_fast_corner_missing(self):
        self.write_slack("slow setup_slack_ns = 2.1822\nslow hold_slack_ns  = 0.3705\n")
        self.assertFails()

    def test_value_not_a_number(self):
        self.write_slack("slow setup_slack_ns = 2.18x\nslow hold_slack_ns  = 0.3705\n"
                         "fast setup_slack_ns = 2.9620\nfast hold_slack_ns  = 0.0911\n")
        self.assertFails()

    def test_value_nan(self):
        self.write_slack("slow setup_slack_ns = nan\nslow hold_slack_ns  = 0.3705\n"
                         "fast setup_slack_ns = 2.9620\nfast hold_slack_ns  = 0.0911\n")
        self.assertFails()

    def test_unparsed_line(self):
        with open(self.path("6_corner_slack.rpt"), "a") as target:
            target.write("typical setup slack 1.5\n")
        self.assertFails()

    def test_line_given_twice(self):
        with open(self.path("6_corner_slack.rpt"), "a") as target:
            target.write("fast hold_slack_ns  = 5.0\n")
        self.assertFails()

    def test_truncated_json(self):
        with open(self.path("5_2_route.json")) as source:
            text = source.read()
        with open(self.path("5_2_route.json"), "w") as target:
            target.write(text[:len(text) // 2])
        self.assertFails()

    def test_antenna_count_missing(self):
        with open(self.path("5_2_route.json")) as source:
            metrics = json.load(source)
        del metrics["detailedroute__antenna__violating__nets"]
        with open(self.path("5_2_route.json"), "w") as target:
            json.dump(metrics, target)
        self.assertFails()

    def test_disagrees_with_flow(self):
        self.edit_metrics("6_report.json", **{"finish__timing__hold__ws": -0.2})
        self.assertFails()


if __name__ == "__main__":
    unittest.main()
