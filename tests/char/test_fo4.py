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


def settled_values(**changes):
    """A clean run of inv_x1, 30 ps each way and 2 fC drawn over the period."""
    values = {"inv_x1_rise": 3e-11, "inv_x1_fall": 3e-11, "inv_x1_high": TT["vdd"], "inv_x1_low": 0.0, "inv_x1_charge": -2e-15}
    return values | {f"inv_x1_{key}": value for key, value in changes.items()}


class Figures(unittest.TestCase):
    def test_clean_run(self):
        figures = fo4.cell_figures(settled_values(rise=2e-11), "inv_x1", TT)
        self.assertAlmostEqual(figures["delay_ps"], 25.0)
        self.assertAlmostEqual(figures["energy_fj"], 2.4)

    def test_rails_just_inside_the_settle_limit_pass(self):
        margin = fo4.SETTLED * TT["vdd"]
        for key, value in (("high", TT["vdd"] - margin + 1e-4), ("high", TT["vdd"] + margin - 1e-4),
                           ("low", margin - 1e-4), ("low", -margin + 1e-4)):
            with self.subTest(key=key, value=value):
                fo4.cell_figures(settled_values(**{key: value}), "inv_x1", TT)

    def test_rails_just_past_the_settle_limit_fail(self):
        margin = fo4.SETTLED * TT["vdd"]
        for key, value in (("high", TT["vdd"] - margin - 1e-4), ("high", TT["vdd"] + margin + 1e-4),
                           ("low", margin + 1e-4), ("low", -margin - 1e-4)):
            with self.subTest(key=key, value=value), self.assertRaisesRegex(fo4.BenchError, "inv_x1 at tt: .* does not reach its rails"):
                fo4.cell_figures(settled_values(**{key: value}), "inv_x1", TT)

    def test_least_positive_figures_pass(self):
        for key, value in (("rise", 1e-16), ("fall", 1e-16), ("charge", -1e-21)):
            with self.subTest(key=key):
                fo4.cell_figures(settled_values(**{key: value}), "inv_x1", TT)

    def test_zero_and_negative_figures_fail(self):
        for key, value in (("rise", 0.0), ("rise", -1e-16), ("fall", 0.0), ("fall", -1e-16), ("charge", 0.0), ("charge", 1e-21)):
            with self.subTest(key=key, value=value), self.assertRaisesRegex(fo4.BenchError, "each must be positive"):
                fo4.cell_figures(settled_values(**{key: value}), "inv_x1", TT)


class Simulation(unittest.TestCase):
    def test_stuck_output_fails(self):
        cell = {"name": "inv_x1", "netlist": CASES / "stuck_low.spice", "ports": ["A", "Y", "VDD", "VSS"]}
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(ngspice.SimulationError, "measure"):
                fo4.measure(TT, [cell], folder)


if __name__ == "__main__":
    unittest.main()
