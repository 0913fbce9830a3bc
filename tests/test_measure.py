"""Known-answer tests of the bench measurements."""

import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def bandpass_db(freq, low, high, gain_db=0.0):
    """A first-order high-pass at low times a first-order low-pass at high."""
    s = 1j * np.asarray(freq)
    response = (s / low) / (1 + s / low) / (1 + s / high)
    return gain_db + 20 * np.log10(np.abs(response))


def exact_edges(low, high):
    """The -3 dB points from the largest gain, by bisection on the response itself. A high-pass
    times a low-pass of first order peaks at the geometric mean of its poles."""
    level = float(bandpass_db([math.sqrt(low * high)], low, high)[0]) - 3

    def solve(a, b):
        for _ in range(200):
            middle = math.sqrt(a * b)
            above = float(bandpass_db([middle], low, high)[0]) > level
            a, b = (middle, b) if above == (float(bandpass_db([a], low, high)[0]) > level) else (a, middle)
        return math.sqrt(a * b)

    return solve(1e3, math.sqrt(low * high)), solve(math.sqrt(low * high), 1e8)


def hump_db(freq, peak, width=10.0, gain_db=20.0):
    """A gain that falls as the square of the decades from its peak, so its -3 dB points lie
    sqrt(3 / width) decades either side of the peak."""
    return gain_db - width * np.log10(np.asarray(freq) / peak) ** 2


class BandTests(unittest.TestCase):
    freq = np.logspace(3, 8, 201)

    def test_edges_of_a_known_bandpass(self):
        low, high = measure.band_edges(self.freq, bandpass_db(self.freq, 40e3, 6e6, 20))
        expected_low, expected_high = exact_edges(40e3, 6e6)
        self.assertAlmostEqual(low / expected_low, 1, delta=0.003)
        self.assertAlmostEqual(high / expected_high, 1, delta=0.003)
        # and near the poles themselves, which a factor of 2 would miss
        self.assertAlmostEqual(low / 40e3, 1, delta=0.05)
        self.assertAlmostEqual(high / 6e6, 1, delta=0.05)

    def test_edges_follow_the_poles(self):
        low, high = measure.band_edges(self.freq, bandpass_db(self.freq, 80e3, 3e6))
        expected_low, expected_high = exact_edges(80e3, 3e6)
        self.assertAlmostEqual(low / expected_low, 1, delta=0.003)
        self.assertAlmostEqual(high / expected_high, 1, delta=0.003)

    def test_gain_at_the_centre(self):
        gain = measure.gain_at(self.freq, bandpass_db(self.freq, 40e3, 6e6, 20))
        expected = float(bandpass_db([500e3], 40e3, 6e6, 20)[0])
        self.assertAlmostEqual(gain, expected, places=2)

    def test_edges_from_a_peak_above_the_centre(self):
        low, high = measure.band_edges(self.freq, hump_db(self.freq, 1.5e6))
        # 0.5477 decades either side of 1.5 MHz; from the 500 kHz gain they would be 281.6 kHz
        # and 7.99 MHz
        self.assertAlmostEqual(low / 425.0e3, 1, delta=0.003)
        self.assertAlmostEqual(high / 5.295e6, 1, delta=0.003)

    def test_edges_from_a_peak_below_the_centre(self):
        low, high = measure.band_edges(self.freq, hump_db(self.freq, 170e3))
        self.assertAlmostEqual(low / 48.17e3, 1, delta=0.003)
        self.assertAlmostEqual(high / 600.0e3, 1, delta=0.003)

    def test_edges_of_a_resonant_lowpass(self):
        # 2.7 dB of peaking near 3 MHz; the reference crossings come from a fine grid at the
        # level that the sweep itself sets
        def gain_db(freq):
            s = 1j * freq
            return 20 * np.log10(np.abs((s / 40e3) / (1 + s / 40e3) / (1 + s / (1.25 * 3e6) + (s / 3e6) ** 2)))

        gain = gain_db(self.freq)
        fine = np.logspace(3, 8, 200001)
        above = fine[gain_db(fine) > gain.max() - 3]
        low, high = measure.band_edges(self.freq, gain)
        self.assertAlmostEqual(low / above[0], 1, delta=0.003)
        self.assertAlmostEqual(high / above[-1], 1, delta=0.003)
        # from the 500 kHz gain the edges would sit near 41 kHz and 4.1 MHz
        self.assertGreater(low, 120e3)
        self.assertLess(high, 3.7e6)

    def test_missing_edge_fails(self):
        flat = np.full(self.freq.size, 10.0)
        with self.assertRaises(MeasureError):
            measure.band_edges(self.freq, flat)
        rising = 10 * np.log10(self.freq)
        with self.assertRaises(MeasureError):
            measure.band_edges(self.freq, rising)

    def test_band_that_leaves_out_the_centre_fails(self):
        with self.assertRaises(MeasureError):
            measure.band_edges(self.freq, hump_db(self.freq, 10e6))

    def test_nan_gain_fails(self):
        gain = bandpass_db(self.freq, 40e3, 6e6)
        gain[60] = np.nan
        with self.assertRaises(MeasureError):
            measure.band_edges(self.freq, gain)

    def test_falling_frequencies_fail(self):
        with self.assertRaises(MeasureError):
            measure.band_edges(self.freq[::-1], bandpass_db(self.freq, 40e3, 6e6)[::-1])

    def test_centre_outside_the_sweep_fails(self):
        with self.assertRaises(MeasureError):
            measure.gain_at(self.freq[:50], bandpass_db(self.freq[:50], 40e3, 6e6))


