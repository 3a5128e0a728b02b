import os
import unittest
from pathlib import Path

import liberty
import ngspice

ROOT = Path(__file__).resolve().parent.parent.parent
DECK = ROOT / "tests" / "cases" / "char" / "inv_x1_point.sp"
NETLIST = ROOT / "build" / "extracted" / "inv_x1.spice"
TYPICAL = ROOT / "lib" / "cisla_tt_1p20V_25C.lib"
VDD = 1.2
SLEW_INDEX, LIGHT, MID, HEAVY = 2, 0, 2, 4
LOADS = {LIGHT: 1e-15, MID: 12e-15, HEAVY: 75e-15}


def inverter_tables():
    library = liberty.read(TYPICAL.read_text())
    cell = next(group for group in liberty.groups(library, "cell") if group["arguments"] == ["inv_x1"])
    output = next(pin for pin in liberty.groups(cell, "pin") if pin["arguments"] == ["Y"])
    timing = liberty.groups(output, "timing")[0]
    power = liberty.groups(output, "internal_power")[0]
    found = {kind: liberty.values(liberty.groups(timing, kind)[0]) for kind in ("cell_rise", "cell_fall")}
    found |= {kind: liberty.values(liberty.groups(power, kind)[0]) for kind in ("rise_power", "fall_power")}
    index = liberty.groups(timing, "cell_rise")[0]["attributes"]
    found["slews"] = [float(v) for v in index["index_1"][0].split(",")]
    found["loads"] = [float(v) for v in index["index_2"][0].split(",")]
    return found


class SecondDeck(unittest.TestCase):
    """The committed typical Liberty against a deck written apart from the characteriser."""

    @classmethod
    def setUpClass(cls):
        if not NETLIST.exists():
            raise FileNotFoundError(f"{NETLIST} is missing; make views writes it")
        deck = DECK.read_text().replace("KIT", os.environ.get("PDK_ROOT", "")).replace("NETLIST", str(NETLIST))
        names = ["input_rise", "input_fall", "output_fall", "output_rise", "charge_light", "charge_mid", "charge_heavy"]
        text, _ = ngspice.run(ROOT / "build" / "char" / "crosscheck", "inv_x1_point", deck)
        cls.values = ngspice.parse(text, names)
        cls.tables = inverter_tables()

    def test_point_is_the_table_centre(self):
        self.assertAlmostEqual(self.tables["slews"][SLEW_INDEX], 0.12)
        self.assertAlmostEqual(self.tables["loads"][MID] * 1e-12, LOADS[MID])

    def test_delays_agree_and_a_swap_would_not(self):
        fall = (self.values["output_fall"] - self.values["input_rise"]) * 1e9
        rise = (self.values["output_rise"] - self.values["input_fall"]) * 1e9
        table_rise = self.tables["cell_rise"][SLEW_INDEX][MID]
        table_fall = self.tables["cell_fall"][SLEW_INDEX][MID]
        print(f"\ninv_x1 cell_rise: Liberty {table_rise * 1e3:.2f} ps, deck {rise * 1e3:.2f} ps")
        print(f"inv_x1 cell_fall: Liberty {table_fall * 1e3:.2f} ps, deck {fall * 1e3:.2f} ps")
        self.assertLess(abs(table_rise / rise - 1), 0.02, f"cell_rise {table_rise} ns, deck {rise} ns")
        self.assertLess(abs(table_fall / fall - 1), 0.02, f"cell_fall {table_fall} ns, deck {fall} ns")
        self.assertGreater(abs(table_rise / fall - 1), 0.04, "rise and fall are too close for a swap to show")

    def test_supply_energy_grows_by_c_vdd_squared(self):
        energy = {key: -self.values[f"charge_{name}"] * VDD for key, name in ((LIGHT, "light"), (MID, "mid"), (HEAVY, "heavy"))}
        hand = (LOADS[HEAVY] - LOADS[MID]) * VDD ** 2
        print(f"\ninv_x1 supply energy from 12 to 75 fF: deck {(energy[HEAVY] - energy[MID]) * 1e15:.1f} fJ, "
              f"hand {hand * 1e15:.1f} fJ")
        self.assertLess(abs((energy[HEAVY] - energy[MID]) / hand - 1), 0.03)

    def test_internal_energy_plus_load_is_the_supply_energy(self):
        drawn = -self.values["charge_light"] * VDD
        internal = (self.tables["rise_power"][SLEW_INDEX][LIGHT] + self.tables["fall_power"][SLEW_INDEX][LIGHT]) * 1e-12
        load = LOADS[LIGHT] * VDD ** 2
        print(f"\ninv_x1 internal energy plus 1 fF load: Liberty {(internal + load) * 1e15:.2f} fJ, deck {drawn * 1e15:.2f} fJ")
        self.assertLess(abs((internal + load) / drawn - 1), 0.05, f"Liberty {internal + load} J, deck {drawn} J")
        self.assertGreater(abs((2 * internal + load) / drawn - 1), 0.15, "a doubled internal energy would pass")

    def test_internal_energy_leaves_the_load_out(self):
        light = self.tables["rise_power"][SLEW_INDEX][LIGHT] + self.tables["fall_power"][SLEW_INDEX][LIGHT]
        heavy = self.tables["rise_power"][SLEW_INDEX][HEAVY] + self.tables["fall_power"][SLEW_INDEX][HEAVY]
        swing = (LOADS[HEAVY] - LOADS[LIGHT]) * VDD ** 2 / 1e-12
        self.assertLess(abs(heavy - light), 0.1 * swing)


if __name__ == "__main__":
    unittest.main()
