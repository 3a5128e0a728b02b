import unittest
from pathlib import Path

import characterise
import fo4
import ngspice

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "tests" / "cases" / "char" / "inv_x1_fanout.sp"
NETLIST = ROOT / "build" / "extracted" / "inv_x1.spice"
FOLDER = ROOT / "build" / "char" / "crosscheck" / "fo4"
TT = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 25}
NAMES = ["input_rise", "output_fall", "input_fall", "output_rise", "next_fall", "next_rise", "ground_charge"]
TOLERANCE = 0.03


def chain_figures(folder):
    """Delays in ps and energy per cycle in fJ of the measured stage of the chain, and the delays from its input
    to the next stage's output, whose edges have the input's sense."""
    deck = DECK.read_text().replace("KIT", str(ngspice.kit_root())).replace("NETLIST", str(NETLIST))
    values = ngspice.parse(ngspice.run(folder, "inv_x1_fanout", deck)[0], NAMES)
    fall = (values["output_fall"] - values["input_rise"]) * 1e12
    rise = (values["output_rise"] - values["input_fall"]) * 1e12
    figures = {"fall_ps": fall, "rise_ps": rise, "delay_ps": (fall + rise) / 2, "energy_fj": values["ground_charge"] * TT["vdd"] * 1e15}
    same_rise = (values["next_rise"] - values["input_rise"]) * 1e12
    same_fall = (values["next_fall"] - values["input_fall"]) * 1e12
    same_sense = {"fall_ps": same_rise, "rise_ps": same_fall, "delay_ps": (same_rise + same_fall) / 2}
    return figures, same_sense


class FanoutChain(unittest.TestCase):
    """FO4 delay and energy of inv_x1 from the FO4 bench against a chain in which every stage drives four."""

    def test_delays_and_energy_agree_and_doubled_or_wrong_sense_figures_would_not(self):
        if not NETLIST.exists():
            raise FileNotFoundError(f"{NETLIST} is missing; make views writes it")

        # Port order
        # The deck connects inv_x1 in the order of its schematic, so an extraction in another order stops the test.
        self.assertEqual(characterise.subckt_ports(NETLIST, "inv_x1"), ["A", "Y", "VDD", "VSS"])

        folder = ngspice.prepare(FOLDER)
        ours, same_sense = chain_figures(folder / "chain")
        cell = {"name": "inv_x1", "netlist": NETLIST, "ports": fo4.subckt_ports(NETLIST, "inv_x1")}
        figures = fo4.measure(TT, [cell], folder / "bench")["inv_x1"]
        print(f"\ninv_x1 FO4 rise at tt: bench {figures['rise_ps']:.2f} ps, chain {ours['rise_ps']:.2f} ps")
        print(f"inv_x1 FO4 fall at tt: bench {figures['fall_ps']:.2f} ps, chain {ours['fall_ps']:.2f} ps")
        print(f"inv_x1 FO4 delay at tt: bench {figures['delay_ps']:.2f} ps, chain {ours['delay_ps']:.2f} ps")
        print(f"inv_x1 FO4 energy per cycle at tt: bench {figures['energy_fj']:.2f} fJ, chain {ours['energy_fj']:.2f} fJ")
        for name, value in ours.items():
            with self.subTest(figure=name):
                self.assertLess(abs(figures[name] / value - 1), TOLERANCE, f"bench {figures[name]:.2f}, chain {value:.2f}")

        # Doubled figures and the wrong edge sense
        # In a chain that drives four everywhere inv_x1's rise and fall agree within a fraction of a percent, so
        # a swap of the two cannot move a figure. A delay taken from an input edge to the output edge of the
        # same sense, the next stage's, would.
        for name, value in ours.items():
            self.assertGreater(abs(2 * figures[name] / value - 1), TOLERANCE, f"a doubled {name} would pass")
        for name, value in same_sense.items():
            self.assertGreater(abs(figures[name] / value - 1), TOLERANCE, f"{name} of the same edge sense would pass")


if __name__ == "__main__":
    unittest.main()
