import re
import subprocess
import unittest
from pathlib import Path

import ngspice
from test_word_constraints import corner, corner_settings

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "tests" / "cases" / "char" / "cam_word_high_write.sp"
BENCH = ROOT / "tests" / "cases" / "cam_word" / "cam_word_high_write_tb.v"
MODEL = ROOT / "verilog" / "cam_word.v"
NETLIST = ROOT / "build" / "extracted" / "cam_word.spice"
FOLDER = ROOT / "build" / "char" / "crosscheck" / "high_write"
CORNERS = ("tt", "ss")
RAIL_SHARE = 0.1

# SEQUENCE
# Times in ns. WL writes 0xB2 in the first low phase and 0x4D in the first high phase, DATA_TURN and
# WRITE_RISE after the CLK rise, once a full match has settled. KEY_TURN is counted from the CLK fall.
RAMP = 0.05
PRELOAD_RISE, PRELOAD_FALL = 0.1, 0.5
FIRST_RISE = 1.5
HIGH, LOW = 3.0, 1.0
DATA_TURN = 1.9
WRITE_RISE, WRITE_WIDTH = 2.0, 0.6
KEY_TURN = 0.2
SAMPLE_LEAD = 0.05
FIRST_FALL = FIRST_RISE + HIGH
SECOND_RISE = FIRST_FALL + LOW

# MATCH and MISS at the end of each evaluation, the search for 0xB2 and then for 0x4D
EVALUATIONS = {"first": ("0xB2", "10"), "second": ("0x4D", "10")}
REPORT = re.compile(r"^(first|second) MATCH=([01xz]) MISS=([01xz])$", re.M)


# EXTRACTED WORD
def wave(start, *edges):
    """PWL points of a line that starts at a level and ramps to each (50% time in ns, level) in RAMP."""
    points, held = [f"0 {start:g}"], start
    for time, new in edges:
        points.append(f"{time - RAMP / 2:.6f}n {held:g} {time + RAMP / 2:.6f}n {new:g}")
        held = new
    return " ".join(points)


def deck(at):
    supply = at["vdd"]
    data, key = FIRST_RISE + DATA_TURN, FIRST_FALL + KEY_TURN
    write = FIRST_RISE + WRITE_RISE
    filled = {"KIT": str(ngspice.kit_root()), "NETLIST": str(NETLIST), **corner_settings(at),
              "SETTLED": f"{(1 - RAIL_SHARE) * supply:g}",
              "CLOCK": wave(0, (FIRST_RISE, supply), (FIRST_FALL, 0), (SECOND_RISE, supply)),
              "WORD_LINE": wave(0, (PRELOAD_RISE, supply), (PRELOAD_FALL, 0), (write, supply), (write + WRITE_WIDTH, 0)),
              "DATA_RISE": wave(0, (data, supply)), "DATA_FALL": wave(supply, (data, 0)),
              "KEY_RISE": wave(0, (key, supply)), "KEY_FALL": wave(supply, (key, 0)),
              "FIRST_SAMPLE": f"{FIRST_FALL - SAMPLE_LEAD:g}n", "SECOND_SAMPLE": f"{SECOND_RISE + HIGH - SAMPLE_LEAD:g}n",
              "STOP": f"{SECOND_RISE + HIGH:g}n"}
    text = DECK.read_text()
    for name, value in filled.items():
        text, count = re.subn(rf"\b{name}\b", value, text)
        if not count:
            raise KeyError(f"{DECK.name} has no {name}")
    return text


def level(volts, supply):
    """1 or 0 for an output on its rail, x between."""
    if volts > (1 - RAIL_SHARE) * supply:
        return "1"
    if volts < RAIL_SHARE * supply:
        return "0"
    return "x"


def extracted(at):
    """The deck's measures and {evaluation: MATCH and MISS levels} at one corner."""
    text, _ = ngspice.run(FOLDER / at["name"], "cam_word_high_write", deck(at))
    names = ["first_clock", "first_settled"] + [f"{evaluation}_{output}" for evaluation in EVALUATIONS for output in ("match", "miss")]
    values = ngspice.parse(text, names)
    levels = {evaluation: level(values[f"{evaluation}_match"], at["vdd"]) + level(values[f"{evaluation}_miss"], at["vdd"])
              for evaluation in EVALUATIONS}
    return values, levels


