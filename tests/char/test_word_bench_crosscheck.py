import unittest
from pathlib import Path

import ngspice
import ph_word_schematic as bench
import saved_waves

ROOT = Path(__file__).resolve().parents[2]
SCHEMATIC = ROOT / "cells" / "dcsl_sense_ph" / "dcsl_sense_ph.spice"
BIT_SCHEMATIC = ROOT / "cells" / "cam_bit" / "cam_bit.spice"
FOLDER = ROOT / "build" / "char" / "crosscheck" / "word_bench"
TT = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 25}
MIDDLE = TT["vdd"] / 2
PROBES = ["v(clk)", "v(xsense.out)", "v(xsense.outb)", "v(xsense.enl)", "v(match)", "v(miss)"]
STEER_MV = 1.0
TIME_PS = 1.0
STEER_EDGE_CASES = (*bench.NAMED_CASES, *(index for index, case in enumerate(bench.CASES) if case.masked))


def matches(case):
    """Whether the key agrees with the stored word on every bit that is not masked."""
    return all((case.masked >> bit) & 1 or (case.key >> bit) & 1 == (bench.STORED >> bit) & 1 for bit in range(bench.BITS))


def evaluations(waves):
    """From each CLK rise at VDD/2 to the next, or to the end of the run."""
    rises = waves.crossings(waves["v(clk)"], MIDDLE, True)
    if len(rises) != len(bench.CASES):
        raise ValueError(f"CLK rises {len(rises)} times, not once for each of {len(bench.CASES)} evaluations")
    return list(zip(rises, rises[1:] + [waves.time[-1]]))


def required(time, what):
    if time is None:
        raise ValueError(f"no {what}")
    return time


def second_figures(waves):
    """Steer, resolution and delay of each evaluation found in the waveforms, each beside the same figure
    taken at the fall of ENL, on the other output or from the fall of CLK."""
    steer = [out - outb for out, outb in zip(waves["v(xsense.out)"], waves["v(xsense.outb)"])]
    enl = waves["v(xsense.enl)"]
    found = []
    for index, (start, stop) in enumerate(evaluations(waves)):
        where = f"in evaluation {index + 1}"
        match = matches(bench.CASES[index])
        sign = 1 if match else -1
        right, other = ("match", "miss") if match else ("miss", "match")

        enl_rise = required(waves.first(enl, MIDDLE, True, start, stop), f"ENL rise {where}")
        enl_fall = required(waves.first(enl, MIDDLE, False, enl_rise, stop), f"ENL fall {where}")
        clock_fall = required(waves.first(waves["v(clk)"], MIDDLE, False, start, stop), f"CLK fall {where}")
        apart = [time for time in (waves.first(steer, MIDDLE, True, start, stop), waves.first(steer, -MIDDLE, False, start, stop))
                 if time is not None]
        apart = required(min(apart, default=None), f"split of OUT and OUTB {where}")
        rises = {name: waves.first(waves[f"v({name})"], MIDDLE, True, start, stop) for name in ("match", "miss")}
        first = required(min((time for time in rises.values() if time is not None), default=None), f"output rise {where}")
        falls = [waves.first(waves[f"v({name})"], MIDDLE, False, clock_fall, stop) for name in ("match", "miss")]
        first_fall = required(min((time for time in falls if time is not None), default=None), f"output fall {where}")

        found.append({"steer_mv": sign * waves.at(steer, enl_rise) * 1e3,
                      "steer_mv_at_enl_fall": sign * waves.at(steer, enl_fall) * 1e3,
                      "resolve_ps": (apart - enl_rise) * 1e12,
                      "resolve_ps_from_enl_fall": (apart - enl_fall) * 1e12,
                      "clk_to_output_ps": (first - start) * 1e12,
                      "clk_to_right_output_ps": None if rises[right] is None else (rises[right] - start) * 1e12,
                      "clk_to_other_output_ps": None if rises[other] is None else (rises[other] - start) * 1e12,
                      "clk_fall_to_output_ps": (first_fall - clock_fall) * 1e12})
    return found


