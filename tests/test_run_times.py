"""Tests of the bench run-time report on made-up run folders with known times."""

import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stdout
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import run_times  # noqa: E402


def make_run(top, bench, run, log, seconds, with_cmd=True, where="nakiva"):
    folder = Path(top) / where / "spec" / bench / run
    folder.mkdir(parents=True)
    (folder / log).write_text("done\n")
    os.utime(folder / log, (1000 + seconds, 1000 + seconds))
    if with_cmd:
        (folder / f"{log}.cmd").write_text("ngspice\n")
        os.utime(folder / f"{log}.cmd", (1000, 1000))


class RunTimesTests(unittest.TestCase):
    def test_deck_and_command_runs_with_known_times(self):
        with tempfile.TemporaryDirectory() as top:
            make_run(top, "ramp", "tt", "run.log", 640)
            make_run(top, "model", "ss_hot", "command.log", 95)
            make_run(top, "flow", "tt", "command.log", 62)
            found = run_times.times(top)
        self.assertEqual([(bench, run) for bench, run, *_ in found], [("flow", "tt"), ("model", "ss_hot"), ("ramp", "tt")])
        self.assertEqual([round(seconds) for *_, seconds in found], [62, 95, 640])

    def test_fault_reruns_and_other_configurations_count(self):
        with tempfile.TemporaryDirectory() as top:
            make_run(top, "cm", "tt", "run.log", 40)
            make_run(top, "cm", "ss_hot", "run.log", 55, where="nakiva/faults/order_line3_swapped/run")
            make_run(top, "model", "ff_cold", "command.log", 300, where="nakiva/faults/chain_line5_swapped/run")
            make_run(top, "stage", "tt", "run.log", 12, where="nakiva_stage")
            # the fault's own sign-off log is no bench run
            fault = Path(top) / "nakiva/faults/order_line3_swapped"
            (fault / "run.log").write_text("SIGNOFF FAIL\n")
            (fault / "run.log.cmd").write_text("signoff run\n")
            found = run_times.times(top)
            printed = io.StringIO()
            with redirect_stdout(printed):
                run_times.main(top)
        self.assertEqual(len(found), 4)
        self.assertIn(("cm", "ss_hot", "nakiva/faults/order_line3_swapped/run", 55.0), found)
        self.assertIn(("stage", "tt", "nakiva_stage", 12.0), found)
        self.assertEqual(printed.getvalue().splitlines()[-1], "total 407 s over 4 runs")

    def test_log_without_its_start_fails(self):
        with tempfile.TemporaryDirectory() as top:
            make_run(top, "ramp", "tt", "run.log", 640)
            make_run(top, "logic", "tt", "command.log", 11, with_cmd=False)
            with self.assertRaises(FileNotFoundError):
                run_times.times(top)

    def test_fault_log_without_its_start_fails(self):
        with tempfile.TemporaryDirectory() as top:
            make_run(top, "cm", "tt", "run.log", 40)
            make_run(top, "cm", "tt", "run.log", 40, with_cmd=False, where="nakiva/faults/order_line3_swapped/run")
            with self.assertRaises(FileNotFoundError):
                run_times.times(top)

    def test_log_older_than_its_start_fails(self):
        with tempfile.TemporaryDirectory() as top:
            make_run(top, "cm", "tt", "run.log", -5)
            with self.assertRaises(ValueError):
                run_times.times(top)

    def test_no_runs_fail(self):
        with tempfile.TemporaryDirectory() as top:
            with self.assertRaises(FileNotFoundError):
                run_times.times(top)
            with self.assertRaises(SystemExit):
                run_times.main(top)


if __name__ == "__main__":
    unittest.main()
