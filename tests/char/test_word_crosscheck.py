import os
import re
import unittest
from pathlib import Path

import liberty
import ngspice
import test_word_constraints as constraints

ROOT = Path(__file__).resolve().parent.parent.parent
DECK = ROOT / "tests" / "cases" / "char" / "cam_word_point.sp"
NETLIST = ROOT / "build" / "extracted" / "cam_word.spice"
TYPICAL = ROOT / "lib" / "cisla_tt_1p20V_25C.lib"
CLOCK_INDEX, LOAD_INDEX, LINE_INDEX = 2, 2, 1
SEARCH_CLOCK_NS = 3.0
RAMP_NS = 1 / 0.6
PASS_MARGIN, FAIL_MARGIN = 0.010, 0.020
PUSHOUT = 0.1


def word_tables():
    library = liberty.read(TYPICAL.read_text())
    cell = next(group for group in liberty.groups(library, "cell") if group["arguments"] == ["cam_word"])
    pins = {pin["arguments"][0]: pin for pin in liberty.groups(cell, "pin")}

    def timing(pin, kind):
        return next(group for group in liberty.groups(pins[pin], "timing") if group["attributes"]["timing_type"] == [kind])

    def index(group, number):
        return [float(value) for value in group["attributes"][f"index_{number}"][0].split(",")]

    rise = liberty.groups(timing("MISS", "rising_edge"), "cell_rise")[0]
    fall = liberty.groups(timing("MISS", "falling_edge"), "cell_fall")[0]
    setup = timing("SL7", "setup_rising")
    return {"cell_rise": liberty.values(rise), "cell_fall": liberty.values(fall), "clocks": index(rise, 1), "loads": index(rise, 2),
            "setup_rise": liberty.values(liberty.groups(setup, "rise_constraint")[0]),
            "setup_fall": liberty.values(liberty.groups(setup, "fall_constraint")[0]),
            "lines": index(liberty.groups(setup, "rise_constraint")[0], 2)}


def measures(text):
    """{name: seconds, or None for a measure that found nothing}."""
    if not any(line.strip() == ngspice.END_MARK for line in text.splitlines()):
        raise ngspice.SimulationError("the output is cut short: no end mark")
    found = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", text, re.M):
        found[name] = None if value.lower().startswith("failed") else float(value)
    return found


