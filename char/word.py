import bisect
import json
import math
from pathlib import Path
from typing import NamedTuple

import liberty
import ngspice

RAMP_PER_SLEW = 1 / 0.6  # a straight ramp whose 20 to 80% time is the slew
SETTLED = 0.02
STORED = 0.1  # share of the supply a storage node may lie from its rail once written
START_NS = 0.2
KEY_LEAD_NS = 0.2
BRACKET_NS = 0.2  # beyond a delay and a ramp either side of CLK, where every limit lies
CAPACITANCE_WINDOW_NS = 0.3
# Constraint trials only sort passing from failing gaps, so a looser tolerance halves their cost.
TRIAL_OPTIONS = "klu method=gear reltol=1e-3 chgtol=1e-16"
RESOLUTION_NS = 0.005
FAR_SHARE = 0.02
MOST_STEPS = 10
OUTPUTS = ("MATCH", "MISS")
SEARCH_KINDS = ("setup_rise", "setup_fall", "hold_rise", "hold_fall")
STAGES = ("tables", "search", "write", "key", "write_end", "write_start", "static")  # longest first


class WordError(Exception):
    pass


# DESCRIPTION
def ports(bits):
    lines = [f"{line}{bit}" for line in ("BL", "BLB", "SL", "SLB") for bit in range(bits)]
    return ["CLK", "WL", *lines, *OUTPUTS, "VDD", "VSS"]


def inputs(bits):
    return [port for port in ports(bits) if port not in (*OUTPUTS, "VDD", "VSS")]


def check(cell, path):
    name = cell.get("name", "?")
    for key in ("clock_slews_ns", "line_slews_ns", "pulse_slews_ns", "loads_pf"):
        values = cell.get(key)
        if (not isinstance(values, list) or len(values) < 2 or not all(isinstance(v, (int, float)) and v > 0 for v in values)
                or sorted(set(values)) != values):
            raise WordError(f"{path}: {name}.{key} must rise through two or more positive values")
    pulses, lines = cell["pulse_slews_ns"], cell["line_slews_ns"]
    if (pulses[0], pulses[-1]) != (lines[0], lines[-1]):
        raise WordError(f"{path}: {name}.pulse_slews_ns must start and end where line_slews_ns does")
    for key in ("high_ns", "low_ns", "phase_slew_ns", "settle_ns", "pushout"):
        if not cell.get(key, 0) > 0:
            raise WordError(f"{path}: {name}.{key} must be positive")
    bits = cell.get("bits", 0)
    stored = cell.get("stored", [])
    if not isinstance(bits, int) or bits < 2 or len(stored) != bits or set(stored) - {0, 1} or len(set(stored)) < 2:
        raise WordError(f"{path}: {name}.stored must give a 0 or a 1 for each of its bits, both levels used")
    for key in ("stored_nodes", "complement_nodes"):
        nodes = cell.get(key, [])
        if not nodes or not all(isinstance(node, str) and "{bit}" in node for node in nodes):
            raise WordError(f"{path}: {name}.{key} must name nodes with {{bit}} in them")
    for key in ("miss_low_node", "match_low_node"):
        if not isinstance(cell.get(key), str):
            raise WordError(f"{path}: {name}.{key} must name the sense node that is low after that result")


# WAVEFORMS
class Drive:
    """An input that starts at a level and turns over at each edge, an edge being (its 50% time, its slew) in ns."""

    def __init__(self, level, edges=()):
        self.level = level
        self.edges = sorted(edges)

    def points(self, vdd):
        """PWL points in ns and V. Two edges closer than their ramps meet in a peak short of the rail."""
        points, level = [(0.0, vdd * self.level)], self.level
        for middle, slew in self.edges:
            half = slew * RAMP_PER_SLEW / 2
            new = 1 - level
            start, end = (middle - half, vdd * level), (middle + half, vdd * new)
            if start[0] < 0:
                raise WordError(f"an edge at {middle:.4g} ns starts before the run does")
            if start[0] < points[-1][0]:
                if len(points) < 2:
                    raise WordError(f"edges at {middle:.4g} ns overlap")
                (t0, v0), (t1, v1) = points[-2], points[-1]
                slope_before, slope_after = (v1 - v0) / (t1 - t0), (end[1] - start[1]) / (end[0] - start[0])
                if slope_before * slope_after >= 0:
                    raise WordError(f"edges at {middle:.4g} ns overlap")
                meet = (start[1] - v0 + slope_before * t0 - slope_after * start[0]) / (slope_before - slope_after)
                if not t0 < meet < end[0]:
                    raise WordError(f"edges at {middle:.4g} ns overlap beyond a peak")
                points[-1] = (meet, v0 + slope_before * (meet - t0))
            else:
                points.append(start)
            points.append(end)
            level = new
        return points

    def pwl(self, vdd):
        return " ".join(f"{time * 1e-9:.9e} {volts:.6g}" for time, volts in self.points(vdd))


def ramp(slew):
    return slew * RAMP_PER_SLEW


class Waves:
    """Node voltages and source currents of one transient, in ns, V and A."""

    def __init__(self, columns):
        self.time = [t * 1e9 for t in columns.pop("time")]
        self.columns = columns

    def values(self, name):
        try:
            return self.columns[name]
        except KeyError:
            raise WordError(f"no waveform of {name}") from None

    def at(self, name, time):
        values = self.values(name)
        k = min(max(bisect.bisect_right(self.time, time), 1), len(self.time) - 1)
        t0, t1 = self.time[k - 1], self.time[k]
        return values[k - 1] + (values[k] - values[k - 1]) * (time - t0) / (t1 - t0) if t1 > t0 else values[k]

    def crossing(self, name, level, rising, start, stop=math.inf):
        """The first time in [start, stop] at which the waveform passes the level in the given direction, or None."""
        values = self.values(name)
        k = max(bisect.bisect_left(self.time, start), 1)
        while k < len(self.time) and self.time[k - 1] <= stop:
            before, after = values[k - 1] - level, values[k] - level
            if (before < 0 <= after) if rising else (before > 0 >= after):
                time = self.time[k - 1] + (self.time[k] - self.time[k - 1]) * before / (before - after)
                if time >= start:
                    return time if time <= stop else None
            k += 1
        return None

    def integral(self, name, start, stop):
        """The integral over [start, stop] ns, in units of the waveform times seconds."""
        values, total = self.values(name), 0.0
        points = [(start, self.at(name, start))]
        points += [(t, v) for t, v in zip(self.time, values) if start < t < stop]
        points.append((stop, self.at(name, stop)))
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            total += (v0 + v1) / 2 * (t1 - t0) * 1e-9
        return total


def edge(waves, name, vdd, rising, start, stop):
    """(the 50% time, the 20 to 80% transition) of an output edge in [start, stop], or None where it is missing."""
    marks = [waves.crossing(name, share * vdd, rising, start, stop) for share in (0.2, 0.5, 0.8)]
    if None in marks:
        return None
    low, middle, high = marks
    return middle, abs(high - low)


# DECKS
class Trial:
    """One transient from the operating point, with each input's drive, each output's load in pF and its end in ns.

    With connect, a drive that is high while the loads hang on the outputs, each load is drained to VSS while
    it is low."""

    def __init__(self, name, drives, loads, stop, connect=None):
        self.name, self.drives, self.loads, self.stop, self.connect = name, drives, loads, stop, connect


