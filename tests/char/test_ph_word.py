import contextlib
import io
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import ngspice
import ph_paths
import ph_word as bench
import ph_word_schematic

VDD = 1.2
INNER_NETS = ("ml", "mlr", *(f"xsense_{net}" for net in ("out", "outb", "ent", "enl")),
              *(f"xbit{bit}_x{node}" for bit in range(bench.BITS) for node in range(4)))


def clean_values(vdd=VDD):
    """Every value of a run in which each output holds its rail and each lockout write takes."""
    values = {"ent_to_enl": 2.4e-10, "ml_max": 0.25, "mlr_max": 0.22}
    for index, case in enumerate(bench.CASES):
        match = case.match
        for output, level in (("match", match), ("miss", not match)):
            for kind in ("", "_top", "_bottom"):
                values[f"case{index}_{output}{kind}"] = level * vdd
        data = (bench.STORED >> bench.flipped_bit(index)) & 1
        values[f"case{index}_flipped"], values[f"case{index}_restored"] = (1 - data) * vdd, data * vdd
    for index, case in enumerate(bench.CASES):
        values[f"case{index}_steer"] = 0.1 if case.match else -0.1
    for index in ph_word_schematic.NAMED_CASES:
        values.update({f"case{index}_resolve": 1e-10, f"case{index}_delay": 5e-10})
    return values


def flat_word(folder, nets=INNER_NETS, extra=()):
    """A flat cam_word with a resistor on each inner net that the benches reach."""
    lines = [f".subckt {bench.CELL} {' '.join(bench.PORTS)}"]
    lines += [f"R{index} {net} VSS 1k" for index, net in enumerate(nets)] + list(extra) + [f".ends {bench.CELL}"]
    path = Path(folder) / "cells.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def header_line(section):
    return f".lib {ngspice.kit_root() / ngspice.MODEL_LIBRARY} {section}\n".encode()


def header(folder, section="mos_tt"):
    path = Path(folder) / "header.spice"
    path.write_bytes(header_line(section) + b".temp 25\n")
    return path


def environment(folder, netlist, header_path, seed=""):
    return {"SIGNOFF_DIR": str(Path(folder) / "run"), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_HEADER": str(header_path),
            "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": str(VDD), "SIGNOFF_SEED": seed}


def run(main, settings):
    """Exit status, printed lines and error lines of one bench run."""
    stdout, stderr = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
        status = main(settings)
    return status, stdout.getvalue().splitlines(), stderr.getvalue().splitlines()


class Lockout(unittest.TestCase):
    def test_clean_run_has_no_excursion(self):
        self.assertEqual(bench.figures(clean_values(), VDD)["lockout_mv"], "0")

    def test_excursion_just_past_the_limit_is_reported_as_such(self):
        values = clean_values()
        values["case4_miss_bottom"] = VDD - 0.1001
        printed = bench.figures(values, VDD)["lockout_mv"]
        self.assertEqual(printed, "100.1")
        self.assertGreater(float(printed), 100)

    def worst(self, first_match_mv, late_miss_mv):
        """Where the worst excursion lies and the printed figure, with MATCH sagging after the first
        evaluation and MISS after the eleventh."""
        values = clean_values()
        values["case0_match_bottom"] = VDD - first_match_mv / 1e3
        values["case10_miss_bottom"] = VDD - late_miss_mv / 1e3
        return max(bench.lockout_excursions(values, VDD))[1:], bench.figures(values, VDD)["lockout_mv"]

    def test_worst_is_a_late_miss_over_an_early_match(self):
        self.assertEqual(self.worst(30, 60), ((10, "MISS"), "60"))

    def test_worst_is_an_early_match_over_a_late_miss(self):
        self.assertEqual(self.worst(60, 30), ((0, "MATCH"), "60"))

    def test_low_output_lifted_or_high_output_overshooting_counts(self):
        values = clean_values()
        values["case1_match_top"] = 0.045
        values["case0_match_top"] = VDD + 0.02
        self.assertEqual(max(bench.lockout_excursions(values, VDD))[1:], (1, "MATCH"))
        self.assertEqual(bench.figures(values, VDD)["lockout_mv"], "45")

    def test_write_that_did_not_take_fails(self):
        values = clean_values()
        values["case3_flipped"] = values["case3_restored"]
        with self.assertRaisesRegex(bench.BenchError, "after evaluation 4, bit 3 was not flipped"):
            bench.figures(values, VDD)


