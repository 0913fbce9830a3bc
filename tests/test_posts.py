"""Tests of the bench scripts' own reading and checking, on hand-made logs."""

import io
import math
import shutil
import sys
import tempfile
import unittest
from contextlib import redirect_stdout
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cm_post  # noqa: E402
import noise_post  # noqa: E402
import ramp_post  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def run_cm(log_name):
    with tempfile.TemporaryDirectory() as folder:
        shutil.copy(CASES / log_name, Path(folder) / "run.log")
        printed = io.StringIO()
        with redirect_stdout(printed):
            cm_post.main(Path(folder))
    return dict(line.split(" = ") for line in printed.getvalue().splitlines())


class CmTests(unittest.TestCase):
    def test_spread_of_a_known_step(self):
        figures = run_cm("cm_run.log")
        self.assertAlmostEqual(float(figures["cm_s2_mv"]), 12.0, places=6)
        self.assertAlmostEqual(float(figures["cm_s1_mv"]), 0.0, places=6)
        self.assertAlmostEqual(float(figures["cm_shift_mv"]), 12.0, places=6)

    def test_rail_miss_in_both_orders(self):
        self.assertAlmostEqual(cm_post.rail_miss_mv([3.3, 0.0, 3.25, 0.01], 3.3), 50.0, places=6)
        self.assertAlmostEqual(cm_post.rail_miss_mv([0.01, 3.25, 0.0, 3.3], 3.3), 50.0, places=6)

    def test_shifter_off_its_rail_fails(self):
        with self.assertRaises(MeasureError):
            run_cm("cm_run_offrail.log")

    def test_missing_codes_fail(self):
        with self.assertRaises(MeasureError):
            run_cm("cm_run_short.log")

    def test_garbled_row_fails(self):
        with self.assertRaises(MeasureError):
            run_cm("cm_run_garbled.log")

    def test_missing_log_fails(self):
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(MeasureError):
            cm_post.main(Path(folder))


class NoiseTests(unittest.TestCase):
    def test_device_totals_only(self):
        parts = noise_post.contributions(CASES / "noise_parts.txt")
        self.assertEqual(set(parts), {"n.xdut.xs1.xrs1.nr1", "n.xdut.xs1.xm1.nsg13_hv_nmos"})
        # an rms over the 20 kHz band becomes a density
        self.assertAlmostEqual(parts["n.xdut.xs1.xm1.nsg13_hv_nmos"], 1.6e-3 / math.sqrt(20e3), places=12)

    def test_negative_noise_fails(self):
        with self.assertRaises(MeasureError):
            noise_post.contributions(CASES / "noise_parts_negative.txt")

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            noise_post.contributions(CASES / "no_such_parts.txt")


if __name__ == "__main__":
    unittest.main()


class RampTimingTests(unittest.TestCase):
    def timing(self, text):
        with tempfile.TemporaryDirectory() as folder:
            if text is not None:
                (Path(folder) / "run.log").write_text(text)
            return ramp_post.timing(Path(folder))

    def test_reads_the_echoed_timing(self):
        self.assertEqual(self.timing("Circuit: ramp\nramp_timing 5E-06 7.5E-07\n"), (5e-6, 7.5e-7))

    def test_missing_or_garbled_timing_fails(self):
        for text in (None, "no timing here\n", "ramp_timing 5E-06\n", "ramp_timing 5E-06 7.5x-07\n",
                     "ramp_timing 5E-06 7.5E-07\nramp_timing 5E-06 7.5E-07\n", "ramp_timing 1E-06 2E-06\n"):
            with self.subTest(text=text), self.assertRaises(MeasureError):
                self.timing(text)
