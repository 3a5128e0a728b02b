import tempfile
import unittest
from pathlib import Path
from unittest import mock

import characterise
import liberty
import ngspice
import verilog
import word

TT = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 25}
VDD = 1.2


def description():
    return {"name": "probe_word", "kind": "search_word", "bits": 8, "clock_slews_ns": [0.01, 2.5], "line_slews_ns": [0.01, 1.0],
            "pulse_slews_ns": [0.01, 0.3, 1.0], "loads_pf": [0.001, 0.075], "high_ns": 1.1, "low_ns": 0.6, "phase_slew_ns": 0.05,
            "settle_ns": 2.0, "pushout": 0.1,
            "stored": [1, 0, 1, 0, 1, 0, 1, 0], "stored_nodes": ["xbit{bit}_x0"], "complement_nodes": ["xbit{bit}_x1"],
            "miss_low_node": "xsense_out", "match_low_node": "xsense_outb", "area": 100.0, "netlist": "probe.spice"}


def waves(columns):
    return word.Waves({"time": [t * 1e-9 for t in columns.pop("time")], **columns})


def ramp_wave(name, start, stop, low, high, end=10.0):
    """A waveform at low until start, rising straight to high at stop, held to end, in ns."""
    return {"time": [0.0, start, stop, end], name: [low, low, high, high]}


class Drives(unittest.TestCase):
    def test_an_edge_is_a_ramp_about_its_middle(self):
        points = word.Drive(0, [(1.0, 0.06)]).points(VDD)
        self.assertEqual(points[0], (0.0, 0.0))
        self.assertAlmostEqual(points[1][0], 0.95)
        self.assertAlmostEqual(points[2][0], 1.05)
        self.assertEqual(points[2][1], VDD)

    def test_edges_closer_than_their_ramps_meet_in_a_peak(self):
        points = word.Drive(0, [(1.0, 0.6), (1.2, 0.6)]).points(VDD)
        self.assertEqual(len(points), 4)
        self.assertAlmostEqual(points[2][0], 1.1)
        self.assertAlmostEqual(points[2][1], VDD * 0.6)

    def test_an_edge_before_the_start_fails(self):
        with self.assertRaisesRegex(word.WordError, "before the run"):
            word.Drive(0, [(0.01, 0.06)]).points(VDD)

    def test_overlapping_edges_past_a_peak_fail(self):
        with self.assertRaisesRegex(word.WordError, "overlap"):
            word.Drive(0, [(1.0, 0.6), (1.0, 0.6), (1.0, 0.6)]).points(VDD)


class Waveforms(unittest.TestCase):
    def test_crossing_in_each_direction(self):
        rising = waves(ramp_wave("v(a)", 1.0, 2.0, 0.0, VDD))
        self.assertAlmostEqual(rising.crossing("v(a)", 0.6, True, 0.0), 1.5)
        self.assertIsNone(rising.crossing("v(a)", 0.6, False, 0.0))
        falling = waves(ramp_wave("v(a)", 1.0, 2.0, VDD, 0.0))
        self.assertAlmostEqual(falling.crossing("v(a)", 0.3, False, 0.0), 1.75)

    def test_crossing_after_the_window_is_none(self):
        rising = waves(ramp_wave("v(a)", 1.0, 2.0, 0.0, VDD))
        self.assertIsNone(rising.crossing("v(a)", 0.6, True, 0.0, 1.4))
        self.assertAlmostEqual(rising.crossing("v(a)", 0.6, True, 0.0, 1.6), 1.5)

    def test_integral_of_a_ramp(self):
        rising = waves(ramp_wave("i(a)", 1.0, 2.0, 0.0, 1e-3))
        self.assertAlmostEqual(rising.integral("i(a)", 1.0, 2.0), 0.5e-12)
        self.assertAlmostEqual(rising.integral("i(a)", 0.0, 3.0), 1.5e-12)

    def test_edge_gives_middle_and_transition(self):
        rising = waves(ramp_wave("v(a)", 1.0, 2.0, 0.0, VDD))
        middle, transition = word.edge(rising, "v(a)", VDD, True, 0.0, 5.0)
        self.assertAlmostEqual(middle, 1.5)
        self.assertAlmostEqual(transition, 0.6)

    def test_edge_short_of_its_upper_mark_is_missing(self):
        short = waves(ramp_wave("v(a)", 1.0, 2.0, 0.0, 0.75 * VDD))
        self.assertIsNone(word.edge(short, "v(a)", VDD, True, 0.0, 5.0))

    def test_missing_waveform_fails(self):
        with self.assertRaisesRegex(word.WordError, "no waveform of v\\(b\\)"):
            waves(ramp_wave("v(a)", 1.0, 2.0, 0.0, VDD)).values("v(b)")


class Columns(unittest.TestCase):
    def read(self, text, until=2e-9):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "trial.txt"
            path.write_text(text)
            return ngspice.read_columns(path, ["v(miss)"], until)

    def test_reads_named_columns(self):
        columns = self.read(" time v(clk) v(miss)\n 0 0 0\n 2e-9 1.2 1.1\n")
        self.assertEqual(columns["v(miss)"], [0.0, 1.1])

    def test_run_cut_short_fails(self):
        with self.assertRaisesRegex(ngspice.SimulationError, "short of"):
            self.read(" time v(miss)\n 0 0\n 1.9e-9 1.1\n")

    def test_missing_column_fails(self):
        with self.assertRaisesRegex(ngspice.SimulationError, "no column v\\(miss\\)"):
            self.read(" time v(clk)\n 0 0\n 2e-9 1.2\n")

    def test_garbled_row_fails(self):
        with self.assertRaisesRegex(ngspice.SimulationError, "line 3"):
            self.read(" time v(miss)\n 0 0\n 2e-9 1.1.0\n")

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(ngspice.SimulationError, "cannot read"):
            ngspice.read_columns("/nonexistent/trial.txt", ["v(miss)"], 1e-9)


class Searches(unittest.TestCase):
    def run_search(self, limit, failing=-1.0, passing=1.0, steps=10):
        search = word.Bisection("probe", failing, passing, steps)
        while not search.done:
            search.record(search.probe() >= limit)
        return search.result()

    def test_settles_on_the_passing_side_of_the_limit(self):
        found = self.run_search(0.2345)
        self.assertGreaterEqual(found, 0.2345)
        self.assertLess(found - 0.2345, 2 / 2 ** 10)

    def test_works_with_the_ends_either_way_round(self):
        search = word.Bisection("probe", 1.0, -1.0, 10)
        while not search.done:
            search.record(search.probe() <= -0.3)
        self.assertLessEqual(search.result(), -0.3)
        self.assertGreater(search.result(), -0.3 - 2 / 2 ** 10)

    def test_limit_outside_the_range_fails(self):
        with self.assertRaisesRegex(word.WordError, "every gap passed"):
            self.run_search(-5.0)
        with self.assertRaisesRegex(word.WordError, "every gap failed"):
            self.run_search(5.0)

    def test_count_limit_holds(self):
        search = word.Bisection("probe", -1.0, 1.0, 3)
        for _ in range(3):
            search.record(True)
        with self.assertRaisesRegex(word.WordError, "used its 3 steps"):
            search.record(False)

    def test_unfinished_search_has_no_result(self):
        with self.assertRaisesRegex(word.WordError, "not finished"):
            word.Bisection("probe", -1.0, 1.0, 3).result()

    def test_steps_reach_the_resolution_within_the_count(self):
        self.assertEqual(word.steps_for(1.28), 8)
        self.assertEqual(word.steps_for(100.0), word.MOST_STEPS)


def evaluation(output_delay, stray=0.0, clock=1.0):
    """MISS rising output_delay ns after CLK at 50%, MATCH at stray volts."""
    middle = clock + output_delay
    return waves({"time": [0.0, middle - 0.05, middle + 0.05, 5.0], "v(miss)": [0.0, 0.0, VDD, VDD],
                  "v(match)": [0.0, stray, stray, 0.0]})


class Judging(unittest.TestCase):
    def test_pushout_just_inside_passes_and_just_past_fails(self):
        self.assertTrue(word.judge(evaluation(0.5499), 1.0, "MISS", 0.5, 0.05, VDD, 5.0))
        self.assertFalse(word.judge(evaluation(0.5501), 1.0, "MISS", 0.5, 0.05, VDD, 5.0))

    def test_other_output_past_a_tenth_fails(self):
        self.assertTrue(word.judge(evaluation(0.5, stray=0.119), 1.0, "MISS", 0.5, 0.05, VDD, 5.0))
        self.assertFalse(word.judge(evaluation(0.5, stray=0.121), 1.0, "MISS", 0.5, 0.05, VDD, 5.0))

    def test_output_that_never_rises_fails(self):
        self.assertFalse(word.judge(evaluation(0.5), 1.0, "MATCH", 0.5, 0.05, VDD, 5.0))

    def test_expected_output_of_each_kind(self):
        self.assertEqual([word.expected(kind) for kind in word.SEARCH_KINDS], ["MISS", "MATCH", "MATCH", "MISS"])

    def test_write_values(self):
        self.assertEqual([word.write_value(kind) for kind in word.SEARCH_KINDS], [1, 0, 0, 1])