class Bench:
    """One copy of the word on its own sources, run as one ngspice process holding a transient for each trial."""

    def __init__(self, cell, corner, folder, options=ngspice.OPTIONS):
        self.cell, self.corner, self.folder, self.options = cell, corner, Path(folder), options
        self.vdd = corner["vdd"]
        self.bits = cell["bits"]
        self.runs, self.seconds = 0, 0.0

    def node(self, port):
        return port.lower()

    def inner(self, pattern, bit=None):
        return "x0." + pattern.format(bit=bit)

    def storage(self, values):
        """Initial conditions that store a word, bit 0 first."""
        conditions = []
        for bit, value in enumerate(values):
            for pattern in self.cell["stored_nodes"]:
                conditions.append(f"v({self.inner(pattern, bit)})={self.vdd * value:.6g}")
            for pattern in self.cell["complement_nodes"]:
                conditions.append(f"v({self.inner(pattern, bit)})={self.vdd * (1 - value):.6g}")
        return conditions

    def lines(self, trials, probes, conditions, tmax):
        first = trials[0]
        lines = [f"* {self.cell['name']} at {self.corner['name']}", *ngspice.header(self.corner, self.options),
                 f".include {Path(self.cell['netlist']).resolve()}",
                 "x0 " + " ".join(self.node(port) for port in ports(self.bits)) + f" {self.cell['name']}",
                 f"vvdd vdd 0 {self.vdd}", "vvss vss 0 0"]
        for pin in inputs(self.bits):
            lines.append(f"v{self.node(pin)} {self.node(pin)} 0 pwl({first.drives[pin].pwl(self.vdd)})")
        switched = first.connect is not None
        for output in OUTPUTS:
            node = self.node(output)
            if switched:
                lines += [f"cload_{node} load_{node} 0 {first.loads[output]}p", f"sload_{node} {node} load_{node} connect 0 load_switch",
                          f"sdrain_{node} load_{node} 0 drain 0 load_switch"]
            else:
                lines.append(f"cload_{node} {node} 0 {first.loads[output]}p")
        if switched:
            lines += [f"vconnect connect 0 pwl({first.connect.pwl(self.vdd)})", f"vdrain drain 0 pwl({self.drain(first).pwl(self.vdd)})",
                      f".model load_switch sw vt={self.vdd / 2:.6g} vh=0 ron=1 roff=1e12"]
        if conditions:
            lines.append(".ic " + " ".join(conditions))
        lines += [".option noinit", ".control", "set wr_singlescale", "set wr_vecnames"]
        standing = first
        for trial in trials:
            for pin in inputs(self.bits):
                text = trial.drives[pin].pwl(self.vdd)
                if text != standing.drives[pin].pwl(self.vdd):
                    lines.append(f"alter @v{self.node(pin)}[pwl] = [ {text} ]")
            for output in OUTPUTS:
                if trial.loads[output] != standing.loads[output]:
                    lines.append(f"alter cload_{self.node(output)} = {trial.loads[output] * 1e-12:.6g}")
            if (trial.connect is None) != (first.connect is None):
                raise WordError(f"{trial.name}: the trials of one run must all switch their loads, or none")
            if switched and trial.connect.pwl(self.vdd) != standing.connect.pwl(self.vdd):
                lines += [f"alter @vconnect[pwl] = [ {trial.connect.pwl(self.vdd)} ]", f"alter @vdrain[pwl] = [ {self.drain(trial).pwl(self.vdd)} ]"]
            lines += [f"tran 10p {trial.stop:.9g}n 0 {tmax}n", f"wrdata {trial.name}.txt {' '.join(probes)}", "destroy all"]
            standing = trial
        return lines + [f"echo {ngspice.END_MARK}", "quit", ".endc", ".end"]

    @staticmethod
    def drain(trial):
        return Drive(1 - trial.connect.level, trial.connect.edges)

    def run(self, name, trials, probes, conditions=(), tmax=0.05):
        """{trial name: Waves}."""
        names = [trial.name for trial in trials]
        if len(set(names)) != len(names):
            raise WordError(f"{name}: two trials share a name")
        self.deck(name, self.lines(trials, probes, conditions, tmax))
        return {trial.name: Waves(ngspice.read_columns(self.folder / name / f"{trial.name}.txt", probes, trial.stop * 1e-9))
                for trial in trials}

    def deck(self, name, lines):
        """Runs a deck in its own folder, counting its cost, and checks that it ran to its end mark."""
        text, seconds = ngspice.run(self.folder / name, self.cell["name"], "\n".join(lines) + "\n")
        self.runs += 1
        self.seconds += seconds
        ngspice.parse(text, [])


def keys(stored, case):
    """(SL, SLB) of each bit for a named search, with every bit differing, only the last differing, or all masked."""
    differ = [(1 - value, value) for value in stored]
    agree = [(value, 1 - value) for value in stored]
    if case == "miss_all":
        return differ
    if case == "miss_one":
        return agree[:-1] + differ[-1:]
    if case == "match_masked":
        return [(0, 0)] * len(stored)
    if case == "match":
        return agree
    raise WordError(f"no search named {case}")


# The searches that raise each output, with the result each gives
CASES = {"miss_all": "MISS", "miss_one": "MISS", "match_masked": "MATCH", "match": "MATCH"}


def still(level):
    return Drive(level)


def data_drives(stored):
    found = {}
    for bit, value in enumerate(stored):
        found[f"BL{bit}"], found[f"BLB{bit}"] = still(value), still(1 - value)
    return found


# TABLES
class Evaluation(NamedTuple):
    """One search of a run, its times in ns. after is the result of the search before it, or None for a lead."""
    case: str
    after: str | None
    slew: float
    key: float
    rise: float
    fall: float
    end: float


def search_order(cases):
    """The searches in run order, a lead and then every search once after a MISS and once after a MATCH.

    A search takes the run from the result before it to its own, so the order is an Euler circuit through the
    two results. The lead is the circuit's last search, which leaves the result that the circuit starts from."""
    left = {output: list(cases) for output in OUTPUTS}
    stack, circuit = [(CASES[cases[-1]], None)], []
    while stack:
        result = stack[-1][0]
        if left[result]:
            case = left[result].pop(0)
            stack.append((CASES[case], case))
        else:
            circuit.append(stack.pop()[1])
    order = [case for case in reversed(circuit) if case is not None]
    order.insert(0, order[-1])
    wanted = sorted((result, case) for result in OUTPUTS for case in cases)
    if sorted((CASES[before], case) for before, case in zip(order, order[1:])) != wanted:
        raise WordError(f"the searches {', '.join(cases)} cannot each follow a MISS and a MATCH once in one run")
    return order


def timeline(clocks, order, quick):
    """The evaluations of each (CLK slew, high phase, low phase) in turn, each phase between 50% points.

    An evaluation's rise window runs from the start of the CLK rise to the start of its fall, and its fall
    window from there to where the next key moves, so the two windows fill its CLK period."""
    found, key = [], START_NS
    for slew, high, low in clocks:
        for k, case in enumerate(order):
            rise = key + KEY_LEAD_NS + ramp(quick)
            fall = rise + high
            end = fall + low - KEY_LEAD_NS - ramp(quick)
            found.append(Evaluation(case, CASES[order[k - 1]] if k else None, slew, key, rise, fall, end))
            key = end
    return found


def cycle_drives(bits, stored, plan, quick):
    clock = [edge for run in plan for edge in ((run.rise + ramp(run.slew) / 2, run.slew), (run.fall + ramp(run.slew) / 2, run.slew))]
    drives = {"CLK": Drive(0, clock), "WL": still(0), **data_drives(stored)}
    for bit in range(bits):
        for position, line in enumerate(("SL", "SLB")):
            levels = [keys(stored, run.case)[bit][position] for run in plan]
            edges = [(plan[k].key + ramp(quick) / 2, quick) for k in range(1, len(plan)) if levels[k] != levels[k - 1]]
            drives[f"{line}{bit}"] = Drive(levels[0], edges)
    return drives


def cycle_figures(waves, plan, vdd, load, edges=("rise", "fall")):
    """Delay, transition and charges of the given edges of each evaluation, checked to switch the right output and
    settle within the CLK phase of that edge. A fall must settle before the next key moves."""
    found = []
    for run in plan:
        output = CASES[run.case]
        other = next(name for name in OUTPUTS if name != output)
        figures = {"case": run.case, "after": run.after, "slew": run.slew}
        history = f"after {run.after}" if run.after else "as the lead"
        windows = (("rise", run.rise, run.fall, True, "high phase"), ("fall", run.fall, run.end, False, "low phase before the next key"))
        for edge_name, start, stop, rising, phase in (window for window in windows if window[0] in edges):
            label = f"{output} {edge_name} after CLK at slew {run.slew:g} ns and load {load:g} pF in {run.case} {history}"
            window = f"the {stop - start:.4g} ns {phase}"
            measured = edge(waves, f"v({output.lower()})", vdd, rising, start, stop)
            if measured is None:
                raise WordError(f"{label}: the output does not switch within {window}")
            middle, transition = measured
            rail = vdd if rising else 0.0
            ends = (waves.at(f"v({output.lower()})", stop), waves.at(f"v({other.lower()})", stop))
            if abs(ends[0] - rail) > SETTLED * vdd or abs(ends[1]) > SETTLED * vdd:
                raise WordError(f"{label}: the outputs have not settled within {window}, {output} at {ends[0] / vdd:.1%} "
                                f"and {other} at {ends[1] / vdd:.1%} of VDD")
            clock = start + ramp(run.slew) / 2
            figures[edge_name] = {"delay": middle - clock, "transition": transition, "window": stop - start,
                                  "supplied": -waves.integral("i(vvdd)", start, stop),
                                  "returned": waves.integral("i(vvss)", start, stop)}
        found.append(figures)
    return found


