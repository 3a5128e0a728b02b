import math
import re
import statistics
import unittest
from pathlib import Path
from unittest import mock

import ngspice
import ph_word_schematic as bench

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "tests" / "cases" / "char" / "latch_pairs.sp"
SCHEMATIC = ROOT / "cells" / "dcsl_sense_ph" / "dcsl_sense_ph.spice"
FOLDER = ROOT / "build" / "char" / "crosscheck" / "latch"
COPIES = 400
PAIRS = {"nmos": ("xn", "g6", "g7"), "pmos": ("xp", "g2", "g3")}
GATE_LINE = re.compile(r"^(x\d\.x\d\.x\d)\.(x[np])\.(g\d) = (\S+)$", re.M)

# Agreement band
# With n samples the sample sigma over the true sigma has a standard error of 1/sqrt(2(n-1)). The band is
# 3.29 of those, the two-sided 99.9% point, and the seed is fixed, so a pass stays a pass.
BAND = 3.29 / math.sqrt(2 * (COPIES - 1))


def device_sizes(lines, name):
    words = next((line.split() for line in lines if line.split()[:1] == [name]), None)
    if words is None:
        raise ValueError(f"no device {name}")
    return [words[5].lower(), *sorted(word.lower() for word in words if "=" in word)]


def offsets(folder):
    """Threshold offset in mV of each copy of each pair, first device less second."""
    output, _ = ngspice.run(folder, "latch_pairs", DECK.read_text().replace("KIT", str(ngspice.kit_root())))
    ngspice.parse(output, [])
    gates = {}
    for copy, pair, gate, value in GATE_LINE.findall(output):
        gates[copy, pair, gate] = float(value)
    copies = sorted({copy for copy, _, _ in gates})
    if len(copies) != COPIES or len(gates) != 4 * COPIES:
        raise ngspice.SimulationError(f"{len(gates)} gate voltages of {len(copies)} copies, not {4 * COPIES} of {COPIES}")
    return {kind: [(gates[copy, pair, first] - gates[copy, pair, second]) * 1e3 for copy in copies]
            for kind, (pair, first, second) in PAIRS.items()}


def formula_sigma_mv(kind):
    """latch_sigma_mv counting one pair only."""
    with mock.patch.dict(bench.LATCH_PAIRS, {kind: bench.LATCH_PAIRS[kind]}, clear=True):
        return bench.latch_sigma_mv(SCHEMATIC)


class LatchOffset(unittest.TestCase):
    """The latch offset sigma of the word bench against a Monte Carlo run of both latch pairs."""

    def test_each_pair_agrees_and_a_doubled_or_swapped_sigma_would_not(self):
        # Deck sizes
        # The copies must stay at the schematic's sizes, or the test would compare two different pairs.
        schematic = bench.subckt_lines(SCHEMATIC, bench.CELL)
        deck = DECK.read_text().splitlines()
        for device in ("XT6", "XT7", "XT2", "XT3"):
            self.assertEqual(device_sizes(deck, device.lower()), device_sizes(schematic, device), device)

        samples = {kind: statistics.stdev(values) for kind, values in offsets(ngspice.prepare(FOLDER)).items()}
        formula = {kind: formula_sigma_mv(kind) for kind in PAIRS}
        print(f"\ndcsl_sense_ph NMOS latch pair offset sigma: formula {formula['nmos']:.2f} mV, "
              f"Monte Carlo {samples['nmos']:.2f} mV over {COPIES} copies")
        print(f"dcsl_sense_ph PMOS latch pair offset sigma: formula {formula['pmos']:.2f} mV, "
              f"Monte Carlo {samples['pmos']:.2f} mV over {COPIES} copies")
        self.assertAlmostEqual(math.hypot(*formula.values()), bench.latch_sigma_mv(SCHEMATIC))
        for kind in PAIRS:
            with self.subTest(pair=kind):
                self.assertLess(abs(samples[kind] / formula[kind] - 1), BAND,
                                f"{COPIES} copies give {samples[kind]:.2f} mV, the formula {formula[kind]:.2f} mV")

        # Doubled and swapped sigmas
        for kind in PAIRS:
            self.assertGreater(abs(samples[kind] / (2 * formula[kind]) - 1), BAND, f"a doubled {kind} sigma would pass")
        self.assertGreater(abs(samples["nmos"] / formula["pmos"] - 1), BAND, "the PMOS sigma would pass for the NMOS pair")
        self.assertGreater(abs(samples["pmos"] / formula["nmos"] - 1), BAND, "the NMOS sigma would pass for the PMOS pair")


if __name__ == "__main__":
    unittest.main()