def cycle_waves(plan, output="MISS", rise_delay=0.5, fall_delay=0.2, final_rise=VDD, final_fall=0.0):
    """Waveforms of a run of evaluations, each switching the given output with straight 0.1 ns edges."""
    time, out, other = [0.0], [0.0], [0.0]
    for run in plan:
        for start, delay, level in ((run.rise, rise_delay, final_rise), (run.fall, fall_delay, final_fall)):
            middle = start + word.ramp(run.slew) / 2 + delay
            time += [middle - 0.05, middle + 0.05]
            out += [out[-1], level]
            other += [0.0, 0.0]
    time.append(plan[-1].end + 1.0)
    out.append(out[-1])
    other.append(0.0)
    names = {"MISS": "v(miss)", "MATCH": "v(match)"}
    return waves({"time": time, names[output]: out, names["MATCH" if output == "MISS" else "MISS"]: other,
                  "i(vvdd)": [-1e-6] * len(time), "i(vvss)": [1e-6] * len(time)})


class Cycles(unittest.TestCase):
    def setUp(self):
        self.plan = word.timeline([(0.05, 2.0, 1.0)], ["miss_one"], 0.01)

    def test_delay_from_clock_middle_to_output_middle(self):
        figures = word.cycle_figures(cycle_waves(self.plan), self.plan, VDD, 0.001)[0]
        self.assertAlmostEqual(figures["rise"]["delay"], 0.5)
        self.assertAlmostEqual(figures["fall"]["delay"], 0.2)
        self.assertAlmostEqual(figures["rise"]["transition"], 0.06)
        self.assertAlmostEqual(figures["rise"]["supplied"], 1e-6 * figures["rise"]["window"] * 1e-9)

    def test_output_just_inside_its_rail_passes_and_just_past_fails(self):
        word.cycle_figures(cycle_waves(self.plan, final_rise=VDD * 0.981), self.plan, VDD, 0.001)
        with self.assertRaisesRegex(word.WordError, "not settled"):
            word.cycle_figures(cycle_waves(self.plan, final_rise=VDD * 0.979), self.plan, VDD, 0.001)

    def test_rise_settling_just_inside_the_high_phase_passes_and_just_past_fails(self):
        # The rise window ends at the start of the CLK fall, half a ramp short of its 50% point, and each
        # 0.1 ns edge of these waves is within 2% of its rail 2 ps before its end
        settled = 2.0 - word.ramp(0.05) / 2 - 0.05 + 0.002
        word.cycle_figures(cycle_waves(self.plan, rise_delay=settled - 0.0005), self.plan, VDD, 0.001)
        with self.assertRaisesRegex(word.WordError, "not settled within the 2 ns high phase, MISS at 97.5% and MATCH at 0.0% of VDD"):
            word.cycle_figures(cycle_waves(self.plan, rise_delay=settled + 0.0005), self.plan, VDD, 0.001)

    def test_fall_settling_just_before_the_next_key_passes_and_just_past_fails(self):
        settled = 1.0 - word.KEY_LEAD_NS - word.ramp(0.01) - word.ramp(0.05) / 2 - 0.05 + 0.002
        word.cycle_figures(cycle_waves(self.plan, fall_delay=settled - 0.0005), self.plan, VDD, 0.001)
        with self.assertRaisesRegex(word.WordError, "not settled within the 0.7833 ns low phase before the next key, MISS at 2.5%"):
            word.cycle_figures(cycle_waves(self.plan, fall_delay=settled + 0.0005), self.plan, VDD, 0.001)

    def test_wrong_output_fails(self):
        with self.assertRaisesRegex(word.WordError, "does not switch"):
            word.cycle_figures(cycle_waves(self.plan, output="MATCH"), self.plan, VDD, 0.001)


class Plan(unittest.TestCase):
    def setUp(self):
        self.cell = description()
        self.order = word.search_order(list(word.CASES))
        self.clocks = list(zip(self.cell["clock_slews_ns"], *liberty.clock_phases(self.cell)))

    def test_every_raising_search_follows_each_result_once(self):
        pairs = [(word.CASES[before], case) for before, case in zip(self.order, self.order[1:])]
        self.assertEqual(sorted(pairs), sorted((result, case) for result in word.OUTPUTS for case in word.CASES))
        self.assertIn(("MISS", "match"), pairs)

    def test_searches_that_cannot_each_follow_both_results_fail(self):
        with self.assertRaisesRegex(word.WordError, "cannot each follow a MISS and a MATCH"):
            word.search_order(["miss_all", "miss_one", "match"])

    def test_each_clock_slew_starts_with_a_lead(self):
        plan = word.timeline(self.clocks, self.order, 0.01)
        self.assertEqual(len(plan), len(self.clocks) * (1 + 2 * len(word.CASES)))
        for k, run in enumerate(plan):
            with self.subTest(k=k):
                position = k % len(self.order)
                self.assertEqual(run.case, self.order[position])
                self.assertEqual(run.after, word.CASES[plan[k - 1].case] if position else None)

    def test_clock_keeps_the_stated_phases_at_each_slew(self):
        plan = word.timeline(self.clocks, self.order, 0.01)
        edges = word.cycle_drives(8, self.cell["stored"], plan, 0.01)["CLK"].edges
        middles = [middle for middle, _ in edges]
        for k, run in enumerate(plan):
            high, low = next((high, low) for slew, high, low in self.clocks if slew == run.slew)
            with self.subTest(k=k):
                self.assertAlmostEqual(middles[2 * k + 1] - middles[2 * k], high)
                if k + 1 < len(plan) and plan[k + 1].slew == run.slew:
                    self.assertAlmostEqual(middles[2 * k + 2] - middles[2 * k + 1], low)

    def test_key_moves_between_the_clock_fall_and_rise(self):
        plan = word.timeline(self.clocks, self.order, 0.01)
        for before, run in zip(plan, plan[1:]):
            with self.subTest(case=run.case, slew=run.slew):
                self.assertGreater(run.key, before.fall + word.ramp(before.slew))
                self.assertLess(run.key + word.ramp(0.01), run.rise)

    def test_stage_drives_clock_at_the_stated_phases(self):
        cell = description() | {"high_ns": 1.7, "low_ns": 0.9}
        seen = []

        def stop(bench, name, trials, *settings, **options):
            seen.extend(trials)
            raise word.WordError("stopped")

        with mock.patch.object(word.Bench, "run", stop), self.assertRaisesRegex(word.WordError, "stopped"):
            word.tables_stage(cell, TT, "unused")
        highs, lows = liberty.clock_phases(cell)
        middles = [middle for middle, _ in seen[0].drives["CLK"].edges]
        per_slew = 2 * len(self.order)
        for i, slew in enumerate(cell["clock_slews_ns"]):
            with self.subTest(slew=slew):
                first = middles[i * per_slew:(i + 1) * per_slew]
                self.assertAlmostEqual(first[1] - first[0], highs[i])
                self.assertAlmostEqual(first[2] - first[1], lows[i])


class Rises(unittest.TestCase):
    def setUp(self):
        self.cell = description()
        self.seen = []

        def stop(bench, name, trials, *settings, **options):
            self.seen.extend(trials)
            raise word.WordError("stopped")

        with mock.patch.object(word.Bench, "run", stop), self.assertRaisesRegex(word.WordError, "stopped"):
            word.rises_stage(self.cell, TT, "unused", 0)

    def test_high_phase_grows_with_the_load_and_the_low_phase_is_stated(self):
        highs, lows = liberty.clock_phases(self.cell)
        self.assertEqual(len(self.seen), len(self.cell["loads_pf"]))
        for trial, load in zip(self.seen, self.cell["loads_pf"]):
            middles = [middle for middle, _ in trial.drives["CLK"].edges]
            with self.subTest(load=load):
                high = highs[0] + (self.cell["settle_ns"] - self.cell["high_ns"]) * load / self.cell["loads_pf"][-1]
                self.assertAlmostEqual(middles[1] - middles[0], high)
                self.assertAlmostEqual(middles[2] - middles[1], lows[0])

    def test_loads_hang_on_the_outputs_only_while_clock_is_high(self):
        trial = self.seen[-1]
        clock = trial.drives["CLK"].edges
        connect = [middle for middle, _ in trial.connect.edges]
        self.assertEqual(len(connect), len(clock))
        for (rise, _), (fall, slew), on, off in zip(clock[::2], clock[1::2], connect[::2], connect[1::2]):
            self.assertLess(on, rise - word.ramp(slew) / 2)
            self.assertAlmostEqual(off, fall)

    def test_rises_are_judged_without_the_falls_in_the_short_low_phase(self):
        plan = word.timeline([(0.05, 2.0, 0.3)], ["miss_one", "miss_one"], 0.01)
        found = word.cycle_figures(cycle_waves(plan, fall_delay=0.25), plan, VDD, 0.001, edges=("rise",))
        self.assertEqual([sorted(row) for row in found], [["after", "case", "rise", "slew"]] * 2)
        with self.assertRaisesRegex(word.WordError, "MISS fall after CLK .* does not switch within"):
            word.cycle_figures(cycle_waves(plan, fall_delay=0.25), plan, VDD, 0.001)


