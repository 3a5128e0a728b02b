import contextlib
import io
import tempfile
import unittest
from pathlib import Path

import ngspice
import ph_word_schematic as bench

CASES = Path(__file__).resolve().parents[1] / "cases" / "ph_word"
TT = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 25}
VDD = TT["vdd"]
MARGIN = bench.TOLERANCE * VDD


def clean_values():
    """MATCH and MISS of every evaluation on the rails they should reach."""
    values = {}
    for index, (_, key) in enumerate(bench.CASES):
        match = key == bench.STORED
        values[f"case{index}_match"] = VDD if match else 0.0
        values[f"case{index}_miss"] = 0.0 if match else VDD
    return values


class Evaluations(unittest.TestCase):
    def test_clean_run_passes(self):
        self.assertEqual(bench.wrong_evaluations(clean_values(), VDD), [])

    def test_match_raised_on_a_miss_is_wrong(self):
        values = clean_values()
        values["case1_match"] = VDD
        self.assertEqual(bench.wrong_evaluations(values, VDD),
                         ["evaluation 2 (miss_bit0, a miss): MATCH at 1.200 V"])

    def test_miss_raised_on_a_match_is_wrong(self):
        values = clean_values()
        values["case0_miss"] = VDD
        self.assertEqual(bench.wrong_evaluations(values, VDD),
                         ["evaluation 1 (full_match, a match): MISS at 1.200 V"])

    def test_both_outputs_off_count_one_evaluation(self):
        values = clean_values()
        values["case9_match"], values["case9_miss"] = VDD, 0.0
        self.assertEqual(bench.wrong_evaluations(values, VDD),
                         ["evaluation 10 (full_miss, a miss): MATCH at 1.200 V, MISS at 0.000 V"])

    def test_outputs_just_inside_the_threshold_pass(self):
        values = clean_values()
        values["case0_match"] = VDD - MARGIN + 0.001
        values["case1_match"] = MARGIN - 0.001
        self.assertEqual(bench.wrong_evaluations(values, VDD), [])

    def test_outputs_just_past_the_threshold_are_wrong(self):
        values = clean_values()
        values["case0_match"] = VDD - MARGIN - 0.001
        values["case1_match"] = MARGIN + 0.001
        self.assertEqual(bench.wrong_evaluations(values, VDD),
                         ["evaluation 1 (full_match, a match): MATCH at 1.079 V",
                          "evaluation 2 (miss_bit0, a miss): MATCH at 0.121 V"])


class Figures(unittest.TestCase):
    def values(self, mismatch, reference):
        values = clean_values()
        values.update({"ent_to_enl": 2.4e-10, "ml_max": 0.25, "mlr_max": 0.22,
                       "mismatch_path": mismatch, "reference_path": reference})
        for index in bench.STEER_CASES:
            values.update({f"case{index}_steer": 0.1, f"case{index}_resolve": 1e-10, f"case{index}_delay": 5e-10})
        return values

    def test_path_ratio(self):
        self.assertAlmostEqual(bench.figures(self.values(80e-6, 40e-6), VDD)["ph_paths.ratio"], 2.0)

    def test_reference_path_without_current_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.figures(self.values(80e-6, 0.0), VDD)

    def test_steer_counts_toward_the_expected_result(self):
        result = bench.figures(self.values(80e-6, 40e-6), VDD)
        self.assertAlmostEqual(result["full_match.steer_mv"], 100.0)
        self.assertAlmostEqual(result["miss_bit7.steer_mv"], -100.0)


class LatchOffset(unittest.TestCase):
    def test_gate_area_counts_fingers(self):
        lines = ["XT6 OUT OUTB F VSS sg13_lv_nmos w=1.00u l=0.26u ng=1 m=2"]
        self.assertAlmostEqual(bench.gate_area(lines, "XT6"), 0.52)

    def test_missing_latch_device_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.gate_area(["XT6 OUT OUTB F VSS sg13_lv_nmos w=1.00u l=0.26u ng=1 m=2"], "XT7")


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
    def test_swapped_outputs_fail_every_evaluation(self):
        bit = bench.ROOT / "cells" / bench.BIT_CELL / f"{bench.BIT_CELL}.spice"
        with tempfile.TemporaryDirectory() as folder:
            values, _ = bench.measure(TT, CASES / "swapped_outputs.spice", bit, bench.Clock(bench.NOMINAL_SLEW_NS),
                                      ngspice.prepare(folder))
        wrong = bench.wrong_evaluations(values, VDD)
        self.assertEqual(len(wrong), len(bench.CASES))
        self.assertTrue(all("MATCH" in line and "MISS" in line for line in wrong), wrong)


if __name__ == "__main__":
    unittest.main()
