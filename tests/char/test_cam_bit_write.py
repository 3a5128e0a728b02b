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


class MatchLines(unittest.TestCase):
    def setUp(self):
        self.margin = bench.TOLERANCE * VDD

    def test_match_just_inside_passes_and_just_past_fails(self):
        values = clean_values()
        values["write1_sl_ml"] = VDD - self.margin + 0.001
        self.assertEqual(bench.wrong_results(values, VDD), [])
        values["write1_sl_ml"] = VDD - self.margin - 0.001
        self.assertEqual(bench.wrong_results(values, VDD), ["write1: SL high pulls ML to 1.079 V on a match"])

    def test_mismatch_just_inside_passes_and_just_past_fails(self):
        values = clean_values()
        values["write0_sl_ml"] = self.margin - 0.001
        self.assertEqual(bench.wrong_results(values, VDD), [])
        values["write0_sl_ml"] = self.margin + 0.001
        self.assertEqual(bench.wrong_results(values, VDD), ["write0: SL high leaves ML at 0.121 V on a mismatch"])

    def test_reference_line_just_inside_passes_and_just_past_fails(self):
        values = clean_values()
        values["mlr_min"] = VDD - self.margin + 0.001
        self.assertEqual(bench.wrong_results(values, VDD), [])
        values["mlr_min"] = VDD - self.margin - 0.001
        self.assertEqual(bench.wrong_results(values, VDD), ["MLR falls to 1.079 V"])


class WriteTime(unittest.TestCase):
    def test_least_positive_delay_passes(self):
        values = clean_values()
        values["write_delay"] = 1e-13
        self.assertEqual(bench.wrong_results(values, VDD), [])

    def test_zero_and_negative_delays_fail(self):
        values = clean_values()
        for delay, line in ((0.0, "0.0 ps"), (-1e-13, "0.1 ps")):
            values["write_delay"] = delay
            with self.subTest(delay=delay):
                self.assertEqual(bench.wrong_results(values, VDD), [f"X0 crosses VDD/2 {line} before WL rises on the write of a 1"])


class Inputs(unittest.TestCase):
    def run_main(self, schematic):
        stderr = io.StringIO()
        with tempfile.TemporaryDirectory() as folder:
            with contextlib.redirect_stderr(stderr), contextlib.redirect_stdout(io.StringIO()):
                status = bench.main(["--schematic", str(schematic), "--work", folder])
        return status, stderr.getvalue().splitlines()

    def test_missing_schematic_fails(self):
        status, lines = self.run_main(CASES / "absent.spice")
        self.assertEqual(status, 1)
        self.assertEqual(len(lines), 1)
        self.assertIn("absent.spice", lines[0])

    def test_binary_schematic_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            schematic = Path(folder) / "cam_bit.spice"
            schematic.write_bytes(bytes(range(256)))
            status, lines = self.run_main(schematic)
        self.assertEqual(status, 1)
        self.assertEqual(lines, [f"cam_bit_write: cam_bit: {schematic} is not a text netlist"])

    def test_schematic_without_the_cell_fails(self):
        status, lines = self.run_main(CASES / "other_cell.spice")
        self.assertEqual(status, 1)
        self.assertEqual(lines, [f"cam_bit_write: {CASES / 'other_cell.spice'} has no .subckt cam_bit"])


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
