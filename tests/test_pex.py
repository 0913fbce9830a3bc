"""Tests of the stage's simulation netlist writer on a made-up extraction with known answers."""

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import pex  # noqa: E402
from pex import PexError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SCHEMATIC = (CASES / "pex_schematic.spice").read_text()


def devices(text):
    """The netlist's transistor lines by name, as word lists and key=value maps."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and words[5].startswith("sg13_"):
            values = dict(word.split("=") for word in words[6:])
            found[words[0]] = (words[1:6], {key: float(value) for key, value in values.items()})
    return found


class MergeTests(unittest.TestCase):
    def setUp(self):
        self.text = pex.convert((CASES / "pex_raw.spice").read_text(), SCHEMATIC)
        self.devices = devices(self.text)

    def test_units_of_one_set_become_one_device(self):
        self.assertEqual(sorted(self.devices), ["X0", "X3", "X4", "X6"])
        nets, values = self.devices["X0"]
        self.assertEqual(nets, ["OUT", "INP", "TAIL", "VSS", "sg13_hv_nmos"])
        self.assertEqual(values["m"], 3)

    def test_areas_of_each_net_are_summed_over_the_units(self):
        # OUT: 2p on X0's drain and 1p on X1's source, TAIL: 6p on X0's source, over 3 units
        _, values = self.devices["X0"]
        self.assertAlmostEqual(values["ad"], 1e-12, delta=1e-18)
        self.assertAlmostEqual(values["pd"], 4e-6, delta=1e-12)
        self.assertAlmostEqual(values["as"], 2e-12, delta=1e-18)
        self.assertAlmostEqual(values["ps"], 20e-6 / 3, delta=1e-11)

    def test_a_unit_of_another_length_keeps_its_own_line(self):
        _, values = self.devices["X6"]
        self.assertEqual((values["m"], values["l"], values["ad"]), (1, 2e-6, 0.5e-12))

    def test_a_single_device_keeps_its_areas_and_sides(self):
        nets, values = self.devices["X3"]
        self.assertEqual(nets[0], "VDD")
        self.assertEqual((values["ad"], values["as"], values["pd"], values["ps"]), (1.5e-12, 0.5e-12, 6e-6, 2e-6))

    def test_units_shorted_on_one_net_count_that_net_once(self):
        # 4p on each side of X4 and none on X5: 8p in all, over 2 units and 2 sides
        _, values = self.devices["X4"]
        self.assertEqual(values["m"], 2)
        self.assertAlmostEqual(values["ad"] * 2 * values["m"], 8e-12, delta=1e-18)
        self.assertAlmostEqual(values["as"], 2e-12, delta=1e-18)

    def test_every_device_is_marked_as_extracted(self):
        self.assertTrue(all(values["pre_layout"] == 0 for _, values in self.devices.values()))

    def test_ports_follow_the_schematic_and_others_pass(self):
        lines = self.text.splitlines()
        self.assertIn(".subckt nakiva_stage VDD VSS INP OUT", lines)
        for line in ("X7 BIAS R/2 VSS rppd l=48.4u w=2u", "C0 OUT VSS 1.5f", "C1 INP OUT 0.2f"):
            self.assertIn(line, lines)
        self.assertEqual(lines[-1], ".ends")


class RefusalTests(unittest.TestCase):
    def refuses(self, case, words):
        with self.assertRaisesRegex(PexError, words):
            pex.convert((CASES / case).read_text(), SCHEMATIC)

    def test_a_device_without_its_drain_area(self):
        self.refuses("pex_raw_no_area.spice", "X3: no ad")

    def test_a_number_that_is_garbled(self):
        self.refuses("pex_raw_garbled.spice", "'8x' is not a number")

    def test_a_line_that_is_neither_device_nor_capacitor(self):
        self.refuses("pex_raw_resistor.spice", "neither a device nor a capacitor")

    def test_ports_that_differ_from_the_schematic(self):
        self.refuses("pex_raw_ports.spice", "are not the schematic's")

    def test_an_extraction_without_transistors(self):
        self.refuses("pex_raw_empty.spice", "no transistors")

    def test_a_schematic_without_the_cell(self):
        with self.assertRaisesRegex(PexError, "no subcircuit nakiva_stage"):
            pex.convert((CASES / "pex_raw.spice").read_text(), "* nothing\n")

    def test_the_command_fails_on_a_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            run = subprocess.run([sys.executable, str(ROOT / "layout" / "pex.py"), str(CASES / "pex_missing.spice"),
                                  str(CASES / "pex_schematic.spice"), str(Path(folder) / "out.spice")],
                                 capture_output=True, text=True)
            self.assertNotEqual(run.returncode, 0)
            self.assertIn("pex:", run.stderr)
            self.assertFalse((Path(folder) / "out.spice").exists())


if __name__ == "__main__":
    unittest.main()