class Inputs(unittest.TestCase):
    def failure(self, main=bench.main, netlist=None, header_text=None, seed=""):
        """The one error line of a run that must fail before ngspice."""
        with tempfile.TemporaryDirectory() as folder:
            path = header(folder, "mos_tt_mismatch" if seed else "mos_tt")
            if header_text is not None:
                path.write_bytes(header_text)
            status, lines, errors = run(main, environment(folder, netlist or flat_word(folder), path, seed))
        self.assertEqual((status, lines, len(errors)), (1, [], 1), errors)
        return errors[0]

    def test_missing_netlist_fails(self):
        self.assertIn("cannot read", self.failure(netlist=Path("/nonexistent/cells.spice")))

    def test_garbled_netlist_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            garbled = Path(folder) / "garbled.spice"
            garbled.write_bytes(bytes(range(128, 256)) * 4)
            self.assertIn("not a text netlist", self.failure(ph_paths.main, garbled))

    def test_netlist_cut_short_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = flat_word(folder)
            path.write_text(path.read_text().replace(".ends", "*"))
            self.assertIn("no complete .subckt cam_word", self.failure(netlist=path))

    def test_netlist_without_a_reached_net_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = flat_word(folder, [net for net in INNER_NETS if net != "xsense_enl"])
            self.assertIn("no net xsense_enl", self.failure(ph_paths.main, path))

    def test_missing_header_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            netlist = flat_word(folder)
            status, lines, errors = run(bench.main, environment(folder, netlist, Path(folder) / "absent.spice"))
        self.assertEqual((status, lines), (1, []))
        self.assertIn("cannot read the header", errors[0])

    def test_garbled_header_fails(self):
        self.assertIn("not a text header", self.failure(header_text=bytes(range(128, 256))))

    def test_sample_without_the_mismatch_section_fails(self):
        error = self.failure(header_text=header_line("mos_tt"), seed="3")
        self.assertIn("does not load section mos_tt_mismatch", error)

    def test_unset_variable_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            settings = environment(folder, flat_word(folder), header(folder))
            del settings["SIGNOFF_HEADER"]
            status, _, errors = run(bench.main, settings)
        self.assertEqual(status, 1)
        self.assertIn("SIGNOFF_HEADER not set", errors[0])


class WordNetlist(unittest.TestCase):
    def test_flat_and_hierarchical_names(self):
        with tempfile.TemporaryDirectory() as folder:
            flat = bench.Word(flat_word(folder))
            self.assertEqual(flat.node("OUT", "xsense"), "xdut.xsense_out")
            self.assertEqual(flat.node("ml"), "xdut.ml")
            path = Path(folder) / "schematic.spice"
            path.write_text(f".subckt {bench.CELL} {' '.join(bench.PORTS)}\nXsense CLK ML MLR MATCH MISS VDD VSS gate\n"
                            f".ends\n.subckt gate CLK ML MLR MATCH MISS VDD VSS\nR1 OUT VSS 1k\n.ends\n")
            hierarchical = bench.Word(path)
            self.assertEqual(hierarchical.node("out", "xsense"), "xdut.xsense.out")
            with self.assertRaisesRegex(bench.BenchError, "no net xsense.enl"):
                hierarchical.node("enl", "xsense")


class PathRatio(unittest.TestCase):
    def ratio(self, mismatch, reference):
        output = f"mismatch_path = {mismatch}\nreference_path = {reference}\n{ngspice.END_MARK}\n"
        with tempfile.TemporaryDirectory() as folder, mock.patch.object(ngspice, "run", return_value=(output, 1.0)):
            status, lines, _ = run(ph_paths.main, environment(folder, flat_word(folder), header(folder)))
        self.assertEqual(status, 0)
        return lines

    def test_mismatch_path_twice_the_reference(self):
        self.assertEqual(self.ratio(8e-05, 4e-05), ["mismatch_ua = 80.00", "reference_ua = 40.00", "ratio = 2"])

    def test_reference_path_the_stronger(self):
        self.assertEqual(self.ratio(3e-05, 7.5e-05), ["mismatch_ua = 30.00", "reference_ua = 75.00", "ratio = 0.4"])


class FailedSimulation(unittest.TestCase):
    def test_ngspice_error_fails_each_bench(self):
        for main in (bench.main, ph_paths.main):
            with self.subTest(main.__module__), tempfile.TemporaryDirectory() as folder:
                netlist = flat_word(folder, extra=["Xbroken ml VSS no_such_cell"])
                status, lines, errors = run(main, environment(folder, netlist, header(folder)))
                self.assertEqual((status, lines, len(errors)), (1, [], 1), errors)
                self.assertIn("ngspice", errors[0])


if __name__ == "__main__":
    unittest.main()