# MODEL
def model():
    """{evaluation: MATCH and MISS} that the committed model prints, its specify delays included."""
    FOLDER.mkdir(parents=True, exist_ok=True)
    compiled = FOLDER / "cam_word_high_write_tb.vvp"
    times = {"PRELOAD_RISE": PRELOAD_RISE, "PRELOAD_FALL": PRELOAD_FALL, "FIRST_RISE": FIRST_RISE, "HIGH": HIGH, "LOW": LOW,
             "DATA_TURN": DATA_TURN, "WRITE_RISE": WRITE_RISE, "WRITE_WIDTH": WRITE_WIDTH, "KEY_TURN": KEY_TURN,
             "SAMPLE_LEAD": SAMPLE_LEAD}
    settings = [f"-Pcam_word_high_write_tb.{name}={value:g}" for name, value in times.items()]
    commands = [["iverilog", "-g2012", "-gspecify", *settings, "-o", str(compiled), str(MODEL), str(BENCH)],
                ["vvp", "-n", str(compiled)]]
    for command in commands:
        try:
            done = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
        except FileNotFoundError:
            raise RuntimeError(f"{command[0]} is not on the path") from None
        if done.returncode != 0:
            raise RuntimeError(f"{command[0]} exited with {done.returncode}: {done.stdout.strip()[-400:]}")
    found = REPORT.findall(done.stdout)
    evaluations = [evaluation for evaluation, _, _ in found]
    if sorted(evaluations) != sorted(EVALUATIONS):
        raise RuntimeError(f"the bench reported evaluations {evaluations}, not one each of {list(EVALUATIONS)}: {done.stdout.strip()[-400:]}")
    return {evaluation: match + miss for evaluation, match, miss in found}


# COMPARISON
def shown(levels):
    return f"MATCH {levels[0]}, MISS {levels[1]}"


class HighPhaseWrite(unittest.TestCase):
    """A write of the complement word while CLK is high after a full match has settled, then a search for
    the written word, on the extracted word at tt and ss and on the committed model."""

    @classmethod
    def setUpClass(cls):
        if not NETLIST.exists():
            raise FileNotFoundError(f"{NETLIST} is missing; make views writes it")
        cls.corners = {name: corner(name) for name in CORNERS}
        cls.model = model()
        cls.values, cls.levels = {}, {}
        for name, at in cls.corners.items():
            cls.values[name], cls.levels[name] = extracted(at)

    def test_full_match_settles_before_the_data_turns(self):
        print()
        for name, values in self.values.items():
            settled = (values["first_settled"] - values["first_clock"]) * 1e9
            print(f"cam_word at {name}: MATCH settles {settled:.3f} ns after CLK, BL turns at {DATA_TURN} ns and WL rises at {WRITE_RISE} ns")
            with self.subTest(corner=name):
                self.assertAlmostEqual(values["first_clock"] * 1e9, FIRST_RISE, places=3)
                self.assertLess(settled, DATA_TURN)

    def test_extracted_word_keeps_the_match_and_reads_the_written_word(self):
        print()
        for name, levels in self.levels.items():
            for evaluation, (key, expected) in EVALUATIONS.items():
                match, miss = (self.values[name][f"{evaluation}_{output}"] for output in ("match", "miss"))
                print(f"cam_word at {name}, {evaluation} evaluation, key {key}: MATCH {match:.3f} V, MISS {miss:.3f} V")
                with self.subTest(corner=name, evaluation=evaluation):
                    self.assertEqual(levels[evaluation], expected, f"key {key}: {shown(levels[evaluation])}, expected {shown(expected)}")

    def test_model_agrees_with_the_extracted_word(self):
        print()
        for name, levels in self.levels.items():
            for evaluation, (key, _) in EVALUATIONS.items():
                print(f"{evaluation} evaluation, key {key}: extracted at {name} {shown(levels[evaluation])}, model {shown(self.model[evaluation])}")
                with self.subTest(corner=name, evaluation=evaluation):
                    self.assertEqual(self.model[evaluation], levels[evaluation], f"key {key} at {name}")


if __name__ == "__main__":
    unittest.main()
