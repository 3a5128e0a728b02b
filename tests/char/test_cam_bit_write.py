import contextlib
import io
import tempfile
import unittest
from pathlib import Path

import cam_bit_write as bench
import planted

CASES = Path(__file__).resolve().parents[1] / "cases" / "cam_bit"
TT = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 25}
VDD = TT["vdd"]


def clean_values():
    """Every figure of a run in which each node and match line sits on the rail it should."""
    values = {"write_delay": 5e-11, "mlr_min": VDD}
    for label, bit in bench.WRITES:
        for node in bench.NODES:
            true_node = node in ("X0", "X2")
            values[f"{label}_{node.lower()}"] = VDD if true_node == (bit == 1) else 0.0
        values[f"{label}_sl_ml"] = VDD if bit == 1 else 0.0
        values[f"{label}_slb_ml"] = 0.0 if bit == 1 else VDD
    return values


class StoredNodes(unittest.TestCase):
    def test_clean_run_passes(self):
        self.assertEqual(bench.wrong_results(clean_values(), VDD), [])

    def test_zero_on_the_high_rail_is_wrong(self):
        values = clean_values()
        values["write0_x2"] = VDD
        self.assertEqual(bench.wrong_results(values, VDD), ["write0: X2 at 1.200 V, not 0 V"])

    def test_one_on_the_low_rail_is_wrong(self):
        values = clean_values()
        values["write1_x0"] = 0.0
        self.assertEqual(bench.wrong_results(values, VDD), ["write1: X0 at 0.000 V, not 1.2 V"])

    def test_node_just_inside_its_tolerance_passes(self):
        margin = bench.TOLERANCE * VDD
        values = clean_values()
        values["write1_x2"] = VDD - margin + 0.001
        values["write1_x3"] = margin - 0.001
        self.assertEqual(bench.wrong_results(values, VDD), [])

    def test_node_just_past_its_tolerance_is_wrong(self):
        margin = bench.TOLERANCE * VDD
        values = clean_values()
        values["write1_x2"] = VDD - margin - 0.001
        values["write1_x3"] = margin + 0.001
        self.assertEqual(bench.wrong_results(values, VDD), ["write1: X2 at 1.079 V, not 1.2 V",
                                                            "write1: X3 at 0.121 V, not 0 V"])


class Inputs(unittest.TestCase):
    def test_missing_schematic_fails(self):
        stderr = io.StringIO()
        with tempfile.TemporaryDirectory() as folder:
            with contextlib.redirect_stderr(stderr), contextlib.redirect_stdout(io.StringIO()):
                status = bench.main(["--schematic", str(CASES / "absent.spice"), "--work", folder])
        self.assertEqual(status, 1)
        self.assertEqual(len(stderr.getvalue().splitlines()), 1)
        self.assertIn("absent.spice", stderr.getvalue())


class Simulation(unittest.TestCase):
    def test_swapped_data_gates_fail_every_compare(self):
        with tempfile.TemporaryDirectory() as folder:
            schematic = planted.patched(CASES / "swapped_compare.patch", Path(folder) / "source")
            values = bench.measure(TT, schematic, folder)
        wrong = bench.wrong_results(values, VDD)
        self.assertEqual(len(wrong), 2 * len(bench.WRITES))
        self.assertTrue(all(" ML " in line for line in wrong), wrong)


if __name__ == "__main__":
    unittest.main()