class LineTests(unittest.TestCase):
    def test_perfect_line(self):
        gains = -6 + 3 * np.arange(28)
        error, offset = measure.line_error(gains)
        self.assertAlmostEqual(error, 0, places=9)
        self.assertAlmostEqual(offset, -6, places=9)
        self.assertAlmostEqual(measure.absolute_error(gains), 0, places=9)

    def test_one_code_off(self):
        gains = -6 + 3 * np.arange(28.0)
        gains[10] += 1.0
        error, offset = measure.line_error(gains)
        # the fit moves by 1/28 towards the outlier
        self.assertAlmostEqual(error, 1 - 1 / 28, places=9)
        self.assertAlmostEqual(offset, -6 + 1 / 28, places=9)
        self.assertAlmostEqual(measure.absolute_error(gains), 1.0, places=9)

    def test_offset_is_free_but_absolute_is_not(self):
        gains = -4.5 + 3 * np.arange(28)
        self.assertAlmostEqual(measure.line_error(gains)[0], 0, places=9)
        self.assertAlmostEqual(measure.absolute_error(gains), 1.5, places=9)

    def test_slope_of_the_wrong_sign(self):
        gains = 75 - 3 * np.arange(28)
        self.assertGreater(measure.line_error(gains)[0], 40)

    def test_half_steps(self):
        gains = 1.5 * np.arange(28)
        # a 1.5 dB slope against the 3 dB line leaves 20.25 dB at each end
        self.assertAlmostEqual(measure.line_error(gains)[0], 1.5 * 13.5, places=9)

    def test_spread_in_both_orders(self):
        self.assertAlmostEqual(measure.spread([2.50, 2.53, 2.49]), 0.04, places=12)
        self.assertAlmostEqual(measure.spread([2.53, 2.49, 2.50]), 0.04, places=12)

    def test_too_few_values_fail(self):
        with self.assertRaises(MeasureError):
            measure.spread([1.0])
        with self.assertRaises(MeasureError):
            measure.line_error([1.0])


class ToneTests(unittest.TestCase):
    def record(self, third=0.01, phase=0.3, freq=500e3, periods=12, points=4000):
        time = np.linspace(0, periods / freq, points)
        # uneven steps, as ngspice writes them
        time[1:-1] += 0.2 * (time[1] - time[0]) * np.sin(np.arange(1, points - 1))
        angle = 2 * math.pi * freq * time
        return time, 0.25 * np.sin(angle + phase) + 0.25 * third * np.sin(3 * angle) + 0.05

    def test_amplitude(self):
        time, signal = self.record()
        amplitude, _ = measure.tone(time, signal, 500e3, 2e-6, 10)
        self.assertAlmostEqual(amplitude, 0.25, delta=1e-4)

    def test_third_harmonic(self):
        time, signal = self.record(third=0.01)
        self.assertAlmostEqual(measure.harmonic_dbc(time, signal, 500e3, 2e-6, 10), -40, delta=0.05)
        time, signal = self.record(third=0.02)
        self.assertAlmostEqual(measure.harmonic_dbc(time, signal, 500e3, 2e-6, 10), -20 * math.log10(50), delta=0.05)

    def test_second_harmonic_is_not_third(self):
        freq = 500e3
        time = np.linspace(0, 12 / freq, 6000)
        signal = np.sin(2 * math.pi * freq * time) + 0.1 * np.sin(4 * math.pi * freq * time)
        self.assertLess(measure.harmonic_dbc(time, signal, freq, 2e-6, 10), -80)

    def test_window_outside_fails(self):
        time, signal = self.record()
        with self.assertRaises(MeasureError):
            measure.tone(time, signal, 500e3, 20e-6, 10)


