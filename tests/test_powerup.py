"""Tests of the power-up bench's figures on hand-made logs and records with known levels."""

import shutil
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import powerup_post  # noqa: E402
from printed import printed_figures  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

# the events of tests/cases/powerup_run.log, and settled levels for each phase
EVENTS = dict(zip(powerup_post.EVENTS, (6e-6, 20e-6, 25e-6, 40e-6, 120e-6, 200e-6)))
COMMONS = {"reset": [2.462, 2.462, 2.462, 1.515], "run": [2.465, 2.465, 2.465, 1.516]}
LINES = {"reset": [0.0 if k % 2 == 0 else 3.3 for k in range(40)], "run": [3.3 if k % 2 == 0 else 0.0 for k in range(40)]}
MIDS = (1.68, 1.70)


def phase_values(changes=None):
    """Every column's level in every phase, the settled phases at the operating points."""
    values = {}
    for phase in powerup_post.PHASES:
        commons = COMMONS.get(phase, [2.45, 2.45, 2.45, 1.80])
        lines = LINES.get(phase, [1.0] * 40)
        current = {"vddl_low": 3.1e-3, "start": 0.85e-3, "reset": 0.94e-3, "run": 0.79e-3}[phase]
        values[phase] = commons + [current, MIDS[0], MIDS[0], MIDS[1], MIDS[1], *MIDS] + lines
    for (phase, column), value in (changes or {}).items():
        values[phase][column] = value
    return values


def write_record(path, values, stop=EVENTS["stop"]):
    """A record that holds each phase's levels from 1 us before its window, 0.25 us a sample."""
    time = np.arange(0, stop + 1e-12, 0.25e-6)
    rows = np.empty((time.size, 1 + powerup_post.COLUMNS))
    rows[:, 0] = time
    rows[:, 1:] = values["vddl_low"]
    for phase, (_, last) in powerup_post.PHASES.items():
        rows[time >= EVENTS[last] - powerup_post.WINDOW_S - 1e-6, 1:] = values[phase]
    np.savetxt(path, rows, fmt="%.9e")


def run_post(values=None, log="powerup_run.log", stop=EVENTS["stop"]):
    with tempfile.TemporaryDirectory() as folder:
        shutil.copy(CASES / log, Path(folder) / "run.log")
        if values is not False:
            write_record(Path(folder) / "powerup_wave.txt", values or phase_values(), stop)
        return printed_figures(powerup_post.main, folder)


