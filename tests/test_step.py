"""Tests of the step bench's script on made-up records with known answers."""

import shutil
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import step_post  # noqa: E402
from measure import MeasureError  # noqa: E402
from printed import printed_figures  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
UP, DOWN, STOP = 1e-6, 4e-6, 7e-6
WORD_LOW, WORD_HIGH = 530687, 530943
LEVELS = {"s1": 2.45, "s2": 2.42, "s3": 2.40, "out": 1.45}


def write_wave(folder, up, down, ctl_up=UP, stop=STOP, garble=False):
    """A record on uneven time steps in which each node's common mode jumps by a known amount
    10 ns after its edge and decays in 400 ns, beside a 0.2 mV ripple at 1 MHz. The level after
    the step up sits 1 mV higher than before, so the base of the step down is its own."""
    time = np.linspace(0, stop, int(stop / 1e-9) + 1)
    time[1:-1] += 0.3e-9 * np.sin(np.arange(1, time.size - 1))
    columns = []
    for node, level in LEVELS.items():
        wave = level + 0.0002 * np.sin(2 * np.pi * 1e6 * time)
        wave += 0.001 * (time >= UP + 10e-9) * (time < DOWN + 10e-9)
        for edge, jumps in ((UP, up), (DOWN, down)):
            start = edge + 10e-9
            wave += jumps[node] * (time >= start) * np.exp(-np.clip(time - start, 0, None) / 400e-9)
        columns.append(wave)
    share_up = np.clip((time - ctl_up) / 1e-9, 0, 1)
    share_down = np.clip((time - DOWN) / 1e-9, 0, 1)
    low_half, high_half = WORD_LOW % 1024, WORD_HIGH % 1024
    columns.append(low_half + (high_half - low_half) * (share_up - share_down))
    columns.append(np.full(time.size, float(WORD_LOW // 1024)))
    lines = [" ".join(f"{value:.10e}" for value in row) for row in np.column_stack([time, *columns])]
    if garble:
        lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    (Path(folder) / "step_wave.txt").write_text("\n".join(lines) + "\n")


UP_JUMPS = {"s1": 0.0, "s2": 0.020, "s3": -0.060, "out": -0.045}
DOWN_JUMPS = {"s1": 0.0, "s2": -0.030, "s3": 0.040, "out": 0.035}


class StepTests(unittest.TestCase):
    def run_step(self, up=UP_JUMPS, down=DOWN_JUMPS, log="step_run.log", **wave):
        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(CASES / log, Path(folder) / "run.log")
            write_wave(folder, up, down, **wave)
            return printed_figures(step_post.main, folder)

    def test_known_excursions_with_sign(self):
        figures = self.run_step()
        for node in LEVELS:
            # the level after the step up stays 1 mV higher
            self.assertAlmostEqual(figures[f"cm_{node}_18_19_mv"], 1e3 * UP_JUMPS[node] + 1.0, delta=0.4)
            self.assertAlmostEqual(figures[f"cm_{node}_19_18_mv"], 1e3 * DOWN_JUMPS[node] - 1.0, delta=0.4)
        self.assertAlmostEqual(figures["out_cm_mv"], 44.0, delta=0.4)
        self.assertAlmostEqual(figures["stage_cm_mv"], 59.0, delta=0.4)

    def test_worst_in_either_step(self):
        swapped = self.run_step(up=DOWN_JUMPS, down=UP_JUMPS)
        self.assertAlmostEqual(swapped["out_cm_mv"], 46.0, delta=0.4)
        self.assertAlmostEqual(swapped["stage_cm_mv"], 61.0, delta=0.4)
        self.assertAlmostEqual(swapped["cm_s3_19_18_mv"], -61.0, delta=0.4)

    def test_stage_and_out_kept_apart(self):
        figures = self.run_step(up={"s1": 0.0, "s2": 0.0, "s3": 0.010, "out": 0.090},
                                down={"s1": 0.0, "s2": 0.0, "s3": 0.0, "out": 0.0})
        self.assertAlmostEqual(figures["out_cm_mv"], 91.0, delta=0.4)
        self.assertAlmostEqual(figures["stage_cm_mv"], 11.0, delta=0.4)

    def test_ctl_late_fails(self):
        with self.assertRaises(MeasureError):
            self.run_step(ctl_up=UP + 100e-9)

    def test_short_record_fails(self):
        with self.assertRaises(MeasureError):
            self.run_step(stop=6e-6)

    def test_garbled_record_fails(self):
        with self.assertRaises(MeasureError):
            self.run_step(garble=True)

    def test_garbled_or_close_timing_fails(self):
        for log in ("step_run_garbled.log", "step_run_close.log"):
            with self.subTest(log=log), self.assertRaises(MeasureError):
                self.run_step(log=log)

    def test_missing_files_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                step_post.main(Path(folder))
            shutil.copy(CASES / "step_run.log", Path(folder) / "run.log")
            with self.assertRaises(MeasureError):
                step_post.main(Path(folder))


if __name__ == "__main__":
    unittest.main()
