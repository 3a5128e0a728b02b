import contextlib
import io
import tempfile
import tomllib
import unittest
from pathlib import Path

import balance

ROOT = Path(__file__).resolve().parents[2]
CONFIGURATION = ROOT / "signoff" / "cisla.toml"


def netlist(folder, lines):
    path = Path(folder) / "cell.spice"
    path.write_text("* extracted\n.subckt cell OUT OUTB VDD VSS\n" + "\n".join(lines) + "\n.ends cell\n")
    return path


def run(arguments, environment=None):
    """Exit status, printed figures by name and error lines of one bench run."""
    stdout, stderr = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
        status = balance.main(arguments, environment or {})
    figures = dict(line.split(" = ") for line in stdout.getvalue().splitlines())
    return status, {name: float(value) for name, value in figures.items()}, stderr.getvalue().splitlines()


def row(name):
    """Bounds of one of our spec rows in the configuration."""
    rows = {spec["name"]: spec for spec in tomllib.loads(CONFIGURATION.read_text()).get("spec", [])}
    return rows[name]


def passes(value, spec):
    return spec.get("min", -float("inf")) <= value <= spec.get("max", float("inf"))


class Sums(unittest.TestCase):
    def test_each_capacitor_counts_on_both_its_nets(self):
        with tempfile.TemporaryDirectory() as folder:
            path = netlist(folder, ["Cw0 OUT VSS 2f", "Cw1 outb VSS 1.5e-15", "Cw2 OUT OUTB 300a", "C3 OUT VDD 0.1fF"])
            status, figures, _ = run(["OUT", "OUTB", "--netlist", str(path)])
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["out_af"], 2400.0)
        self.assertAlmostEqual(figures["outb_af"], 1800.0)
        self.assertAlmostEqual(figures["delta_af"], 600.0)
        self.assertAlmostEqual(figures["coupling_af"], 300.0)

    def test_netlist_comes_from_signoff(self):
        with tempfile.TemporaryDirectory() as folder:
            path = netlist(folder, ["Cw0 OUT VSS 2f", "Cw1 OUTB VSS 2f"])
            status, figures, _ = run(["OUT", "OUTB"], {"SIGNOFF_NETLIST": str(path)})
        self.assertEqual((status, figures["delta_af"]), (0, 0.0))

    def test_continued_line_and_scale_letters(self):
        self.assertAlmostEqual(balance.farads("2.5p", "here"), 2.5e-12)
        self.assertAlmostEqual(balance.farads("3meg", "here"), 3e6)
        self.assertAlmostEqual(balance.farads("1e-18", "here"), 1e-18)
        with tempfile.TemporaryDirectory() as folder:
            path = netlist(folder, ["Cw0 OUT", "+ VSS 1f", "Cw1 OUTB VSS 1f"])
            self.assertEqual(balance.capacitors(path), [("out", "vss", 1e-15), ("outb", "vss", 1e-15)])


class Tolerance(unittest.TestCase):
    """Our rows bound the bench's figures; a difference just past the tolerance, either way, fails."""

    def delta(self, heavier, extra_af):
        with tempfile.TemporaryDirectory() as folder:
            lines = ["Cw0 OUT VSS 9f", "Cw1 OUTB VSS 9f", f"Cw2 {heavier} VSS {extra_af}a"]
            status, figures, _ = run(["OUT", "OUTB", "--netlist", str(netlist(folder, lines))])
        self.assertEqual(status, 0)
        return figures["delta_af"]

    def test_difference_just_inside_passes_and_just_past_fails(self):
        spec = row("ph_balance")
        tolerance = spec["max"]
        self.assertEqual(spec["min"], -tolerance)
        self.assertTrue(passes(self.delta("OUT", tolerance - 1), spec))
        self.assertFalse(passes(self.delta("OUT", tolerance + 1), spec))

    def test_out_heavier_and_outb_heavier_both_fail(self):
        spec = row("ph_balance")
        for heavier, sign in (("OUT", 1), ("OUTB", -1)):
            with self.subTest(heavier=heavier):
                delta = self.delta(heavier, spec["max"] + 1)
                self.assertEqual(delta > 0, sign > 0)
                self.assertFalse(passes(delta, spec))

    def test_coupling_just_past_its_limit_fails(self):
        spec = row("ph_balance_coupling")
        limit = spec["max"]
        for coupling, passing in ((limit - 1, True), (limit + 1, False)):
            with self.subTest(coupling=coupling), tempfile.TemporaryDirectory() as folder:
                lines = ["Cw0 OUT VSS 9f", "Cw1 OUTB VSS 9f", f"Cw2 OUT OUTB {coupling}a"]
                _, figures, _ = run(["OUT", "OUTB", "--netlist", str(netlist(folder, lines))])
                self.assertEqual(passes(figures["coupling_af"], spec), passing)


class Inputs(unittest.TestCase):
    def failure(self, lines=None, path=None):
        with tempfile.TemporaryDirectory() as folder:
            path = path or netlist(folder, lines)
            status, figures, errors = run(["OUT", "OUTB", "--netlist", str(path)])
        self.assertEqual((status, figures, len(errors)), (1, {}, 1), errors)
        return errors[0]

    def test_netlist_without_one_net_fails(self):
        self.assertIn("no capacitor on net outb", self.failure(["Cw0 OUT VSS 9f", "Cw1 A VSS 9f"]))

    def test_garbled_value_fails(self):
        self.assertIn("is not a number", self.failure(["Cw0 OUT VSS 9f", "Cw1 OUTB VSS nine"]))
        self.assertIn("has no known scale", self.failure(["Cw0 OUT VSS 9f", "Cw1 OUTB VSS 9x"]))

    def test_capacitor_without_a_value_fails(self):
        self.assertIn("lacks a node or a value", self.failure(["Cw0 OUT VSS 9f", "Cw1 OUTB VSS"]))

    def test_binary_netlist_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            garbled = Path(folder) / "garbled.spice"
            garbled.write_bytes(bytes(range(128, 256)) * 4)
            self.assertIn("not a text netlist", self.failure(path=garbled))

    def test_missing_netlist_fails(self):
        self.assertIn("cannot read", self.failure(path=Path("/nonexistent/cell.spice")))
        status, _, errors = run(["OUT", "OUTB"], {})
        self.assertEqual(status, 1)
        self.assertIn("no netlist", errors[0])

    def test_netlist_without_capacitors_fails(self):
        self.assertIn("holds no capacitor", self.failure(["X0 OUT OUTB VSS VSS sg13_lv_nmos w=1u l=0.13u"]))


if __name__ == "__main__":
    unittest.main()
