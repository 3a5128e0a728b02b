import os
import re
import unittest
from pathlib import Path

import characterise
import liberty
import ngspice

ROOT = Path(__file__).resolve().parent.parent.parent
CASES = ROOT / "tests" / "cases" / "char"
NETLIST = ROOT / "build" / "extracted" / "cam_word.spice"
LIMITS = ROOT / "signoff" / "cisla.limits.toml"
TYPICAL = ROOT / "lib" / "cisla_tt_1p20V_25C.lib"
FOLDER = ROOT / "build" / "char" / "constraints"
VDD = 1.2
RAMP_PER_SLEW = 1 / 0.6
QUICK, SLOW = 0.01, 1.0
PUSHOUT = 0.1
RAIL_SHARE = 0.1
MARGIN = 0.010

# Fixed times of the decks, in ns
SEARCH_CLOCK = 0.2
WL_FALL = 1.233333
PULSE_RISE = 0.1
PULSE_FALLS = (1.5, 4.0)
DATA_LEAD = 0.3
LONGEST_PULSE = 1.0
BETWEEN = 0.2


# CORNERS
def corner(name):
    """A corner of the locked limits, with its name, process, vdd and temp."""
    found = {entry["name"]: entry for entry in ngspice.read_corners(LIMITS)}
    if name not in found:
        raise LookupError(f"{LIMITS} has no corner {name}")
    return found[name]


def corner_settings(at):
    """A deck's model SECTION, TEMPERATURE, SUPPLY and HALF the supply at a corner."""
    return {"SECTION": f"mos_{at['process']}", "TEMPERATURE": f"{at['temp']:g}", "SUPPLY": f"{at['vdd']:g}", "HALF": f"{at['vdd'] / 2:g}"}


def liberty_file(at):
    return ROOT / "lib" / f"cisla_{characterise.corner_label(at)}.lib"


# LIBERTY
def word_cell(path=TYPICAL):
    library = liberty.read(Path(path).read_text())
    return next(group for group in liberty.groups(library, "cell") if group["arguments"] == ["cam_word"])


def timing(cell, pin, kind, related):
    group = next(group for group in liberty.groups(cell, "pin") if group["arguments"] == [pin])
    found = [entry for entry in liberty.groups(group, "timing") if entry["attributes"]["timing_type"] == [kind]]
    if len(found) != 1:
        raise LookupError(f"{pin} has {len(found)} {kind} groups")
    if found[0]["attributes"]["related_pin"] != [related]:
        raise LookupError(f"{pin} {kind} is related to {found[0]['attributes']['related_pin']}, not {related}")
    return found[0]


def grid_value(group, *slews):
    """The table entry at the given index values, each of which must lie on its index."""
    position = []
    for number, slew in enumerate(slews, 1):
        index = [float(value) for value in group["attributes"][f"index_{number}"][0].split(",")]
        hits = [k for k, value in enumerate(index) if abs(value - slew) < 1e-9]
        if not hits:
            raise LookupError(f"{slew} ns is not on index_{number} ({index})")
        position.append(hits[0])
    values = liberty.values(group)
    return values[position[0]][position[1]] if len(position) == 2 else values[0][position[0]]


def constraint(cell, pin, kind, related, edge, *slews):
    """One figure of a constraint table in ns."""
    return grid_value(liberty.groups(timing(cell, pin, kind, related), f"{edge}_constraint")[0], *slews)


def wl_pulses(cell):
    group = timing(cell, "WL", "min_pulse_width", "WL")
    high = liberty.groups(group, "rise_constraint")
    if len(high) != 1 or liberty.groups(group, "fall_constraint"):
        raise LookupError("WL must state one high pulse and no low pulse")
    return high[0]


def interpolated(group, slew):
    """A one-dimensional table's value at a slew, linear between the neighbouring index points as a timing
    analysis reads it."""
    index = [float(value) for value in group["attributes"]["index_1"][0].split(",")]
    (values,) = liberty.values(group)
    if len(index) != len(values) or len(index) < 2 or sorted(index) != index:
        raise LookupError(f"index_1 ({index}) and values ({values}) do not make a table")
    if not index[0] <= slew <= index[-1]:
        raise LookupError(f"{slew} ns lies outside index_1 ({index})")
    k = max(position for position in range(len(index) - 1) if index[position] <= slew)
    share = (slew - index[k]) / (index[k + 1] - index[k])
    return values[k] + share * (values[k + 1] - values[k])