class SwitchedLoads(unittest.TestCase):
    def setUp(self):
        self.cell = description() | {"netlist": "probe.spice"}
        self.bench = word.Bench(self.cell, TT, "unused")
        drives = {pin: word.still(0) for pin in word.inputs(8)}
        self.trials = [word.Trial(name, drives, {output: load for output in word.OUTPUTS}, 5.0, word.Drive(0, [(edge, 0.01), (edge + 1.0, 0.01)]))
                       for name, load, edge in (("first", 0.001, 1.0), ("second", 0.075, 1.5))]

    def lines(self, trials):
        with mock.patch.object(ngspice, "header", lambda corner, options: []):
            return self.bench.lines(trials, ["v(match)"], [], 0.05)

    def test_each_load_hangs_on_a_switch_and_drains_through_another(self):
        lines = self.lines(self.trials)
        self.assertIn("sload_match match load_match connect 0 load_switch", lines)
        self.assertIn("sdrain_miss load_miss 0 drain 0 load_switch", lines)
        drain = next(line for line in lines if line.startswith("vdrain"))
        self.assertTrue(drain.startswith("vdrain drain 0 pwl(0.000000000e+00 1.2"))
        self.assertTrue(any(line.startswith("alter @vconnect[pwl]") for line in lines))
        self.assertIn("alter cload_miss = 7.5e-14", lines)

    def test_a_run_that_switches_only_some_loads_fails(self):
        self.trials[1].connect = None
        with self.assertRaisesRegex(word.WordError, "second: the trials of one run must all switch their loads"):
            self.lines(self.trials)


def edge_row(case, after, slew, rise, fall):
    figures = {"case": case, "after": after, "slew": slew}
    for edge_name, delay in (("rise", rise), ("fall", fall)):
        if delay is not None:
            figures[edge_name] = {"delay": delay, "transition": 0.05, "window": 1.0, "supplied": 0.0, "returned": 0.0}
    return figures


def raw_tables(cell, slew_delays, load_delays, rise_delays, far_offset=0.0):
    """Stage figures with transitions of 0.05 ns and energies nil. slew_delays gives each (search, result
    before) at each CLK slew and the first load, after a lead whose delays of 9 ns must count nowhere, and
    load_delays each search at each load and the first slew, for both edges. The far run gives each search the
    sum of the two for its result before after a MATCH, moved by far_offset. rise_delays gives each search's
    rise after a MISS at each CLK slew and load, 0.2 ns over the other runs' rises, and after a MATCH 5 ps later."""
    slews, cases = cell["clock_slews_ns"], list(word.CASES)

    def settling(slew, delays):
        return [edge_row(case, word.CASES[cases[k - 1]] if k else None, slew, delays[case], delays[case]) for k, case in enumerate(cases)]

    by_slew = [found for i, slew in enumerate(slews) for found in
               [edge_row("match", None, slew, 9.0, 9.0)] + [edge_row(case, after, slew, grid[i], grid[i]) for (case, after), grid in slew_delays.items()]]
    by_load = [settling(slews[0], {case: grid[j] for case, grid in load_delays.items()}) for j in range(len(cell["loads_pf"]))]
    far = settling(slews[-1], {case: slew_delays[case, "MATCH"][-1] + grid[-1] - grid[0] + far_offset for case, grid in load_delays.items()})
    for row in far:
        row["rise"]["delay"] = 0.0
    rises = [[[edge_row(case, after, slew, grid[i][j] + 0.005 * (after == "MATCH"), None) for case, grid in rise_delays.items()
               for after in word.OUTPUTS] for j in range(len(cell["loads_pf"]))] for i, slew in enumerate(slews)]
    return {"by_slew": by_slew, "by_load": by_load, "far": far}, {"rises": rises}


class Compose(unittest.TestCase):
    """The search before a MISS is 10 ps slower at the first CLK slew and no slower at the last, where the low
    phase is long."""

    def setUp(self):
        self.cell = description()
        slews = {"miss_all": [0.3, 0.7], "miss_one": [0.5, 0.9], "match_masked": [0.55, 0.95], "match": [0.5, 0.9]}
        self.slew_delays = {(case, after): [grid[0] + 0.01 * (after == "MISS"), grid[1]] for case, grid in slews.items() for after in word.OUTPUTS}
        self.load_delays = {"miss_all": [0.3, 0.4], "miss_one": [0.5, 0.6], "match_masked": [0.55, 0.65], "match": [0.5, 0.62]}
        self.rise_delays = {case: [[value + 0.2 for value in (grid[0], grid[0] + 0.1)], [value + 0.2 for value in (grid[1], grid[1] + 0.1)]]
                            for case, grid in slews.items()}

    def raw(self, far_offset=0.0):
        return raw_tables(self.cell, self.slew_delays, self.load_delays, self.rise_delays, far_offset)

    def compose(self, far_offset=0.0):
        return word.compose(*self.raw(far_offset), self.cell, VDD, 0.0)

    def test_rise_is_the_slowest_search_in_both_orders(self):
        self.assertAlmostEqual(self.compose()["MISS", "rise", "delay"][1][1], 1.205)
        self.rise_delays["miss_all"], self.rise_delays["miss_one"] = self.rise_delays["miss_one"], self.rise_delays["miss_all"]
        self.assertAlmostEqual(self.compose()["MISS", "rise", "delay"][1][1], 1.205)
        self.assertAlmostEqual(self.compose()["MATCH", "rise", "delay"][0][0], 0.755)

    def test_rise_is_the_slowest_result_before_in_both_orders(self):
        raw, rises = self.raw()
        for rows in (row for grid in rises["rises"] for row in grid):
            for row in rows:
                if row["after"] == "MISS":
                    row["rise"]["delay"] += 0.01
        self.assertAlmostEqual(word.compose(raw, rises, self.cell, VDD, 0.0)["MATCH", "rise", "delay"][0][0], 0.76)

    def test_fall_is_the_slowest_search_and_result_before_in_both_orders(self):
        self.assertAlmostEqual(self.compose()["MISS", "fall", "delay"][1][1], 1.0)
        self.assertAlmostEqual(self.compose()["MATCH", "fall", "delay"][0][0], 0.56)
        for case in word.CASES:
            pair = self.slew_delays[case, "MISS"][0], self.slew_delays[case, "MATCH"][0]
            self.slew_delays[case, "MATCH"][0], self.slew_delays[case, "MISS"][0] = pair
        self.assertAlmostEqual(self.compose()["MATCH", "fall", "delay"][0][0], 0.56)

    def test_each_search_takes_the_change_of_its_own_load(self):
        self.load_delays["match"] = [0.5, 0.7]
        self.assertAlmostEqual(self.compose()["MATCH", "fall", "delay"][0][1], 0.71)

    def test_missing_or_doubled_evaluation_fails(self):
        raw, rises = self.raw()
        raw["by_load"][1] = [row for row in raw["by_load"][1] if row["case"] != "match"]
        with self.assertRaisesRegex(word.WordError, "load 0.075 pF run holds 0 evaluations of match at"):
            word.compose(raw, rises, self.cell, VDD, 0.0)
        raw, rises = self.raw()
        raw["by_slew"].append(raw["by_slew"][-1])
        with self.assertRaisesRegex(word.WordError, "slew run holds 2 evaluations"):
            word.compose(raw, rises, self.cell, VDD, 0.0)
        raw, rises = self.raw()
        rises["rises"][0][1].pop()
        with self.assertRaisesRegex(word.WordError, "rise at load 0.075 pF run holds 0 evaluations of match after M"):
            word.compose(raw, rises, self.cell, VDD, 0.0)

    def test_far_corner_just_inside_passes_and_just_past_fails(self):
        self.compose(far_offset=0.0161)
        with self.assertRaisesRegex(word.WordError, "sum of the slew and load runs"):
            self.compose(far_offset=0.0164)
        self.compose(far_offset=-0.0156)
        with self.assertRaisesRegex(word.WordError, "sum of the slew and load runs"):
            self.compose(far_offset=-0.0158)

    def test_rise_of_another_run_just_over_its_table_passes_and_past_it_fails(self):
        """The table of MATCH rising at the first slew and load is 0.755 ns, and 2% of it is 0.0151 ns."""
        for where in ("by_slew", "by_load"):
            for extra, passes in ((0.0150, True), (0.0152, False)):
                with self.subTest(where=where, extra=extra):
                    raw, rises = self.raw()
                    rows = raw["by_slew"] if where == "by_slew" else raw["by_load"][0]
                    row = next(row for row in rows if row["case"] == "match" and row["slew"] == 0.01 and row["after"] is not None)
                    row["rise"]["delay"] = 0.755 + extra
                    if passes:
                        word.compose(raw, rises, self.cell, VDD, 0.0)
                    else:
                        with self.assertRaisesRegex(word.WordError, "MATCH rise delay in match after .* over the 755.0 ps of its table"):
                            word.compose(raw, rises, self.cell, VDD, 0.0)

    def test_energy_leaves_out_the_load_and_the_leakage(self):
        figures = {"supplied": 2e-13, "returned": 1e-13, "window": 2.0}
        energy = word.internal_energy(figures, 0.01, VDD, 1e-9)
        self.assertAlmostEqual(energy, VDD * 1.5e-13 - 0.01e-12 * VDD ** 2 / 2 - 2e-18)


