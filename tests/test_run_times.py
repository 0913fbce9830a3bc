"""Tests of the bench run-time report on made-up run folders with known times."""

import os
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import run_times  # noqa: E402


def make_run(top, bench, run, log, seconds, with_cmd=True):
    folder = Path(top) / "nakiva/spec" / bench / run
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
        self.assertEqual([(bench, run) for bench, run, _ in found], [("flow", "tt"), ("model", "ss_hot"), ("ramp", "tt")])
        self.assertEqual([round(seconds) for *_, seconds in found], [62, 95, 640])

    def test_log_without_its_start_fails(self):
        with tempfile.TemporaryDirectory() as top:
            make_run(top, "ramp", "tt", "run.log", 640)
            make_run(top, "logic", "tt", "command.log", 11, with_cmd=False)
            with self.assertRaises(FileNotFoundError):
                run_times.times(top)

    def test_no_runs_fail(self):
        with tempfile.TemporaryDirectory() as top:
            with self.assertRaises(FileNotFoundError):
                run_times.times(top)


if __name__ == "__main__":
    unittest.main()