class SecondDeck(unittest.TestCase):
    """The committed typical Liberty of cam_word against a deck written apart from the characteriser."""

    @classmethod
    def setUpClass(cls):
        if not NETLIST.exists():
            raise FileNotFoundError(f"{NETLIST} is missing; make views writes it")
        cls.tables = word_tables()
        setup = cls.tables["setup_rise"][0][LINE_INDEX]
        deck = DECK.read_text().replace("KIT", os.environ.get("PDK_ROOT", "")).replace("NETLIST", str(NETLIST))
        for name, gap in (("PASS", setup + PASS_MARGIN), ("FAIL", setup - FAIL_MARGIN)):
            middle = SEARCH_CLOCK_NS - gap
            deck = deck.replace(f"{name}_START", f"{middle - RAMP_NS / 2:.6f}n").replace(f"{name}_END", f"{middle + RAMP_NS / 2:.6f}n")
        text, _ = ngspice.run(ROOT / "build" / "char" / "crosscheck", "cam_word_point", deck)
        cls.values = measures(text)
        for name in ("clock_rise", "clock_fall", "miss_rise", "miss_fall", "search_clock", "reference_miss", "passing_match", "failing_match"):
            if cls.values.get(name) is None:
                raise ngspice.SimulationError(f"the deck gave no {name}")

    def test_point_is_where_the_tables_say(self):
        self.assertAlmostEqual(self.tables["clocks"][CLOCK_INDEX], 0.2)
        self.assertAlmostEqual(self.tables["loads"][LOAD_INDEX], 0.012)
        self.assertAlmostEqual(self.tables["clocks"][0], 0.01)
        self.assertAlmostEqual(self.tables["lines"][LINE_INDEX], 1.0)

    def test_delays_agree_and_a_swap_would_not(self):
        rise = (self.values["miss_rise"] - self.values["clock_rise"]) * 1e9
        fall = (self.values["miss_fall"] - self.values["clock_fall"]) * 1e9
        table_rise = self.tables["cell_rise"][CLOCK_INDEX][LOAD_INDEX]
        table_fall = self.tables["cell_fall"][CLOCK_INDEX][LOAD_INDEX]
        print(f"\ncam_word MISS cell_rise: Liberty {table_rise * 1e3:.1f} ps, deck {rise * 1e3:.1f} ps")
        print(f"cam_word MISS cell_fall: Liberty {table_fall * 1e3:.1f} ps, deck {fall * 1e3:.1f} ps")
        self.assertLess(abs(table_rise / rise - 1), 0.02, f"cell_rise {table_rise} ns, deck {rise} ns")
        self.assertLess(abs(table_fall / fall - 1), 0.02, f"cell_fall {table_fall} ns, deck {fall} ns")
        self.assertGreater(abs(table_rise / fall - 1), 0.04, "rise and fall are too close for a swap to show")

    def test_setup_holds_just_above_and_fails_just_below(self):
        clock = self.values["search_clock"]
        reference = self.values["reference_miss"] - clock
        passing = self.values.get("passing_miss")
        failing = self.values.get("failing_cross")
        print(f"\ncam_word SL7 setup of a rise: Liberty {self.tables['setup_rise'][0][LINE_INDEX] * 1e3:.1f} ps; undisturbed MISS "
              f"{reference * 1e12:.1f} ps after CLK, {'none' if passing is None else f'{(passing - clock) * 1e12:.1f} ps'} with SL7 "
              f"{PASS_MARGIN * 1e3:.0f} ps earlier, {'none' if failing is None else f'{(failing - clock) * 1e12:.1f} ps'} with SL7 "
              f"{FAIL_MARGIN * 1e3:.0f} ps later")
        self.assertIsNotNone(passing, "MISS never rose with SL7 just before the setup")
        self.assertLessEqual(passing - clock, (1 + PUSHOUT) * reference)
        self.assertLess(self.values["passing_match"], 0.12)
        disturbed = failing is None or failing - clock > (1 + PUSHOUT) * reference or self.values["failing_match"] > 0.6
        self.assertTrue(disturbed, "the evaluation was undisturbed with SL7 just after the setup")

    def test_a_doubled_or_swapped_setup_lies_outside_the_band(self):
        setup, other = self.tables["setup_rise"][0][LINE_INDEX], self.tables["setup_fall"][0][LINE_INDEX]
        band = PASS_MARGIN + FAIL_MARGIN
        self.assertGreater(abs(setup), band, "a doubled setup would pass")
        self.assertGreater(abs(setup - other), band, "a setup of the other edge would pass")


# FULL MATCH AFTER A MISS
CLOCK_SLEW = 0.01
LOADS = {"a": 0.001, "b": 0.012}
FIRST_RISE = 0.5
DECK_END = 8.0  # where the deck's transient stops, in ns
EXCESS_SHARE, EXCESS_FLOOR = 0.05, 0.002
RAIL_SHARE = 0.1


def bound(table):
    """The most a deck may give against a table that is the worst over the states of an arc."""
    return table + max(EXCESS_SHARE * table, EXCESS_FLOOR)