class PowerupFigureTests(unittest.TestCase):
    def test_levels_and_current_of_each_phase(self):
        figures = run_post(phase_values({("start", 3): 2.3, ("vddl_low", 3): 1.9}))
        self.assertAlmostEqual(figures["cm_out_start_v"], 2.3, places=4)
        self.assertAlmostEqual(figures["cm_out_vddl_low_v"], 1.9, places=4)
        self.assertAlmostEqual(figures["cm_s1_reset_v"], 2.462, places=4)
        self.assertAlmostEqual(figures["idd_ma"], 0.79, places=4)
        self.assertAlmostEqual(figures["idd_vddl_low_ma"], 3.1, places=4)
        self.assertAlmostEqual(figures["stage_cm_spread_mv"], 0.0, places=3)
        self.assertAlmostEqual(figures["shifter_rail_miss_mv"], 0.0, places=3)
        self.assertAlmostEqual(figures["att_level_miss_mv"], 0.0, places=3)
        self.assertAlmostEqual(figures["att_level_min_v"], 1.68, places=4)
        self.assertAlmostEqual(figures["att_level_max_v"], 1.70, places=4)

    def test_stage_spread_in_both_orders(self):
        # OUT sits far from the stages and must not count; the worst phase is taken
        first = run_post(phase_values({("run", 2): 2.465 + 3e-3, ("vddl_low", 0): 2.45 - 1e-3}))
        second = run_post(phase_values({("run", 2): 2.465 + 1e-3, ("vddl_low", 0): 2.45 - 3e-3}))
        self.assertAlmostEqual(first["stage_cm_spread_mv"], 3.0, places=3)
        self.assertAlmostEqual(second["stage_cm_spread_mv"], 3.0, places=3)

    def test_stage_stuck_at_the_supply(self):
        figures = run_post(phase_values({("start", 1): 3.3}))
        self.assertAlmostEqual(figures["stage_cm_spread_mv"], 850.0, places=2)

    def test_each_attenuator_output_against_its_own_follower(self):
        # a2p sits 20 mV from the first attenuator's mid, so a wrong pairing would read 20 mV
        first = run_post(phase_values({("start", 5): MIDS[0] + 2e-3, ("run", 8): MIDS[1] - 0.5e-3}))
        second = run_post(phase_values({("start", 5): MIDS[0] + 0.5e-3, ("vddl_low", 8): MIDS[1] - 2e-3}))
        self.assertAlmostEqual(first["att_level_miss_mv"], 2.0, places=3)
        self.assertAlmostEqual(second["att_level_miss_mv"], 2.0, places=3)

    def test_shifter_line_near_its_rail(self):
        figures = run_post(phase_values({("reset", 11 + 6): 0.01, ("run", 11 + 7): 3.28}))
        self.assertAlmostEqual(figures["shifter_rail_miss_mv"], 20.0, places=3)

    def test_shifter_line_off_its_rail_fails(self):
        with self.assertRaises(MeasureError):
            run_post(phase_values({("run", 11 + 3): 1.2}))

    def test_missing_or_garbled_supply_fails(self):
        for log in ("powerup_run_short.log", "powerup_run_garbled.log"):
            with self.subTest(log=log), self.assertRaises(MeasureError):
                run_post(log=log)

    def test_missing_record_fails(self):
        with self.assertRaises(MeasureError):
            run_post(values=False)

    def test_short_record_fails(self):
        with self.assertRaises(MeasureError):
            run_post(stop=150e-6)

    def test_garbled_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(CASES / "powerup_run.log", Path(folder) / "run.log")
            wave = Path(folder) / "powerup_wave.txt"
            write_record(wave, phase_values())
            rows = wave.read_text().splitlines()
            rows[100] = rows[100].replace("e", "x", 1)
            wave.write_text("\n".join(rows) + "\n")
            with self.assertRaises(MeasureError):
                powerup_post.main(Path(folder))

    def test_record_with_too_few_columns_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(CASES / "powerup_run.log", Path(folder) / "run.log")
            wave = Path(folder) / "powerup_wave.txt"
            rows = np.column_stack([np.linspace(0, 200e-6, 801), np.ones((801, powerup_post.COLUMNS - 1))])
            np.savetxt(wave, rows)
            with self.assertRaises(MeasureError):
                powerup_post.main(Path(folder))

    def test_missing_log_fails(self):
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(MeasureError):
            powerup_post.main(Path(folder))


class PowerupTimingTests(unittest.TestCase):
    def test_reads_the_echoed_events(self):
        events = powerup_post.timing((CASES / "powerup_run.log").read_text())
        self.assertEqual(events, EVENTS)
        spans = powerup_post.windows(events)
        for phase, expected in (("run", (195e-6, 200e-6)), ("vddl_low", (15e-6, 20e-6))):
            for value, bound in zip(spans[phase], expected):
                self.assertAlmostEqual(value / bound, 1, places=9)

    def test_missing_garbled_or_disordered_timing_fails(self):
        for text in ("no timing\n", "powerup_timing 6E-06 2E-05 2.5E-05 4E-05 0.00012\n",
                     "powerup_timing 6E-06 2E-05 2.5E-05 4E-05 0.0001x 0.0002\n",
                     "powerup_timing 6E-06 2E-05 2.5E-05 4E-05 0.00012 0.0002\n" * 2,
                     "powerup_timing 6E-06 2E-05 2.5E-05 0.00012 4E-05 0.0002\n"):
            with self.subTest(text=text), self.assertRaises(MeasureError):
                powerup_post.timing(text)

    def test_phase_shorter_than_its_window_fails(self):
        events = dict(EVENTS, vddl_up=37e-6)
        with self.assertRaises(MeasureError):
            powerup_post.windows(events)

    def test_rail_miss_in_both_orders(self):
        self.assertAlmostEqual(powerup_post.rail_miss_mv([3.3, 0.0, 3.25, 0.01], 3.3), 50.0, places=6)
        self.assertAlmostEqual(powerup_post.rail_miss_mv([0.01, 3.25, 0.0, 3.3], 3.3), 50.0, places=6)


if __name__ == "__main__":
    unittest.main()