# DECKS
def ramp(middle, slew):
    """The start and end of a straight ramp whose 20 to 80% time is the slew, as PWL times."""
    half = slew * RAMP_PER_SLEW / 2
    return f"{middle - half:.6f}n", f"{middle + half:.6f}n"


def run(name, edges, at=None):
    """Runs a deck of tests/cases/char with each PREFIX_START and PREFIX_END filled from edges, a
    {prefix: (50% time in ns, slew in ns)}. A deck run at a corner also takes its model SECTION,
    TEMPERATURE, SUPPLY and HALF the supply. Returns (its output, the CPU seconds)."""
    if not NETLIST.exists():
        raise FileNotFoundError(f"{NETLIST} is missing; make views writes it")
    deck = (CASES / f"{name}.sp").read_text()
    filled = {"KIT": os.environ.get("PDK_ROOT", ""), "NETLIST": str(NETLIST)}
    if at is not None:
        filled |= corner_settings(at)
    for prefix, (middle, slew) in edges.items():
        filled[f"{prefix}_START"], filled[f"{prefix}_END"] = ramp(middle, slew)
    for key, value in filled.items():
        deck, count = re.subn(rf"\b{key}\b", value, deck)
        if not count:
            raise KeyError(f"{name}.sp has no {key}")
    return ngspice.run(FOLDER / (name if at is None else f"{name}_{at['name']}"), name, deck)


def measures(text, names, may_fail=()):
    """{name: value} of every named measure, None for one in may_fail that found nothing."""
    lines = text.splitlines()
    if not any(line.strip() == ngspice.END_MARK for line in lines):
        raise ngspice.SimulationError("the output is cut short: no end mark")
    for line in lines:
        excused = "meas" in line.lower() and any(re.search(rf"\b{name}\b", line) for name in may_fail)
        if ngspice.ERROR_LINE.search(line) and not excused:
            raise ngspice.SimulationError(f"ngspice reported: {line.strip()[:160]}")
    found = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", text, re.M):
        found[name.lower()] = None if value.lower().startswith("failed") else float(value)
    for name in may_fail:
        if name not in found and any(re.search(rf"\.meas\w*\s+tran\s+{name}\b.*failed", line, re.I) for line in lines):
            found[name] = None
    for name in names:
        if name not in found:
            raise ngspice.SimulationError(f"the deck gave no {name}")
        if found[name] is None and name not in may_fail:
            raise ngspice.SimulationError(f"measure {name} failed")
    return {name: found[name] for name in names}


def stored(values, prefix, vdd=VDD):
    """The bit that four DICE nodes hold, X0 and X2 its value and X1 and X3 its complement, or None
    where a node lies off its rail."""
    true = [values[f"{prefix}_x0"], values[f"{prefix}_x2"]]
    false = [values[f"{prefix}_x1"], values[f"{prefix}_x3"]]
    high, low = (1 - RAIL_SHARE) * vdd, RAIL_SHARE * vdd
    if all(v > high for v in true) and all(v < low for v in false):
        return 1
    if all(v < low for v in true) and all(v > high for v in false):
        return 0
    return None


# COMPARISON
def bracketed(figure, failing, passing):
    """Whether a stated limit agrees with a gap that failed and a longer one that passed."""
    return failing < figure <= passing


