"""Tests of the bench scripts' own reading and checking, on hand-made logs and records."""

import io
import math
import re
import shutil
import sys
import tempfile
import unittest
from contextlib import redirect_stdout
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ac_post  # noqa: E402
import cm_post  # noqa: E402
import hd3_post  # noqa: E402
import noise_post  # noqa: E402
import ramp_post  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


ORDER = [27, 26, 25, 24, 23, 22, 21, 20, 19, 18, 17, 16, 12, 11, 5, 15, 14, 13, 8, 7, 6, 10, 4, 9, 3, 2, 1, 0]


def write_cm_sweep(folder, codes=ORDER, s2_step_code=14, lines=None):
    """A cm sweep in the deck's visiting order: S2 steps up 12 mV from s2_step_code on, every
    shifter at the rail that the case's decoder table gives unless lines overrides a row, and
    a 1 kOhm load unit."""
    masks = cm_post.decoder_masks(CASES / "ctl_table.inc")
    rows = []
    for index, code in enumerate(codes):
        levels = []
        for mask in masks:
            high = (mask >> code) & 1
            levels += [3.3 if high else 1e-9, 1e-9 if high else 3.3]
        if lines and code in lines:
            levels = lines[code]
        s2 = 2.482 if code >= s2_step_code else 2.47
        rows.append(" ".join(f"{value:.9g}" for value in [index, code, 2.465, s2, 2.466, 1.510, 3.3, -24e-6, *levels]))
    (Path(folder) / "cm_codes.txt").write_text("\n".join(rows) + "\n")


def run_cm(**sweep):
    with tempfile.TemporaryDirectory() as folder:
        write_cm_sweep(folder, **sweep)
        printed = io.StringIO()
        with redirect_stdout(printed):
            cm_post.main(Path(folder), CASES / "ctl_table.inc")
    return dict(line.split(" = ") for line in printed.getvalue().splitlines())


class CmTests(unittest.TestCase):
    def test_spread_of_a_known_step(self):
        figures = run_cm()
        self.assertAlmostEqual(float(figures["cm_s2_mv"]), 12.0, places=6)
        self.assertAlmostEqual(float(figures["cm_s1_mv"]), 0.0, places=6)
        self.assertAlmostEqual(float(figures["cm_shift_mv"]), 12.0, places=6)
        # code 27's levels, wherever the sweep visits it
        self.assertAlmostEqual(float(figures["cm_s2_v"]), 2.482, places=4)
        self.assertAlmostEqual(float(figures["cm_s2_v"]), float(run_cm(codes=ORDER[::-1])["cm_s2_v"]), places=6)

    def test_resistor_current_from_the_unit(self):
        # 34 units of 1 kOhm with 0.835 V across them
        self.assertAlmostEqual(float(run_cm()["ir_s1_ua"]), 1e6 * 0.835 / 34e3, places=3)

    def test_rail_miss_in_both_orders(self):
        self.assertAlmostEqual(cm_post.rail_miss_mv([3.3, 0.0, 3.25, 0.01], 3.3), 50.0, places=6)
        self.assertAlmostEqual(cm_post.rail_miss_mv([0.01, 3.25, 0.0, 3.3], 3.3), 50.0, places=6)

    def test_shifter_off_its_rail_fails(self):
        levels = [3.3, 1e-9] * 20
        levels[5] = 0.2
        with self.assertRaises(MeasureError):
            run_cm(lines={27: levels})

    def test_shifter_at_the_wrong_rail_fails(self):
        masks = cm_post.decoder_masks(CASES / "ctl_table.inc")
        self.assertEqual(cm_post.wrong_rails([3.3, 0.0] * 20, 3.3, [(1 << 28) - 1] * 20, 0), [])
        wrong = cm_post.wrong_rails([3.3, 0.0] * 20, 3.3, masks, 0)
        self.assertIn("C0", wrong)
        self.assertNotIn("C7", wrong)
        with self.assertRaises(MeasureError):
            run_cm(lines={27: [0.0, 3.3] + [3.3, 0.0] * 19})

    def test_missing_or_repeated_codes_fail(self):
        with self.assertRaises(MeasureError):
            run_cm(codes=ORDER[:-1])
        with self.assertRaises(MeasureError):
            run_cm(codes=ORDER[:-1] + [1])

    def test_garbled_row_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_cm_sweep(folder)
            text = (Path(folder) / "cm_codes.txt").read_text().replace("2.466", "2.4x6", 1)
            (Path(folder) / "cm_codes.txt").write_text(text)
            with self.assertRaises(MeasureError):
                cm_post.main(Path(folder), CASES / "ctl_table.inc")

    def test_missing_sweep_or_table_fails(self):
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(MeasureError):
            cm_post.main(Path(folder), CASES / "ctl_table.inc")
        with tempfile.TemporaryDirectory() as folder:
            write_cm_sweep(folder)
            with self.assertRaises(MeasureError):
                cm_post.main(Path(folder), CASES / "no_such_table.inc")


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


