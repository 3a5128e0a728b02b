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
NAMES = ["input_rise", "output_fall", "input_fall", "output_rise", "ground_charge"]
TOLERANCE = 0.03


def chain_figures(folder):
    """Delays in ps and energy per cycle in fJ of the measured stage of the chain."""
    deck = DECK.read_text().replace("KIT", str(ngspice.kit_root())).replace("NETLIST", str(NETLIST))
    values = ngspice.parse(ngspice.run(folder, "inv_x1_fanout", deck)[0], NAMES)
    fall = (values["output_fall"] - values["input_rise"]) * 1e12
    rise = (values["output_rise"] - values["input_fall"]) * 1e12
    return {"fall_ps": fall, "rise_ps": rise, "delay_ps": (fall + rise) / 2, "energy_fj": values["ground_charge"] * TT["vdd"] * 1e15}


class FanoutChain(unittest.TestCase):
    """FO4 delay and energy of inv_x1 from the FO4 bench against a chain in which every stage drives four."""

    def test_delays_and_energy_agree_and_doubled_or_swapped_figures_would_not(self):
        if not NETLIST.exists():
            raise FileNotFoundError(f"{NETLIST} is missing; make views writes it")

        # Port order
        # The deck connects inv_x1 in the order of its schematic, so an extraction in another order stops the test.
        self.assertEqual(characterise.subckt_ports(NETLIST, "inv_x1"), ["A", "Y", "VDD", "VSS"])

        folder = ngspice.prepare(FOLDER)
        ours = chain_figures(folder / "chain")
        cell = {"name": "inv_x1", "netlist": NETLIST, "ports": fo4.subckt_ports(NETLIST, "inv_x1")}
        figures = fo4.measure(TT, [cell], folder / "bench")["inv_x1"]
        for name, value in ours.items():
            with self.subTest(figure=name):
                self.assertLess(abs(figures[name] / value - 1), TOLERANCE, f"bench {figures[name]:.2f}, chain {value:.2f}")

        # Doubled and swapped figures
        for name, value in ours.items():
            self.assertGreater(abs(2 * figures[name] / value - 1), TOLERANCE, f"a doubled {name} would pass")
        swapped = {"fall_ps": figures["rise_ps"], "rise_ps": figures["fall_ps"]}
        self.assertGreater(max(abs(swapped[name] / ours[name] - 1) for name in swapped), TOLERANCE,
                           "rise and fall swapped would pass")


if __name__ == "__main__":
    unittest.main()
