"""Known-answer tests of flow/report.py on cut-down reports of the stock flow."""

import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
REPORT = ROOT / "flow" / "report.py"
STEP = Path("ihp-sg13g2/nakiva_dec/base")

CLEAN = {
    "logs/5_2_route.log": "flow_route.log",
    "reports/5_route_drc.rpt": "flow_route_drc.rpt",
    "reports/6_drc.lyrdb": "flow_drc_density.lyrdb",
    "reports/6_corner_slack.rpt": "flow_corner_slack.rpt",
    "logs/6_report.json": "flow_report.json",
}


class FlowReportTests(unittest.TestCase):
    def report(self, changes=None):
        """Run the parser on a work folder built from the clean cases, with some files swapped or left out (None)."""
        files = {**CLEAN, **(changes or {})}
        with tempfile.TemporaryDirectory() as work:
            for target, case in files.items():
                if case is None:
                    continue
                kind, name = target.split("/")
                folder = Path(work, kind, STEP)
                folder.mkdir(parents=True, exist_ok=True)
                shutil.copy(CASES / case, folder / name)
            done = subprocess.run([sys.executable, str(REPORT), work], capture_output=True, text=True)
        figures = {}
        if done.returncode == 0:
            figures = {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}
        return done, figures

    def assertFails(self, changes):
        done, _ = self.report(changes)
        self.assertNotEqual(done.returncode, 0, done.stdout)
        self.assertEqual(done.stdout, "", "a failed parse must print no figure")

    # known answers

    def test_clean_run(self):
        done, figures = self.report()
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(figures["violations"], 0)
        self.assertEqual(figures["density_markers"], 3)
        self.assertAlmostEqual(figures["setup_slack_ns"], 4.0738, delta=0.0005)
        self.assertAlmostEqual(figures["hold_slack_ns"], 0.1393, delta=0.0005)
        self.assertAlmostEqual(figures["hold_slack_slow_ns"], 0.4184, delta=0.0005)

    def test_routing_antenna_and_drc_add_up(self):
        # 3 left by the router, 2 antenna nets, 2 spacing markers; the 2 density markers stay apart
        done, figures = self.report({"logs/5_2_route.log": "flow_route_short.log",
                                     "reports/5_route_drc.rpt": "flow_route_drc_short.rpt",
                                     "reports/6_drc.lyrdb": "flow_drc.lyrdb"})
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(figures["violations"], 7)
        self.assertEqual(figures["density_markers"], 2)

    # worst of two corners, in both orders

    def test_worst_corner_either_way(self):
        for case in ("flow_corner_slack.rpt", "flow_corner_slack_swapped.rpt"):
            done, figures = self.report({"reports/6_corner_slack.rpt": case})
            self.assertEqual(done.returncode, 0, done.stderr)
            self.assertAlmostEqual(figures["setup_slack_ns"], 4.0738, delta=0.0005)
            self.assertAlmostEqual(figures["hold_slack_ns"], 0.1393, delta=0.0005)
        _, straight = self.report()
        _, swapped = self.report({"reports/6_corner_slack.rpt": "flow_corner_slack_swapped.rpt"})
        self.assertAlmostEqual(straight["setup_slack_slow_ns"], swapped["setup_slack_fast_ns"], delta=1e-9)
        self.assertAlmostEqual(straight["hold_slack_fast_ns"], swapped["hold_slack_slow_ns"], delta=1e-9)

    def test_negative_slack_keeps_its_sign(self):
        done, figures = self.report({"reports/6_corner_slack.rpt": "flow_corner_slack_negative.rpt",
                                     "logs/6_report.json": "flow_report_negative.json"})
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertAlmostEqual(figures["setup_slack_ns"], -0.25, delta=0.0005)

    # slips that the cross-check with the final metrics catches

    def test_metrics_with_a_flipped_sign_fail(self):
        self.assertFails({"logs/6_report.json": "flow_report_sign.json"})

    def test_metrics_in_ps_fail(self):
        self.assertFails({"logs/6_report.json": "flow_report_ps.json"})

    def test_router_count_against_its_report(self):
        self.assertFails({"reports/5_route_drc.rpt": "flow_route_drc_short.rpt"})

    # missing and garbled input

    def test_missing_reports_fail(self):
        for key in CLEAN:
            with self.subTest(key=key):
                self.assertFails({key: None})

    def test_garbled_drc_report_fails(self):
        self.assertFails({"reports/6_drc.lyrdb": "flow_drc_garbled.lyrdb"})

    def test_garbled_corner_report_fails(self):
        self.assertFails({"reports/6_corner_slack.rpt": "flow_corner_slack_garbled.rpt"})

    def test_one_corner_alone_fails(self):
        self.assertFails({"reports/6_corner_slack.rpt": "flow_corner_slack_one.rpt"})

    def test_unfinished_route_fails(self):
        self.assertFails({"logs/5_2_route.log": "flow_route_unfinished.log"})

    def test_route_report_in_place_of_drc_fails(self):
        self.assertFails({"reports/6_drc.lyrdb": "flow_route_drc_short.rpt"})


if __name__ == "__main__":
    unittest.main()
