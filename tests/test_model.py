"""Tests of the model bench's table generator and comparison, on hand-made records."""

import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import make_table  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
BAND = math.sqrt(20e3)


def write_columns(path, *columns):
    np.savetxt(path, np.column_stack(columns))


class BlockNoise(unittest.TestCase):
    def test_each_device_once_and_by_block(self):
        noise = make_table.block_noise(CASES / "model_noise.txt")
        self.assertAlmostEqual(noise["stage"], 50e-6 / BAND, delta=1e-12)
        self.assertAlmostEqual(noise["att"], 20e-6 / BAND, delta=1e-12)
        self.assertAlmostEqual(noise["buf"], 10e-6 / BAND, delta=1e-12)
        self.assertAlmostEqual(noise["other"], 60e-6 / BAND, delta=1e-12)

    def test_negative_missing_and_empty_fail(self):
        with self.assertRaises(MeasureError):
            make_table.block_noise(CASES / "model_noise_negative.txt")
        with self.assertRaises(MeasureError):
            make_table.block_noise(CASES / "model_noise_missing.txt")
        with self.assertRaises(MeasureError):
            make_table.block_noise(CASES / "model_blocks.log")


class SwingLimit(unittest.TestCase):
    def transfer(self, folder, swing, low=-2.0, high=2.0):
        volts_in = np.linspace(low, high, 41)
        path = Path(folder) / "dc.txt"
        write_columns(path, volts_in / 2 + 1.65, volts_in, swing * np.tanh(3 * volts_in / swing))
        return path

    def test_half_range_of_a_tanh(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertAlmostEqual(make_table.swing_limit(self.transfer(folder, 1.5)), 1.5, delta=0.01)
            self.assertAlmostEqual(make_table.swing_limit(self.transfer(folder, 0.75)), 0.75, delta=0.01)

    def test_short_sweep_and_no_crossing_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                make_table.swing_limit(self.transfer(folder, 1.5, low=-0.5, high=0.5))
            path = Path(folder) / "flat.txt"
            volts_in = np.linspace(-2, 2, 41)
            write_columns(path, volts_in, volts_in, 1 + 0 * volts_in)
            with self.assertRaises(MeasureError):
                make_table.swing_limit(path)


class LowerEdge(unittest.TestCase):
    freq = np.logspace(3, 8, 101)

    def test_a_block_that_passes_dc(self):
        gain = 20 * np.log10(1 / np.sqrt(1 + (self.freq / 8e6) ** 2))
        self.assertEqual(make_table.lower_edge_or_none(self.freq, gain), 0.0)

    def test_a_coupled_block(self):
        ratio = self.freq / 40e3
        gain = 20 * np.log10(ratio / np.sqrt(1 + ratio ** 2) / np.sqrt(1 + (self.freq / 8e6) ** 2))
        self.assertAlmostEqual(make_table.lower_edge_or_none(self.freq, gain) / 40e3, 1.0, delta=0.01)


class Levels(unittest.TestCase):
    def test_every_setting(self):
        found = make_table.levels((CASES / "model_blocks.log").read_text())
        self.assertEqual(sorted(found), list(range(12)))
        self.assertEqual(found[8][2:4], [1.64, 1.66])

    def test_missing_and_garbled_fail(self):
        for name in ("model_blocks_short.log", "model_blocks_garbled.log"):
            with self.assertRaises(MeasureError):
                make_table.levels((CASES / name).read_text())


class Comparison(unittest.TestCase):
    def test_worst_in_both_orders(self):
        chain = np.arange(28) * 3.0 - 6
        model = chain.copy()
        model[4] += 0.25
        model[20] -= 0.4
        self.assertWorst(bench.gain_error(model, chain), 0.4, 20)
        model[4] += 0.5
        self.assertWorst(bench.gain_error(model, chain), 0.75, 4)
        self.assertWorst(bench.gain_error(chain, model), 0.75, 4)

    def assertWorst(self, found, error, code):
        self.assertAlmostEqual(found[0], error, delta=1e-9)
        self.assertEqual(found[1], code)

    def test_a_missing_code_fails(self):
        with self.assertRaises(MeasureError):
            bench.gain_error(np.zeros(27), np.zeros(28))

    def test_model_log(self):
        log = (CASES / "model_run.log").read_text()
        self.assertEqual(bench.numbered(log, "model_gain", 2), [-5.1, -2.0])
        self.assertEqual(bench.single(log, "model_vn_in"), [1.15803e-08])
        with self.assertRaises(MeasureError):
            bench.numbered(log, "model_gain", 28)
        with self.assertRaises(MeasureError):
            bench.single(log, "model_f_high")
        with self.assertRaises(MeasureError):
            bench.sweep(log, "model_sweep")


class Table(unittest.TestCase):
    def test_written_table_reads_back(self):
        rows = [("stage", k, 3.0 * k, 0.0, 8e6, 2.45, 11.0e-9, 1.7) for k in range(8)]
        rows += [("att", k, -1.5 - 6 * k, 38e3, 4e7, 1.65, 30e-9, 0.0) for k in range(4)]
        rows += [("buf", 0, -1.7, 7.5e3, 7.7e7, 1.51, 10.7e-9, 0.0)]
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "tt.tab"
            make_table.write(rows, path, "tt", "a test")
            lines = [line.split() for line in path.read_text().splitlines() if not line.startswith("#")]
        self.assertEqual(len(lines), 13)
        self.assertEqual(lines[3][:3], ["stage", "3", "9.0000"])
        self.assertEqual(lines[12][6], "10.7000")


if __name__ == "__main__":
    unittest.main()