def settling(slew, settle, quick):
    """(CLK slew, high phase, low phase) long enough for every edge into every load to settle."""
    return slew, ramp(slew) + settle, ramp(slew) + settle + KEY_LEAD_NS + ramp(quick)


def tables_stage(cell, corner, folder):
    """Every edge at the first load and the stated phases, each search after a MISS and after a MATCH, and the
    change that the load makes to each edge of each search at the first CLK slew with settling phases."""
    bench = Bench(cell, corner, folder)
    bits, stored, quick = cell["bits"], cell["stored"], cell["line_slews_ns"][0]
    slews, loads, settle = cell["clock_slews_ns"], cell["loads_pf"], cell["settle_ns"]
    probes = ["v(clk)", "v(match)", "v(miss)", "i(vvdd)", "i(vvss)"]
    conditions = bench.storage(stored)

    def trial(name, plan, load):
        return Trial(name, cycle_drives(bits, stored, plan, quick), {output: load for output in OUTPUTS}, plan[-1].end)

    stated = list(zip(slews, *liberty.clock_phases(cell)))
    along_slews = timeline(stated, search_order(list(CASES)), quick)
    waves = bench.run("slews", [trial("slews", along_slews, loads[0])], probes, conditions)
    by_slew = cycle_figures(waves["slews"], along_slews, bench.vdd, loads[0])

    along_loads = timeline([settling(slews[0], settle, quick)], list(CASES), quick)
    at_far = timeline([settling(slews[-1], settle, quick)], list(CASES), quick)
    trials = [trial(f"load{k}", along_loads, load) for k, load in enumerate(loads)]
    trials.append(trial("far", at_far, loads[-1]))
    waves = bench.run("loads", trials, probes, conditions)
    by_load = [cycle_figures(waves[f"load{k}"], along_loads, bench.vdd, load) for k, load in enumerate(loads)]
    far = cycle_figures(waves["far"], at_far, bench.vdd, loads[-1])
    return {"by_slew": by_slew, "by_load": by_load, "far": far, "seconds": bench.seconds, "runs": bench.runs}


def rises_stage(cell, corner, folder, index):
    """The rise of each search after a MISS and after a MATCH at one CLK slew and every load, the low phase before
    it the stated one.

    A rise into a large load at ss cannot settle within the stated high phase, nor the fall before it within the
    stated low phase. So the high phase grows with the load to the settling time, and the load hangs on the
    outputs only while CLK is high and is drained while it is low, so that each rise starts from VSS. The load
    only reaches the output inverters, and OUT and OUTB still see the stated low phase."""
    bench = Bench(cell, corner, folder)
    bits, stored, quick = cell["bits"], cell["stored"], cell["line_slews_ns"][0]
    slews, loads, settle = cell["clock_slews_ns"], cell["loads_pf"], cell["settle_ns"]
    probes = ["v(clk)", "v(match)", "v(miss)", "i(vvdd)", "i(vvss)"]
    conditions = bench.storage(stored)
    order = search_order(list(CASES))
    highs, lows = liberty.clock_phases(cell)
    slew, trials, plans = slews[index], [], []
    for j, load in enumerate(loads):
        high = highs[index] + (settle - cell["high_ns"]) * load / loads[-1]
        plan = timeline([(slew, high, lows[index])], order, quick)
        connect = Drive(0, [edge for run in plan for edge in ((run.rise - KEY_LEAD_NS / 2, quick), (run.fall + ramp(slew) / 2, quick))])
        trials.append(Trial(f"load{j}", cycle_drives(bits, stored, plan, quick), {output: load for output in OUTPUTS}, plan[-1].end, connect))
        plans.append(plan)
    waves = bench.run("loads", trials, probes, conditions)
    found = [[row for row in cycle_figures(waves[f"load{j}"], plan, bench.vdd, load, edges=("rise",)) if row["after"]]
             for j, (load, plan) in enumerate(zip(loads, plans))]
    return {"rises": found, "seconds": bench.seconds, "runs": bench.runs}


def internal_energy(figures, load_pf, vdd, leakage):
    """VDD times the mean of the charge VDD gives and VSS takes back, less half the load's C VDD squared and the leakage."""
    return vdd * (figures["supplied"] + figures["returned"]) / 2 - load_pf * 1e-12 * vdd ** 2 / 2 - leakage * figures["window"] * 1e-9


def compose(raw, rises, cell, vdd, leakage):
    """Delay, transition and energy tables of each output edge, each the slowest of the searches that raise the
    output, after a MISS and after a MATCH.

    A rise entry is run as it stands, after each result and the stated low phase. A fall entry is its slew's
    figure at the first load and the stated phases, plus the change that its load makes to the same search at
    the first slew, as a fall comes from a settled output whatever came before."""
    slews, loads = cell["clock_slews_ns"], cell["loads_pf"]

    def figure(row, edge_name, kind, load):
        if kind == "energy":
            return internal_energy(row[edge_name], load, vdd, leakage) * 1e12
        return row[edge_name][kind]

    def find(rows, slew, case, after, where):
        found = [row for row in rows if row["slew"] == slew and row["case"] == case and after in (row["after"], any)]
        if len(found) != 1:
            shown = "" if after is any else f" after {after}"
            raise WordError(f"the {where} run holds {len(found)} evaluations of {case}{shown} at slew {slew:g} ns, not one")
        return found[0]

    def fall(i, j, case, after, kind):
        at_slew = find(raw["by_slew"], slews[i], case, after, "slew")
        at_load, at_first = (find(raw["by_load"][k], slews[0], case, any, f"load {loads[k]:g} pF") for k in (j, 0))
        return figure(at_slew, "fall", kind, loads[0]) + figure(at_load, "fall", kind, loads[j]) - figure(at_first, "fall", kind, loads[0])

    def rise(i, j, case, after, kind):
        return figure(find(rises["rises"][i][j], slews[i], case, after, f"rise at load {loads[j]:g} pF"), "rise", kind, loads[j])

    tables = {}
    for output in OUTPUTS:
        raising = [case for case in CASES if CASES[case] == output]
        for kind in ("delay", "transition", "energy"):
            tables[output, "rise", kind] = [[max(rise(i, j, case, after, kind) for case in raising for after in OUTPUTS)
                                             for j in range(len(loads))] for i in range(len(slews))]
            tables[output, "fall", kind] = [[max(fall(i, j, case, after, kind) for case in raising for after in OUTPUTS)
                                             for j in range(len(loads))] for i in range(len(slews))]

    def near(figure, bound):
        return abs(figure - bound) <= max(FAR_SHARE * bound, 0.002)

    # The far corner of the fall tables, run as it stands, holds the sum to account. Its bound is under half of
    # what signoff allows between a table and ngspice.
    for case, output in CASES.items():
        direct = find(raw["far"], slews[-1], case, any, "far")
        for after in OUTPUTS:
            for kind in ("delay", "transition"):
                summed = fall(len(slews) - 1, len(loads) - 1, case, after, kind)
                if not near(summed, direct["fall"][kind]):
                    raise WordError(f"{output} fall {kind} in {case} at slew {slews[-1]:g} ns and load {loads[-1]:g} pF is "
                                    f"{direct['fall'][kind] * 1e3:.1f} ps, and the sum of the slew and load runs gives "
                                    f"{summed * 1e3:.1f} ps after {after}")

    # Every rise of the other stage, at the stated phases or with settling phases, must lie within the table
    measured = [(row, slews.index(row["slew"]), 0, "at the stated phases") for row in raw["by_slew"] if row["after"]]
    measured += [(row, 0, j, "with settling phases") for j, rows in enumerate(raw["by_load"]) for row in rows]
    measured += [(row, len(slews) - 1, len(loads) - 1, "with settling phases") for row in raw["far"]]
    for row, i, j, how in measured:
        output = CASES[row["case"]]
        for kind in ("delay", "transition"):
            table = tables[output, "rise", kind][i][j]
            if row["rise"][kind] > table and not near(row["rise"][kind], table):
                raise WordError(f"{output} rise {kind} in {row['case']} after {row['after']} at slew {slews[i]:g} ns and load "
                                f"{loads[j]:g} pF is {row['rise'][kind] * 1e3:.1f} ps {how}, over the {table * 1e3:.1f} ps of its table")
    return tables