def noise_folder(folder, log="noise_run.log", gain="noise_gain.txt", skip=()):
    """A noise run folder from the cases, under the names that the deck writes."""
    files = {"run.log": log, "noise_gain.txt": gain, "noise_out.txt": "noise_out.txt",
             "noise_in.txt": "noise_in.txt", "noise_parts.txt": "noise_parts.txt"}
    for name, case in files.items():
        if name not in skip:
            shutil.copy(CASES / case, Path(folder) / name)
    return Path(folder)


def scale_column(path, factor):
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    path.write_text("".join(f"{freq} {float(value) * factor:.10e}\n" for freq, value in rows))


class NoiseRunTests(unittest.TestCase):
    def test_known_run(self):
        with tempfile.TemporaryDirectory() as folder:
            figures = printed_figures(noise_post.main, noise_folder(folder))
        # 73116.258 nV out over a gain of 5364.446
        self.assertAlmostEqual(figures["vn_in_nv"], 13.6298, places=4)
        self.assertAlmostEqual(figures["noise_gain_db"], 74.5905, delta=6e-4)
        self.assertAlmostEqual(figures["noise_analysis_gain_db"], 74.5905, delta=6e-4)
        self.assertAlmostEqual(figures["vn_in_xs1_xm1_nv"], 1.6e-3 / math.sqrt(20e3) / 5364.4457592 * 1e9, places=3)

    def test_transient_fallback_fails(self):
        with self.assertRaisesRegex(MeasureError, "transient fallback"):
            noise_post.operating_point(CASES / "noise_run_fallback.log")
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(MeasureError):
            noise_post.main(noise_folder(folder, log="noise_run_fallback.log"))

    def test_each_fallback_message_fails(self):
        # stderr lines land inside stdout lines in a run's log
        for line in ("Warning: source stepping failed", "Note: Transient op started",
                     "OSDI(deNote: Transient op started", "Error: Transient op failed, timestep too small",
                     "Error: The operating point could not be simulated successfully."):
            with self.subTest(line=line), tempfile.TemporaryDirectory() as folder:
                log = Path(folder) / "run.log"
                log.write_text((CASES / "noise_run.log").read_text() + line + "\n")
                with self.assertRaises(MeasureError):
                    noise_post.operating_point(log)

    def test_gmin_stepping_passes(self):
        noise_post.operating_point(CASES / "noise_run.log")

    def test_missing_or_empty_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                noise_post.operating_point(Path(folder) / "run.log")
            (Path(folder) / "run.log").write_text("Circuit: * run at tt\n")
            with self.assertRaises(MeasureError):
                noise_post.operating_point(Path(folder) / "run.log")

    def test_ac_point_on_another_operating_point_fails(self):
        # the ac point at 74.234 dB against the noise analysis's 74.590 dB
        with tempfile.TemporaryDirectory() as folder, self.assertRaisesRegex(MeasureError, r"\+0\.357 dB"):
            noise_post.main(noise_folder(folder, gain="noise_gain_other_op.txt"))

    def test_gain_tolerance_both_ways(self):
        for db, fails in ((0.005, False), (-0.005, False), (0.02, True), (-0.02, True)):
            with self.subTest(db=db), tempfile.TemporaryDirectory() as folder:
                folder = noise_folder(folder)
                scale_column(folder / "noise_in.txt", 10 ** (-db / 20))
                if fails:
                    with self.assertRaises(MeasureError):
                        noise_post.check(folder, folder / "run.log")
                else:
                    ac_gain, noise_gain = noise_post.check(folder, folder / "run.log")
                    self.assertAlmostEqual(20 * math.log10(noise_gain / ac_gain), db, places=4)

    def test_missing_or_garbled_noise_data_fails(self):
        for name in ("noise_in.txt", "noise_out.txt", "noise_gain.txt"):
            with self.subTest(missing=name), tempfile.TemporaryDirectory() as folder, self.assertRaises(MeasureError):
                noise_post.main(noise_folder(folder, skip=(name,)))
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(MeasureError):
            folder = noise_folder(folder)
            (folder / "noise_in.txt").write_text("4.9e5 1e-8\n5.1e5 1e-8\n")
            noise_post.main(folder)
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(MeasureError):
            folder = noise_folder(folder)
            (folder / "noise_in.txt").write_text((CASES / "noise_in.txt").read_text().replace("1.36", "1.3x", 1))
            noise_post.main(folder)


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