class KeyHold(unittest.TestCase):
    """The hold of a rise of SL7 after the CLK rise, both slews 0.01 ns, which the whole key sets there: every
    bit's SL and SLB swap after CLK, turning the matching key into one that differs in every bit, so the
    evaluation must still show the match of the key before it."""

    @classmethod
    def setUpClass(cls):
        cell = word_cell()
        cls.hold = constraint(cell, "SL7", "hold_rising", "CLK", "rise", QUICK, QUICK)
        cls.setup = constraint(cell, "SL7", "setup_rising", "CLK", "rise", QUICK, QUICK)
        cls.passing, cls.failing = cls.hold + MARGIN, cls.hold - MARGIN
        edges = {"PASS": (SEARCH_CLOCK + cls.passing, QUICK), "FAIL": (SEARCH_CLOCK + cls.failing, QUICK)}
        text, cls.seconds = run("cam_word_key_hold", edges)
        names = ["clock", "reference_match", "reference_miss", "passing_match", "passing_miss", "failing_match", "failing_miss"]
        cls.values = measures(text, names, may_fail=("failing_match",))
        cls.clock = cls.values["clock"]
        cls.reference = cls.values["reference_match"] - cls.clock

    def in_time(self, copy):
        match = self.values[f"{copy}_match"]
        return match is not None and match - self.clock <= (1 + PUSHOUT) * self.reference

    def result(self, copy, gap):
        match = self.values[f"{copy}_match"]
        shown = "never rises" if match is None else f"rises {(match - self.clock) * 1e12:.1f} ps after CLK"
        return (f"the key moving {gap * 1e3:.1f} ps after CLK: MATCH {shown} against {self.reference * 1e12:.1f} ps undisturbed, "
                f"MISS peaks at {self.values[f'{copy}_miss'] * 1e3:.1f} mV")

    def test_reference_matches(self):
        self.assertLess(self.values["reference_miss"], RAIL_SHARE * VDD)

    def test_matches_in_time_a_margin_after_the_hold(self):
        delay = (self.values["passing_match"] - self.clock) * 1e12
        limit = (1 + PUSHOUT) * self.reference * 1e12
        print(f"\ncam_word SL7 hold of a rise, both slews 0.01 ns: Liberty {self.hold * 1e3:.1f} ps")
        print(self.result("passing", self.passing))
        self.assertTrue(self.in_time("passing"), f"the key {self.passing * 1e3:.1f} ps after CLK: MATCH {delay:.1f} ps, limit {limit:.1f} ps")
        self.assertLess(self.values["passing_miss"], RAIL_SHARE * VDD)

    def test_fails_or_pushes_out_a_margin_short_of_it(self):
        print(f"\ncam_word SL7 hold of a rise, both slews 0.01 ns: Liberty {self.hold * 1e3:.1f} ps")
        print(self.result("failing", self.failing))
        wrong = self.values["failing_miss"] > RAIL_SHARE * VDD
        self.assertTrue(wrong or not self.in_time("failing"), f"the key {self.failing * 1e3:.1f} ps after CLK left the evaluation undisturbed")

    def test_doubled_or_setup_figure_is_refused(self):
        """The whole key sets the hold of both edges here, so a swap of rise and fall cannot move the figure,
        and the setup stands in for a swapped figure."""
        print(f"\ncam_word SL7 hold of a rise: Liberty {self.hold * 1e3:.1f} ps, doubled {2 * self.hold * 1e3:.1f} ps, "
              f"deck failing at {self.failing * 1e3:.1f} ps and passing at {self.passing * 1e3:.1f} ps")
        print(f"cam_word SL7 setup of a rise: Liberty {self.setup * 1e3:.1f} ps")
        self.assertTrue(bracketed(self.hold, self.failing, self.passing))
        self.assertFalse(bracketed(2 * self.hold, self.failing, self.passing))
        self.assertFalse(bracketed(self.setup, self.failing, self.passing))
        self.assertFalse(bracketed(-self.setup, self.failing, self.passing))


