"""Tests of the datasheet generator's reading of sign-off run folders."""

import json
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
                "row,where,value,unit,netlist\nnoise,ss_cold,9.5,nV/rtHz,configured\nnoise,tt,11.6,nV/rtHz,configured\n"
                "noise,ss_hot,13.6,nV/rtHz,configured\nlogic_bench,tt,0,,configured\nbw_high,tt,3.9,MHz,schematic\n")
            text = datasheet.summary(top)
            self.assertIn("| logic_bench | 0 | 0 | 0 |  | 1 runs | decoder RTL and model, Icarus |", text)
            self.assertIn("| noise | 9.5 | 11.6 | 13.6 | nV/rtHz | 3 runs | every analog cell extracted |", text)
            self.assertIn("| bw_high | 3.9 | 3.9 | 3.9 | MHz | 1 runs | schematic |", text)
            (Path(top) / "spec/values.csv").write_text("row,where,value,unit,netlist\nnoise,tt,eleven,nV/rtHz,schematic\n")
            with self.assertRaises(MeasureError):
                datasheet.summary(top)


INCM = """# Input common mode at 1.5 and 1.8 V, every analog cell extracted

From `signoff sim signoff/nakiva.toml ac cm --samples 0 --at incm=1.5,1.8` at every sign-off corner, runs in build/incm.

| corner | input CM (V) | CM shift (mV) |
|---|---|---|
| limit | | at most 40 |
| tt | 1.5 | 5.75 |
"""

CURRENT = """# Supply current by block at tt, every analog cell extracted

From `signoff sim benches/current.toml current --corner tt`, run in build/current.

| block | code 0 (uA) | code 27 (uA) |
|---|---|---|
| S1 | 195.8 | 138.4 |
| VDD source | 965.2 | 795.8 |

| budget item | blocks | budget (uA) | code 0 (uA) | code 27 (uA) |
|---|---|---|---|---|
| in all | | 650 | 965.2 | 795.8 |
"""


class TargetTables(unittest.TestCase):
    def read(self, reader, text):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "table.md"
            if text is not None:
                path.write_text(text)
            return reader(path)

    def test_body_without_the_title(self):
        body = self.read(datasheet.incm_table, INCM)
        self.assertTrue(body.startswith("From `signoff sim signoff/nakiva.toml ac cm"))
        self.assertNotIn("# Input common mode", body)
        self.assertIn("| tt | 1.5 | 5.75 |", body)
        body = self.read(datasheet.current_table, CURRENT)
        self.assertIn("| in all | | 650 | 965.2 | 795.8 |", body)

    def test_bad_outputs_fail(self):
        cases = {
            "missing": None,
            "no title": INCM.split("\n", 1)[1],
            "no run named": INCM.replace("From `signoff sim", "From `make"),
            "no table": INCM.split("| corner")[0],
            "a failed run": INCM.replace("| 5.75 |", "| failed |"),
            "no limits": INCM.replace("| limit | | at most 40 |\n", ""),
        }
        for name, text in cases.items():
            with self.subTest(name), self.assertRaises(MeasureError):
                self.read(datasheet.incm_table, text)
        with self.assertRaises(MeasureError):
            self.read(datasheet.current_table, CURRENT.replace("| in all | | 650 | 965.2 | 795.8 |\n", ""))
        with self.assertRaises(MeasureError):
            self.read(datasheet.current_table, INCM)


class LayoutTable(unittest.TestCase):
    def reports(self, top, skip=None, garble=None):
        for k, cell in enumerate(datasheet.DRAWN):
            if cell == skip:
                continue
            folder = Path(top) / cell
            folder.mkdir(parents=True)
            found = {f"{cell}.area_um2": 1000.0 * (k + 1) + 0.4, f"{cell}.wiring_fF": 10.0 * (k + 1)}
            if cell == garble:
                del found[f"{cell}.wiring_fF"]
            (folder / "report.json").write_text(json.dumps({"verdict": "PASS", "figures": found}))
        return Path(top) / "nakiva"

    def test_each_cell_from_its_own_folder(self):
        with tempfile.TemporaryDirectory() as top:
            text = datasheet.layout_table(self.reports(top))
            self.assertIn("| nakiva_stage | 1,000 | 10 | PASS |", text)
            self.assertIn("| nakiva_order | 6,000 | 60 | PASS |", text)

    def test_missing_report_or_figure_fails(self):
        with tempfile.TemporaryDirectory() as top:
            with self.assertRaises(MeasureError):
                datasheet.layout_table(self.reports(top, skip="nakiva_buf"))
        with tempfile.TemporaryDirectory() as top:
            with self.assertRaises(MeasureError):
                datasheet.layout_table(self.reports(top, garble="nakiva_ls"))


if __name__ == "__main__":
    unittest.main()
