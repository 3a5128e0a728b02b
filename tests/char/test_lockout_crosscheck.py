import unittest
from pathlib import Path

import ngspice
import ph_word as bench
import saved_waves

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "build" / "extracted" / "cam_word.spice"
FOLDER = ROOT / "build" / "char" / "crosscheck" / "lockout"
TT = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 25}
VDD = TT["vdd"]
PROBES = ["v(clk)", "v(match)", "v(miss)", "v(sl0)", "v(slb0)"]
TOLERANCE = 0.02
WINDOW_MV = 0.1

# Edges of a window
# A line counts as moving once it has left its level by a thousandth of the supply, so that the window
# starts with the first search line to move after CLK has risen and ends as CLK starts to fall.
STILL = 1e-3


def matches(case):
    """Whether the key agrees with the stored word on every bit that is not masked."""
    return all((case.masked >> bit) & 1 or (case.key >> bit) & 1 == (bench.STORED >> bit) & 1 for bit in range(bench.BITS))


def setting(folder):
    """The run as signoff would start it at tt on the extracted word."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("\n".join(ngspice.header(TT)) + "\n")
    return bench.Setting({"SIGNOFF_DIR": str(folder / "run"), "SIGNOFF_NETLIST": str(NETLIST), "SIGNOFF_HEADER": str(header),
                          "SIGNOFF_CORNER": TT["name"], "SIGNOFF_PROCESS": TT["process"], "SIGNOFF_VDD": str(VDD),
                          "SIGNOFF_SEED": ""})


def moved(waves, probe, start, stop):
    """The first time in (start, stop] at which a line leaves the level it held at start, or None."""
    values = waves[probe]
    level = waves.at(values, start)
    times = [waves.first(values, level + STILL * VDD, True, start, stop), waves.first(values, level - STILL * VDD, False, start, stop)]
    return min((time for time in times if time is not None), default=None)


def windows(waves):
    """(start, end) of the span after each evaluation in which CLK stays high and the lockout stimulus runs."""
    clock = waves["v(clk)"]
    rises = waves.crossings(clock, VDD / 2, True)
    if len(rises) != len(bench.CASES):
        raise ValueError(f"CLK rises {len(rises)} times, not once for each of {len(bench.CASES)} evaluations")
    found = []
    for number, rise in enumerate(rises, 1):
        high = waves.first(clock, (1 - STILL) * VDD, True, rise)
        fall = None if high is None else waves.first(clock, (1 - STILL) * VDD, False, high)
        if fall is None:
            raise ValueError(f"CLK does not rise and fall in full around evaluation {number}")
        starts = [time for time in (moved(waves, probe, high, fall) for probe in ("v(sl0)", "v(slb0)")) if time is not None]
        if not starts:
            raise ValueError(f"no search line moves while CLK is high after evaluation {number}")
        found.append((min(starts), fall))
    return found


def excursions(waves, swapped=False):
    """{(evaluation index, output): largest distance in V from its expected rail over its window}, or from
    the other rail when swapped."""
    found = {}
    for index, (start, stop) in enumerate(windows(waves)):
        match = matches(bench.CASES[index])
        for output, high in (("MATCH", match), ("MISS", not match)):
            rail = VDD * (high != swapped)
            found[index, output] = max(abs(value - rail) for value in waves.span(waves[f"v({output.lower()})"], start, stop))
    return found


class Lockout(unittest.TestCase):
    """lockout_mv of the word bench on the extracted word against the excursions found in the saved
    waveforms of the same run."""

    @classmethod
    def setUpClass(cls):
        if not NETLIST.exists():
            raise FileNotFoundError(f"{NETLIST} is missing; make views writes it")
        run = setting(FOLDER)
        word = bench.Word(run.netlist)
        limits = run.limits_corner()
        clock = bench.Clock(bench.NOMINAL_SLEW_NS, hold_ns=bench.LOCKOUT_NS, write_end_ns=bench.write_end_ns(limits))
        deck, names = bench.deck(run, word, clock)
        output, waves, cls.seconds = saved_waves.run(FOLDER / "run", "ph_word", deck, PROBES)
        cls.values = ngspice.parse(output, names)
        cls.figure = float(bench.figures(cls.values, VDD)["lockout_mv"])
        cls.ours = excursions(waves)
        cls.swapped = excursions(waves, swapped=True)

    def test_lockout_agrees_and_a_doubled_figure_or_the_other_rail_would_not(self):
        ours = max(self.ours.values()) * 1e3
        other = max(self.swapped.values()) * 1e3
        print(f"\ncam_word lockout_mv at tt: bench {self.figure:.3f} mV, waveforms {ours:.3f} mV")
        self.assertLess(abs(self.figure / ours - 1), TOLERANCE, f"bench {self.figure:.3f} mV, waveforms {ours:.3f} mV")
        self.assertGreater(abs(2 * self.figure / ours - 1), TOLERANCE, "a doubled lockout would pass")
        self.assertGreater(abs(other / ours - 1), TOLERANCE, f"the excursion from the other rail, {other:.1f} mV, would pass")

    def test_every_window_agrees(self):
        windows = bench.lockout_excursions(self.values, VDD)
        excursion, index, output = max(windows, key=lambda window: abs(window[0] - self.ours[window[1], window[2]]))
        print(f"\ncam_word lockout at tt, largest difference over {len(windows)} windows: "
              f"{abs(excursion - self.ours[index, output]) * 1e3:.4f} mV on {output} after evaluation {index + 1}, "
              f"bench {excursion * 1e3:.3f} mV, waveforms {self.ours[index, output] * 1e3:.3f} mV")
        for excursion, index, output in windows:
            with self.subTest(evaluation=index + 1, output=output):
                ours = self.ours[index, output]
                self.assertLess(abs(excursion - ours) * 1e3, WINDOW_MV, f"bench {excursion * 1e3:.3f} mV, waveforms {ours * 1e3:.3f} mV")


if __name__ == "__main__":
    unittest.main()