class RampTests(unittest.TestCase):
    freq = 500e3

    def test_settle_of_a_decaying_offset(self):
        time = np.linspace(0, 12e-6, 24001)
        tone = 0.25 * np.sin(2 * math.pi * self.freq * time)
        # an offset of 0.1 V appears at 2 us and decays with 1 us; it falls below 10 % of 0.25 V
        # after ln(0.1 / 0.025) = 1.386 us
        offset = np.where(time < 2e-6, 0.0, 0.1 * np.exp(-(time - 2e-6) / 1e-6))
        settle = measure.settle_time(time, tone + offset, self.freq, 2e-6, 10e-6, 1)
        self.assertAlmostEqual(settle, 1e-6 * math.log(4), delta=0.01e-6)

    def test_settle_of_a_gain_step(self):
        time = np.linspace(0, 12e-6, 24001)
        gain = np.where(time < 2e-6, 1.0, 2.0 - np.exp(-(time - 2e-6) / 1e-6))
        signal = 0.1 * gain * np.sin(2 * math.pi * self.freq * time)
        settle = measure.settle_time(time, signal, self.freq, 2e-6, 10e-6, 1)
        # the error envelope 0.1 exp(-t) stays above 0.02 until 1.61 us, and is read at the peaks
        self.assertGreater(settle, 1.2e-6)
        self.assertLess(settle, 1.62e-6)

    def test_settled_from_the_start(self):
        time = np.linspace(0, 10e-6, 20001)
        signal = np.sin(2 * math.pi * self.freq * time)
        self.assertEqual(measure.settle_time(time, signal, self.freq, 2e-6, 6e-6, 1), 0.0)

    def test_unsteady_window_fails(self):
        time = np.linspace(0, 10e-6, 20001)
        signal = np.sin(2 * math.pi * self.freq * time) + np.where(time > 7e-6, 0.5, 0.0)
        with self.assertRaises(MeasureError):
            measure.settle_time(time, signal, self.freq, 2e-6, 6e-6, 1)

    def test_trend_keeps_a_decaying_offset_out_of_the_tone(self):
        time = np.linspace(0, 10e-6, 20001)
        signal = 0.25 * np.sin(2 * math.pi * self.freq * time) + 0.05 * np.exp(-time / 4e-6)
        plain, _ = measure.tone(time, signal, self.freq, 4e-6, 1)
        fitted, _ = measure.tone(time, signal, self.freq, 4e-6, 1, trend=True)
        self.assertAlmostEqual(fitted, 0.25, delta=0.0005)
        self.assertGreater(abs(plain - 0.25), 0.001)

    def test_glitch_up_and_down(self):
        time = np.linspace(0, 4e-6, 4001)
        base = np.full(time.size, 2.0)
        up = base + 0.08 * ((time > 2.1e-6) & (time < 2.2e-6))
        down = base - 0.05 * ((time > 2.1e-6) & (time < 2.2e-6))
        self.assertAlmostEqual(measure.glitch(time, up, 2e-6, 1e-6, 1e-6), 0.08, places=9)
        self.assertAlmostEqual(measure.glitch(time, down, 2e-6, 1e-6, 1e-6), 0.05, places=9)

    def test_glitch_before_the_edge_is_not_counted(self):
        time = np.linspace(0, 4e-6, 4001)
        signal = 2.0 + 0.3 * ((time > 0.2e-6) & (time < 0.3e-6))
        self.assertAlmostEqual(measure.glitch(time, signal, 2e-6, 1e-6, 1e-6), 0.0, places=9)

    def test_window_mean(self):
        time = np.linspace(0, 1e-6, 1001)
        self.assertAlmostEqual(measure.window_mean(time, time * 1e6, 0, 1e-6), 0.5, places=3)


class TableTests(unittest.TestCase):
    def test_reads_a_good_table(self):
        freq, (gain,) = measure.read_table(CASES / "ac_good.txt", 1)
        self.assertEqual(freq.size, 3)
        self.assertAlmostEqual(gain[1], 20.5)

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            measure.read_table(CASES / "no_such_file.txt", 1)

    def test_garbled_row_fails(self):
        with self.assertRaises(MeasureError):
            measure.read_table(CASES / "ac_garbled.txt", 1)

    def test_wrong_width_fails(self):
        with self.assertRaises(MeasureError):
            measure.read_table(CASES / "ac_good.txt", 2)

    def test_nan_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "nan.txt"
            path.write_text("1e3 nan\n2e3 1.0\n")
            with self.assertRaises(MeasureError):
                measure.read_table(path, 1)


if __name__ == "__main__":
    unittest.main()