# STATIC FIGURES
def capacitance_plan(pins, quick):
    """Each pin's rise and fall in turn, the others held, as (pin, rise time, fall time) in ns."""
    step = 2 * CAPACITANCE_WINDOW_NS + 2 * ramp(quick)
    return [(pin, START_NS + 2 * k * step + ramp(quick), START_NS + (2 * k + 1) * step + ramp(quick)) for k, pin in enumerate(pins)]


def static_stage(cell, corner, folder):
    bench = Bench(cell, corner, folder)
    bits, stored, quick, vdd = cell["bits"], cell["stored"], cell["line_slews_ns"][0], corner["vdd"]

    # Pin capacitance with CLK low and the search masked. CLK goes last, as its rise evaluates.
    pins = [pin for pin in inputs(bits) if pin != "CLK"] + ["CLK"]
    plan = capacitance_plan(pins, quick)
    drives = {"WL": still(0), **data_drives(stored)}
    drives |= {f"{line}{bit}": still(0) for line in ("SL", "SLB") for bit in range(bits)}
    for pin, rise, fall in plan:
        level = drives.get(pin, still(0)).level
        drives[pin] = Drive(level, [(rise, quick), (fall, quick)])
    stop = plan[-1][2] + CAPACITANCE_WINDOW_NS + cell["settle_ns"]
    loads = {output: cell["loads_pf"][0] for output in OUTPUTS}
    probes = [f"i(v{pin.lower()})" for pin in pins]
    waves = bench.run("capacitance", [Trial("capacitance", drives, loads, stop)], probes, bench.storage(stored))["capacitance"]
    capacitance = {}
    for pin, rise, fall in plan:
        charges = [abs(waves.integral(f"i(v{pin.lower()})", time - ramp(quick), time + CAPACITANCE_WINDOW_NS)) for time in (rise, fall)]
        first = "fall" if drives[pin].level else "rise"
        pair = dict(zip((first, "rise" if first == "fall" else "fall"), charges))
        capacitance[pin] = (pair["rise"] / vdd * 1e12, pair["fall"] / vdd * 1e12)

    # Leakage
    states = leakage_states(stored)
    probes, lines = leakage_lines(cell, corner, states)
    bench.deck("leakage", lines)
    waves = Waves(ngspice.read_columns(bench.folder / "leakage" / "leakage.txt", [name for _, name in probes], LEAKAGE_NS[1] * 1e-9))
    leakage = leakage_figures(waves, cell, corner, states, probes)
    return {"capacitance": capacitance, "leakage": leakage, "seconds": bench.seconds, "runs": bench.runs}


# Each state starts from initial conditions and is left to settle before its supply currents are averaged
LEAKAGE_NS = (2.0, 3.0)


def leakage_states(stored):
    """(when, CLK level, search, the output that is high) of each state."""
    return [("!CLK", 0, keys(stored, "match_masked"), None), ("!CLK", 0, keys(stored, "miss_all"), None),
            ("CLK", 1, keys(stored, "miss_one"), "MISS"), ("CLK", 1, keys(stored, "match_masked"), "MATCH")]


def leakage_lines(cell, corner, states):
    """One copy for each state, the stored word and the sense latch set by initial conditions, in one transient.

    An operating point with nodesets settles both latches at mid-rail, so the states are held at their
    rails at the start of a transient and left to settle. Returns ((copy, probe) of each source, the deck)."""
    vdd, bits, stored = corner["vdd"], cell["bits"], cell["stored"]
    lines = [f"* {cell['name']} leakage at {corner['name']}", *ngspice.header(corner), f".include {Path(cell['netlist']).resolve()}"]
    probes, conditions = [], []
    for k, (_, clock, key, result) in enumerate(states):
        levels = {"CLK": clock, "WL": 0}
        for bit, value in enumerate(stored):
            levels[f"BL{bit}"], levels[f"BLB{bit}"] = value, 1 - value
            levels[f"SL{bit}"], levels[f"SLB{bit}"] = key[bit]
        lines.append(f"xl{k} " + " ".join(f"{port.lower()}_{k}" for port in ports(bits)) + f" {cell['name']}")
        lines += [f"vvdd_{k} vdd_{k} 0 {vdd}", f"vvss_{k} vss_{k} 0 0"]
        lines += [f"v{pin.lower()}_{k} {pin.lower()}_{k} 0 {vdd * level}" for pin, level in levels.items()]
        lines += [f"cload_{output.lower()}_{k} {output.lower()}_{k} 0 {cell['loads_pf'][0]}p" for output in OUTPUTS]
        for bit, value in enumerate(stored):
            conditions += [f"v(xl{k}.{pattern.format(bit=bit)})={vdd * value:.6g}" for pattern in cell["stored_nodes"]]
            conditions += [f"v(xl{k}.{pattern.format(bit=bit)})={vdd * (1 - value):.6g}" for pattern in cell["complement_nodes"]]
        if result:
            low = cell["miss_low_node"] if result == "MISS" else cell["match_low_node"]
            high = cell["match_low_node"] if result == "MISS" else cell["miss_low_node"]
            conditions += [f"v(xl{k}.{low})=0", f"v(xl{k}.{high})={vdd:.6g}"]
        probes += [(k, f"i(vvdd_{k})")] + [(k, f"i(v{pin.lower()}_{k})") for pin, level in levels.items() if level]
        probes += [(k, f"v({output.lower()}_{k})") for output in OUTPUTS]
        probes += [(k, f"v(xl{k}.{pattern.format(bit=bit)})") for bit in range(bits) for pattern in cell["stored_nodes"] + cell["complement_nodes"]]
    lines += [".ic " + " ".join(conditions), ".option noinit", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 10p {LEAKAGE_NS[1]}n 0 0.1n", f"wrdata leakage.txt {' '.join(name for _, name in probes)}",
              f"echo {ngspice.END_MARK}", "quit", ".endc", ".end"]
    return probes, lines


def leakage_figures(waves, cell, corner, states, probes):
    """[(when, W)] of each state, the power of VDD and the inputs held high averaged once it has settled."""
    vdd, found = corner["vdd"], []
    start, stop = LEAKAGE_NS
    for k, (when, _, _, result) in enumerate(states):
        for output in OUTPUTS:
            volts = waves.at(f"v({output.lower()}_{k})", stop)
            if abs(volts - (vdd if output == result else 0.0)) > 0.1 * vdd:
                raise WordError(f"leakage state {k} ({when}) has {output} at {volts:.3f} V")
        for bit, value in enumerate(cell["stored"]):
            for patterns, level in ((cell["stored_nodes"], value), (cell["complement_nodes"], 1 - value)):
                for pattern in patterns:
                    volts = waves.at(f"v(xl{k}.{pattern.format(bit=bit)})", stop)
                    if abs(volts - vdd * level) > STORED * vdd:
                        raise WordError(f"leakage state {k} ({when}) has {pattern.format(bit=bit)} at {volts:.3f} V")
        sources = [name for copy, name in probes if copy == k and name.startswith("i(")]
        watts = sum(-vdd * waves.integral(name, start, stop) for name in sources) / ((stop - start) * 1e-9)
        if watts <= 0:
            raise WordError(f"leakage state {k} ({when}) gives {watts:.3g} W")
        found.append((when, watts))
    return found


# BISECTION
class Bisection:
    """The least passing gap between a failing and a passing one, halved a limited number of times.

    Nothing is taken on trust at either end, so a search that never sees both a pass and a failure has no limit.
    seen holds the outcomes of trials already run at an end."""

    def __init__(self, name, failing, passing, steps, seen=()):
        self.name, self.failing, self.passing, self.steps = name, failing, passing, steps
        self.taken, self.outcomes = 0, set(seen)

    @property
    def done(self):
        return self.taken >= self.steps

    def probe(self):
        return (self.failing + self.passing) / 2

    def record(self, passed):
        if self.done:
            raise WordError(f"{self.name}: the search has used its {self.steps} steps")
        if passed:
            self.passing = self.probe()
        else:
            self.failing = self.probe()
        self.taken += 1
        self.outcomes.add(bool(passed))

    def result(self):
        if not self.done:
            raise WordError(f"{self.name}: the search is not finished")
        if self.outcomes != {True, False}:
            seen = "passed" if True in self.outcomes else "failed"
            raise WordError(f"{self.name}: every gap {seen}, so the limit lies outside the searched range")
        return self.passing


