"""Tests of the latch-up reach on small made-up layouts with known distances."""

import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import latchup  # noqa: E402
from latchup import LatchupError  # noqa: E402

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)


def write(path, cells):
    """A GDS of cells, each a list of (layer, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    for name, boxes in cells.items():
        cell = layout.create_cell(name)
        for pair, x1, y1, x2, y2 in boxes:
            cell.shapes(layout.layer(*pair)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return str(path)


def tie(x, y):
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1)]


class ReachTests(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def reach(self, boxes):
        path = write(Path(self.folder.name) / "cell.gds", {"top": boxes})
        return latchup.farthest(path, "top")[0]

    def test_straight_reach(self):
        # the active's far edge at x = 18, the tie's near edge at x = 1
        self.assertAlmostEqual(self.reach(tie(0, 0) + [(ACTIV, 16, 0, 18, 1)]), 17.0, delta=0.03)

    def test_diagonal_reach_is_euclidean(self):
        # corner (14, 14) against the tie's corner (1, 1); growing the tie as a square reads 13
        expected = math.hypot(13, 13)
        self.assertAlmostEqual(self.reach(tie(0, 0) + [(ACTIV, 13, 13, 14, 14)]), expected, delta=0.03)

    def test_every_part_of_a_long_active_counts(self):
        # the active starts next to the tie, and its far end lies 39 um away
        expected = math.hypot(2, 39)
        self.assertAlmostEqual(self.reach(tie(0, 0) + [(ACTIV, 2, 0, 3, 40)]), expected, delta=0.03)

    def test_the_worst_active_sets_the_reach_in_either_order(self):
        near = (ACTIV, 10, 0, 13, 1)
        far = (ACTIV, 16, 0, 19, 1)
        self.assertAlmostEqual(self.reach(tie(0, 0) + [near, far]), 18.0, delta=0.03)
        self.assertAlmostEqual(self.reach(tie(0, 0) + [far, near]), 18.0, delta=0.03)

    def test_the_nearest_tie_counts_in_either_order(self):
        active = [(ACTIV, 20, 0, 21, 1)]
        self.assertAlmostEqual(self.reach(tie(0, 0) + tie(30, 0) + active), 10.0, delta=0.03)
        self.assertAlmostEqual(self.reach(tie(30, 0) + tie(0, 0) + active), 10.0, delta=0.03)

    def test_a_ring_reaches_only_from_its_own_edges(self):
        # the active's centre lies 29 um from every inner edge of a 1 um ring around it
        sides = [(0, 0, 60, 1), (0, 59, 60, 60), (0, 0, 1, 60), (59, 0, 60, 60)]
        ring = [(layer, *side) for side in sides for layer in (ACTIV, PSD)]
        active = [(ACTIV, 29.5, 29.5, 30.5, 30.5)]
        self.assertAlmostEqual(self.reach(ring + active), 29.0, delta=0.03)

    def test_activ_in_nwell_is_left_out(self):
        boxes = tie(0, 0) + [(ACTIV, 5, 0, 6, 1), (ACTIV, 50, 0, 51, 1), (NWELL, 49, -1, 52, 2)]
        self.assertAlmostEqual(self.reach(boxes), 5.0, delta=0.03)

    def test_a_tie_in_nwell_is_no_substrate_tie(self):
        boxes = tie(0, 0) + [(NWELL, -1, -1, 2, 2), (ACTIV, 5, 0, 6, 1)]
        with self.assertRaises(LatchupError):
            self.reach(boxes)

    def test_no_nactiv_fails(self):
        with self.assertRaises(LatchupError):
            self.reach(tie(0, 0))


class InputTests(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.path = write(Path(self.folder.name) / "cell.gds",
                          {"near": tie(0, 0) + [(ACTIV, 5, 0, 6, 1)],
                           "far": tie(0, 0) + [(ACTIV, 24, 0, 25, 1)]})

    def run_script(self, *arguments):
        return subprocess.run([sys.executable, str(ROOT / "layout" / "latchup.py"), *arguments],
                              capture_output=True, text=True)

    def test_verdict_of_each_cell_and_the_exit_status_in_either_order(self):
        for order in (("near", "far"), ("far", "near")):
            run = self.run_script(self.path, order[0], self.path, order[1])
            self.assertEqual(run.returncode, 1)
            lines = dict(line.split(":", 1) for line in run.stdout.splitlines())
            self.assertIn("5.00 um", lines["latchup near"])
            self.assertTrue(lines["latchup near"].endswith("met"))
            self.assertIn("24.00 um", lines["latchup far"])
            self.assertTrue(lines["latchup far"].endswith("MISSED"))

    def test_a_cell_within_reach_passes(self):
        self.assertEqual(self.run_script(self.path, "near").returncode, 0)

    def test_missing_file_fails(self):
        run = self.run_script(str(Path(self.folder.name) / "none.gds"), "near")
        self.assertEqual(run.returncode, 1)
        self.assertIn("ERROR", run.stdout)

    def test_garbled_file_fails(self):
        garbled = Path(self.folder.name) / "garbled.gds"
        garbled.write_text("not a layout\n")
        run = self.run_script(str(garbled), "near")
        self.assertEqual(run.returncode, 1)
        self.assertIn("ERROR", run.stdout)

    def test_missing_cell_fails(self):
        run = self.run_script(self.path, "other")
        self.assertEqual(run.returncode, 1)
        self.assertIn("no cell other", run.stdout)

    def test_odd_arguments_fail(self):
        self.assertNotEqual(self.run_script(self.path).returncode, 0)


if __name__ == "__main__":
    unittest.main()
