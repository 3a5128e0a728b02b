import tempfile
import unittest
from pathlib import Path

import balance_steps as study

REFERENCES = [0.88, 0.63, 0.85]


def result(step, corner, failing):
    return {"corner": corner, "step": step, "failing": failing, "passing": None if failing is None else failing * 0.99,
            "reason": "probe"}


def netlist(folder):
    path = Path(folder) / "word.spice"
    path.write_text("Cw0 xsense_out xsense_outb 1f\nCw1 ml mlr 30f\nCw2 xsense_out 0 9f\nCw3 xsense_outb 0 9f\n"
                    "Cw4 ml 0 40f\nCw5 mlr 0 40f\n")
    return path


class Verdict(unittest.TestCase):
    def test_a_fifth_slower_just_inside_passes_and_just_past_fails(self):
        inside = [delay * 1.2 - 1e-6 for delay in REFERENCES]
        self.assertIsNone(study.verdict([], inside, REFERENCES))
        past = list(REFERENCES)
        past[1] = REFERENCES[1] * 1.2 + 1e-6
        self.assertIn("miss_bit7", study.verdict([], past, REFERENCES))

    def test_wrong_evaluation_or_no_decision_fails(self):
        self.assertEqual(study.verdict(["evaluation 2 wrong"], REFERENCES, REFERENCES), "evaluation 2 wrong")
        self.assertIn("neither output rises", study.verdict([], [0.88, None, 0.85], REFERENCES))


class Tolerances(unittest.TestCase):
    def results(self, out, outb):
        found = [result("out", "tt", out), result("outb", "tt", outb), result("out", "ss", 4e-15), result("outb", "ss", 5e-15),
                 result("out_outb", "tt", 12e-15), result("out_outb", "ss", 11e-15), result("ml", "tt", 9e-15),
                 result("mlr", "ss", 8e-15), result("ml_mlr", "tt", 50e-15), result("ml_mlr", "ss", 60e-15)]
        return found

    def test_least_of_both_nets_in_either_order(self):
        with tempfile.TemporaryDirectory() as folder:
            path = netlist(folder)
            for out, outb in ((3e-15, 3.5e-15), (3.5e-15, 3e-15)):
                with self.subTest(out=out, outb=outb):
                    found = study.tolerances(self.results(out, outb), path)
                    self.assertAlmostEqual(found["ph_balance.delta_af"], 750.0)
                    self.assertAlmostEqual(found["ml_balance.delta_af"], 2000.0)

    def test_coupling_adds_the_step_to_what_the_netlist_has(self):
        with tempfile.TemporaryDirectory() as folder:
            found = study.tolerances(self.results(3e-15, 3.5e-15), netlist(folder))
        self.assertAlmostEqual(found["ph_balance.coupling_existing_af"], 1000.0)
        self.assertAlmostEqual(found["ph_balance.coupling_af"], (1000.0 + 11000.0) / 4)
        self.assertAlmostEqual(found["ml_balance.coupling_af"], (30000.0 + 50000.0) / 4)

    def test_step_that_never_failed_gives_no_tolerance(self):
        with tempfile.TemporaryDirectory() as folder:
            found = self.results(3e-15, None)
            with self.assertRaisesRegex(study.StudyError, "never failed"):
                study.tolerances(found, netlist(folder))
            found = [item if item["step"] != "ml_mlr" or item["corner"] != "ss" else result("ml_mlr", "ss", None)
                     for item in self.results(3e-15, 3e-15)]
            with self.assertRaisesRegex(study.StudyError, "between ml and mlr never failed"):
                study.tolerances(found, netlist(folder))

    def test_netlist_without_a_pair_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "word.spice"
            path.write_text("Cw0 ml 0 9f\nCw1 mlr 0 9f\n")
            with self.assertRaises(study.balance.BalanceError):
                study.tolerances(self.results(3e-15, 3e-15), path)


if __name__ == "__main__":
    unittest.main()