class WriteSetupHold(unittest.TestCase):
    """The setup and hold of a rise of BL0 to the fall of WL, WL slew 1 ns and BL slew 0.01 ns, where the
    rise and fall figures lie further apart than the two margins. A rise of BL0 writes a 1, so a setup
    copy must end at 1 from 0, and a hold copy must keep the 0 written before BL0 rose."""

    @classmethod
    def setUpClass(cls):
        cell = word_cell()
        cls.figures = {kind: {edge: constraint(cell, "BL0", f"{kind}_falling", "WL", edge, SLOW, QUICK) for edge in ("rise", "fall")}
                       for kind in ("setup", "hold")}
        cls.gaps = {kind: (cls.figures[kind]["rise"] - MARGIN, cls.figures[kind]["rise"] + MARGIN) for kind in ("setup", "hold")}
        setup_failing, setup_passing = cls.gaps["setup"]
        hold_failing, hold_passing = cls.gaps["hold"]
        edges = {"SETUP_PASSING": (WL_FALL - setup_passing, QUICK), "SETUP_FAILING": (WL_FALL - setup_failing, QUICK),
                 "HOLD_PASSING": (WL_FALL + hold_passing, QUICK), "HOLD_FAILING": (WL_FALL + hold_failing, QUICK)}
        text, cls.seconds = run("cam_word_write", edges)
        copies = ("setup_passing", "setup_failing", "hold_passing", "hold_failing")
        values = measures(text, [f"{copy}_{node}" for copy in copies for node in ("x0", "x1", "x2", "x3")])
        cls.bits = {copy: stored(values, copy) for copy in copies}

    def show(self, kind):
        figure = self.figures[kind]["rise"]
        print(f"\ncam_word BL0 {kind} of a rise to the WL fall, WL slew 1 ns, BL slew 0.01 ns: Liberty {figure * 1e3:.1f} ps")
        for copy, gap in zip(("failing", "passing"), self.gaps[kind]):
            bit = self.bits[f"{kind}_{copy}"]
            after = gap if kind == "hold" else -gap
            print(f"BL0 rising {abs(after) * 1e3:.1f} ps {'after' if after >= 0 else 'before'} WL falls: "
                  f"bit 0 {'ends off its rails' if bit is None else f'ends at {bit}'}")

    def test_setup_writes_a_margin_inside_and_not_outside(self):
        self.show("setup")
        self.assertEqual(self.bits["setup_passing"], 1, f"BL0 rising {self.gaps['setup'][1] * 1e3:.1f} ps before WL")
        self.assertNotEqual(self.bits["setup_failing"], 1, f"BL0 rising {self.gaps['setup'][0] * 1e3:.1f} ps before WL")

    def test_hold_keeps_a_margin_inside_and_not_outside(self):
        self.show("hold")
        self.assertEqual(self.bits["hold_passing"], 0, f"BL0 rising {self.gaps['hold'][1] * 1e3:.1f} ps after WL")
        self.assertNotEqual(self.bits["hold_failing"], 0, f"BL0 rising {self.gaps['hold'][0] * 1e3:.1f} ps after WL")

    def test_doubled_or_other_edge_figures_are_refused(self):
        for kind in ("setup", "hold"):
            failing, passing = self.gaps[kind]
            figure, other = self.figures[kind]["rise"], self.figures[kind]["fall"]
            lead = "\n" if kind == "setup" else ""
            print(f"{lead}cam_word BL0 {kind} of a rise: Liberty {figure * 1e3:.1f} ps, doubled {2 * figure * 1e3:.1f} ps, "
                  f"deck failing at {failing * 1e3:.1f} ps and passing at {passing * 1e3:.1f} ps")
            print(f"cam_word BL0 {kind} of a fall: Liberty {other * 1e3:.1f} ps")
            self.assertTrue(bracketed(figure, failing, passing))
            self.assertFalse(bracketed(2 * figure, failing, passing), f"a doubled {kind}")
            self.assertFalse(bracketed(other, failing, passing), f"the {kind} of a fall")

    def test_setup_and_hold_are_not_swapped(self):
        setup_failing, setup_passing = self.gaps["setup"]
        hold_failing, hold_passing = self.gaps["hold"]
        print(f"\ncam_word BL0 setup of a rise: Liberty {self.figures['setup']['rise'] * 1e3:.1f} ps, "
              f"hold deck failing at {hold_failing * 1e3:.1f} ps and passing at {hold_passing * 1e3:.1f} ps")
        print(f"cam_word BL0 hold of a rise: Liberty {self.figures['hold']['rise'] * 1e3:.1f} ps, "
              f"setup deck failing at {setup_failing * 1e3:.1f} ps and passing at {setup_passing * 1e3:.1f} ps")
        self.assertFalse(bracketed(self.figures["hold"]["rise"], setup_failing, setup_passing))
        self.assertFalse(bracketed(self.figures["setup"]["rise"], hold_failing, hold_passing))


