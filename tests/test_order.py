"""Known-answer tests of the switch order bench's script, on made-up records."""

import shutil
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES / "blocks"))
import order_post  # noqa: E402
from printed import printed_figures  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 3.3
STOP = 390e-9
# each line's R rises and falls at these times, as the bench steps r up and down
R_EDGES = {1: (30e-9, 330e-9), 2: (90e-9, 270e-9), 3: (150e-9, 210e-9)}


def ramp(knots, at, start_value, end_value, width):
    """Add a linear edge of a given 0-100 % width centred at a time."""
    knots += [(at - width / 2, start_value), (at + width / 2, end_value)]


class Record:
    """Rail-to-rail piecewise-linear waveforms of every column, with the edges placed by hand."""

    def __init__(self):
        self.knots = {name: [] for name in order_post.COLUMNS}
        self.start = {name: 0.0 for name in order_post.COLUMNS}
        self.start["vdd"] = VDD
        for k in order_post.LINES:
            self.start[f"r{k}b"] = VDD
            self.start[f"gs{k}"] = VDD
            self.start[f"gb{k}"] = VDD
        self.start["outp"] = self.start["outn"] = 2.47
        for k, (rise, fall) in R_EDGES.items():
            ramp(self.knots[f"r{k}"], rise, 0, VDD, 0.5e-9)
            ramp(self.knots[f"r{k}"], fall, VDD, 0, 0.5e-9)
            ramp(self.knots[f"r{k}b"], rise + 0.5e-9, VDD, 0, 0.5e-9)
            ramp(self.knots[f"r{k}b"], fall - 0.5e-9, 0, VDD, 0.5e-9)

    def line(self, k, gs_up, sg_up, gs_down, sg_down, width=0.5e-9, gb_width=1e-9):
        """GS, GB and SG of one line; times are after the rising and the falling edge of R."""
        rise, fall = R_EDGES[k]
        for name in ("gs", "gb", "sg"):
            self.knots[f"{name}{k}"] = []
        ramp(self.knots[f"gs{k}"], rise + gs_up, VDD, 0, width)
        ramp(self.knots[f"gs{k}"], fall + gs_down, 0, VDD, width)
        ramp(self.knots[f"gb{k}"], rise + sg_up + 1.5e-9, VDD, 0, gb_width)
        ramp(self.knots[f"gb{k}"], fall + sg_down + 0.3e-9, 0, VDD, gb_width)
        ramp(self.knots[f"sg{k}"], rise + sg_up, 0, VDD, width)
        ramp(self.knots[f"sg{k}"], fall + sg_down, VDD, 0, width)
        return self

    def bump(self, name, at, height, width=2e-9):
        """A triangular kick on one column."""
        level = self.level(name, at)
        self.knots[name] += [(at - width / 2, level), (at, level + height), (at + width / 2, level)]
        return self

    def level(self, name, at):
        time, values = self.trace(name)
        return float(np.interp(at, time, values))

    def trace(self, name):
        points = sorted(self.knots[name])
        time = [0.0] + [t for t, _ in points] + [STOP]
        values = [self.start[name]] + [v for _, v in points] + [points[-1][1] if points else self.start[name]]
        return np.array(time), np.array(values)

    def write(self, folder):
        grid = set(np.linspace(0, STOP, 391))
        for name in order_post.COLUMNS:
            grid.update(self.trace(name)[0])
        grid = np.unique(np.round(sorted(grid), 15))
        columns = [grid] + [np.interp(grid, *self.trace(name)) for name in order_post.COLUMNS]
        np.savetxt(Path(folder) / "order_wave.txt", np.column_stack(columns), fmt="%.12e")


def good_record():
    record = Record()
    record.line(1, 0.3e-9, 1.5e-9, 2.0e-9, -0.3e-9)
    record.line(2, 0.3e-9, 1.5e-9, 2.0e-9, -0.3e-9)
    record.line(3, 0.3e-9, 1.5e-9, 2.0e-9, -0.3e-9)
    return record


def figures_of(record):
    with tempfile.TemporaryDirectory() as folder:
        record.write(folder)
        return printed_figures(order_post.main, folder)