def check_margin(figure):
    """How far past and short of a carried-over limit its checks run, 5% of it and at least 10 ps."""
    return max(0.05 * abs(figure), 0.01)


def steps_for(span):
    return min(MOST_STEPS, max(1, math.ceil(math.log2(span / RESOLUTION_NS))))


# SEARCH CONSTRAINTS
# Each subject moves around the CLK rise. SL and SLB move one line with every other bit agreeing, and KEY
# moves every line at once with each bit's SL and SLB swapping. A rise kind turns the key of a match into
# that of a miss and a fall kind turns it back.
SUBJECTS = ("SL", "SLB", "KEY")
STAGE_SUBJECTS = {"search": ("SL", "SLB"), "key": ("KEY",)}


def search_pins(stored):
    """The far bit's SL, the far bit storing 0, and the SLB of the farthest bit that stores 1, so that each misses when high."""
    far = len(stored) - 1
    if stored[far]:
        raise WordError("the far bit must store 0, so that its SL misses when high")
    near = max(bit for bit, value in enumerate(stored) if value)
    return {"SL": (f"SL{far}", far), "SLB": (f"SLB{near}", near)}


def subject_name(stored, subject):
    return "the whole key" if subject == "KEY" else search_pins(stored)[subject][0]


def levels(stored, subject, output):
    """(SL, SLB) of each bit in the undisturbed search that raises the output. A single line leaves its bit
    masked for a match, and the whole key differs in every bit for a miss."""
    if subject == "KEY":
        return keys(stored, "match" if output == "MATCH" else "miss_all")
    _, bit = search_pins(stored)[subject]
    found = keys(stored, "match")
    found[bit] = (0, 0) if output == "MATCH" else ((1, 0) if subject == "SL" else (0, 1))
    return found


def move_trial(cell, name, subject, kind, gap, clock_slew, line_slew, stop_after, quick):
    """One evaluation with the subject moving gap ns before (setup) or after (hold) the CLK rise, both at 50%.

    Returns the trial and the time of CLK at 50%."""
    stored = cell["stored"]
    rising = kind.endswith("rise")
    before = levels(stored, subject, "MATCH" if rising else "MISS")
    after = levels(stored, subject, "MISS" if rising else "MATCH")
    clock = START_NS + ramp(clock_slew) + ramp(line_slew) + abs(gap) + ramp(quick)
    middle = clock - gap if kind.startswith("setup") else clock + gap
    drives = {"WL": still(0), **data_drives(stored)}
    for bit, (start, end) in enumerate(zip(before, after)):
        for line, level, new in zip(("SL", "SLB"), start, end):
            drives[f"{line}{bit}"] = Drive(level, [(middle, line_slew)] if new != level else [])
    drives["CLK"] = Drive(0, [(clock, clock_slew)])
    return Trial(name, drives, {output: cell["loads_pf"][0] for output in OUTPUTS}, clock + stop_after), clock


def reference_trial(cell, name, subject, output, clock_slew, stop_after, quick):
    """The undisturbed evaluation that raises the output, its CLK where a trial at no gap has it."""
    stored = cell["stored"]
    drives = {"WL": still(0), **data_drives(stored)}
    for bit, (sl, slb) in enumerate(levels(stored, subject, output)):
        drives[f"SL{bit}"], drives[f"SLB{bit}"] = still(sl), still(slb)
    clock = START_NS + ramp(clock_slew) + 2 * ramp(quick)
    drives["CLK"] = Drive(0, [(clock, clock_slew)])
    return Trial(name, drives, {output: cell["loads_pf"][0] for output in OUTPUTS}, clock + stop_after), clock


def expected(kind):
    """The output that the evaluation must raise, from the key before a hold's edge or after a setup's."""
    return "MISS" if kind in ("setup_rise", "hold_fall") else "MATCH"


def judge(waves, clock, output, reference, allowance, vdd, stop):
    """Whether the output rises within its undisturbed delay and the allowance while the other stays low."""
    other = next(name for name in OUTPUTS if name != output)
    crossed = waves.crossing(f"v({output.lower()})", vdd / 2, True, clock, stop)
    if crossed is None or crossed - clock > reference + allowance:
        return False
    stray = max(waves.values(f"v({other.lower()})")[bisect.bisect_left(waves.time, clock):] or [0.0])
    return stray < 0.1 * vdd


def search_stage(cell, corner, folder, subjects):
    bench = Bench(cell, corner, folder, TRIAL_OPTIONS)
    stored, vdd, pushout = cell["stored"], corner["vdd"], cell["pushout"]
    slews, lines = cell["clock_slews_ns"], cell["line_slews_ns"]
    quick = lines[0]
    probes = ["v(clk)", "v(match)", "v(miss)"]
    conditions = bench.storage(stored)
    settle = cell["settle_ns"]
    tasks = [(subject, kind) for subject in subjects for kind in SEARCH_KINDS]

    # Undisturbed delays, at the first and the last CLK slew
    references, trials, clocks = {}, [], {}
    for subject in subjects:
        for k, clock_slew in ((0, slews[0]), (1, slews[-1])):
            for output in OUTPUTS:
                name = f"reference_{subject}_{k}_{output.lower()}"
                trial, clocks[name] = reference_trial(cell, name, subject, output, clock_slew, settle, quick)
                trials.append(trial)
    waves = bench.run("reference", trials, probes, conditions)
    for name, clock in clocks.items():
        output = name.rsplit("_", 1)[1].upper()
        crossed = waves[name].crossing(f"v({output.lower()})", vdd / 2, True, clock)
        if crossed is None:
            raise WordError(f"{name.replace('_', ' ')}: {output} does not rise after CLK")
        references[name] = crossed - clock

    def reference(subject, k, kind):
        return references[f"reference_{subject}_{k}_{expected(kind).lower()}"]

    # A slow CLK edge only delays the gate's own phases, so every CLK slew allows the same push-out, a share
    # of the delay at the first
    def allowance(subject, kind):
        return pushout * reference(subject, 0, kind)

    def trial_for(name, subject, kind, gap, k, j):
        stop_after = reference(subject, k, kind) + allowance(subject, kind) + 0.05
        trial, clock = move_trial(cell, name, subject, kind, gap, slews[-1 if k else 0], lines[-1 if j else 0], stop_after, quick)
        return trial, (clock, expected(kind), reference(subject, k, kind), allowance(subject, kind), trial.stop)

    # Bisection of every task at both line slews, at the first CLK slew
    searches = {}
    for subject, kind in tasks:
        for j in (0, 1):
            line_slew = lines[-1 if j else 0]
            half = reference(subject, 0, kind) + ramp(line_slew) + BRACKET_NS
            searches[subject, kind, j] = Bisection(f"{kind} of {subject_name(stored, subject)} at line slew {line_slew:g} ns",
                                                   -half, half, steps_for(2 * half))
    round_number = 0
    while not all(search.done for search in searches.values()):
        round_number += 1
        trials, judged = [], {}
        for key, search in searches.items():
            if not search.done:
                trial, figures = trial_for("_".join(map(str, key)), *key[:2], search.probe(), 0, key[2])
                trials.append(trial)
                judged[trial.name] = (search, figures)
        waves = bench.run(f"round{round_number}", trials, probes, conditions)
        for name, (search, (clock, output, undisturbed, allowed, stop)) in judged.items():
            search.record(judge(waves[name], clock, output, undisturbed, allowed, vdd, stop))
    base = {key: search.result() for key, search in searches.items()}

    # The CLK slew moves every task by the change in the gate's own delay. Each figure so found at the last CLK
    # slew must pass, and fail a margin short of it.
    shift = {(subject, kind): reference(subject, 1, kind) - reference(subject, 0, kind) for subject, kind in tasks}
    checks, trials = {}, []
    for subject, kind in tasks:
        sign = -1 if kind.startswith("setup") else 1
        predicted = base[subject, kind, 0] + sign * shift[subject, kind]
        margin = check_margin(predicted)
        for wanted, gap in ((True, predicted + margin), (False, predicted - margin)):
            label = (f"{kind} of {subject_name(stored, subject)} at CLK slew {slews[-1]:g} ns, "
                     f"{'passing' if wanted else 'failing'} at {gap * 1e3:.1f} ps")
            trial, figures = trial_for(f"check{len(trials)}", subject, kind, gap, 1, 0)
            trials.append(trial)
            checks[label] = (trial.name, wanted, figures)
    waves = bench.run("check", trials, probes, conditions)
    wrong = [label for label, (name, wanted, (clock, output, undisturbed, allowed, stop)) in checks.items()
             if judge(waves[name], clock, output, undisturbed, allowed, vdd, stop) != wanted]
    if wrong:
        found = ", ".join(f"{subject} {kind} {j}: {value * 1e3:.1f} ps" for (subject, kind, j), value in base.items())
        raise WordError(f"the search limits do not carry over, not {'; not '.join(wrong)} (bisected {found})")
    return {"base": {f"{subject}_{kind}_{j}": value for (subject, kind, j), value in base.items()},
            "shift": {f"{subject}_{kind}": value for (subject, kind), value in shift.items()},
            "seconds": bench.seconds, "runs": bench.runs}


