"""Tests of the code-step script on made-up records with known answers."""

import io
import math
import shutil
import sys
import tempfile
import unittest
from contextlib import redirect_stdout
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import codestep_post  # noqa: E402
from measure import MeasureError  # noqa: E402
from printed import printed_figures  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
LEAD, DWELL, SWITCH = 16e-6, 30e-6, 0.75e-6
WORD_LOW, WORD_HIGH = 530687, 530943


def write_wave(folder, up_db=3.2, down_db=-2.9, cm_up=None, cm_down=None, ctl_delay=SWITCH, stop=LEAD + 2 * DWELL):
    """A code-step record on uneven time steps. After each CTL edge the output carries a decaying
    offset, of the new amplitude with 2 us going up and of half of it with 1 us going down, so it
    settles to 10 % in 2 ln 10 and 1 ln 5 us. Each common mode jumps by a known amount at the
    CTL edge and decays in 1 us, beside a 0.5 mV ripple at 1 MHz."""
    cm_up = {"s1": 0.0, "s2": 0.030, "s3": 0.080, "out": 0.005} if cm_up is None else cm_up
    cm_down = {"s1": 0.0, "s2": -0.070, "s3": -0.060, "out": 0.004} if cm_down is None else cm_down
    time = np.linspace(0, stop, int(stop / 2e-9) + 1)
    time[1:-1] += 0.5e-9 * np.sin(np.arange(1, time.size - 1))
    up, down = LEAD + ctl_delay, LEAD + DWELL + ctl_delay
    after_up = (time >= up).astype(float)
    after_down = (time >= down).astype(float)
    angle = 2 * math.pi * 500e3 * time

    base = 0.1
    high = base * 10 ** (up_db / 20)
    back = high * 10 ** (down_db / 20)
    amplitude = np.where(time < up, base, np.where(time < down, high, back))
    vin = 0.01 * np.sin(angle)
    vout = amplitude * np.sin(angle) + 0.002
    vout += after_up * (1 - after_down) * high * np.exp(-(time - up) / 2e-6)
    vout -= after_down * 0.5 * back * np.exp(-(time - down) / 1e-6)

    columns = [vout, vin]
    for level, node in zip((2.45, 2.42, 2.40, 1.45), codestep_post.NODES):
        ripple = 0.0005 * np.cos(2 * angle)
        jump = cm_up[node] * after_up * np.exp(-np.clip(time - up, 0, None) / 1e-6)
        jump += cm_down[node] * after_down * np.exp(-np.clip(time - down, 0, None) / 1e-6)
        columns.append(level + ripple + jump)

    # CTL moves over 1 ns from its edge, in the low half of the word only
    share_up = np.clip((time - up) / 1e-9, 0, 1)
    share_down = np.clip((time - down) / 1e-9, 0, 1)
    low_half, high_half = WORD_LOW % 1024, WORD_HIGH % 1024
    columns.append(low_half + (high_half - low_half) * (share_up - share_down))
    columns.append(np.full(time.size, float(WORD_LOW // 1024)))
    np.savetxt(Path(folder) / "codestep_wave.txt", np.column_stack([time, *columns]), fmt="%.10e")


class CodestepTests(unittest.TestCase):
    def run_step(self, log="codestep_run.log", **wave):
        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(CASES / log, Path(folder) / "run.log")
            write_wave(folder, **wave)
            return printed_figures(codestep_post.main, folder)

    def test_known_settling_and_step(self):
        figures = self.run_step()
        self.assertAlmostEqual(figures["settle_18_19_us"], 2 * math.log(10), delta=0.02)
        self.assertAlmostEqual(figures["settle_19_18_us"], math.log(5), delta=0.02)
        self.assertAlmostEqual(figures["settle_us"], 2 * math.log(10), delta=0.02)
        self.assertAlmostEqual(figures["step_18_19_db"], 3.2, delta=0.002)
        self.assertAlmostEqual(figures["step_19_18_db"], -2.9, delta=0.002)
        self.assertAlmostEqual(figures["step_err_18_19_db"], 0.2, delta=0.002)
        self.assertAlmostEqual(figures["step_err_19_18_db"], 0.1, delta=0.002)
        self.assertAlmostEqual(figures["step_err_db"], 0.2, delta=0.002)
        self.assertAlmostEqual(figures["gain_code18_db"], 20.0, delta=0.002)
        self.assertAlmostEqual(figures["vout_max_vpp"], 0.2 * 10 ** (3.2 / 20), delta=0.0005)

    def test_signed_excursions(self):
        figures = self.run_step()
        self.assertAlmostEqual(figures["cm_s3_18_19_mv"], 80.0, delta=0.6)
        self.assertAlmostEqual(figures["cm_s3_19_18_mv"], -60.0, delta=0.6)
        self.assertAlmostEqual(figures["cm_s2_19_18_mv"], -70.0, delta=0.6)
        self.assertAlmostEqual(figures["cm_out_18_19_mv"], 5.0, delta=0.6)
        self.assertAlmostEqual(figures["cm_s1_18_19_mv"], 0.0, delta=0.6)
        self.assertAlmostEqual(figures["cm_excursion_mv"], 80.0, delta=0.6)
        self.assertAlmostEqual(figures["cm_out_excursion_mv"], 5.0, delta=0.6)
        self.assertAlmostEqual(figures["cm_ripple_mv"], 0.5, delta=0.05)

    def test_worst_excursion_in_either_step(self):
        figures = self.run_step(cm_up={"s1": 0.02, "s2": 0.0, "s3": 0.0, "out": 0.0},
                                cm_down={"s1": -0.09, "s2": 0.0, "s3": 0.0, "out": 0.0})
        self.assertAlmostEqual(figures["cm_excursion_mv"], 90.0, delta=0.6)
        figures = self.run_step(cm_up={"s1": 0.0, "s2": 0.0, "s3": 0.0, "out": -0.09},
                                cm_down={"s1": 0.0, "s2": 0.0, "s3": 0.0, "out": 0.02})
        self.assertAlmostEqual(figures["cm_excursion_mv"], 90.0, delta=0.6)
        self.assertAlmostEqual(figures["cm_out_excursion_mv"], 90.0, delta=0.6)

    def test_out_excursion_in_either_step_and_not_of_the_stages(self):
        # a larger stage excursion must not reach the OUT figure, in either step
        figures = self.run_step(cm_up={"s1": 0.0, "s2": 0.0, "s3": 0.2, "out": 0.03},
                                cm_down={"s1": 0.0, "s2": 0.0, "s3": 0.0, "out": -0.06})
        self.assertAlmostEqual(figures["cm_out_excursion_mv"], 60.0, delta=0.6)
        self.assertAlmostEqual(figures["cm_excursion_mv"], 200.0, delta=0.6)
        figures = self.run_step(cm_up={"s1": 0.0, "s2": 0.0, "s3": 0.0, "out": -0.06},
                                cm_down={"s1": 0.0, "s2": 0.2, "s3": 0.0, "out": 0.03})
        self.assertAlmostEqual(figures["cm_out_excursion_mv"], 60.0, delta=0.6)

    def test_largest_keeps_its_sign_in_both_orders(self):
        self.assertEqual(codestep_post.largest([0.08, -0.09]), -0.09)
        self.assertEqual(codestep_post.largest([-0.09, 0.08]), -0.09)
        self.assertEqual(codestep_post.largest([0.09, -0.08]), 0.09)
        with self.assertRaises(MeasureError):
            codestep_post.largest([])

    def test_ctl_at_the_wrong_moment_fails(self):
        for delay in (0.25e-6, 1.25e-6):
            with self.subTest(delay=delay), self.assertRaises(MeasureError):
                self.run_step(ctl_delay=delay)

    def test_short_record_fails(self):
        with self.assertRaises(MeasureError):
            self.run_step(stop=LEAD + 2 * DWELL - 2e-6)

    def test_garbled_or_missing_log_fails(self):
        for log in ("codestep_run_garbled.log", "codestep_run_short.log", "codestep_run_short_dwell.log"):
            with self.subTest(log=log), self.assertRaises(MeasureError):
                self.run_step(log=log)

    def test_garbled_or_missing_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(CASES / "codestep_run.log", Path(folder) / "run.log")
            with self.assertRaises(MeasureError):
                codestep_post.main(Path(folder))
            shutil.copy(CASES / "codestep_wave_garbled.txt", Path(folder) / "codestep_wave.txt")
            with self.assertRaises(MeasureError):
                codestep_post.main(Path(folder))


class CodestepTableTests(unittest.TestCase):
    def write_run(self, top, name, figures):
        folder = Path(top) / "spec/codestep" / name
        folder.mkdir(parents=True)
        (folder / "post.log").write_text("".join(f"{key} = {value}\n" for key, value in figures.items()))

    def step_figures(self, low, s3_up, s3_down, out_up=3.0, out_down=3.0):
        a, b = low, low + 1
        figures = {"vout_max_vpp": 0.4}
        for first, second, s3, out in ((a, b, s3_up, out_up), (b, a, s3_down, out_down)):
            figures.update({f"settle_{first}_{second}_us": 5.0, f"cm_s1_{first}_{second}_mv": 1.0,
                            f"cm_s2_{first}_{second}_mv": 2.0, f"cm_s3_{first}_{second}_mv": s3,
                            f"cm_out_{first}_{second}_mv": out, f"step_{first}_{second}_db": 3.1,
                            f"step_err_{first}_{second}_db": 0.1})
        return figures

    def table(self, top):
        printed = io.StringIO()
        with redirect_stdout(printed):
            codestep_post.table(top)
        return printed.getvalue()

    def test_worst_of_each_run_in_both_orders(self):
        with tempfile.TemporaryDirectory() as top:
            self.write_run(top, "tt_boundary_18.0", self.step_figures(18, 40.0, -75.0))
            self.write_run(top, "tt_boundary_26.0", self.step_figures(26, 60.0, 10.0))
            self.write_run(top, "tt_boundary_18.0_sample_2", self.step_figures(18, 90.0, -20.0))
            text = self.table(top)
        self.assertIn("| tt | -75.0 | S3, 19 to 18 | +3.0 | 18 to 19 |", text)
        self.assertIn("| tt, sample 2 | +90.0 | S3, 18 to 19 |", text)
        self.assertIn("| tt | 26 to 27 | 5.00 | +1.0 | +2.0 | +60.0 | +3.0 | +3.100 | +0.100 |", text)

    def test_worst_at_out_in_both_orders(self):
        with tempfile.TemporaryDirectory() as top:
            self.write_run(top, "tt_boundary_18.0", self.step_figures(18, 40.0, -75.0, out_up=12.0, out_down=-30.0))
            self.write_run(top, "tt_boundary_26.0", self.step_figures(26, 60.0, 10.0, out_up=20.0, out_down=5.0))
            self.write_run(top, "ss_hot_boundary_18.0", self.step_figures(18, 40.0, -75.0, out_up=-30.0, out_down=12.0))
            text = self.table(top)
        self.assertIn("| tt | -75.0 | S3, 19 to 18 | -30.0 | 19 to 18 |", text)
        self.assertIn("| ss_hot | -75.0 | S3, 19 to 18 | -30.0 | 18 to 19 |", text)

    def test_run_without_figures_fails(self):
        with tempfile.TemporaryDirectory() as top:
            self.write_run(top, "tt_boundary_18.0", self.step_figures(18, 40.0, -75.0))
            self.write_run(top, "ss_hot_boundary_5.0", {})
            with self.assertRaises(MeasureError):
                self.table(top)

    def test_empty_or_misnamed_folder_fails(self):
        with tempfile.TemporaryDirectory() as top:
            with self.assertRaises(MeasureError):
                self.table(top)
            self.write_run(top, "tt_code_18", self.step_figures(18, 40.0, -75.0))
            with self.assertRaises(MeasureError):
                self.table(top)


if __name__ == "__main__":
    unittest.main()