class OrderTests(unittest.TestCase):
    def test_known_leads_and_edges(self):
        figures = figures_of(good_record())
        self.assertAlmostEqual(figures["lead_1_up_ns"], 1.2, delta=0.005)
        self.assertAlmostEqual(figures["lead_2_down_ns"], 2.3, delta=0.005)
        # 10 to 90 % of a 0.5 ns ramp, and of the 1 ns GB ramp
        self.assertAlmostEqual(figures["edge_gs3_up_ns"], 0.4, delta=0.005)
        self.assertAlmostEqual(figures["edge_gb3_down_ns"], 0.8, delta=0.005)
        self.assertAlmostEqual(figures["edge_max_ns"], 0.8, delta=0.005)
        self.assertAlmostEqual(figures["lead_min_ns"], 1.2, delta=0.005)
        # GB follows SG by 1.5 ns going up and 0.3 ns going down
        self.assertAlmostEqual(figures["gb_lag_1_up_ns"], 1.5, delta=0.005)
        self.assertAlmostEqual(figures["gb_lag_2_down_ns"], 0.3, delta=0.005)
        self.assertLess(figures["level_max_mv"], 1e-3)

    def test_wrong_order_reads_negative(self):
        record = Record()
        record.line(1, 0.3e-9, 1.5e-9, 2.0e-9, -0.3e-9)
        record.line(2, 0.3e-9, 1.5e-9, 2.0e-9, -0.3e-9)
        # line 3 opens its segment 0.4 ns before the group moves, and shorts it 0.6 ns late
        record.line(3, 1.2e-9, 0.8e-9, 0.4e-9, 1.0e-9)
        figures = figures_of(record)
        self.assertAlmostEqual(figures["lead_3_up_ns"], -0.4, delta=0.005)
        self.assertAlmostEqual(figures["lead_3_down_ns"], -0.6, delta=0.005)
        self.assertAlmostEqual(figures["lead_min_ns"], -0.6, delta=0.005)

    def test_least_lead_in_both_orders(self):
        first = good_record().line(2, 0.3e-9, 0.8e-9, 2.0e-9, -0.3e-9)
        second = good_record().line(3, 0.3e-9, 0.8e-9, 2.0e-9, -0.3e-9)
        self.assertAlmostEqual(figures_of(first)["lead_min_ns"], 0.5, delta=0.005)
        self.assertAlmostEqual(figures_of(second)["lead_min_ns"], 0.5, delta=0.005)
        self.assertAlmostEqual(figures_of(second)["lead_2_up_ns"], 1.2, delta=0.005)

    def test_slowest_edge_in_both_orders(self):
        first = Record().line(1, 0.3e-9, 1.5e-9, 2.0e-9, -0.3e-9, width=2.5e-9)
        first.line(2, 0.3e-9, 1.5e-9, 2.0e-9, -0.3e-9).line(3, 0.3e-9, 1.5e-9, 2.0e-9, -0.3e-9)
        second = Record().line(3, 0.3e-9, 1.5e-9, 2.0e-9, -0.3e-9, width=2.5e-9)
        second.line(2, 0.3e-9, 1.5e-9, 2.0e-9, -0.3e-9).line(1, 0.3e-9, 1.5e-9, 2.0e-9, -0.3e-9)
        self.assertAlmostEqual(figures_of(first)["edge_max_ns"], 2.0, delta=0.005)
        self.assertAlmostEqual(figures_of(second)["edge_max_ns"], 2.0, delta=0.005)
        self.assertAlmostEqual(figures_of(second)["edge_sg1_down_ns"], 0.4, delta=0.005)

    def test_kick_toward_the_other_rail(self):
        # GB2 is low at 30 ns, GS3 is high at 270 ns; a kick away from the other rail does not count
        record = good_record().bump("gb2", 32e-9, -0.25).bump("gs3", 272e-9, -0.6).bump("sg1", 92e-9, 0.4)
        figures = figures_of(record)
        self.assertAlmostEqual(figures["kick_gb2_mv"], 250, delta=1)
        self.assertAlmostEqual(figures["kick_gs3_mv"], 600, delta=1)
        self.assertAlmostEqual(figures["kick_max_mv"], 600, delta=1)
        self.assertLess(figures["kick_sg1_mv"], 1)

    def test_level_off_its_rail(self):
        # SG2 sits 40 mV below VDD while r = 3, GS1 12 mV above VSS at the same time
        record = good_record().bump("sg2", 197e-9, -0.04, width=6e-9).bump("gs1", 197e-9, 0.012, width=6e-9)
        figures = figures_of(record)
        self.assertAlmostEqual(figures["level_sg2_high_mv"], 40, delta=0.5)
        self.assertAlmostEqual(figures["level_gs1_low_mv"], 12, delta=0.5)
        self.assertAlmostEqual(figures["level_max_mv"], 40, delta=0.5)

    def test_common_mode_step_keeps_its_sign(self):
        record = good_record().bump("outp", 33e-9, 0.08).bump("outn", 33e-9, 0.08)
        record.bump("outp", 213e-9, -0.03).bump("outn", 213e-9, -0.03)
        figures = figures_of(record)
        self.assertAlmostEqual(figures["cm_1_up_mv"], 80, delta=0.5)
        self.assertAlmostEqual(figures["cm_3_down_mv"], -30, delta=0.5)

    def test_swapped_group_and_segment_fail(self):
        record = good_record()
        record.knots["gs3"], record.knots["sg3"] = record.knots["sg3"], record.knots["gs3"]
        record.start["gs3"], record.start["sg3"] = 0.0, VDD
        with self.assertRaises(MeasureError):
            figures_of(record)

    def test_output_that_never_moves_fails(self):
        record = good_record()
        record.knots["sg2"] = []
        with self.assertRaises(MeasureError):
            figures_of(record)

    def test_glitch_through_half_supply_fails(self):
        # a second crossing of VDD/2 inside the window of the line's own edge
        record = good_record().bump("gs1", 36e-9, 2.5)
        with self.assertRaises(MeasureError):
            figures_of(record)

    def test_missing_or_garbled_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                order_post.main(Path(folder))
            shutil.copy(CASES / "order_wave_garbled.txt", Path(folder) / "order_wave.txt")
            with self.assertRaises(MeasureError):
                order_post.main(Path(folder))

    def test_short_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            good_record().write(folder)
            path = Path(folder) / "order_wave.txt"
            rows = path.read_text().splitlines()
            path.write_text("\n".join(rows[: len(rows) // 2]) + "\n")
            with self.assertRaises(MeasureError):
                order_post.main(Path(folder))


if __name__ == "__main__":
    unittest.main()