class WordLinePulse(unittest.TestCase):
    """The shortest WL high pulse at a WL slew of 0.01 ns, every bit's data the opposite of what it holds.
    WL states no low pulse, so the figure of the other slew stands in for a swapped figure."""

    @classmethod
    def setUpClass(cls):
        table = wl_pulses(word_cell())
        cls.width, cls.other = grid_value(table, QUICK), grid_value(table, SLOW)
        cls.passing, cls.failing = cls.width + MARGIN, cls.width - MARGIN
        edges = {"PASSING": (PULSE_RISE + cls.passing, QUICK), "FAILING": (PULSE_RISE + cls.failing, QUICK)}
        text, cls.seconds = run("cam_word_pulse", edges)
        copies = ("passing", "failing")
        values = measures(text, [f"{copy}_bit{bit}_{node}" for copy in copies for bit in range(8) for node in ("x0", "x1", "x2", "x3")])
        cls.words = {copy: [stored(values, f"{copy}_bit{bit}") for bit in range(8)] for copy in copies}

    def show(self, copy, width):
        held = "".join("x" if bit is None else str(bit) for bit in self.words[copy])
        print(f"\ncam_word WL high pulse, WL slew 0.01 ns: Liberty {self.width * 1e3:.1f} ps")
        print(f"a WL pulse of {width * 1e3:.1f} ps leaves bits 0 to 7 at {held}, against 01010101 written (x off its rails)")

    def test_a_longer_pulse_writes_every_bit(self):
        self.show("passing", self.passing)
        self.assertEqual(self.words["passing"], [0, 1] * 4, f"a WL pulse of {self.passing * 1e3:.1f} ps")

    def test_a_shorter_pulse_misses_a_bit(self):
        self.show("failing", self.failing)
        self.assertNotEqual(self.words["failing"], [0, 1] * 4, f"a WL pulse of {self.failing * 1e3:.1f} ps")

    def test_doubled_or_other_slew_pulse_is_refused(self):
        print(f"\ncam_word WL high pulse, WL slew 0.01 ns: Liberty {self.width * 1e3:.1f} ps, doubled {2 * self.width * 1e3:.1f} ps, "
              f"deck failing at {self.failing * 1e3:.1f} ps and passing at {self.passing * 1e3:.1f} ps")
        print(f"cam_word WL high pulse, WL slew 1 ns: Liberty {self.other * 1e3:.1f} ps")
        self.assertTrue(bracketed(self.width, self.failing, self.passing))
        self.assertFalse(bracketed(2 * self.width, self.failing, self.passing))
        self.assertFalse(bracketed(self.other, self.failing, self.passing))