def search_tables(raw, cell, undisturbed):
    """Each subject's kinds over CLK slew and line slew.

    The search stages check their figures at the last CLK slew, and the undisturbed full match and full mismatch
    at every CLK slew give the shape of the change in between. The two must agree on the change at the last slew."""
    slews = cell["clock_slews_ns"]
    found = {}
    for subject in SUBJECTS:
        for kind in SEARCH_KINDS:
            rises = undisturbed[expected(kind)]
            change, checked = rises[-1] - rises[0], raw["shift"][f"{subject}_{kind}"]
            if abs(change - checked) > max(0.05 * abs(checked), 0.01):
                raise WordError(f"{subject} {kind}: the undisturbed evaluations move by {change * 1e3:.1f} ps from the first to the "
                                f"last CLK slew, and the search references by {checked * 1e3:.1f} ps")
            sign = -1 if kind.startswith("setup") else 1
            found[subject, kind] = [[raw["base"][f"{subject}_{kind}_{j}"] + sign * checked * (rises[i] - rises[0]) / change
                                     for j in (0, 1)] for i in range(len(slews))]
    return found


def latest(*tables):
    return [[max(values) for values in zip(*rows)] for rows in zip(*tables)]


def bounds(found):
    """The setup and hold of each line, the latest of its own figure and of the whole key moving either way, as
    a key change moves rises and falls at once."""
    search = {}
    for line in ("SL", "SLB"):
        for kind in SEARCH_KINDS:
            step = kind.split("_")[0]
            search[line, kind] = latest(found[line, kind], found["KEY", f"{step}_rise"], found["KEY", f"{step}_fall"])
    return search


# WRITE CONSTRAINTS
WRITE_TASKS = [(kind, j) for j in (0, 1) for kind in SEARCH_KINDS]


def write_trial(cell, name, wl_slew, gaps, quick):
    """A WL pulse that writes each bit's task. A setup's data moves gap ns before WL falls, and a hold's after.

    Each bit starts holding the opposite of what its task writes."""
    lines = cell["line_slews_ns"]
    bits = cell["bits"]
    span = max(abs(gap) for gap in gaps) if gaps else 0
    rise = START_NS + ramp(wl_slew) / 2 + ramp(quick)
    fall = rise + ramp(wl_slew) + span + ramp(lines[-1]) + 0.5
    drives = {"CLK": still(0), "WL": Drive(0, [(rise, wl_slew), (fall, wl_slew)])}
    drives |= {f"{line}{bit}": still(0) for line in ("SL", "SLB") for bit in range(bits)}
    for bit, ((kind, j), gap) in enumerate(zip(WRITE_TASKS, gaps)):
        written = write_value(kind)
        slew = lines[-1 if j else 0]
        if kind.startswith("setup"):
            start, middle = 1 - written, fall - gap
        else:
            start, middle = written, fall + gap
        drives[f"BL{bit}"] = Drive(start, [(middle, slew)])
        drives[f"BLB{bit}"] = Drive(1 - start, [(middle, slew)])
    stop = fall + ramp(wl_slew) / 2 + span + ramp(lines[-1]) + 0.5
    return Trial(name, drives, {output: cell["loads_pf"][0] for output in OUTPUTS}, stop)


def write_value(kind):
    """The value a write task must leave. A rise of BL writes 1 in setup, and must not undo a written 0 in hold."""
    rising = kind.endswith("rise")
    return int(rising) if kind.startswith("setup") else int(not rising)


def pulse_trial(cell, name, wl_slew, width, quick):
    """A WL pulse of the given width at 50%, each bit's data the opposite of what it holds."""
    bits = cell["bits"]
    rise = START_NS + ramp(wl_slew) / 2 + ramp(quick)
    drives = {"CLK": still(0), "WL": Drive(0, [(rise, wl_slew), (rise + width, wl_slew)])}
    drives |= {f"{line}{bit}": still(0) for line in ("SL", "SLB") for bit in range(bits)}
    for bit, value in enumerate(starting_bits(cell)):
        drives[f"BL{bit}"], drives[f"BLB{bit}"] = still(1 - value), still(value)
    return Trial(name, drives, {output: cell["loads_pf"][0] for output in OUTPUTS}, rise + width + ramp(wl_slew) + 0.5)


def starting_bits(cell):
    if cell["bits"] != len(WRITE_TASKS):
        raise WordError(f"the write stage runs one task on each of {len(WRITE_TASKS)} bits, and {cell['name']} has {cell['bits']}")
    return [1 - write_value(kind) for kind, _ in WRITE_TASKS]


def stored_levels(waves, cell, bits, time, vdd):
    """Each bit's stored value at the time, or None where a storage node lies off its rail."""
    found = []
    for bit in range(bits):
        true = [waves.at(f"v(x0.{pattern.format(bit=bit)})", time) for pattern in cell["stored_nodes"]]
        false = [waves.at(f"v(x0.{pattern.format(bit=bit)})", time) for pattern in cell["complement_nodes"]]
        if all(v > (1 - STORED) * vdd for v in true) and all(v < STORED * vdd for v in false):
            found.append(1)
        elif all(v < STORED * vdd for v in true) and all(v > (1 - STORED) * vdd for v in false):
            found.append(0)
        else:
            found.append(None)
    return found


def write_stage(cell, corner, folder):
    bench = Bench(cell, corner, folder, TRIAL_OPTIONS)
    # Pulse trials run apart at the full tolerance, as reltol=1e-3 shortens the least pulse by a few ps, about
    # the table's margin between its slews
    pulses = Bench(cell, corner, folder)
    vdd, bits = corner["vdd"], cell["bits"]
    lines = cell["line_slews_ns"]
    quick = lines[0]
    start = starting_bits(cell)
    probes = [f"v(x0.{pattern.format(bit=bit)})" for bit in range(bits) for pattern in cell["stored_nodes"] + cell["complement_nodes"]]
    conditions = bench.storage(start)
    searches = {}
    for k, wl_slew in ((0, lines[0]), (1, lines[-1])):
        for kind, j in WRITE_TASKS:
            half = ramp(wl_slew) + ramp(lines[-1 if j else 0]) + BRACKET_NS
            searches[kind, j, k] = Bisection(f"{kind} of BL to WL at WL slew {wl_slew:g} ns, BL slew {lines[-1 if j else 0]:g} ns",
                                             -half, half, steps_for(2 * half))

    # Pulse at each slew and at each midpoint
    points = cell["pulse_slews_ns"]
    between = middles(points)
    pulse_slews = points + between
    for k, wl_slew in enumerate(pulse_slews):
        longest = ramp(wl_slew) + 1.0
        searches["pulse", k] = Bisection(f"WL pulse width at WL slew {wl_slew:g} ns", 0.0, longest, steps_for(longest))

    def written(waves, stop):
        levels = stored_levels(waves, cell, bits, stop, vdd)
        return all(level == 1 - value for level, value in zip(levels, start))

    round_number = 0
    while not all(search.done for search in searches.values()):
        round_number += 1
        trials, tasks = [], {}
        for k, wl_slew in ((0, lines[0]), (1, lines[-1])):
            group = [searches[kind, j, k] for kind, j in WRITE_TASKS]
            if not all(search.done for search in group):
                gaps = [search.probe() for search in group]
                trial = write_trial(cell, f"write{k}", wl_slew, gaps, quick)
                trials.append(trial)
                tasks[trial.name] = (group, trial.stop)
        pulse_trials = {k: pulse_trial(cell, f"pulse{k}", wl_slew, searches["pulse", k].probe(), quick)
                        for k, wl_slew in enumerate(pulse_slews) if not searches["pulse", k].done}
        if trials:
            waves = bench.run(f"round{round_number}", trials, probes, conditions)
            for name, (group, stop) in tasks.items():
                levels = stored_levels(waves[name], cell, bits, stop, vdd)
                for search, (kind, _), level in zip(group, WRITE_TASKS, levels):
                    if not search.done:
                        search.record(level == write_value(kind))
        if pulse_trials:
            waves = pulses.run(f"pulse{round_number}", list(pulse_trials.values()), probes, conditions)
            for k, trial in pulse_trials.items():
                searches["pulse", k].record(written(waves[trial.name], trial.stop))
    setup_hold = {f"{kind}_{j}_{k}": searches[kind, j, k].result() for kind, j in WRITE_TASKS for k in (0, 1)}
    found = [searches["pulse", k].result() for k in range(len(pulse_slews))]
    table = pulse_table(found[:len(points)], found[len(points):])

    # Between the pulse slews the table is read linearly, and the pulse it gives at each midpoint must write
    stated = middles(table)
    trials = [pulse_trial(cell, f"middle{k}", wl_slew, width, quick) for k, (wl_slew, width) in enumerate(zip(between, stated))]
    waves = pulses.run("middle", trials, probes, conditions)
    failed = [k for k, trial in enumerate(trials) if not written(waves[trial.name], trial.stop)]
    if failed:
        shown = ", ".join(f"{stated[k] * 1e3:.1f} ps at WL slew {between[k]:g} ns" for k in failed)
        raise WordError(f"the WL pulse interpolated between the pulse slews does not write every bit at {shown}")
    return {"setup_hold": setup_hold, "pulse": table, "pulse_bisected": found, "seconds": bench.seconds + pulses.seconds,
            "runs": bench.runs + pulses.runs}


