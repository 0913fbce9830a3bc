"""Known-answer tests of the stage bench's upper band edge and its script."""

import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def lowpass_db(freq, pole, gain_db=0.0, peak=None):
    """A first-order low-pass, with an optional resonant bump at peak."""
    s = 1j * np.asarray(freq)
    response = 1 / (1 + s / pole)
    if peak is not None:
        response = response * (1 + 0.5 * (s / peak) / (1 + (s / peak) ** 2 + 0.2 * s / peak))
    return gain_db + 20 * np.log10(np.abs(response))


def exact_upper(pole):
    """Where a first-order low-pass sits exactly 3 dB down."""
    return pole * math.sqrt(10 ** 0.3 - 1)


class UpperEdgeTests(unittest.TestCase):
    freq = np.logspace(4, 8.3, 241)

    def test_edge_of_a_known_pole(self):
        for pole in (1.5e6, 9e6):
            found = measure.upper_edge(self.freq, lowpass_db(self.freq, pole, 26.5))
            self.assertAlmostEqual(found / exact_upper(pole), 1, delta=0.005)

    def test_two_poles_in_both_orders(self):
        slow, fast = measure.upper_edge(self.freq, lowpass_db(self.freq, 2e6)), measure.upper_edge(self.freq, lowpass_db(self.freq, 4e6))
        self.assertAlmostEqual(fast / slow, 2, delta=0.02)

    def test_edge_is_taken_from_the_largest_gain(self):
        # a bump near 3 MHz lifts the passband, so the edge lies 3 dB below the bump
        gain = lowpass_db(self.freq, 9e6, peak=3e6)
        found = measure.upper_edge(self.freq, gain)
        level = gain.max() - 3
        self.assertAlmostEqual(float(np.interp(math.log10(found), np.log10(self.freq), gain)), level, delta=0.02)
        self.assertLess(found, measure.upper_edge(self.freq, lowpass_db(self.freq, 9e6)))

    def test_sweep_that_stops_short_fails(self):
        with self.assertRaises(MeasureError):
            measure.upper_edge(self.freq, lowpass_db(self.freq, 1e9))

    def test_falling_frequencies_fail(self):
        with self.assertRaises(MeasureError):
            measure.upper_edge(self.freq[::-1], lowpass_db(self.freq, 2e6)[::-1])


class StagePostTests(unittest.TestCase):
    def post(self, text):
        with tempfile.TemporaryDirectory() as folder:
            if text is not None:
                Path(folder, "stage_ac.txt").write_text(text)
            return subprocess.run([sys.executable, str(BENCHES / "stage_post.py")], capture_output=True, text=True,
                                  env={**os.environ, "SIGNOFF_DIR": folder})

    def test_known_response(self):
        freq = np.logspace(4, 8.3, 241)
        done = self.post("".join(f"{f:.6e} {g:.6f}\n" for f, g in zip(freq, lowpass_db(freq, 8e6, 26.5))))
        self.assertEqual(done.returncode, 0, done.stderr)
        figures = dict(line.split(" = ") for line in done.stdout.splitlines())
        self.assertAlmostEqual(float(figures["gain_db"]), 26.5 - 10 * math.log10(1 + (0.5 / 8) ** 2), delta=0.01)
        self.assertAlmostEqual(float(figures["f_high_mhz"]), exact_upper(8e6) / 1e6, delta=0.05)

    def test_missing_data_fails(self):
        self.assertNotEqual(self.post(None).returncode, 0)

    def test_garbled_data_fails(self):
        self.assertNotEqual(self.post("1e4 26.5\n2e4 x\n").returncode, 0)


if __name__ == "__main__":
    unittest.main()