class SearchTables(unittest.TestCase):
    def setUp(self):
        self.cell = description()
        self.delays = {output: [0.5, 0.9] for output in word.OUTPUTS}
        tasks = [(subject, kind) for subject in word.SUBJECTS for kind in word.SEARCH_KINDS]
        base = {f"{subject}_{kind}_{j}": 0.1 * (j + 1) for subject, kind in tasks for j in (0, 1)}
        self.raw = {"base": base, "shift": {f"{subject}_{kind}": 0.4 for subject, kind in tasks}}

    def test_setup_falls_and_hold_rises_with_the_clock_slew(self):
        found = word.search_tables(self.raw, self.cell, self.delays)
        self.assertAlmostEqual(found["SL", "setup_rise"][1][0], 0.1 - 0.4)
        self.assertAlmostEqual(found["SLB", "hold_fall"][1][1], 0.2 + 0.4)
        self.assertAlmostEqual(found["SL", "hold_rise"][0][1], 0.2)
        self.assertAlmostEqual(found["KEY", "hold_fall"][1][0], 0.1 + 0.4)

    def test_shift_apart_from_the_delay_tables_fails(self):
        self.raw["shift"]["KEY_hold_fall"] = 0.4 * 1.06
        with self.assertRaisesRegex(word.WordError, "^KEY hold_fall"):
            word.search_tables(self.raw, self.cell, self.delays)
        self.raw["shift"]["KEY_hold_fall"] = 0.4 * 1.04
        word.search_tables(self.raw, self.cell, self.delays)

    def test_share_just_inside_passes_and_just_past_fails_either_way(self):
        for shift, passes in ((0.4210, True), (0.4211, False), (0.3810, True), (0.3809, False)):
            self.raw["shift"]["SL_setup_fall"] = shift
            with self.subTest(shift=shift):
                if passes:
                    word.search_tables(self.raw, self.cell, self.delays)
                else:
                    with self.assertRaisesRegex(word.WordError, "^SL setup_fall: "):
                        word.search_tables(self.raw, self.cell, self.delays)

    def test_floor_just_inside_passes_and_just_past_fails_either_way(self):
        self.delays = {output: [0.5, 0.6] for output in word.OUTPUTS}
        self.raw["shift"] = {key: 0.1 for key in self.raw["shift"]}
        for shift, passes in ((0.1099, True), (0.1101, False), (0.0901, True), (0.0899, False)):
            self.raw["shift"]["KEY_hold_rise"] = shift
            with self.subTest(shift=shift):
                if passes:
                    word.search_tables(self.raw, self.cell, self.delays)
                else:
                    with self.assertRaisesRegex(word.WordError, "^KEY hold_rise: "):
                        word.search_tables(self.raw, self.cell, self.delays)

    def test_missing_subject_fails(self):
        del self.raw["shift"]["KEY_hold_fall"]
        with self.assertRaises(KeyError):
            word.search_tables(self.raw, self.cell, self.delays)


class Bounds(unittest.TestCase):
    """Each line's figure is the latest of its own and the whole key's of the same step, entry by entry."""

    def tables(self, line, key_rise, key_fall):
        found = {(subject, kind): [[0.0, 0.0], [0.0, 0.0]] for subject in word.SUBJECTS for kind in word.SEARCH_KINDS}
        found["SL", "hold_rise"] = line
        found["KEY", "hold_rise"], found["KEY", "hold_fall"] = key_rise, key_fall
        return found

    def test_latest_in_both_orders(self):
        one, other = [[0.3, 0.1], [0.2, 0.6]], [[0.2, 0.4], [0.5, 0.1]]
        for first, second in ((one, other), (other, one)):
            with self.subTest(first=first):
                search = word.bounds(self.tables(first, second, [[0.0, 0.0], [0.0, 0.0]]))
                self.assertEqual(search["SL", "hold_rise"], [[0.3, 0.4], [0.5, 0.6]])

    def test_key_of_either_direction_bounds_both_edges(self):
        key = [[0.7, 0.0], [0.0, 0.0]]
        search = word.bounds(self.tables([[0.1, 0.1], [0.1, 0.1]], [[0.0, 0.0], [0.0, 0.0]], key))
        self.assertEqual(search["SLB", "hold_rise"][0][0], 0.7)
        self.assertEqual(search["SL", "hold_fall"][0][0], 0.7)
        self.assertEqual(search["SL", "setup_rise"][0][0], 0.0)

    def test_missing_key_table_fails(self):
        found = self.tables([[0.0]], [[0.0]], [[0.0]])
        del found["KEY", "setup_fall"]
        with self.assertRaises(KeyError):
            word.bounds(found)


class Subjects(unittest.TestCase):
    def setUp(self):
        self.cell = description()

    def moving(self, trial):
        return {pin: drive for pin, drive in trial.drives.items() if pin != "CLK" and drive.edges}

    def test_a_line_moves_alone_with_its_bit_masked_for_the_match(self):
        trial, clock = word.move_trial(self.cell, "probe", "SLB", "hold_fall", 0.3, 0.01, 0.01, 1.0, 0.01)
        self.assertEqual(list(self.moving(trial)), ["SLB6"])
        self.assertEqual(trial.drives["SLB6"].level, 1)
        self.assertEqual((trial.drives["SL6"].level, trial.drives["SL5"].level, trial.drives["SLB5"].level), (0, 0, 1))
        self.assertAlmostEqual(trial.drives["SLB6"].edges[0][0] - clock, 0.3)

    def test_the_whole_key_swaps_every_bit_from_match_to_miss(self):
        trial, clock = word.move_trial(self.cell, "probe", "KEY", "setup_rise", 0.2, 0.01, 1.0, 1.0, 0.01)
        moving = self.moving(trial)
        self.assertEqual(len(moving), 16)
        self.assertEqual({drive.edges[0] for drive in moving.values()}, {(clock - 0.2, 1.0)})
        for bit, value in enumerate(self.cell["stored"]):
            self.assertEqual((trial.drives[f"SL{bit}"].level, trial.drives[f"SLB{bit}"].level), (value, 1 - value))

    def test_the_whole_key_turns_back_to_the_match(self):
        trial, clock = word.move_trial(self.cell, "probe", "KEY", "hold_fall", 0.2, 0.01, 0.01, 1.0, 0.01)
        for bit, value in enumerate(self.cell["stored"]):
            self.assertEqual((trial.drives[f"SL{bit}"].level, trial.drives[f"SLB{bit}"].level), (1 - value, value))
            self.assertEqual(trial.drives[f"SL{bit}"].edges, [(clock + 0.2, 0.01)])

    def test_references_hold_the_key_of_their_result(self):
        trial, _ = word.reference_trial(self.cell, "probe", "KEY", "MISS", 0.01, 1.0, 0.01)
        self.assertEqual(self.moving(trial), {})
        self.assertEqual([trial.drives[f"SL{bit}"].level for bit in range(8)], [1 - value for value in self.cell["stored"]])
        trial, _ = word.reference_trial(self.cell, "probe", "SL", "MISS", 0.01, 1.0, 0.01)
        self.assertEqual((trial.drives["SL7"].level, trial.drives["SLB7"].level, trial.drives["SL6"].level), (1, 0, 1))

    def test_unknown_subject_fails(self):
        with self.assertRaises(KeyError):
            word.move_trial(self.cell, "probe", "BL", "hold_rise", 0.4, 0.01, 0.01, 1.0, 0.01)


# MODEL WORD
KIND_OF_EDGE = {(True, "MISS"): "setup_rise", (False, "MATCH"): "setup_fall", (True, "MATCH"): "hold_rise", (False, "MISS"): "hold_fall"}
TASKS = [(subject, kind) for subject in word.SUBJECTS for kind in word.SEARCH_KINDS]