def middles(values):
    return [(first + second) / 2 for first, second in zip(values, values[1:])]


def pulse_table(widths, between):
    """The pulse at each slew, raised where the pulse bisected at the midpoint to a neighbour exceeds their mean,
    so that the table read linearly gives a pulse that writes there."""
    short = [max(0.0, middle - (fast + slow) / 2) for fast, slow, middle in zip(widths, widths[1:], between)]
    return [width + max(short[max(k - 1, 0):k + 1]) for k, width in enumerate(widths)]


def write_tables(raw):
    """Each kind over WL slew and BL slew."""
    return {kind: [[raw["setup_hold"][f"{kind}_{j}_{k}"] for j in (0, 1)] for k in (0, 1)] for kind in SEARCH_KINDS}


# WRITE TO SEARCH
# The word line's fall kicks the lines below VSS, and the clamp must restore them before CLK releases it.
# The least time from WL falling to CLK rising is bisected at the first and the last CLK slew, at both WL
# slews, each gap judged on a far-end one-bit mismatch and on a full match after a write of the stored word.
# It cannot lie below the gap at which WL has fallen before CLK starts to rise, which legal demands anyway.
WRITE_END_CASES = (("miss_one", "MISS"), ("match", "MATCH"))
WRITE_END_PULSE_NS = 0.4
WRITE_END_SPAN_NS = 0.8


def write_end_trial(cell, name, case, gap, clock_slew, wl_slew, stop_after, quick, write=True):
    """A write of the stored word whose WL falls gap ns before CLK rises, both at 50%, then one evaluation.

    The key stands from the start. Without write, WL stays low and the run gives the undisturbed delay.
    Returns the trial and the time of CLK at 50%."""
    stored = cell["stored"]
    drives = data_drives(stored)
    for bit, (sl, slb) in enumerate(keys(stored, case)):
        drives[f"SL{bit}"], drives[f"SLB{bit}"] = still(sl), still(slb)
    rise = START_NS + max(ramp(wl_slew), ramp(clock_slew)) / 2 + ramp(quick)
    fall = rise + ramp(wl_slew) + WRITE_END_PULSE_NS
    clock = fall + gap
    drives["WL"] = Drive(0, [(rise, wl_slew), (fall, wl_slew)]) if write else still(0)
    drives["CLK"] = Drive(0, [(clock, clock_slew)])
    return Trial(name, drives, {output: cell["loads_pf"][0] for output in OUTPUTS}, clock + stop_after), clock


def write_end_floor(clock_slew, wl_slew):
    """The gap at which WL has fallen as CLK starts to rise."""
    return (ramp(clock_slew) + ramp(wl_slew)) / 2


def write_end_stage(cell, corner, folder):
    bench = Bench(cell, corner, folder, TRIAL_OPTIONS)
    vdd, pushout, settle = corner["vdd"], cell["pushout"], cell["settle_ns"]
    slews, lines = cell["clock_slews_ns"], cell["line_slews_ns"]
    quick = lines[0]
    probes = ["v(clk)", "v(match)", "v(miss)"]
    conditions = bench.storage(cell["stored"])
    ends = (0, len(slews) - 1)

    def stop_after(k, case):
        return references[k, case] * (1 + pushout) + 0.05

    def measure_references(indices, label):
        trials, clocks = [], {}
        for k in indices:
            for case, _ in WRITE_END_CASES:
                name = f"reference_{k}_{case}"
                trial, clocks[name] = write_end_trial(cell, name, case, 0.0, slews[k], quick, settle, quick, write=False)
                trials.append(trial)
        waves = bench.run(label, trials, probes, conditions)
        for k in indices:
            for case, output in WRITE_END_CASES:
                name = f"reference_{k}_{case}"
                crossed = waves[name].crossing(f"v({output.lower()})", vdd / 2, True, clocks[name])
                if crossed is None:
                    raise WordError(f"{output} does not rise after CLK at CLK slew {slews[k]:g} ns without a write ({case})")
                references[k, case] = crossed - clocks[name]

    references = {}
    measure_references(ends, "reference")

    def round_trials(gaps, label):
        """Both cases at each (k, j) gap, and their verdicts once run."""
        trials, judged = [], {}
        for (k, j), gap in gaps.items():
            for case, output in WRITE_END_CASES:
                name = f"{label}_{k}_{j}_{case}"
                trial, clock = write_end_trial(cell, name, case, gap, slews[k], lines[j], stop_after(k, case), quick)
                trials.append(trial)
                judged[name] = ((k, j), clock, output, references[k, case], pushout * references[k, case], trial.stop)
        waves = bench.run(label, trials, probes, conditions)
        verdicts = {}
        for name, (key, clock, output, reference, allowed, stop) in judged.items():
            passed = judge(waves[name], clock, output, reference, allowed, vdd, stop)
            verdicts[key] = verdicts.get(key, True) and passed
        return verdicts

    floors = {(k, j): write_end_floor(slews[k], lines[j]) for k in ends for j in (0, 1)}
    at_floor = round_trials(floors, "floor")
    searches, found = {}, {}
    for key, floor in floors.items():
        if at_floor[key]:
            found[key] = floor
        else:
            k, j = key
            name = f"WL fall to CLK rise at CLK slew {slews[k]:g} ns, WL slew {lines[j]:g} ns"
            searches[key] = Bisection(name, floor, floor + WRITE_END_SPAN_NS, steps_for(WRITE_END_SPAN_NS), seen=(False,))
    round_number = 0
    while not all(search.done for search in searches.values()):
        round_number += 1
        verdicts = round_trials({key: search.probe() for key, search in searches.items() if not search.done}, f"round{round_number}")
        for key, passed in verdicts.items():
            searches[key].record(passed)
    found |= {key: search.result() for key, search in searches.items()}

    # Between the two CLK slews the limit is interpolated on CLK slew, and each value so stated must hold
    table = write_end_table(found, slews)
    middle = {(k, j): table[k][j] for k in range(1, len(slews) - 1) for j in (0, 1)}
    if middle:
        measure_references(range(1, len(slews) - 1), "reference_middle")
        failed = [key for key, passed in round_trials(middle, "check").items() if not passed]
        if failed:
            shown = ", ".join(f"{table[k][j] * 1e3:.1f} ps at CLK slew {slews[k]:g} ns and WL slew {lines[j]:g} ns" for k, j in failed)
            raise WordError(f"the WL fall to CLK rise limit interpolated between the CLK slews fails at {shown}")
    return {"table": table, "bisected": {f"{k}_{j}": value for (k, j), value in found.items()},
            "seconds": bench.seconds, "runs": bench.runs}


def write_end_table(found, slews):
    """The limit at each CLK slew and WL slew, linear in CLK slew between the first and the last."""
    last = len(slews) - 1
    table = []
    for k, slew in enumerate(slews):
        share = (slew - slews[0]) / (slews[last] - slews[0])
        table.append([found[0, j] + share * (found[last, j] - found[0, j]) for j in (0, 1)])
    return table