class WordBench(unittest.TestCase):
    """steer_mv, resolve_ps and clk_to_output_ps of the schematic word bench against crossings found in
    the saved waveforms of the same run."""

    @classmethod
    def setUpClass(cls):
        clock = bench.Clock(bench.NOMINAL_SLEW_NS, write_end_ns=bench.write_end_ns(TT))
        deck, names = bench.deck(TT, SCHEMATIC, BIT_SCHEMATIC, clock)
        output, waves, cls.seconds = saved_waves.run(FOLDER, "ph_word", deck, PROBES)
        cls.figures = bench.figures(ngspice.parse(output, names), TT["vdd"])
        cls.ours = second_figures(waves)

    def assert_refused(self, wrong, right, tolerance, what):
        """A figure that a bench with the given fault would print must lie outside the tolerance. A fault
        that gives no crossing gives no figure, which fails of itself."""
        if wrong is not None:
            self.assertGreater(abs(wrong - right), tolerance, f"{what} at {wrong:.2f} would pass")

    def test_cases_hold_a_masked_search(self):
        self.assertTrue(any(case.masked and matches(case) for case in bench.CASES))

    def test_steer_agrees_and_a_doubled_figure_or_the_other_sign_would_not(self):
        pairs = [(self.figures[f"{bench.case_name(index)}.steer_mv"], self.ours[index]["steer_mv"]) for index in range(len(bench.CASES))]
        worst = max(range(len(pairs)), key=lambda index: abs(pairs[index][0] - pairs[index][1]))
        print(f"\nph_word_schematic steer_mv at tt, largest difference over {len(pairs)} evaluations: "
              f"{abs(pairs[worst][0] - pairs[worst][1]):.4f} mV in {bench.case_name(worst)}, "
              f"bench {pairs[worst][0]:.2f} mV, waveforms {pairs[worst][1]:.2f} mV")
        for index in bench.NAMED_CASES:
            print(f"ph_word_schematic {bench.case_name(index)}.steer_mv at tt: bench {pairs[index][0]:.2f} mV, "
                  f"waveforms {pairs[index][1]:.2f} mV")
        for index in range(len(bench.CASES)):
            name = bench.case_name(index)
            figure, ours = self.figures[f"{name}.steer_mv"], self.ours[index]["steer_mv"]
            with self.subTest(evaluation=name):
                self.assertLess(abs(figure - ours), STEER_MV, f"bench {figure:.2f} mV, waveforms {ours:.2f} mV")
                self.assertGreater(ours, 0, "the steer leans to the wrong answer")
                self.assert_refused(2 * figure, ours, STEER_MV, "a doubled steer")
                self.assert_refused(-figure, ours, STEER_MV, "the steer of the other sign")

    def test_steer_at_the_fall_of_enl_would_not_pass(self):
        """Where more than one bit misses, OUT and OUTB have split in full before ENL rises, so its fall
        would give the same steer. The named evaluations and the masked searches split on ENL."""
        for index in STEER_EDGE_CASES:
            name = bench.case_name(index)
            ours = self.ours[index]
            with self.subTest(evaluation=name):
                self.assert_refused(ours["steer_mv_at_enl_fall"], ours["steer_mv"], STEER_MV, "the steer at the fall of ENL")

    def test_resolve_agrees_and_a_doubled_figure_or_enl_fall_would_not(self):
        for index in bench.NAMED_CASES:
            label = bench.CASES[index].label
            figure, ours = self.figures[f"{label}.resolve_ps"], self.ours[index]
            lead = "\n" if index == bench.NAMED_CASES[0] else ""
            print(f"{lead}ph_word_schematic {label}.resolve_ps at tt: bench {figure:.2f} ps, waveforms {ours['resolve_ps']:.2f} ps")
            with self.subTest(evaluation=label):
                self.assertLess(abs(figure - ours["resolve_ps"]), TIME_PS, f"bench {figure:.2f} ps, waveforms {ours['resolve_ps']:.2f} ps")
                self.assert_refused(2 * figure, ours["resolve_ps"], TIME_PS, "a doubled resolution")
                self.assert_refused(ours["resolve_ps_from_enl_fall"], ours["resolve_ps"], TIME_PS, "the resolution from the fall of ENL")

    def test_clk_to_output_agrees_and_a_doubled_figure_the_other_output_or_clk_fall_would_not(self):
        for index in bench.NAMED_CASES:
            label = bench.CASES[index].label
            figure, ours = self.figures[f"{label}.clk_to_output_ps"], self.ours[index]
            lead = "\n" if index == bench.NAMED_CASES[0] else ""
            print(f"{lead}ph_word_schematic {label}.clk_to_output_ps at tt: bench {figure:.2f} ps, "
                  f"waveforms {ours['clk_to_output_ps']:.2f} ps")
            with self.subTest(evaluation=label):
                self.assertLess(abs(figure - ours["clk_to_output_ps"]), TIME_PS,
                                f"bench {figure:.2f} ps, waveforms {ours['clk_to_output_ps']:.2f} ps")
                self.assertEqual(ours["clk_to_output_ps"], ours["clk_to_right_output_ps"], "the wrong output rose first")
                self.assert_refused(2 * figure, ours["clk_to_output_ps"], TIME_PS, "a doubled delay")
                self.assert_refused(ours["clk_to_other_output_ps"], ours["clk_to_output_ps"], TIME_PS, "the delay to the other output")
                self.assert_refused(ours["clk_fall_to_output_ps"], ours["clk_to_output_ps"], TIME_PS, "the delay from the fall of CLK")


if __name__ == "__main__":
    unittest.main()
