import contextlib
import io
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import characterise
import ngspice
import ph_word_schematic as bench
import planted

CASES = Path(__file__).resolve().parents[1] / "cases" / "ph_word"
SCHEMATIC = bench.ROOT / "cells" / bench.CELL / f"{bench.CELL}.spice"
BIT_SCHEMATIC = bench.ROOT / "cells" / bench.BIT_CELL / f"{bench.BIT_CELL}.spice"
PLANTED = tempfile.TemporaryDirectory()
REORDERED = planted.patched(CASES / "reordered_ports.patch", Path(PLANTED.name) / "reordered")
TT = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 25}
VDD = TT["vdd"]
MARGIN = bench.TOLERANCE * VDD
WRITE_END_NS = bench.write_end_ns(TT)


def clean_values(vdd=VDD):
    """MATCH and MISS of every evaluation on the rails they should reach."""
    values = {}
    for index, case in enumerate(bench.CASES):
        match = case.match
        values[f"case{index}_match"] = vdd if match else 0.0
        values[f"case{index}_miss"] = 0.0 if match else vdd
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


def run_values(vdd=VDD):
    """Every value of a clean run of the word, without the path currents."""
    values = clean_values(vdd)
    values.update({"ent_to_enl": 2.4e-10, "ml_max": 0.25, "mlr_max": 0.22})
    for index, case in enumerate(bench.CASES):
        values[f"case{index}_steer"] = 0.1 if case.match else -0.1
    for index in bench.NAMED_CASES:
        values.update({f"case{index}_resolve": 1e-10, f"case{index}_delay": 5e-10})
    return values


class Figures(unittest.TestCase):
    def values(self, mismatch, reference):
        values = run_values()
        values.update({"mismatch_path": mismatch, "reference_path": reference})
        return values

    def test_path_ratio(self):
        self.assertAlmostEqual(bench.figures(self.values(80e-6, 40e-6), VDD)["ph_paths.ratio"], 2.0)

    def test_reference_path_without_current_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.figures(self.values(80e-6, 0.0), VDD)

    def test_steer_counts_toward_the_expected_result(self):
        values = self.values(80e-6, 40e-6)
        values["case0_steer"], values["case8_steer"] = 0.1, 0.1
        result = bench.figures(values, VDD)
        self.assertAlmostEqual(result["e01_full_match.steer_mv"], 100.0)
        self.assertAlmostEqual(result["e09_miss_bit7.steer_mv"], -100.0)

    def test_least_steer_over_the_evaluations(self):
        for early, late in ((0.03, 0.05), (0.05, 0.03)):
            with self.subTest(early=early, late=late):
                values = self.values(80e-6, 40e-6)
                values["case0_steer"], values["case19_steer"] = early, late
                result = bench.figures(values, VDD)
                self.assertAlmostEqual(result["steer_mv_min"], 1e3 * min(early, late))
                self.assertEqual(result["steer_mv_min_evaluation"], 1 if early < late else 20)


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


class GateNetlist(unittest.TestCase):
    def instance(self, gate):
        text, _ = bench.deck(TT, gate, BIT_SCHEMATIC, bench.Clock(bench.NOMINAL_SLEW_NS, write_end_ns=WRITE_END_NS))
        return [line for line in text.splitlines() if line.startswith("xsense ")]

    def test_schematic_order(self):
        self.assertEqual(self.instance(SCHEMATIC), ["xsense clk ml mlr match miss vdd 0 dcsl_sense_ph"])

    def test_ports_in_another_order_connect_by_name(self):
        self.assertEqual(bench.gate_ports(REORDERED), ["VSS", "MATCH", "CLK", "VDD", "MLR", "MISS", "ML"])
        self.assertEqual(self.instance(REORDERED), ["xsense 0 match clk vdd mlr miss ml dcsl_sense_ph"])

    def test_missing_port_fails(self):
        with self.assertRaisesRegex(characterise.CharacterisationError,
                                    "has ports CLK ML MATCH MISS VDD VSS, not CLK ML MLR MATCH MISS VDD VSS in any order"):
            bench.gate_ports(CASES / "missing_port.spice")

    def test_extra_port_fails(self):
        with self.assertRaisesRegex(characterise.CharacterisationError, "has ports CLK ML MLR MATCH MISS VDD VSS ENL, not"):
            bench.gate_ports(CASES / "extra_port.spice")

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(characterise.CharacterisationError, "cannot read .*absent.spice"):
            bench.gate_ports(CASES / "absent.spice")

    def test_netlist_cut_short_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            truncated = Path(folder) / "truncated.spice"
            truncated.write_text("".join(SCHEMATIC.read_text().splitlines(keepends=True)[:12]))
            with self.assertRaisesRegex(bench.BenchError, "no complete .subckt dcsl_sense_ph"):
                bench.gate_ports(truncated)

    def test_binary_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            garbled = Path(folder) / "garbled.spice"
            garbled.write_bytes(bytes(range(128, 256)) * 4)
            with self.assertRaisesRegex(characterise.CharacterisationError, "not a text netlist"):
                bench.gate_ports(garbled)

    def test_unnamed_probe_net_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            unnamed = Path(folder) / "unnamed.spice"
            unnamed.write_text(REORDERED.read_text().replace(" ENL ", " a_412_88# "))
            with self.assertRaisesRegex(bench.BenchError, "no net ENL"):
                bench.gate_ports(unnamed)