def printed_figures(call, *args):
    printed = io.StringIO()
    with redirect_stdout(printed):
        call(*args)
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", printed.getvalue(), re.MULTILINE)}


def write_hd3_wave(folder, vout_vpp=0.5, third_dbc=-50.0, stop=25e-6):
    """An hd3 record: the output with a known third harmonic and a decaying offset, and the
    block outputs at known levels, on the uneven steps that ngspice writes."""
    time = np.linspace(0, stop, int(stop / 4e-9) + 1)
    time[1:-1] += 1e-9 * np.sin(np.arange(1, time.size - 1))
    angle = 2 * math.pi * 500e3 * time

    def node(vpp, dbc):
        return 0.5 * vpp * (np.sin(angle) + 10 ** (dbc / 20) * np.sin(3 * angle + 0.4)) + 0.02 * np.exp(-time / 3e-6)

    columns = [node(vout_vpp, third_dbc), node(1.0, -60), node(0.1, -65), node(0.8, -55), node(0.08, -56), node(0.6, -51)]
    np.savetxt(Path(folder) / "hd3_wave.txt", np.column_stack([time, *columns]), fmt="%.9e")


class Hd3Tests(unittest.TestCase):
    def run_hd3(self, **wave):
        with tempfile.TemporaryDirectory() as folder:
            write_hd3_wave(folder, **wave)
            return printed_figures(hd3_post.main, Path(folder))

    def test_known_harmonic_and_level(self):
        figures = self.run_hd3(third_dbc=-50.0)
        self.assertAlmostEqual(figures["hd3_dbc"], -50.0, delta=0.05)
        self.assertAlmostEqual(figures["vout_vpp"], 0.5, delta=0.0005)
        self.assertAlmostEqual(figures["hd3_s1_dbc"], -60.0, delta=0.05)
        self.assertAlmostEqual(figures["vpp_s1_v"], 1.0, delta=0.001)
        self.assertAlmostEqual(figures["hd3_s3_dbc"], -51.0, delta=0.05)
        self.assertAlmostEqual(figures["vpp_s2_v"], 0.8, delta=0.001)

    def test_a_stronger_harmonic_reads_higher(self):
        self.assertAlmostEqual(self.run_hd3(third_dbc=-44.0)["hd3_dbc"], -44.0, delta=0.05)

    def test_level_within_one_percent_passes(self):
        for vpp in (0.496, 0.504):
            with self.subTest(vpp=vpp):
                self.assertAlmostEqual(self.run_hd3(vout_vpp=vpp)["vout_vpp"], vpp, delta=0.0005)

    def test_level_off_by_two_percent_fails(self):
        for vpp in (0.49, 0.51, 0.25, 1.0):
            with self.subTest(vpp=vpp), self.assertRaises(MeasureError):
                self.run_hd3(vout_vpp=vpp)

    def test_short_record_fails(self):
        with self.assertRaises(MeasureError):
            self.run_hd3(stop=20e-6)

    def test_missing_or_garbled_record_fails(self):
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(MeasureError):
            hd3_post.main(Path(folder))
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(MeasureError):
            shutil.copy(CASES / "hd3_wave_garbled.txt", Path(folder) / "hd3_wave.txt")
            hd3_post.main(Path(folder))


class Hd3TableTests(unittest.TestCase):
    def table(self, runs):
        with tempfile.TemporaryDirectory() as folder:
            for name, log in runs.items():
                run = Path(folder) / "spec/hd3" / name
                run.mkdir(parents=True)
                if log:
                    shutil.copy(CASES / log, run / "post.log")
            printed = io.StringIO()
            with redirect_stdout(printed):
                try:
                    hd3_post.table(folder)
                finally:
                    rows = [line for line in printed.getvalue().splitlines() if re.match(r"\| \w+ \| \d", line)]
            return rows

    def test_rows_in_corner_and_code_order(self):
        rows = self.table({"tt_code_27.0": "hd3_post_good.log", "tt_code_6.0": "hd3_post_good.log",
                           "ff_hot_code_0.0": "hd3_post_good.log"})
        self.assertEqual([row.split(" | ")[:2] for row in rows], [["| ff_hot", "0"], ["| tt", "6"], ["| tt", "27"]])
        self.assertIn("| -51.69 | 0.4997 |", rows[0])

    def test_off_level_run_fails(self):
        with self.assertRaises(MeasureError):
            self.table({"tt_code_6.0": "hd3_post_good.log", "ff_hot_code_6.0": "hd3_post_low.log"})

    def test_run_without_figures_fails(self):
        for log in (None, "hd3_post_short.log"):
            with self.subTest(log=log), self.assertRaises(MeasureError):
                self.table({"tt_code_6.0": "hd3_post_good.log", "ss_cold_code_6.0": log})

    def test_no_runs_fail(self):
        with self.assertRaises(MeasureError):
            self.table({})


