import contextlib
import io
import tempfile
import unittest
from pathlib import Path

import characterise
import fo4
import ngspice
import planted

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "fo4"
NETS = {"A": "in", "Y": "out", "VDD": "supply", "VSS": "0"}
TT = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 25}


class Inputs(unittest.TestCase):
    def test_missing_netlist_fails(self):
        stderr = io.StringIO()
        with contextlib.redirect_stderr(stderr), contextlib.redirect_stdout(io.StringIO()):
            status = fo4.main(["--netlists", str(CASES / "absent"), "--kit-lef", str(CASES / "no_size.lef")])
        self.assertEqual(status, 1)
        self.assertEqual(len(stderr.getvalue().splitlines()), 1)
        self.assertIn("inv_x1.spice", stderr.getvalue())

    def test_netlist_without_the_cell_fails(self):
        with self.assertRaisesRegex(characterise.CharacterisationError, "no .subckt inv_x1$"):
            fo4.subckt_ports(CASES / "other_cell.spice", "inv_x1")

    def test_cell_with_an_extra_port_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            netlist = planted.patched(CASES / "extra_port.patch", folder)
            with self.assertRaisesRegex(fo4.BenchError, "has ports A Y VDD VSS VNW, not A Y VDD VSS"):
                fo4.subckt_ports(netlist, "inv_x1")


class PortOrder(unittest.TestCase):
    def test_output_first(self):
        ports = fo4.subckt_ports(CASES / "y_first.spice", "sg13g2_inv_1")
        self.assertEqual(ports, ["Y", "A", "VDD", "VSS"])
        self.assertEqual(fo4.instance("stage", "sg13g2_inv_1", ports, NETS), "xstage out in supply 0 sg13g2_inv_1")

    def test_input_first(self):
        ports = fo4.subckt_ports(ROOT / "cells" / "inv_x1" / "inv_x1.spice", "inv_x1")
        self.assertEqual(ports, ["A", "Y", "VDD", "VSS"])
        self.assertEqual(fo4.instance("stage", "inv_x1", ports, NETS), "xstage in out supply 0 inv_x1")


class Simulation(unittest.TestCase):
    def test_stuck_output_fails(self):
        cell = {"name": "inv_x1", "netlist": CASES / "stuck_low.spice", "ports": ["A", "Y", "VDD", "VSS"]}
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(ngspice.SimulationError, "measure"):
                fo4.measure(TT, [cell], folder)


if __name__ == "__main__":
    unittest.main()