class MatchAfterMiss:
    """A full match with every bit searched, directly after a far-bit miss, CLK at the shortest phases that the
    corner's Liberty states at a CLK slew of 0.01 ns. MATCH's rise into 1 and 12 fF must not exceed the
    Liberty's rise_transition and cell_rise at that point by more than 5% or 2 ps."""

    at = None

    @classmethod
    def setUpClass(cls):
        cls.corner = constraints.corner(cls.at)
        cell = constraints.word_cell(constraints.liberty_file(cls.corner))
        pulses = constraints.timing(cell, "CLK", "min_pulse_width", "CLK")
        cls.high = constraints.grid_value(liberty.groups(pulses, "rise_constraint")[0], CLOCK_SLEW)
        cls.low = constraints.grid_value(liberty.groups(pulses, "fall_constraint")[0], CLOCK_SLEW)
        rising = constraints.timing(cell, "MATCH", "rising_edge", "CLK")
        cls.tables = {(kind, copy): constraints.grid_value(liberty.groups(rising, kind)[0], CLOCK_SLEW, load)
                      for kind in ("cell_rise", "rise_transition") for copy, load in LOADS.items()}

        # Edges at the stated phases
        second = FIRST_RISE + cls.high + cls.low
        cls.edges = {"RISE1": (FIRST_RISE, CLOCK_SLEW), "FALL1": (FIRST_RISE + cls.high, CLOCK_SLEW),
                     "KEY": (FIRST_RISE + cls.high + cls.low / 2, CLOCK_SLEW), "RISE2": (second, CLOCK_SLEW),
                     "FALL2": (second + cls.high, CLOCK_SLEW)}
        if second + cls.high + CLOCK_SLEW * RAMP_NS > DECK_END:
            raise ValueError(f"CLK phases of {cls.high} and {cls.low} ns run past the deck's {DECK_END} ns")
        text, _ = constraints.run("cam_word_match_after_miss", cls.edges, at=cls.corner)
        names = ["clock_rise", "first_fall", "second_fall"]
        names += [f"{figure}_{copy}" for copy in LOADS for figure in ("first_miss", "first_match", "second_miss", "low", "half", "high")]
        cls.values = constraints.measures(text, names, may_fail=tuple(f"high_{copy}" for copy in LOADS))

    def figures(self, copy):
        """(delay, transition) of MATCH's second rise in ns, or a failure where it never reached 80%."""
        high = self.values[f"high_{copy}"]
        self.assertIsNotNone(high, f"MATCH into {LOADS[copy] * 1e3:g} fF never reaches 80% at {self.at}")
        self.assertLess(high, self.values["second_fall"], f"MATCH into {LOADS[copy] * 1e3:g} fF reaches 80% after CLK falls")
        return (self.values[f"half_{copy}"] - self.values["clock_rise"]) * 1e9, (high - self.values[f"low_{copy}"]) * 1e9

    def compare(self, kind, position):
        print(f"\ncam_word full match after a far-bit miss at {self.at}, CLK {self.high:.3g} ns high and {self.low:.3g} ns low:")
        for copy, load in LOADS.items():
            figure, table = self.figures(copy)[position], self.tables[kind, copy]
            print(f"MATCH {kind} at {CLOCK_SLEW:g} ns, {load * 1e3:g} fF: Liberty {table * 1e3:.1f} ps, deck {figure * 1e3:.1f} ps, "
                  f"bound {bound(table) * 1e3:.1f} ps")
        for copy, load in LOADS.items():
            figure, table = self.figures(copy)[position], self.tables[kind, copy]
            with self.subTest(load=load):
                self.assertLessEqual(figure, bound(table), f"{kind} into {load * 1e3:g} fF at {self.at}")

    def test_first_search_misses_and_second_matches(self):
        supply = self.corner["vdd"]
        for copy in LOADS:
            with self.subTest(copy=copy):
                self.assertLess(self.values[f"first_miss_{copy}"], self.values["first_fall"])
                self.assertLess(self.values[f"first_match_{copy}"], RAIL_SHARE * supply)
                self.assertLess(self.values[f"second_miss_{copy}"], RAIL_SHARE * supply)

    def test_rise_transition_within_the_table(self):
        self.compare("rise_transition", 1)

    def test_delay_within_the_table(self):
        self.compare("cell_rise", 0)


class Bound(unittest.TestCase):
    def test_a_twentieth_over_the_table_just_passes(self):
        self.assertAlmostEqual(bound(0.1), 0.105)
        self.assertLessEqual(0.1049, bound(0.1))
        self.assertGreater(0.1051, bound(0.1))

    def test_two_picoseconds_over_a_short_table_just_pass(self):
        self.assertAlmostEqual(bound(0.03), 0.032)
        self.assertGreater(0.0321, bound(0.03))


class MatchAfterMissTypical(MatchAfterMiss, unittest.TestCase):
    at = "tt"


class MatchAfterMissSlow(MatchAfterMiss, unittest.TestCase):
    at = "ss"


if __name__ == "__main__":
    unittest.main()