class ModelWord:
    """Stands in for ngspice with a word whose limits are sharp. Its output rises a fixed delay after CLK at
    each CLK slew, and a trial passes when its gap reaches the limit of its subject, kind, CLK slew and line slew."""

    def __init__(self, cell, delays, first, last):
        self.cell, self.delays, self.first, self.last = cell, delays, first, last

    def limit(self, subject, kind, k, j):
        if k == 0:
            return self.first[subject, kind] + 0.03 * j
        if j != 0:
            raise AssertionError("the checks run at the first line slew only")
        return self.last[subject, kind]

    def run(self, name, trials, *settings):
        return {trial.name: ModelWaves(self, trial) for trial in trials}

    def judge(self, waves, clock, output, reference, allowance, vdd, stop):
        """The subject is the whole key where more than one line moves, else the line that moves. The far
        bit's SL rises in every rise kind of a key change, as the far bit stores 0."""
        trial = waves.trial
        moving = [pin for pin, drive in trial.drives.items() if pin != "CLK" and drive.edges]
        if len(moving) > 1:
            subject, pin = "KEY", f"SL{self.cell['bits'] - 1}"
        else:
            (pin,) = moving
            subject = "SLB" if pin.startswith("SLB") else "SL"
        (middle, line_slew), = trial.drives[pin].edges
        kind = KIND_OF_EDGE[trial.drives[pin].level == 0, output]
        gap = clock - middle if kind.startswith("setup") else middle - clock
        k = self.cell["clock_slews_ns"].index(trial.drives["CLK"].edges[0][1])
        j = self.cell["line_slews_ns"].index(line_slew)
        return gap >= self.limit(subject, kind, k, j)

    def search(self):
        """Both stages' figures, gathered as assemble gathers them."""
        found = {"base": {}, "shift": {}}
        with mock.patch.object(word.Bench, "run", lambda bench, *args, **kwargs: self.run(*args, **kwargs)), \
                mock.patch.object(word, "judge", self.judge):
            for subjects in word.STAGE_SUBJECTS.values():
                stage = word.search_stage(self.cell, TT, "unused", subjects)
                for part in found:
                    found[part] |= stage[part]
        return found


class ModelWaves:
    def __init__(self, word_model, trial):
        self.model, self.trial = word_model, trial

    def crossing(self, name, level, rising, start, stop=None):
        (clock, slew), = self.trial.drives["CLK"].edges
        return clock + self.model.delays[self.model.cell["clock_slews_ns"].index(slew)]


class CarryOver(unittest.TestCase):
    """The limits at the last CLK slew lie where the first slew's bisected limits and the shift predict,
    give or take the check margin."""

    def setUp(self):
        self.cell = description()
        self.delays = [0.5, 0.7]
        first = {"setup_rise": 0.05, "setup_fall": -0.12, "hold_rise": 0.3, "hold_fall": 0.004}
        offsets = {"SL": 0.0, "SLB": 0.01, "KEY": 0.04}
        self.first = {(subject, kind): first[kind] + offsets[subject] for subject, kind in TASKS}
        exact = {(subject, kind): value + self.sign(kind) * 0.2 for (subject, kind), value in self.first.items()}
        found = ModelWord(self.cell, self.delays, self.first, exact).search()
        self.shift = found["shift"]
        self.predicted = {(subject, kind): found["base"][f"{subject}_{kind}_0"] + self.sign(kind) * self.shift[f"{subject}_{kind}"]
                          for subject, kind in TASKS}

    def sign(self, kind):
        return -1 if kind.startswith("setup") else 1

    def last(self, side, offset, only=None):
        """Last-slew limits a margin past (side 1) or short of (side -1) each prediction, moved by offset.
        The margin is 5% of the prediction and at least 10 ps."""
        return {key: value + (side * max(0.05 * abs(value), 0.01) + offset if only in (None, key) else 0.0)
                for key, value in self.predicted.items()}

    def test_shift_and_bisection_follow_the_model(self):
        self.assertEqual(sorted(self.shift), sorted(f"{subject}_{kind}" for subject, kind in TASKS))
        for value in self.shift.values():
            self.assertAlmostEqual(value, 0.2)
        for key, value in self.predicted.items():
            exact = self.first[key] + self.sign(key[1]) * 0.2
            self.assertGreaterEqual(value, exact - 1e-12)
            self.assertLess(value - exact, word.RESOLUTION_NS)
        self.assertLess(abs(self.predicted["SL", "setup_rise"]), 0.2)
        self.assertGreater(abs(self.predicted["SL", "hold_rise"]), 0.2)

    def test_limits_just_inside_both_margins_pass(self):
        for side in (1, -1):
            with self.subTest(side=side):
                ModelWord(self.cell, self.delays, self.first, self.last(side, -side * 1e-4)).search()

    def test_limit_just_past_the_passing_check_fails(self):
        for subject, kind in self.predicted:
            with self.subTest(subject=subject, kind=kind):
                model = ModelWord(self.cell, self.delays, self.first, self.last(1, 1e-4, (subject, kind)))
                name = word.subject_name(self.cell["stored"], subject)
                with self.assertRaisesRegex(word.WordError, f"do not carry over, not {kind} of {name} at CLK slew 2.5 ns, passing at "):
                    model.search()

    def test_limit_just_past_the_failing_check_fails(self):
        for subject, kind in self.predicted:
            with self.subTest(subject=subject, kind=kind):
                model = ModelWord(self.cell, self.delays, self.first, self.last(-1, -1e-4, (subject, kind)))
                name = word.subject_name(self.cell["stored"], subject)
                with self.assertRaisesRegex(word.WordError, f"do not carry over, not {kind} of {name} at CLK slew 2.5 ns, failing at "):
                    model.search()


def settling(delay, settled, output="MATCH", clock=1.0):
    """An output that crosses 50% delay ns after CLK and 98% settled ns after it."""
    name = f"v({output.lower()})"
    return waves({"time": [0.0, clock, clock + delay, clock + settled, clock + 5.0], name: [0.0, 0.0, VDD / 2, 0.98 * VDD, VDD]})


class WriteStart(unittest.TestCase):
    def test_settled_time_carries_the_push_out(self):
        delay, end = word.settled_times(settling(0.5, 0.7), 1.0, "MATCH", VDD, 0.1)
        self.assertAlmostEqual(delay, 0.5)
        self.assertAlmostEqual(end, 0.7 + 0.05)

    def test_output_short_of_its_rail_has_no_settled_time(self):
        short = waves({"time": [0.0, 1.0, 1.5, 6.0], "v(match)": [0.0, 0.0, 0.6, 0.97 * VDD]})
        self.assertIsNone(word.settled_times(short, 1.0, "MATCH", VDD, 0.1))

    def test_write_follows_the_gap_and_stores_the_complement(self):
        cell = description()
        trial, clock = word.write_start_trial(cell, "probe", "miss_all", 1.2, 0.01, 1.0, 0.3, 3.0, 0.01)
        self.assertEqual(trial.drives["WL"].edges, [(clock + 1.2, 1.0), (clock + 1.2 + word.ramp(1.0) + 0.3, 1.0)])
        self.assertEqual([trial.drives[f"BL{bit}"].level for bit in range(8)], [1 - value for value in cell["stored"]])
        self.assertEqual([trial.drives[f"SL{bit}"].level for bit in range(8)], [1 - value for value in cell["stored"]])
        held, _ = word.write_start_trial(cell, "probe", "match", 1.2, 0.01, 0.01, None, 3.0, 0.01)
        self.assertEqual(held.drives["WL"].edges, [(clock + 1.2, 0.01)])
        self.assertEqual([held.drives[f"SL{bit}"].level for bit in range(8)], cell["stored"])

    def test_output_that_drops_after_rising_fails(self):
        dropped = waves({"time": [0.0, 1.0, 1.45, 1.55, 2.0, 2.1, 5.0], "v(match)": [0.0, 0.0, 0.0, VDD, VDD, 0.89 * VDD, 0.89 * VDD],
                         "v(miss)": [0.0] * 7})
        self.assertFalse(word.keeps(dropped, 1.0, "MATCH", 0.5, 0.05, VDD, 5.0))
        kept = waves({"time": [0.0, 1.0, 1.45, 1.55, 2.0, 2.1, 5.0], "v(match)": [0.0, 0.0, 0.0, VDD, VDD, 0.91 * VDD, 0.91 * VDD],
                      "v(miss)": [0.0] * 7})
        self.assertTrue(word.keeps(kept, 1.0, "MATCH", 0.5, 0.05, VDD, 5.0))


class WriteStartStage(unittest.TestCase):
    """A stand-in for ngspice whose searches settle at fixed times and whose writes disturb an evaluation
    when WL rises before a given time after CLK."""

    def setUp(self):
        self.cell = description()

    def stage(self, match_settles, miss_settles, safe):
        def run(bench, name, trials, *settings):
            found = {}
            for trial in trials:
                (clock, _), = trial.drives["CLK"].edges
                output = "MATCH" if trial.drives["SL7"].level == 0 else "MISS"
                settled = match_settles if output == "MATCH" else miss_settles
                edges = trial.drives["WL"].edges
                columns = {"time": [0.0, clock, clock + 0.5, clock + settled, clock + 9.0]}
                high = [0.0, 0.0, VDD / 2, 0.98 * VDD, VDD]
                if edges and edges[0][0] - clock < safe:
                    high = [0.0] * 5
                columns["v(" + output.lower() + ")"] = high
                columns["v(" + ("miss" if output == "MATCH" else "match") + ")"] = [0.0] * 5
                found[trial.name] = waves(columns)
            return found

        with mock.patch.object(word.Bench, "run", run):
            return word.write_start_stage(self.cell, TT, "unused")

    def test_stated_time_is_the_later_settling_with_half_the_ramp(self):
        for match_settles, miss_settles in ((0.8, 0.6), (0.6, 0.8)):
            with self.subTest(match_settles=match_settles):
                found = self.stage(match_settles, miss_settles, 0.0)
                table = found["table"]
                self.assertAlmostEqual(table[0][0], 0.8 + 0.05 + word.ramp(0.01) / 2)
                for output in word.OUTPUTS:
                    self.assertEqual([round(delay, 9) for delay in found["undisturbed"][output]], [0.5, 0.5])
                self.assertAlmostEqual(table[1][1], 0.8 + 0.05 + word.ramp(1.0) / 2)

    def test_write_that_disturbs_from_the_stated_time_fails(self):
        self.stage(0.8, 0.6, 0.8 + 0.05 + word.ramp(0.01) / 2 - 1e-4)
        with self.assertRaisesRegex(word.WordError, "disturbs the match at CLK slew 0.01 ns, WL slew 0.01 ns, WL held high"):
            self.stage(0.8, 0.6, 0.8 + 0.05 + word.ramp(0.01) / 2 + 1e-4)