class Deck(unittest.TestCase):
    def test_path_deck_is_sourced_by_its_full_path(self):
        # ngspice runs in the run folder, so a path relative to the project would not be found there
        text, _ = bench.deck(TT, SCHEMATIC, BIT_SCHEMATIC, bench.Clock(bench.NOMINAL_SLEW_NS, write_end_ns=WRITE_END_NS),
                             paths=Path("build/bench/relative/paths.sp"))
        sourced = [line for line in text.splitlines() if line.startswith("source ")]
        self.assertEqual(sourced, [f"source {Path('build/bench/relative/paths.sp').resolve()}"])


class Offsets(unittest.TestCase):
    def test_source_raises_the_gate_of_the_named_device(self):
        lines = bench.offset_gate(SCHEMATIC, {"XT5": 10.0, "XT2": -5.0}).splitlines()
        self.assertIn("XT5 OUT OUTB_shifted_xt5 A VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=6", lines)
        self.assertIn("v_offset_xt5 OUTB_shifted_xt5 OUTB 0.01", lines)
        self.assertIn("v_offset_xt2 OUTB_shifted_xt2 OUTB -0.005", lines)
        self.assertEqual(sum("shifted" in line for line in lines), 4)

    def test_unknown_device_fails(self):
        with self.assertRaisesRegex(bench.BenchError, "no device XT99 to offset"):
            bench.offset_gate(SCHEMATIC, {"XT5": 10.0, "XT99": 10.0})

    def test_pair_without_a_value_fails(self):
        with self.assertRaisesRegex(bench.BenchError, "is not DEVICE=MV"):
            bench.read_offsets(["XT5"])
        with self.assertRaisesRegex(bench.BenchError, "is not DEVICE=MV"):
            bench.read_offsets(["XT5=ten"])

    def test_pair_without_a_device_fails(self):
        with self.assertRaisesRegex(bench.BenchError, "names no device"):
            bench.read_offsets(["=10"])

    def test_names_are_upper_case(self):
        self.assertEqual(bench.read_offsets(["xt5=10", "XT8=-2.5"]), {"XT5": 10.0, "XT8": -2.5})


class SerialPool:
    """Runs the jobs in this process, in order."""
    def __init__(self, max_workers):
        pass

    def __enter__(self):
        return self

    def __exit__(self, *details):
        return False

    def map(self, function, jobs):
        return [function(job) for job in jobs]