# WRITE DURING EVALUATION
# A write that starts while the word evaluates flips the stored bits under the tree, and the fall of WL that
# ends it pulls the lines, until the latch has resolved and T5 and T8 have cut the tree off. Whether such a
# write passes is not monotone in its timing, as a short pulse may end before the outputs swing and a longer
# one as they do, so the least time is not bisected. WL may rise once the undisturbed full match and full
# mismatch have settled, with the push-out that other pins may add, and its ramp may start no earlier. A
# write of the complement word from there must leave both evaluations right, with WL held high and with
# pulses of each width, at the first and the last CLK slew and both WL slews.
WRITE_START_CASES = (("match", "MATCH"), ("miss_all", "MISS"))
WRITE_START_WIDTHS_NS = (0.1, 0.3, 0.6)  # WL high beyond its ramp
WRITE_START_TAIL_NS = 0.3


def write_start_trial(cell, name, case, gap, clock_slew, wl_slew, width, stop_after, quick):
    """One evaluation under its key with a write of the complement word whose WL rises gap ns after CLK, both
    at 50%. WL stays high where width is None. Returns the trial and the time of CLK at 50%."""
    stored = cell["stored"]
    drives = data_drives([1 - value for value in stored])
    for bit, (sl, slb) in enumerate(keys(stored, case)):
        drives[f"SL{bit}"], drives[f"SLB{bit}"] = still(sl), still(slb)
    clock = START_NS + ramp(clock_slew) + ramp(quick)
    rise = clock + gap
    edges = [(rise, wl_slew)] if width is None else [(rise, wl_slew), (rise + ramp(wl_slew) + width, wl_slew)]
    drives["WL"] = Drive(0, edges)
    drives["CLK"] = Drive(0, [(clock, clock_slew)])
    return Trial(name, drives, {output: cell["loads_pf"][0] for output in OUTPUTS}, clock + stop_after), clock


def settled_times(waves, clock, output, vdd, pushout):
    """(the delay, the time by which the output has settled with the push-out on top) from CLK, or None."""
    middle = waves.crossing(f"v({output.lower()})", vdd / 2, True, clock)
    end = waves.crossing(f"v({output.lower()})", (1 - SETTLED) * vdd, True, clock)
    if middle is None or end is None:
        return None
    return middle - clock, end - clock + pushout * (middle - clock)


def keeps(waves, clock, output, reference, allowance, vdd, stop):
    """Whether the evaluation is right and in time, and its output still high at the end."""
    return judge(waves, clock, output, reference, allowance, vdd, stop) and waves.at(f"v({output.lower()})", stop) > 0.9 * vdd


def write_start_stage(cell, corner, folder):
    bench = Bench(cell, corner, folder, TRIAL_OPTIONS)
    vdd, pushout, settle = corner["vdd"], cell["pushout"], cell["settle_ns"]
    slews, lines = cell["clock_slews_ns"], cell["line_slews_ns"]
    quick = lines[0]
    probes = ["v(clk)", "v(match)", "v(miss)"]
    conditions = bench.storage(cell["stored"])

    # Undisturbed searches at every CLK slew, which also shape the search limits between the first and the last
    trials, clocks = [], {}
    for k, slew in enumerate(slews):
        for case, output in WRITE_START_CASES:
            name = f"settle_{k}_{case}"
            trial, clocks[name] = reference_trial(cell, name, "KEY", output, slew, settle, quick)
            trials.append(trial)
    waves = bench.run("settle", trials, probes, conditions)
    delays, locked = {}, []
    for k, slew in enumerate(slews):
        times = []
        for case, output in WRITE_START_CASES:
            name = f"settle_{k}_{case}"
            found = settled_times(waves[name], clocks[name], output, vdd, pushout)
            if found is None:
                raise WordError(f"{output} does not settle after CLK at CLK slew {slew:g} ns without a write ({case})")
            delays[k, case], end = found
            times.append(end)
        locked.append(max(times))
    table = [[locked[k] + ramp(line) / 2 for line in lines] for k in range(len(slews))]

    # Writes from the stated time, at the first and the last CLK slew
    trials, judged = [], {}
    for k in (0, len(slews) - 1):
        for j, line in enumerate(lines):
            stop_after = table[k][j] + 2 * ramp(line) + max(WRITE_START_WIDTHS_NS) + WRITE_START_TAIL_NS
            for case, output in WRITE_START_CASES:
                for width in (None, *WRITE_START_WIDTHS_NS):
                    shown = "WL held high" if width is None else f"WL high {width * 1e3:.0f} ps beyond its ramp"
                    label = f"{case} at CLK slew {slews[k]:g} ns, WL slew {line:g} ns, {shown}"
                    trial, clock = write_start_trial(cell, f"check{len(trials)}", case, table[k][j], slews[k], line, width, stop_after, quick)
                    trials.append(trial)
                    judged[label] = (trial.name, clock, output, delays[k, case], trial.stop)
    waves = bench.run("check", trials, probes, conditions)
    wrong = [label for label, (name, clock, output, delay, stop) in judged.items()
             if not keeps(waves[name], clock, output, delay, pushout * delay, vdd, stop)]
    if wrong:
        raise WordError(f"a write from the stated least time after the CLK rise disturbs the {'; the '.join(wrong)}")
    undisturbed = {output: [delays[k, case] for k in range(len(slews))] for case, output in WRITE_START_CASES}
    return {"table": table, "undisturbed": undisturbed, "seconds": bench.seconds, "runs": bench.runs}


# STAGES
def stage_names(cell):
    """The word's stages, longest first. The rises run one stage a CLK slew, the slowest slew first, as they are
    the longest of all."""
    return [f"rises_{index}" for index in reversed(range(len(cell["clock_slews_ns"])))] + list(STAGES)


def run_stage(stage, cell, corner, folder, netlist_ports):
    """A stage's figures, also kept as figures.json in its folder for a reader."""
    if sorted(netlist_ports) != sorted(ports(cell["bits"])):
        raise WordError(f"{cell['netlist']}: {cell['name']} has ports {' '.join(netlist_ports)}, not {' '.join(ports(cell['bits']))} in any order")
    if stage not in stage_names(cell):
        raise WordError(f"{cell['name']} has no stage {stage}")
    if stage in STAGE_SUBJECTS:
        found = search_stage(cell, corner, Path(folder) / stage, STAGE_SUBJECTS[stage])
    elif stage.startswith("rises_"):
        found = rises_stage(cell, corner, Path(folder) / stage, int(stage.removeprefix("rises_")))
    else:
        runner = {"tables": tables_stage, "static": static_stage, "write": write_stage, "write_end": write_end_stage,
                  "write_start": write_start_stage}[stage]
        found = runner(cell, corner, Path(folder) / stage)
    (Path(folder) / stage / "figures.json").write_text(json.dumps(found, indent=1, default=str) + "\n")
    return found


def assemble(cell, corner, stages):
    """The Liberty figures of the word at one corner from its stages."""
    names = stage_names(cell)
    missing = [stage for stage in names if stage not in stages]
    if missing:
        raise WordError(f"{cell['name']} at {corner['name']} lacks the stage {', '.join(missing)}")
    leakage = stages["static"]["leakage"]
    mean = sum(watts for _, watts in leakage) / len(leakage)
    constrained = {part: {key: value for stage in STAGE_SUBJECTS for key, value in stages[stage][part].items()} for part in ("base", "shift")}
    try:
        rises = {"rises": [stages[f"rises_{index}"]["rises"] for index in range(len(cell["clock_slews_ns"]))]}
        tables = compose(stages["tables"], rises, cell, corner["vdd"], mean)
        search = bounds(search_tables(constrained, cell, stages["write_start"]["undisturbed"]))
    except WordError as error:
        raise WordError(f"{cell['name']} at {corner['name']}: {error}") from None
    return {"kind": "word", "cell": cell["name"], "corner": corner["name"], "inputs": inputs(cell["bits"]), "outputs": list(OUTPUTS),
            "leakage": leakage, "capacitance": stages["static"]["capacitance"], "tables": tables,
            "search": search, "write_start": stages["write_start"]["table"], "write": write_tables(stages["write"]), "write_end": stages["write_end"]["table"],
            "pulse": stages["write"]["pulse"], "seconds": sum(stages[stage]["seconds"] for stage in names),
            "runs": sum(stages[stage]["runs"] for stage in names)}