class WriteEnd(unittest.TestCase):
    def test_limit_is_linear_in_clock_slew_between_the_ends(self):
        table = word.write_end_table({(0, 0): 0.3, (0, 1): 0.2, (2, 0): 0.1, (2, 1): 0.4}, [0.01, 0.51, 1.01])
        self.assertEqual([[round(value, 6) for value in row] for row in table], [[0.3, 0.2], [0.2, 0.3], [0.1, 0.4]])

    def test_word_line_falls_the_gap_before_clock(self):
        cell = description()
        trial, clock = word.write_end_trial(cell, "probe", "miss_one", 0.25, 0.01, 0.01, 1.0, 0.01)
        (rise, _), (fall, _) = trial.drives["WL"].edges
        self.assertAlmostEqual(clock - fall, 0.25)
        self.assertAlmostEqual(fall - rise, word.ramp(0.01) + word.WRITE_END_PULSE_NS)
        self.assertEqual(trial.drives["CLK"].edges, [(clock, 0.01)])
        self.assertEqual((trial.drives["SL7"].level, trial.drives["SLB7"].level), (1, 0))
        self.assertEqual((trial.drives["SL6"].level, trial.drives["SLB6"].level), (1, 0))

    def test_full_match_and_the_reference_without_a_write(self):
        cell = description()
        trial, clock = word.write_end_trial(cell, "probe", "match", 0.25, 2.5, 0.01, 1.0, 0.01, write=False)
        self.assertEqual(trial.drives["WL"].edges, [])
        self.assertEqual((trial.drives["SL7"].level, trial.drives["SLB7"].level), (0, 1))
        self.assertGreaterEqual(trial.drives["CLK"].points(VDD)[1][0], 0.0)

    def test_floor_is_where_the_ramps_meet(self):
        self.assertAlmostEqual(word.write_end_floor(0.06, 0.6), 0.55)


class Margins(unittest.TestCase):
    def test_a_twentieth_with_a_floor_of_ten_picoseconds(self):
        self.assertAlmostEqual(word.check_margin(-0.4), 0.02)
        self.assertAlmostEqual(word.check_margin(0.1), 0.01)
        self.assertAlmostEqual(word.check_margin(0.2001), 0.010005)


def leakage_waves(cell, states, miss_level=VDD, stored_error=0.0, drawn=1e-9):
    """Waves of every leakage state at rest, each drawing the given current from VDD."""
    probes, _ = word.leakage_lines(cell, TT, states)
    columns = {"time": [0.0, 3.0]}
    for k, name in probes:
        if name.startswith("i(vvdd"):
            columns[name] = [-drawn, -drawn]
        elif name.startswith("i("):
            columns[name] = [0.0, 0.0]
        elif name in (f"v(miss_{k})", f"v(match_{k})"):
            result = states[k][3]
            columns[name] = [0.0, 0.0] if result is None or result.lower() not in name else [miss_level, miss_level]
        else:
            bit, node = int(name.split("xbit")[1].split("_")[0]), name.split("_")[-1].rstrip(")")
            value = cell["stored"][bit] if node == "x0" else 1 - cell["stored"][bit]
            columns[name] = [VDD * value, VDD * value + stored_error]
    return probes, waves(columns)


class Leakage(unittest.TestCase):
    def setUp(self):
        self.cell = description() | {"netlist": "probe.spice"}
        self.states = word.leakage_states(self.cell["stored"])

    def figures(self, **changes):
        probes, found = leakage_waves(self.cell, self.states, **changes)
        return word.leakage_figures(found, self.cell, TT, self.states, probes)

    def test_power_of_each_state(self):
        figures = self.figures()
        self.assertEqual([when for when, _ in figures], ["!CLK", "!CLK", "CLK", "CLK"])
        self.assertAlmostEqual(figures[0][1], VDD * 1e-9)

    def test_output_just_off_its_rail_fails(self):
        self.figures(miss_level=VDD * 0.901)
        with self.assertRaisesRegex(word.WordError, "has MISS at"):
            self.figures(miss_level=VDD * 0.899)

    def test_storage_node_just_off_its_rail_fails(self):
        self.figures(stored_error=0.119)
        with self.assertRaisesRegex(word.WordError, "has xbit"):
            self.figures(stored_error=0.121)

    def test_power_drawn_back_fails(self):
        with self.assertRaisesRegex(word.WordError, "gives"):
            self.figures(drawn=-1e-9)


class Storage(unittest.TestCase):
    def test_a_node_off_its_rail_is_no_level(self):
        cell = description()
        columns = {"time": [0.0, 1.0]}
        for bit in range(8):
            columns[f"v(x0.xbit{bit}_x0)"] = [VDD, VDD]
            columns[f"v(x0.xbit{bit}_x1)"] = [0.0, 0.0]
        columns["v(x0.xbit3_x1)"] = [0.0, 0.121]
        columns["v(x0.xbit4_x1)"] = [0.0, 0.119]
        columns["v(x0.xbit5_x0)"] = [0.0, 0.0]
        columns["v(x0.xbit5_x1)"] = [VDD, VDD]
        levels = word.stored_levels(waves(columns), cell, 8, 1.0, VDD)
        self.assertEqual(levels, [1, 1, 1, None, 1, 0, 1, 1])


# WORD LINE PULSE
class PulseWord:
    """Stands in for ngspice with a word whose writes are sharp. A write task's bit takes its value when the gap
    reaches the task's limit, and every bit flips when the WL pulse reaches the width needed at its slew. A check
    at a midpoint needs extra beyond the pulse it is given."""

    LIMITS = {"setup_rise": 0.05, "setup_fall": 0.04, "hold_rise": -0.04, "hold_fall": -0.03}

    def __init__(self, needed, extra=0.0):
        self.needed, self.extra = needed, extra
        self.checked = {}

    def run(self, name, trials, probes, *settings):
        return {trial.name: self.waves(trial, probes) for trial in trials}

    def waves(self, trial, probes):
        (rise, slew), (fall, _) = trial.drives["WL"].edges
        if trial.name.startswith("write"):
            levels = []
            for bit, (kind, _) in enumerate(word.WRITE_TASKS):
                (middle, _), = trial.drives[f"BL{bit}"].edges
                gap = fall - middle if kind.startswith("setup") else middle - fall
                levels.append(word.write_value(kind) if gap >= self.LIMITS[kind] else 1 - word.write_value(kind))
        else:
            needed = self.needed(slew)
            if trial.name.startswith("middle"):
                self.checked[round(slew, 9)] = fall - rise
                needed = fall - rise + self.extra
            flips = fall - rise >= needed
            levels = [trial.drives[f"{'BL' if flips else 'BLB'}{bit}"].level for bit in range(8)]
        columns = {"time": [0.0, trial.stop * 1e-9]}
        for bit, level in enumerate(levels):
            columns[f"v(x0.xbit{bit}_x0)"] = [VDD * level] * 2
            columns[f"v(x0.xbit{bit}_x1)"] = [VDD * (1 - level)] * 2
        return waves(columns)

    def write(self, cell):
        with mock.patch.object(word.Bench, "run", lambda bench, *args, **kwargs: self.run(*args, **kwargs)):
            return word.write_stage(cell, TT, "unused")


def bent(slew):
    """A least pulse that bends over with the WL slew, as the word's does past its quickest edges."""
    return 0.05 + 0.9 * slew - 0.25 * slew ** 2