class LateMoves:
    """The full match of the word 0x72 with the whole key moving after the CLK rise, or a write of the
    complement word starting then, each at the least time that the corner's Liberty allows, all slews
    0.01 ns. Every pin moves at once and each meets its own limit, so the key moves at the latest hold of
    its edges and settles at the earliest setup. The evaluation must still show the full match."""

    at = None
    STORED = [(0x72 >> bit) & 1 for bit in range(8)]
    COPIES = ("key_hold", "key_setup", "write")
    DATA_LEAD = 0.1
    WRITE_WIDTH = 0.6

    @classmethod
    def setUpClass(cls):
        cls.corner = corner(cls.at)
        cls.vdd = cls.corner["vdd"]
        cell = word_cell(liberty_file(cls.corner))
        cls.hold = max(constraint(cell, pin, "hold_rising", "CLK", edge, QUICK, QUICK) for pin, edge in cls.moves("match", "miss"))
        cls.setup = min(-constraint(cell, pin, "setup_rising", "CLK", edge, QUICK, QUICK) for pin, edge in cls.moves("miss", "match"))
        cls.write_after = cls.word_line_hold(cell)
        write = SEARCH_CLOCK + (cls.write_after or 0.0)
        edges = {"KEY_HOLD": (SEARCH_CLOCK + cls.hold, QUICK), "KEY_SETUP": (SEARCH_CLOCK + cls.setup, QUICK),
                 "DATA": (write - cls.DATA_LEAD, QUICK), "WRITE": (write, QUICK), "WRITE_FALL": (write + cls.WRITE_WIDTH, QUICK)}
        text, cls.seconds = run("cam_word_late_moves", edges, cls.corner)
        names = ["clock"] + [f"{copy}_{output}" for copy in ("reference", *cls.COPIES) for output in ("match", "miss")]
        cls.values = measures(text, names, may_fail=tuple(f"{copy}_match" for copy in cls.COPIES))
        cls.clock = cls.values["clock"]
        cls.reference = cls.values["reference_match"] - cls.clock

    @classmethod
    def moves(cls, before, after):
        """(pin, edge) of every search line that moves from one key to the other, match or miss."""
        found = []
        for bit, value in enumerate(cls.STORED):
            levels = {"match": (value, 1 - value), "miss": (1 - value, value)}
            for line, start, end in zip(("SL", "SLB"), levels[before], levels[after]):
                if start != end:
                    found.append((f"{line}{bit}", "rise" if end else "fall"))
        return found

    @staticmethod
    def word_line_hold(cell):
        """The least time from the CLK rise to WL rising, or None where the Liberty states none."""
        group = next(group for group in liberty.groups(cell, "pin") if group["arguments"] == ["WL"])
        found = [entry for entry in liberty.groups(group, "timing")
                 if entry["attributes"]["timing_type"] == ["hold_rising"] and entry["attributes"]["related_pin"] == ["CLK"]]
        if not found:
            return None
        return grid_value(liberty.groups(found[0], "rise_constraint")[0], QUICK, QUICK)

    def result(self, copy):
        match = self.values[f"{copy}_match"]
        shown = "never rises" if match is None else f"rises {(match - self.clock) * 1e12:.1f} ps after CLK"
        return (f"MATCH {shown} against {self.reference * 1e12:.1f} ps undisturbed, "
                f"MISS peaks at {self.values[f'{copy}_miss'] * 1e3:.1f} mV")

    def evaluates(self, copy):
        match = self.values[f"{copy}_match"]
        in_time = match is not None and match - self.clock <= (1 + PUSHOUT) * self.reference
        return in_time and self.values[f"{copy}_miss"] < RAIL_SHARE * self.vdd

    def test_reference_matches(self):
        print(f"\ncam_word full match of 0x72 at {self.at}: {self.result('reference')}")
        self.assertLess(self.values["reference_miss"], RAIL_SHARE * self.vdd)

    def test_whole_key_turning_to_a_miss_at_the_hold(self):
        print(f"\ncam_word at {self.at}: every search line moves {self.hold * 1e3:.1f} ps after CLK, the latest hold of its edges")
        print(self.result("key_hold"))
        self.assertTrue(self.evaluates("key_hold"), self.result("key_hold"))

    def test_whole_key_settling_on_the_match_at_the_setup(self):
        print(f"\ncam_word at {self.at}: every search line moves {self.setup * 1e3:.1f} ps after CLK, the earliest setup of its edges")
        print(self.result("key_setup"))
        self.assertTrue(self.evaluates("key_setup"), self.result("key_setup"))

    def test_write_of_the_complement_word_at_the_least_time_after_clock(self):
        stated = "states none" if self.write_after is None else f"{self.write_after * 1e3:.1f} ps"
        print(f"\ncam_word at {self.at}: WL rises to write the complement word, least time after CLK {stated}")
        print(self.result("write"))
        self.assertIsNotNone(self.write_after, "the Liberty states no least time from the CLK rise to WL rising")
        self.assertTrue(self.evaluates("write"), self.result("write"))


class LateMovesTypical(LateMoves, unittest.TestCase):
    at = "tt"


class LateMovesSlow(LateMoves, unittest.TestCase):
    at = "ss"