def write_ac_sweeps(folder, gains, lows, highs):
    freq = np.logspace(3, 8, 201)
    for code, (gain, low, high) in enumerate(zip(gains, lows, highs)):
        s = 1j * freq
        response = gain + 20 * np.log10(np.abs((s / low) / (1 + s / low) / (1 + s / high)))
        np.savetxt(Path(folder) / f"ac_{code}.txt", np.column_stack([freq, response]), fmt="%.9e")


def band_of(low, high):
    """The -3 dB points of a first-order band, from its peak, on a fine grid."""
    freq = np.logspace(3, 8, 500001)
    s = 1j * freq
    gain = 20 * np.log10(np.abs((s / low) / (1 + s / low) / (1 + s / high)))
    inside = freq[gain > gain.max() - 3]
    return inside[0], inside[-1]


class AcTests(unittest.TestCase):
    def run_ac(self, gains, lows, highs, table="ctl_table.inc"):
        with tempfile.TemporaryDirectory() as folder:
            write_ac_sweeps(folder, gains, lows, highs)
            return printed_figures(ac_post.main, Path(folder), CASES / table)

    def setUp(self):
        self.gains = -6 + 3 * np.arange(28.0)
        self.gains[9:] += 0.4
        self.lows = np.full(28, 50e3)
        self.highs = np.full(28, 8e6)

    def test_degeneration_step_and_line(self):
        figures = self.run_ac(self.gains, self.lows, self.highs)
        self.assertAlmostEqual(figures["step_8_9_db"], 3.4, delta=0.002)
        # 19 of 28 codes sit 0.4 dB up, so the fitted line leaves 0.4 x 19/28 at the low codes
        self.assertAlmostEqual(figures["gain_line_err_db"], 0.4 * 19 / 28, delta=0.002)
        self.assertNotIn("step_5_6_db", figures)

    def test_step_follows_the_table(self):
        figures = self.run_ac(self.gains, self.lows, self.highs, "ctl_table_first_cut.inc")
        self.assertAlmostEqual(figures["step_5_6_db"], 3.0, delta=0.002)

    def test_worst_edges_in_both_orders(self):
        for worst in (4, 23):
            lows, highs = self.lows.copy(), self.highs.copy()
            lows[worst], highs[27 - worst] = 90e3, 2e6
            lows[27 - worst], highs[worst] = 70e3, 4e6
            with self.subTest(worst=worst):
                figures = self.run_ac(self.gains, lows, highs)
                low, _ = band_of(90e3, 4e6)
                _, high = band_of(70e3, 2e6)
                self.assertAlmostEqual(figures["f_low_khz"] / (low / 1e3), 1, delta=0.003)
                self.assertAlmostEqual(figures["f_high_mhz"] / (high / 1e6), 1, delta=0.003)
                self.assertAlmostEqual(figures["f_low_khz"], figures[f"f_low_code{worst:02d}_khz"], delta=0.01)
                self.assertAlmostEqual(figures["f_high_mhz"], figures[f"f_high_code{27 - worst:02d}_mhz"], delta=0.001)

    def test_table_that_steps_twice_fails(self):
        with self.assertRaises(MeasureError):
            ac_post.degeneration_code(CASES / "ctl_table_h_twice.inc")

    def test_missing_table_or_sweep_fails(self):
        with self.assertRaises(MeasureError):
            ac_post.degeneration_code(CASES / "no_such_table.inc")
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(MeasureError):
            write_ac_sweeps(folder, self.gains, self.lows, self.highs)
            (Path(folder) / "ac_17.txt").unlink()
            ac_post.main(Path(folder), CASES / "ctl_table.inc")


if __name__ == "__main__":
    unittest.main()
