import re
import unittest
from pathlib import Path

import ngspice
import ph_word_schematic as bench

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "tests" / "cases" / "char" / "paths_at_lines.sp"
SCHEMATIC = ROOT / "cells" / "dcsl_sense_ph" / "dcsl_sense_ph.spice"
BIT_SCHEMATIC = ROOT / "cells" / "cam_bit" / "cam_bit.spice"
FOLDER = ROOT / "build" / "char" / "crosscheck" / "paths"
TT = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 25}
TREE_LEGS = {"XT9": "ML", "XT11": "MLR"}
TOLERANCE = 0.01


def probed_gate(folder):
    """The gate schematic with a zero-volt source between each tree leg and its line."""
    text = SCHEMATIC.read_text()
    for device, line in TREE_LEGS.items():
        text, count = re.subn(rf"^({device} \S+ \S+) {line} ", rf"\1 {line}_TREE ", text, flags=re.M)
        if count != 1:
            raise ValueError(f"{SCHEMATIC}: no single {device} with its source on {line}")
    probes = "".join(f"v{line.lower()} {line}_TREE {line} 0\n" for line in TREE_LEGS.values())
    text, count = re.subn(r"^\.ends\b", probes + ".ends", text, count=1, flags=re.M)
    if count != 1:
        raise ValueError(f"{SCHEMATIC} has no .ends")
    gate = Path(folder) / "dcsl_sense_ph_probed.spice"
    gate.write_text(text)
    return gate


def line_currents(folder):
    """Currents in A that the tree sends into ML and MLR, and the CPU seconds of the run."""
    deck = (DECK.read_text().replace("KIT", str(ngspice.kit_root())).replace("BIT", str(BIT_SCHEMATIC))
            .replace("GATE", str(probed_gate(folder))))
    output, seconds = ngspice.run(folder, "paths_at_lines", deck)
    values = ngspice.parse(output, ["ml_current", "mlr_current"])
    return values["ml_current"], values["mlr_current"], seconds


def bench_figures(folder):
    """The bench's figures from its own word deck and path deck.

    We drop the word's transient, which takes about a minute. The path study is a circuit of its own that
    the deck sources after the transient, so no figure of it depends on the transient."""
    cell_copy = folder / f"{bench.CELL}_paths.spice"
    cell_copy.write_text(bench.paths_cell(SCHEMATIC))
    paths = folder / "paths.sp"
    paths.write_text(bench.paths_deck(TT, BIT_SCHEMATIC, cell_copy))
    text, _ = bench.deck(TT, SCHEMATIC, BIT_SCHEMATIC, bench.Clock(bench.NOMINAL_SLEW_NS, write_end_ns=bench.write_end_ns(TT)), paths)
    lines = text.splitlines()
    kept = [line for line in lines if not line.startswith("tran ")]
    if len(kept) != len(lines) - 1:
        raise ValueError(f"the word deck holds {len(lines) - len(kept)} tran lines, not one")
    output, seconds = ngspice.run(folder, "bench_paths", "\n".join(kept) + "\n")
    values = ngspice.parse(output, ["mismatch_path", "reference_path"])
    return bench.path_figures(values["mismatch_path"], values["reference_path"]), seconds


class LineCurrents(unittest.TestCase):
    """ph_paths of the schematic word against the currents read in ML and MLR at the tree."""

    def test_currents_and_ratio_agree_and_doubled_or_swapped_paths_would_not(self):
        folder = ngspice.prepare(FOLDER)
        mismatch, reference, _ = line_currents(folder)
        self.assertGreater(mismatch, 0, "no current flows from the tree into ML")
        self.assertGreater(reference, 0, "no current flows from the tree into MLR")
        ours = {"mismatch_ua": mismatch * 1e6, "reference_ua": reference * 1e6, "ratio": mismatch / reference}
        figures, _ = bench_figures(folder)
        print(f"\ndcsl_sense_ph mismatch path current into ML at tt: bench {figures['mismatch_ua']:.3f} uA, "
              f"lines {ours['mismatch_ua']:.3f} uA")
        print(f"dcsl_sense_ph reference path current into MLR at tt: bench {figures['reference_ua']:.3f} uA, "
              f"lines {ours['reference_ua']:.3f} uA")
        print(f"dcsl_sense_ph ratio of the paths at tt: bench {figures['ratio']:.4f}, lines {ours['ratio']:.4f}")

        for name, value in ours.items():
            with self.subTest(figure=name):
                self.assertLess(abs(figures[name] / value - 1), TOLERANCE, f"bench {figures[name]:.4g}, lines {value:.4g}")

        # Doubled and swapped figures
        for name in ("mismatch_ua", "reference_ua"):
            self.assertGreater(abs(2 * figures[name] / ours[name] - 1), TOLERANCE, f"a doubled {name} would pass")
        self.assertGreater(abs(figures["reference_ua"] / ours["mismatch_ua"] - 1), TOLERANCE, "swapped paths would pass")
        self.assertGreater(abs(figures["mismatch_ua"] / ours["reference_ua"] - 1), TOLERANCE, "swapped paths would pass")
        self.assertGreater(abs(1 / figures["ratio"] / ours["ratio"] - 1), TOLERANCE, "an inverted ratio would pass")


if __name__ == "__main__":
    unittest.main()
