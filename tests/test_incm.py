"""Tests of the input common-mode table: run folders, limits, misses, failed runs and the worst."""

import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import incm_table  # noqa: E402
from measure import MeasureError  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
LEVELS = (1.5, 1.8)


def write_run(folder, figures):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


def make_top(top, change=None):
    """Runs at every corner and level with passing figures; change(bench, corner, level, code,
    figures) may alter them, or return None to leave the run without figures."""
    top = Path(top)
    for index, corner in enumerate(CORNERS):
        for level in LEVELS:
            runs = [("ac", None, {"gain_line_err_db": 0.5 + 0.01 * index, "f_high_mhz": 4.0 - 0.1 * index,
                                  "f_low_khz": 60.0 + index}),
                    ("cm", None, {"cm_shift_mv": 5.0 + index}),
                    ("hd3", 0, {"hd3_dbc": -50.0 + index, "vout_vpp": 0.5}),
                    ("hd3", 27, {"hd3_dbc": -60.0, "vout_vpp": 0.5})]
            for bench, code, figures in runs:
                if change:
                    figures = change(bench, corner, level, code, dict(figures))
                if figures is None:
                    continue
                if bench == "hd3":
                    folder = top / "hd3/spec/hd3" / f"{corner}_code_{code}.0_incm_{level}"
                else:
                    folder = top / "chain/spec" / bench / f"{corner}_incm_{level}"
                write_run(folder, figures)
    return top


class IncmTable(unittest.TestCase):
    def test_all_met(self):
        with tempfile.TemporaryDirectory() as top:
            text, problems = incm_table.table(make_top(top), LEVELS)
        self.assertEqual(problems, [])
        self.assertIn("| limit | | at most 1.5 | at most 40 | at least 1.2 | at most 150 | at most -40 | at most -40 |", text)
        self.assertIn("| ss_hot | 1.5 | 0.520 | 7.00 | 3.800 | 62.0 | -48.00 | -60.00 |", text)
        # the worst of a max row is the largest, of a min row the smallest
        self.assertIn("| gain_line | ac.gain_line_err_db | at most 1.5 dB | 0.540 | ff_hot, 1.5 V | met |", text)
        self.assertIn("| bw_high | ac.f_high_mhz | at least 1.2 MHz | 3.600 | ff_hot, 1.5 V | met |", text)
        self.assertIn("| hd3, code 0 | hd3.hd3_dbc | at most -40 dBc | -46.00 | ff_hot, 1.5 V, code 0 | met |", text)

    def test_miss_is_marked_and_listed(self):
        def change(bench, corner, level, code, figures):
            if bench == "hd3" and (corner, level, code) == ("ss_hot", 1.5, 0):
                figures["hd3_dbc"] = -38.5
            return figures
        with tempfile.TemporaryDirectory() as top:
            text, problems = incm_table.table(make_top(top, change), LEVELS)
        self.assertIn("-38.50 (missed)", text)
        self.assertIn("| hd3, code 0 | hd3.hd3_dbc | at most -40 dBc | -38.50 | ss_hot, 1.5 V, code 0 | missed |", text)
        self.assertEqual(len(problems), 1)

    def test_min_row_miss(self):
        def change(bench, corner, level, code, figures):
            if bench == "ac" and (corner, level) == ("tt", 1.8):
                figures["f_high_mhz"] = 1.1
            return figures
        with tempfile.TemporaryDirectory() as top:
            text, problems = incm_table.table(make_top(top, change), LEVELS)
        self.assertIn("1.100 (missed)", text)
        self.assertEqual(len(problems), 1)

    def test_failed_and_off_level_runs(self):
        def change(bench, corner, level, code, figures):
            if bench == "cm" and (corner, level) == ("ff_cold", 1.8):
                return None
            if bench == "hd3" and (corner, level, code) == ("tt", 1.5, 27):
                figures["vout_vpp"] = 0.45
            return figures
        with tempfile.TemporaryDirectory() as top:
            text, problems = incm_table.table(make_top(top, change), LEVELS)
        self.assertIn("| ff_cold | 1.8 | 0.530 | failed |", text)
        self.assertIn("failed, off level", text)
        self.assertIn("| cm_shift | cm.cm_shift_mv | at most 40 mV | 9.00 | ff_hot, 1.5 V | met, 1 runs failed |", text)
        self.assertEqual(len(problems), 2)

    def test_no_runs_fail_every_cell(self):
        with tempfile.TemporaryDirectory() as top:
            text, problems = incm_table.table(top, LEVELS)
        self.assertEqual(len(problems), len(CORNERS) * len(LEVELS) * 6)

    def test_badly_named_run_fails(self):
        with tempfile.TemporaryDirectory() as top:
            write_run(make_top(top) / "chain/spec/ac/tt_vdd_3.0", {"f_low_khz": 1})
            with self.assertRaises(MeasureError):
                incm_table.table(top, LEVELS)

    def test_worst_in_both_orders(self):
        self.assertEqual(incm_table.worst([(1.0, "a"), (2.0, "b")], "max"), (2.0, "b"))
        self.assertEqual(incm_table.worst([(2.0, "b"), (1.0, "a")], "max"), (2.0, "b"))
        self.assertEqual(incm_table.worst([(1.0, "a"), (2.0, "b")], "min"), (1.0, "a"))
        self.assertEqual(incm_table.worst([(2.0, "b"), (1.0, "a")], "min"), (1.0, "a"))

    def test_limits_come_from_the_locked_file(self):
        corners, rows = incm_table.limits()
        self.assertEqual(tuple(corners), CORNERS)
        self.assertEqual(rows["bw_high"][2:4], ("min", 1.2))
        self.assertEqual(rows["hd3"][5], (0, 27))
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "limits.toml"
            path.write_text('[[corner]]\nname = "tt"\n')
            with self.assertRaises(MeasureError):
                incm_table.limits(path)


if __name__ == "__main__":
    unittest.main()
