import tempfile
import unittest
from pathlib import Path

import ngspice

GOOD = """
Circuit: * inv_x1 at tt
mc0_e1_delay        =  2.180000e-11 targ=  1.218000e-10 trig=  1.000000e-10
mc0_e1_transition   =  1.794000e-11 targ=  1.300000e-10 trig=  1.120000e-10
ml0_power = 3.64012E-11
run finished
"""

NAMES = ["mc0_e1_delay", "mc0_e1_transition", "ml0_power"]


class Parse(unittest.TestCase):
    def test_reads_every_value(self):
        values = ngspice.parse(GOOD, NAMES)
        self.assertAlmostEqual(values["mc0_e1_delay"], 2.18e-11)
        self.assertAlmostEqual(values["ml0_power"], 3.64012e-11)

    def test_output_cut_short_fails(self):
        with self.assertRaisesRegex(ngspice.SimulationError, "cut short"):
            ngspice.parse(GOOD.replace("run finished", ""), NAMES)

    def test_missing_measure_fails(self):
        text = "\n".join(line for line in GOOD.splitlines() if "transition" not in line)
        with self.assertRaisesRegex(ngspice.SimulationError, "no value for mc0_e1_transition"):
            ngspice.parse(text, NAMES)

    def test_failed_measure_fails(self):
        text = GOOD.replace("mc0_e1_delay        =  2.180000e-11", "mc0_e1_delay        =  failed")
        with self.assertRaisesRegex(ngspice.SimulationError, "mc0_e1_delay failed"):
            ngspice.parse(text, NAMES)

    def test_garbled_value_fails(self):
        with self.assertRaisesRegex(ngspice.SimulationError, "not a number"):
            ngspice.parse(GOOD.replace("3.64012E-11", "3.64.012E-11"), NAMES)

    def test_value_printed_twice_fails(self):
        with self.assertRaisesRegex(ngspice.SimulationError, "twice"):
            ngspice.parse(GOOD + "ml0_power = 1e-11\n", NAMES)

    def test_error_line_fails(self):
        with self.assertRaisesRegex(ngspice.SimulationError, "Timestep too small"):
            ngspice.parse("doAnalyses: Timestep too small\n" + GOOD, NAMES)

    def test_infinite_value_fails(self):
        with self.assertRaisesRegex(ngspice.SimulationError, "not finite"):
            ngspice.parse(GOOD.replace("3.64012E-11", "inf"), NAMES)


class Corners(unittest.TestCase):
    def read(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "limits.toml"
            path.write_text(text)
            return ngspice.read_corners(path)

    def test_reads_each_corner(self):
        corners = self.read('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n')
        self.assertEqual(corners[0]["vdd"], 1.2)

    def test_corner_without_supply_fails(self):
        with self.assertRaisesRegex(ngspice.SimulationError, "has no vdd"):
            self.read('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 25\n')

    def test_file_without_corners_fails(self):
        with self.assertRaisesRegex(ngspice.SimulationError, "no \\[\\[corner\\]\\]"):
            self.read('kind = "cells"\n')

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(ngspice.SimulationError, "cannot read"):
            ngspice.read_corners("/nonexistent/limits.toml")


if __name__ == "__main__":
    unittest.main()
