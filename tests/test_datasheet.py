"""Tests of the datasheet generator's reading of sign-off run folders."""

import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "doc"))
import datasheet  # noqa: E402
from measure import MeasureError  # noqa: E402


def make_runs(top, bench, logs):
    for folder, text in logs.items():
        path = Path(top) / "spec" / bench / folder
        path.mkdir(parents=True)
        (path / "run.log").write_text(text)


class Reading(unittest.TestCase):
    def test_figures_and_noise_lines(self):
        with tempfile.TemporaryDirectory() as top:
            make_runs(top, "noise", {corner: f"Note: a line\nvn_in_nv = {10 + k}.5\nvn_out = 3e-7\n"
                                     for k, corner in enumerate(datasheet.CORNERS)})
            runs = datasheet.corner_runs(top, "noise")
            self.assertEqual(runs["ss_hot"]["vn_in_nv"], 12.5)
            self.assertEqual(runs["tt"]["vn_out"], 3e-7)
            text = datasheet.corner_figure_table(top, "noise", [("vn_in_nv", "noise", 2)])
            self.assertIn("| noise | 10.50 | 11.50 | 12.50 | 13.50 | 14.50 |", text)

    def test_missing_corner_and_figure_fail(self):
        with tempfile.TemporaryDirectory() as top:
            make_runs(top, "noise", {"tt": "vn_in_nv = 1\n", "ss_cold": "vn_in_nv = 2\n"})
            with self.assertRaises(MeasureError):
                datasheet.corner_runs(top, "noise")
            with self.assertRaises(MeasureError):
                datasheet.value(datasheet.bench_runs(top, "noise"), "tt", "vn_out")
            with self.assertRaises(MeasureError):
                datasheet.bench_runs(top, "ac")

    def test_spread_in_both_orders(self):
        self.assertEqual(datasheet.spread([2.0, 1.0, 3.0]), (1.0, 2.0, 3.0))
        self.assertEqual(datasheet.spread([2.0, 3.0, 1.0]), (1.0, 2.0, 3.0))

    def test_run_folder_names(self):
        self.assertTrue(datasheet.at_code("ss_cold_code_27.0", "ss_cold", 27))
        self.assertFalse(datasheet.at_code("ss_cold_code_27.0", "ss", 27))
        self.assertFalse(datasheet.at_code("tt_code_0", "tt", 27))

    def test_values_csv(self):
        with tempfile.TemporaryDirectory() as top:
            (Path(top) / "spec").mkdir()
            (Path(top) / "spec/values.csv").write_text(
                "row,where,value,unit,netlist\nnoise,ss_cold,9.5,nV/rtHz,schematic\nnoise,tt,11.6,nV/rtHz,schematic\n"
                "noise,ss_hot,13.6,nV/rtHz,schematic\nlogic_bench,tt,0,,configured\n")
            text = datasheet.summary(top)
            self.assertIn("| logic_bench | 0 | 0 | 0 |  | 1 runs | decoder RTL and model, Icarus |", text)
            self.assertIn("| noise | 9.5 | 11.6 | 13.6 | nV/rtHz | 3 runs | extracted stage, other cells schematic |", text)
            (Path(top) / "spec/values.csv").write_text("row,where,value,unit,netlist\nnoise,tt,eleven,nV/rtHz,schematic\n")
            with self.assertRaises(MeasureError):
                datasheet.summary(top)


if __name__ == "__main__":
    unittest.main()
