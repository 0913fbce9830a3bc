"""Tests of the current bench's script: its rows, the branch sum and its table."""

import io
import shutil
import sys
import tempfile
import unittest
from contextlib import redirect_stdout
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches/blocks"))
sys.path.insert(0, str(ROOT / "tests"))
import current_post  # noqa: E402
from measure import MeasureError  # noqa: E402
from printed import printed_figures  # noqa: E402

CASES = ROOT / "tests/cases"


def run_folder(folder, case):
    shutil.copy(CASES / case, Path(folder) / "run.log")
    return Path(folder)


class CurrentRun(unittest.TestCase):
    def test_known_currents(self):
        with tempfile.TemporaryDirectory() as folder:
            figures = printed_figures(current_post.main, run_folder(folder, "current_run_known.log"))
        self.assertAlmostEqual(figures["idd_s1_code0_ua"], 150.0, places=3)
        self.assertAlmostEqual(figures["idd_s3_code27_ua"], 130.0, places=3)
        self.assertAlmostEqual(figures["idd_a2_code27_ua"], 75.0, places=3)
        self.assertAlmostEqual(figures["idd_sum_code0_ua"], 820.0, places=3)
        self.assertAlmostEqual(figures["idd_total_code27_ua"], 760.0, places=3)
        self.assertAlmostEqual(figures["idd_sum_error_code27_pct"], 0.0, places=5)
        # the shifters' VDDL apart from the kit buffers'
        self.assertAlmostEqual(figures["iddl_ls_code0_ua"], 5e-4, places=6)
        self.assertAlmostEqual(figures["iddl_total_code0_ua"], 1e-3, places=6)

    def test_run_of_the_chain(self):
        with tempfile.TemporaryDirectory() as folder:
            figures = printed_figures(current_post.main, run_folder(folder, "current_run.log"))
        self.assertAlmostEqual(figures["idd_total_code0_ua"], 965.212, places=3)
        self.assertLess(abs(figures["idd_sum_error_code0_pct"]), 1e-3)
        self.assertEqual(figures["shifter_rail_miss_mv"], 0.0)

    def test_bad_runs_fail(self):
        for case in ("current_run_short.log", "current_run_garbled.log", "current_run_unbalanced.log",
                     "current_run_offrail.log", "noise_run_fallback.log"):
            with self.subTest(case=case), tempfile.TemporaryDirectory() as folder, self.assertRaises(MeasureError):
                printed_figures(current_post.main, run_folder(folder, case))
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(MeasureError):
            current_post.main(Path(folder))

    def test_sum_both_ways(self):
        text = (CASES / "current_run_known.log").read_text()
        for total, fails in (("0.000820", False), ("0.000819", True), ("0.000821", True)):
            with self.subTest(total=total):
                changed = text.replace("supplyrow 0 0.00082 ", f"supplyrow 0 {total} ")
                if fails:
                    with self.assertRaises(MeasureError):
                        current_post.currents(changed)
                else:
                    self.assertAlmostEqual(current_post.currents(changed)[0]["s2"], 150e-6, places=12)


class CurrentTable(unittest.TestCase):
    def table_of(self, case):
        with tempfile.TemporaryDirectory() as top:
            folder = Path(top) / "spec/current/tt"
            folder.mkdir(parents=True)
            if case:
                run_folder(folder, case)
                text = "\n".join(f"{name} = {value}" for name, value in
                                 printed_figures(current_post.main, folder).items())
                (folder / "post.log").write_text(text + "\n")
            return printed_text(current_post.table, top)

    def test_known_table(self):
        text = self.table_of("current_run_known.log")
        self.assertIn("| S1 | 150.0 | 130.0 |", text)
        self.assertIn("| buffer | 130.0 | 130.0 |", text)
        self.assertIn("| VDD source | 820.0 | 760.0 |", text)
        self.assertIn("| stages | S1, S2, S3 | 252 | 450.0 | 390.0 |", text)
        self.assertIn("| attenuators | A1, A2 | 140 | 150.0 | 150.0 |", text)
        self.assertIn("| in all | | 650 | 820.0 | 760.0 |", text)

    def test_missing_run_fails(self):
        with self.assertRaises(MeasureError):
            self.table_of(None)


def printed_text(call, *args):
    printed = io.StringIO()
    with redirect_stdout(printed):
        call(*args)
    return printed.getvalue()


if __name__ == "__main__":
    unittest.main()