class WordLinePulse(unittest.TestCase):
    def setUp(self):
        self.cell = description()

    def test_table_read_linearly_reaches_the_pulse_needed_at_each_midpoint(self):
        found = PulseWord(bent).write(self.cell)
        slews, table, bisected = self.cell["pulse_slews_ns"], found["pulse"], found["pulse_bisected"]
        for k, middle in enumerate(word.middles(slews)):
            self.assertGreaterEqual((table[k] + table[k + 1]) / 2, bent(middle))
            self.assertLess((bisected[k] + bisected[k + 1]) / 2, bent(middle), "a bent pulse falls short of a straight line")
        for slew, width in zip(slews, bisected):
            self.assertGreaterEqual(width, bent(slew))
            self.assertLess(width - bent(slew), word.RESOLUTION_NS)

    def test_midpoint_just_short_of_writing_stops_the_run(self):
        model = PulseWord(bent, extra=1e-6)
        with self.assertRaisesRegex(word.WordError, r"does not write every bit at \d+\.\d ps at WL slew 0\.155 ns, \d+\.\d ps at WL slew 0\.65 ns"):
            model.write(self.cell)
        self.assertEqual(sorted(model.checked), [0.155, 0.65])

    def test_midpoint_just_inside_passes(self):
        PulseWord(bent, extra=-1e-6).write(self.cell)

    def test_setup_and_hold_keep_the_line_slews(self):
        found = PulseWord(bent).write(self.cell)
        self.assertEqual(len(found["setup_hold"]), 2 * len(word.WRITE_TASKS))
        self.assertEqual(len(found["pulse"]), 3)
        self.assertEqual(len(found["pulse_bisected"]), 5)

    def test_raise_takes_the_larger_shortfall_of_either_neighbour_in_both_orders(self):
        widths = [0.1, 0.3, 0.4]
        for between, expected in (([0.22, 0.36], [0.12, 0.32, 0.41]), ([0.21, 0.37], [0.11, 0.32, 0.42])):
            with self.subTest(between=between):
                table = word.pulse_table(widths, between)
                for value, wanted in zip(table, expected):
                    self.assertAlmostEqual(value, wanted)

    def test_pulse_above_the_straight_line_stands(self):
        self.assertEqual(word.pulse_table([0.1, 0.3, 0.4], [0.19, 0.35]), [0.1, 0.3, 0.4])


class Description(unittest.TestCase):
    def test_the_probe_passes(self):
        word.check(description(), "probe.toml")

    def test_garbled_entries_fail(self):
        for key, value, message in (("clock_slews_ns", [2.5, 0.01], "clock_slews_ns"), ("stored", [1, 0, 1], "stored"),
                                    ("stored", [1] * 8, "stored"), ("stored_nodes", ["xbit_x0"], "stored_nodes"),
                                    ("pushout", 0, "pushout"), ("miss_low_node", None, "miss_low_node")):
            cell = description() | {key: value}
            with self.subTest(key=key), self.assertRaisesRegex(word.WordError, message):
                word.check(cell, "probe.toml")

    def test_garbled_or_unsorted_pulse_slews_fail(self):
        for value in ([0.01, 1.0, 0.3], [0.01, 0.3, 0.3, 1.0], [0.01, "0.3", 1.0], [0.01, -0.3, 1.0], [1.0], 0.3, None):
            with self.subTest(value=value), self.assertRaisesRegex(word.WordError, "pulse_slews_ns must rise"):
                word.check(description() | {"pulse_slews_ns": value}, "probe.toml")

    def test_pulse_slews_short_of_the_line_slews_fail(self):
        for value in ([0.01, 0.3], [0.02, 0.3, 1.0], [0.005, 0.3, 1.0], [0.01, 0.3, 1.2]):
            with self.subTest(value=value), self.assertRaisesRegex(word.WordError, "start and end where line_slews_ns does"):
                word.check(description() | {"pulse_slews_ns": value}, "probe.toml")

    def test_unknown_kind_fails(self):
        with self.assertRaisesRegex(characterise.CharacterisationError, "only search_word"):
            characterise.check_cell(description() | {"kind": "dynamic"}, "probe.toml")

    def test_rises_run_one_stage_a_clock_slew_the_slowest_first(self):
        self.assertEqual(word.stage_names(description())[:3], ["rises_1", "rises_0", "tables"])

    def test_unknown_stage_fails(self):
        for stage in ("rises_2", "rises"):
            with self.subTest(stage=stage), self.assertRaisesRegex(word.WordError, f"probe_word has no stage {stage}"):
                word.run_stage(stage, description(), TT, "unused", word.ports(8))

    def test_netlist_with_other_ports_fails(self):
        ports = word.ports(8)[:-1] + ["VNW"]
        with self.assertRaisesRegex(word.WordError, "has ports"):
            word.run_stage("tables", description(), TT, "unused", ports)

    def test_far_bit_storing_one_fails(self):
        with self.assertRaisesRegex(word.WordError, "far bit"):
            word.search_pins([1, 0, 1, 0, 1, 0, 1, 1])

    def test_missing_stage_fails(self):
        with self.assertRaisesRegex(word.WordError, "lacks the stage rises_1, rises_0, write, key, write_end, write_start"):
            word.assemble(description(), TT, {"tables": {}, "static": {}, "search": {}})


def word_result(cell):
    clocks, lines, loads = cell["clock_slews_ns"], cell["line_slews_ns"], cell["loads_pf"]
    grid = [[0.1 * (i + 1) + 0.01 * j for j in range(len(loads))] for i in range(len(clocks))]
    tables = {(output, edge_name, kind): grid for output in word.OUTPUTS for edge_name in ("rise", "fall")
              for kind in ("delay", "transition", "energy")}
    search = {(line, kind): [[(1 + k) * 0.1 * (i + 1) + 0.01 * j for j in range(len(lines))] for i in range(len(clocks))]
              for line in ("SL", "SLB") for k, kind in enumerate(word.SEARCH_KINDS)}
    write = {kind: [[(1 + k) * 0.01 + 0.001 * j for j in range(len(lines))] for _ in lines] for k, kind in enumerate(word.SEARCH_KINDS)}
    write_end = [[0.2 + 0.01 * i, 0.25 + 0.01 * i] for i in range(len(clocks))]
    write_start = [[0.8 + 0.1 * i, 1.6 + 0.1 * i] for i in range(len(clocks))]
    return {"kind": "word", "leakage": [("!CLK", 2e-9), ("!CLK", 4e-9), ("CLK", 3e-9)], "tables": tables, "search": search,
            "write": write, "write_end": write_end, "write_start": write_start, "pulse": [0.06, 0.3, 0.7],
            "capacitance": {pin: (0.005, 0.004) for pin in word.inputs(cell["bits"])}}


class Library(unittest.TestCase):
    def setUp(self):
        self.cell = description()
        self.text = liberty.write("probe", TT, "tt_1p20V_25C", [self.cell], {"probe_word": word_result(self.cell)})
        library = liberty.read(self.text)
        self.group = liberty.groups(library, "cell")[0]
        self.pins = {pin["arguments"][0]: pin for pin in liberty.groups(self.group, "pin")}

    def constraint(self, pin, kind, edge_name):
        timing = next(group for group in liberty.groups(self.pins[pin], "timing") if group["attributes"]["timing_type"] == [kind])
        return liberty.values(liberty.groups(timing, f"{edge_name}_constraint")[0])

    def test_leakage_states_are_the_means_of_their_conditions(self):
        states = {group["attributes"]["when"][0]: float(group["attributes"]["value"][0]) for group in liberty.groups(self.group, "leakage_power")}
        self.assertAlmostEqual(states["!CLK"], 3000.0)
        self.assertAlmostEqual(states["CLK"], 3000.0)

    def test_blb_takes_the_other_edge_of_bl(self):
        self.assertEqual(self.constraint("BL3", "setup_falling", "rise"), self.constraint("BLB3", "setup_falling", "fall"))
        self.assertEqual(self.constraint("BL3", "hold_falling", "fall"), self.constraint("BLB3", "hold_falling", "rise"))
        self.assertNotEqual(self.constraint("BL3", "setup_falling", "rise"), self.constraint("BL3", "setup_falling", "fall"))

    def test_search_tables_run_over_clock_slews_then_line_slews(self):
        values = self.constraint("SLB6", "hold_rising", "fall")
        self.assertEqual(len(values), 2)
        self.assertAlmostEqual(values[1][0], 0.8)
        self.assertAlmostEqual(values[0][1], 0.41)

    def test_word_line_falls_the_write_end_before_clock_rises(self):
        timing = [group for group in liberty.groups(self.pins["WL"], "timing") if group["attributes"]["related_pin"] == ["CLK"]]
        self.assertEqual([group["attributes"]["timing_type"] for group in timing], [["setup_rising"], ["hold_rising"]])
        self.assertEqual(liberty.groups(timing[0], "rise_constraint"), [])
        values = liberty.values(liberty.groups(timing[0], "fall_constraint")[0])
        self.assertAlmostEqual(values[1][0], 0.21)
        self.assertAlmostEqual(values[0][1], 0.25)

    def test_word_line_rises_the_write_start_after_clock_rises(self):
        timing = [group for group in liberty.groups(self.pins["WL"], "timing") if group["attributes"]["timing_type"] == ["hold_rising"]]
        self.assertEqual(timing[0]["attributes"]["related_pin"], ["CLK"])
        self.assertEqual(liberty.groups(timing[0], "fall_constraint"), [])
        values = liberty.values(liberty.groups(timing[0], "rise_constraint")[0])
        self.assertAlmostEqual(values[1][0], 0.9)
        self.assertAlmostEqual(values[0][1], 1.6)

    def test_outputs_switch_on_each_clock_edge(self):
        kinds = [group["attributes"]["timing_type"][0] for group in liberty.groups(self.pins["MISS"], "timing")]
        self.assertEqual(kinds, ["rising_edge", "falling_edge"])
        self.assertEqual(self.pins["MATCH"]["attributes"]["function"], ["CLK&!MISSED"])

    def test_flip_flop_reads_every_bit_through_internal_pins(self):
        flop = liberty.groups(self.group, "ff")[0]
        self.assertIn("(SLB7&STORED7)", flop["attributes"]["next_state"][0])
        self.assertEqual(len(liberty.groups(self.group, "latch")), 8)
        self.assertEqual(self.pins["STORED2"]["attributes"]["function"], ["BIT2"])

    def test_clock_phases_widen_with_a_slower_edge_only(self):
        timing = liberty.groups(self.pins["CLK"], "timing")[0]
        high = liberty.values(liberty.groups(timing, "rise_constraint")[0])[0]
        low = liberty.values(liberty.groups(timing, "fall_constraint")[0])[0]
        self.assertAlmostEqual(high[0], 1.1)
        self.assertAlmostEqual(high[1], 1.1 + (2.5 - 0.05) / 0.6, places=5)
        self.assertAlmostEqual(low[1] - low[0], high[1] - high[0], places=5)

    def test_word_line_pulse_runs_over_its_own_slews(self):
        timing = next(group for group in liberty.groups(self.pins["WL"], "timing") if group["attributes"]["timing_type"] == ["min_pulse_width"])
        high = liberty.groups(timing, "rise_constraint")[0]
        self.assertEqual(high["attributes"]["index_1"], ["0.01, 0.3, 1"])
        self.assertEqual(liberty.values(high), [[0.06, 0.3, 0.7]])
        template = next(group for group in liberty.groups(liberty.read(self.text), "lu_table_template") if group["arguments"] == ["probe_word_pulse"])
        self.assertEqual(template["attributes"]["index_1"], ["0.01, 0.3, 1"])
        self.assertEqual(self.pins["WL"]["attributes"]["max_transition"], ["1"])

    def test_pulse_widths_that_miss_the_slews_fail(self):
        result = word_result(self.cell) | {"pulse": [0.06, 0.7]}
        with self.assertRaisesRegex(liberty.LibertyError, "2 WL pulse widths for the 3 pulse slews"):
            liberty.write("probe", TT, "tt_1p20V_25C", [self.cell], {"probe_word": result})

    def test_missing_result_fails(self):
        with self.assertRaisesRegex(liberty.LibertyError, "no characterisation"):
            liberty.write("probe", TT, "tt_1p20V_25C", [self.cell], {})