class Main(unittest.TestCase):
    def run_main(self, arguments):
        """Exit status, printed lines and the gate and path deck of each run, with measure standing in for ngspice."""
        calls = []

        def measure(corner, gate, bit_schematic, clock, folder, paths=None, seed=None):
            calls.append((corner["name"], Path(gate), paths))
            values = run_values(corner["vdd"])
            if paths:
                values.update({"mismatch_path": 80e-6, "reference_path": 40e-6})
            return values, 1.0

        stdout, stderr = io.StringIO(), io.StringIO()
        with tempfile.TemporaryDirectory() as folder, \
                mock.patch.object(bench, "ProcessPoolExecutor", SerialPool), mock.patch.object(bench, "measure", measure), \
                contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
            status = bench.main([*arguments, "--work", folder, "--jobs", "1"])
        return status, stdout.getvalue().splitlines(), stderr.getvalue(), calls

    def test_other_gate_runs_without_path_study(self):
        status, lines, _, calls = self.run_main(["--gate-netlist", str(REORDERED)])
        self.assertEqual(status, 0)
        self.assertEqual(calls, [("tt", REORDERED, None), ("ss", REORDERED, None)])
        self.assertIn(f"gate_netlist = {REORDERED}", lines)
        self.assertIn("ph_paths not run, since the path study needs the named devices of the gate schematic", lines)
        self.assertFalse([line for line in lines if "ph_paths." in line], lines)

    def test_sigma_comes_from_the_schematic(self):
        sigma = f"latch_sigma_mv = {bench.latch_sigma_mv(SCHEMATIC):.2f}"
        with tempfile.TemporaryDirectory() as folder:
            renamed = Path(folder) / "renamed.spice"
            renamed.write_text(REORDERED.read_text().replace("XT6 ", "X6 "))
            _, lines, _, _ = self.run_main(["--gate-netlist", str(renamed)])
            self.assertIn(sigma, lines)
            with self.assertRaisesRegex(bench.BenchError, "no device XT6"):
                bench.latch_sigma_mv(renamed)

    def test_schematic_as_gate_keeps_the_path_study(self):
        status, lines, _, calls = self.run_main(["--gate-netlist", str(SCHEMATIC)])
        self.assertEqual(status, 0)
        self.assertEqual([(name, gate) for name, gate, _ in calls], [("tt", SCHEMATIC), ("ss", SCHEMATIC)])
        self.assertTrue(all(paths for _, _, paths in calls), calls)
        self.assertIn("tt.ph_paths.ratio = 2.00", lines)

    def test_samples_of_another_gate_are_refused(self):
        status, lines, errors, calls = self.run_main(["--gate-netlist", str(REORDERED), "--samples", "2"])
        self.assertEqual((status, lines, calls), (1, [], []))
        self.assertEqual(errors.splitlines(), [f"ph_word_schematic: --samples runs on the gate schematic only, not on {REORDERED}"])

    def test_offset_runs_a_shifted_copy_without_path_study(self):
        status, lines, _, calls = self.run_main(["--offset", "XT5=10"])
        self.assertEqual(status, 0)
        self.assertEqual([(name, gate.name, paths) for name, gate, paths in calls],
                         [("tt", "dcsl_sense_ph_offset.spice", None), ("ss", "dcsl_sense_ph_offset.spice", None)])
        self.assertIn("offset_mv.XT5 = 10", lines)
        self.assertIn("ph_paths not run, since the offsets change the paths", lines)

    def test_offset_of_another_gate_is_refused(self):
        status, lines, errors, calls = self.run_main(["--gate-netlist", str(REORDERED), "--offset", "XT5=10"])
        self.assertEqual((status, lines, calls), (1, [], []))
        self.assertIn("--offset runs on the gate schematic only", errors)

    def test_offset_with_samples_is_refused(self):
        status, lines, errors, calls = self.run_main(["--offset", "XT5=10", "--samples", "2"])
        self.assertEqual((status, lines, calls), (1, [], []))
        self.assertIn("--offset runs on the gate schematic only, and without --samples", errors)

    def test_offset_of_an_unknown_device_is_refused(self):
        status, lines, errors, calls = self.run_main(["--offset", "XT99=10"])
        self.assertEqual((status, lines, calls), (1, [], []))
        self.assertIn("has no device XT99 to offset", errors)

    def test_gate_with_an_extra_port_stops_the_bench(self):
        status, lines, errors, calls = self.run_main(["--gate-netlist", str(CASES / "extra_port.spice")])
        self.assertEqual((status, lines, calls), (1, [], []))
        self.assertEqual(len(errors.splitlines()), 1)
        self.assertIn("extra_port.spice: dcsl_sense_ph has ports", errors)


class Simulation(unittest.TestCase):
    def test_swapped_outputs_fail_every_evaluation(self):
        with tempfile.TemporaryDirectory() as folder:
            swapped = planted.patched(CASES / "swapped_outputs.patch", Path(folder) / "source")
            values, _ = bench.measure(TT, swapped, BIT_SCHEMATIC,
                                      bench.Clock(bench.NOMINAL_SLEW_NS, write_end_ns=WRITE_END_NS), ngspice.prepare(folder))
        wrong = bench.wrong_evaluations(values, VDD)
        self.assertEqual(len(wrong), len(bench.CASES))
        self.assertTrue(all("MATCH" in line and "MISS" in line for line in wrong), wrong)


if __name__ == "__main__":
    unittest.main()