class TableReading(unittest.TestCase):
    def table(self, index, values):
        return {"kind": "rise_constraint", "arguments": ["t"], "groups": [],
                "attributes": {"index_1": [", ".join(map(str, index))], "values": [", ".join(map(str, values))]}}

    def test_linear_between_neighbours_and_exact_on_points(self):
        table = self.table([0.01, 0.1, 1.0], [0.06, 0.2, 0.8])
        self.assertAlmostEqual(interpolated(table, 0.1), 0.2)
        self.assertAlmostEqual(interpolated(table, 0.55), 0.5)
        self.assertAlmostEqual(interpolated(table, 0.055), 0.13)
        self.assertAlmostEqual(interpolated(table, 1.0), 0.8)

    def test_slew_outside_the_index_fails(self):
        with self.assertRaisesRegex(LookupError, "outside"):
            interpolated(self.table([0.01, 1.0], [0.06, 0.8]), 1.01)

    def test_garbled_table_fails(self):
        for index, values in (([1.0, 0.01], [0.8, 0.06]), ([0.01, 1.0], [0.06]), ([0.01], [0.06])):
            with self.subTest(index=index), self.assertRaisesRegex(LookupError, "do not make a table"):
                interpolated(self.table(index, values), 0.5)


class PulseBetweenSlews:
    """The shortest WL high pulse at a WL slew of 0.2 ns, between the index points of the table, read from the
    table as a timing analysis reads it. The pulse writes the complement of the stored word and then the word
    again, each bit's data set 0.3 ns before WL rises, and each write must take every bit."""

    at = None

    @classmethod
    def setUpClass(cls):
        cls.corner = corner(cls.at)
        cls.vdd = cls.corner["vdd"]
        table = wl_pulses(word_cell(liberty_file(cls.corner)))
        cls.index = table["attributes"]["index_1"][0]
        cls.width = interpolated(table, BETWEEN)
        if not 0 < cls.width <= LONGEST_PULSE:
            raise ValueError(f"a WL pulse of {cls.width * 1e3:.1f} ps does not fit the deck's times")
        first, second = PULSE_FALLS
        edges = {"FIRST_RISE": (first - cls.width, BETWEEN), "FIRST_FALL": (first, BETWEEN),
                 "DATA": (second - cls.width - DATA_LEAD, QUICK),
                 "SECOND_RISE": (second - cls.width, BETWEEN), "SECOND_FALL": (second, BETWEEN)}
        text, cls.seconds = run("cam_word_pulse_slew", edges, at=cls.corner)
        writes = ("first", "second")
        names = [f"{write}_{mark}" for write in writes for mark in ("rise", "fall", "peak")]
        names += [f"{write}_bit{bit}_{node}" for write in writes for bit in range(8) for node in ("x0", "x1", "x2", "x3")]
        cls.values = measures(text, names)
        cls.words = {write: [stored(cls.values, f"{write}_bit{bit}", cls.vdd) for bit in range(8)] for write in writes}

    def show(self, write, wanted):
        held = "".join("x" if bit is None else str(bit) for bit in self.words[write])
        pulse = (self.values[f"{write}_fall"] - self.values[f"{write}_rise"]) * 1e12
        if write == "first":
            print(f"\ncam_word WL high pulse at {self.at}, WL slew {BETWEEN:g} ns: Liberty {self.width * 1e3:.1f} ps "
                  f"between its index points {self.index} ns")
        print(f"the {write} write, a pulse of {pulse:.1f} ps at 50% peaking at {self.values[f'{write}_peak']:.3f} V, "
              f"leaves bits 0 to 7 at {held}, against {wanted} written (x off its rails)")

    def test_the_deck_pulses_at_the_stated_width(self):
        for write in ("first", "second"):
            pulse = self.values[f"{write}_fall"] - self.values[f"{write}_rise"]
            self.assertAlmostEqual(pulse * 1e9, self.width, delta=0.001, msg=f"the {write} WL pulse")

    def test_each_write_takes_every_bit_at_the_stated_pulse(self):
        self.show("first", "01010101")
        self.show("second", "10101010")
        self.assertEqual(self.words["first"], [0, 1] * 4, f"the complement, a WL pulse of {self.width * 1e3:.1f} ps at {self.at}")
        self.assertEqual(self.words["second"], [1, 0] * 4, f"the word again, a WL pulse of {self.width * 1e3:.1f} ps at {self.at}")


class PulseBetweenSlewsTypical(PulseBetweenSlews, unittest.TestCase):
    at = "tt"


class PulseBetweenSlewsSlow(PulseBetweenSlews, unittest.TestCase):
    at = "ss"


if __name__ == "__main__":
    unittest.main()