CLOCKED = """library (cisla) {
  cell (probe_word) {
    pin (SL0) { timing () { related_pin : "CLK"; timing_type : setup_rising; rise_constraint (t) { values ("0.1"); } } }
    pin (MISS) {
      timing () { related_pin : "CLK"; timing_type : rising_edge; cell_rise (t) { values ("0.4, 0.5", "0.6, 0.7"); } }
      timing () { related_pin : "CLK"; timing_type : falling_edge; cell_fall (t) { values ("0.2, 0.3", "0.3, 0.4"); } }
    }
  }
}
"""
MODULE = "module probe_word (input CLK, input SL0, output MISS);\n    assign MISS = CLK;\nBLOCK endmodule\n"
BLOCK = "    specify\n        (CLK => MISS) = (0.700, 0.400);\n        $setup(posedge SL0, posedge CLK, 0.100);\n    endspecify\n"


class Model(unittest.TestCase):
    def generate(self, source):
        with tempfile.TemporaryDirectory() as folder:
            typical = Path(folder) / "typical.lib"
            typical.write_text(CLOCKED)
            path = Path(folder) / "probe_word.v"
            path.write_text(source)
            return verilog.generate("probe_word", str(path), str(typical), {str(typical): verilog.cell_groups(typical)})

    def test_rise_and_fall_come_from_each_clock_edge(self):
        self.assertIn("(CLK => MISS) = (0.700, 0.400);", self.generate(MODULE.replace("BLOCK ", "")))

    def test_source_block_that_agrees_is_kept_once(self):
        text = self.generate(MODULE.replace("BLOCK ", BLOCK))
        self.assertEqual(text.count("    specify\n"), 1)

    def test_source_block_that_differs_fails(self):
        with self.assertRaisesRegex(verilog.VerilogError, "other than the one its tables give"):
            self.generate(MODULE.replace("BLOCK ", BLOCK.replace("0.400", "0.300")))

    def test_shared_delay_is_the_same_whichever_corner_comes_first(self):
        with tempfile.TemporaryDirectory() as folder:
            typical, slow = Path(folder) / "typical.lib", Path(folder) / "slow.lib"
            typical.write_text(CLOCKED.replace('"0.4, 0.5", "0.6, 0.7"', '"0.4, 0.9", "0.6, 0.5"'))
            slow.write_text(CLOCKED.replace('"0.4, 0.5", "0.6, 0.7"', '"0.65, 0.8", "0.9, 1.1"'))
            files = {str(path): verilog.cell_groups(path) for path in (typical, slow)}
            turned = dict(reversed(files.items()))
            blocks = [verilog.specify_block("probe_word", files[str(typical)]["probe_word"], corners) for corners in (files, turned)]
        self.assertEqual(blocks[0], blocks[1])
        self.assertIn("        (CLK => MISS) = (0.650, 0.400);", blocks[0])

    def test_path_with_one_edge_only_fails(self):
        text = CLOCKED.replace('timing_type : falling_edge; cell_fall (t) { values ("0.2, 0.3", "0.3, 0.4"); }', "timing_type : falling_edge;")
        with tempfile.TemporaryDirectory() as folder:
            typical = Path(folder) / "typical.lib"
            typical.write_text(text)
            with self.assertRaisesRegex(verilog.VerilogError, "lacks a cell_rise or a cell_fall"):
                verilog.arcs(verilog.cell_groups(typical)["probe_word"])


class Snapshot(unittest.TestCase):
    def test_cells_point_at_copies_of_their_netlists(self):
        with tempfile.TemporaryDirectory() as folder:
            source = Path(folder) / "probe.spice"
            source.write_text(".subckt probe A Y VDD VSS\n.ends probe\n")
            cells = [{"name": "probe", "netlist": str(source)}]
            characterise.snapshot(cells, Path(folder) / "netlists")
            source.write_text("changed while the runs go on\n")
            self.assertIn(".subckt probe", Path(cells[0]["netlist"]).read_text())

    def test_missing_netlist_fails(self):
        with tempfile.TemporaryDirectory() as folder, self.assertRaisesRegex(characterise.CharacterisationError, "cannot read"):
            characterise.snapshot([{"name": "probe", "netlist": str(Path(folder) / "absent.spice")}], Path(folder) / "netlists")


class Costs(unittest.TestCase):
    def test_each_cell_and_corner_is_predicted_once(self):
        cell, corner = description(), TT
        tasks = [(cell, corner, "unused", stage) for stage in word.stage_names(cell)]
        self.assertIn("predicted 2.00 core-min", characterise.predict(tasks, {("probe_word", "tt"): 120.0}))

    def test_measured_cost_names_the_word(self):
        results = [{"cell": "probe_word", "corner": "tt", "seconds": 90.0, "runs": 20}, {"cell": "probe_word", "corner": "ss", "seconds": 30.0, "runs": 20},
                   {"cell": "inv_x1", "corner": "tt", "seconds": 6.0, "runs": 1}]
        lines = characterise.measured(results)
        self.assertEqual(lines[0], "characterisation: 41 ngspice runs took 2.10 core-min")
        self.assertEqual(lines[1], "characterisation: probe_word took 2.00 core-min in 40 ngspice runs at tt and ss")

    def test_costs_are_read_by_cell_and_corner(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "costs.csv"
            path.write_text("# generated\ncell,corner,seconds\nprobe_word,tt,120.00\n")
            self.assertEqual(characterise.read_costs(path), {("probe_word", "tt"): 120.0})

    def test_missing_costs_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(characterise.CharacterisationError, "cannot read the run costs .*absent.csv"):
                characterise.read_costs(Path(folder) / "absent.csv")

    def test_garbled_costs_row_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "costs.csv"
            path.write_text("cell,corner,seconds\nprobe_word,tt,slow\n")
            with self.assertRaisesRegex(characterise.CharacterisationError, "unreadable row"):
                characterise.read_costs(path)

    def test_stages_gather_into_one_result(self):
        names = word.stage_names(description())
        stages = [{"cell": "probe_word", "corner": "tt", "stage": stage, "seconds": 1.0, "runs": 1, "raw": {}} for stage in names[:-1]]
        with self.assertRaisesRegex(word.WordError, f"lacks the stage {names[-1]}"):
            characterise.gather(stages, [description()], [TT])


if __name__ == "__main__":
    unittest.main()
