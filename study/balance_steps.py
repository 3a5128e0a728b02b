import argparse
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "char"), str(ROOT / "benches")]

import balance
import ngspice
import ph_word
import ph_word_schematic as word_bench
import word
from ph_word_schematic import FAR_BIT, STORED, Case

# A step is a capacitor added to one net, or between the two nets of a pair, of the extracted cam_word. The full
# match and the far-end one-bit mismatch run at every step, so each net meets the case it harms.
CASES = (Case("full_match", STORED), Case(f"miss_bit{FAR_BIT}", STORED ^ (1 << FAR_BIT)), Case("full_match", STORED))
SLOWDOWN = 0.2
HALVINGS = 9

# (name, first node, second node or ground, largest step in fF)
STEPS = (("out", ("out", "xsense"), None, 20.0), ("outb", ("outb", "xsense"), None, 20.0),
         ("out_outb", ("out", "xsense"), ("outb", "xsense"), 20.0),
         ("ml", ("ml", None), None, 60.0), ("mlr", ("mlr", None), None, 60.0),
         ("ml_mlr", ("ml", None), ("mlr", None), 240.0))


class StudyError(Exception):
    pass


# DECK
# The outputs are saved and judged here, since a step that hangs the latch leaves a delay measure with nothing to find
def deck(corner, netlist, cam_word, step, farads):
    vdd = corner["vdd"]
    clock = word_bench.Clock(word_bench.NOMINAL_SLEW_NS, cases=CASES)
    lines = [f"* cam_word balance step {step[0]} of {farads * 1e15:.4g} fF at {corner['name']}",
             *ngspice.header(corner, word_bench.WORD_OPTIONS), f".include {Path(netlist).resolve()}",
             ph_word.instance_line(), *word_bench.source_lines(word_bench.waveforms(clock), vdd),
             f"vclk clk 0 {clock.source(vdd)}", f"cmatch match 0 {word_bench.OUTPUT_LOAD_FF}f",
             f"cmiss miss 0 {word_bench.OUTPUT_LOAD_FF}f",
             word_bench.start_levels(vdd, lambda bit, node: cam_word.node(node, f"xbit{bit}"))]
    if farads > 0:
        second = "0" if step[2] is None else cam_word.node(*step[2])
        lines.append(f"cstep {cam_word.node(*step[1])} {second} {farads:.6g}")
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"tran {word_bench.STEP_PS}p {clock.end:.6g}n",
              f"wrdata outputs.txt {' '.join(PROBES)}", f"echo {ngspice.END_MARK}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", clock


PROBES = ("v(clk)", "v(match)", "v(miss)")


def evaluate(corner, netlist, step, farads, folder):
    """The wrong evaluations and the CLK to output delay of each in ns, None where neither output rises."""
    vdd = corner["vdd"]
    text, clock = deck(corner, netlist, ph_word.Word(netlist), step, farads)
    folder = ngspice.prepare(folder)
    output, _ = ngspice.run(folder, "balance", text)
    ngspice.parse(output, [])
    waves = word.Waves(ngspice.read_columns(folder / "outputs.txt", list(PROBES), clock.end * 1e-9))
    values = {}
    delays = []
    for index in range(len(CASES)):
        for output in ("match", "miss"):
            values[f"case{index}_{output}"] = waves.at(f"v({output})", clock.sample(index))
        start = waves.crossing("v(clk)", vdd / 2, True, clock.rises[index] - clock.ramp)
        crossings = [waves.crossing(f"v({output})", vdd / 2, True, start, clock.sample(index)) for output in ("match", "miss")]
        found = [time for time in crossings if time is not None]
        delays.append(min(found) - start if found else None)
    return word_bench.wrong_evaluations(values, vdd, CASES), delays


def verdict(wrong, delays, references):
    """None where the gate still evaluates right and in time, else the reason."""
    if wrong:
        return wrong[0]
    for case, delay, reference in zip(CASES, delays, references):
        if delay is None:
            return f"{case.label}: neither output rises"
        if delay > (1 + SLOWDOWN) * reference:
            return f"{case.label} {delay * 1e3:.1f} ps against {reference * 1e3:.1f} ps"
    return None


# SEARCH
def search(job):
    """The least failing step of one net or pair at one corner, bisected between no step and the largest."""
    corner, netlist, step, work = job
    folder = Path(work) / corner["name"] / step[0]
    try:
        wrong, references = evaluate(corner, netlist, step, 0.0, folder / "none")
        if wrong or None in references:
            raise StudyError(f"{corner['name']}: the word evaluates wrongly without a step")
        largest = step[3] * 1e-15
        reason = verdict(*evaluate(corner, netlist, step, largest, folder / "largest"), references)
        if reason is None:
            return {"corner": corner["name"], "step": step[0], "failing": None, "passing": largest, "reason": "none"}
        passing, failing = 0.0, largest
        for halving in range(HALVINGS):
            probe = (passing + failing) / 2
            found = verdict(*evaluate(corner, netlist, step, probe, folder / f"halving{halving}"), references)
            if found is None:
                passing = probe
            else:
                failing, reason = probe, found
        return {"corner": corner["name"], "step": step[0], "failing": failing, "passing": passing, "reason": reason}
    except (ngspice.SimulationError, word_bench.BenchError) as error:
        raise StudyError(f"{corner['name']}, step {step[0]}: {error}") from None


def tolerances(results, netlist):
    """A quarter of the least failing step of each check, over both nets or both corners. A coupling's failing
    step adds to the coupling the netlist already has."""
    found = {}
    for check, nets, pair in (("ph_balance", ("out", "outb"), "out_outb"), ("ml_balance", ("ml", "mlr"), "ml_mlr")):
        failing = [result["failing"] for result in results if result["step"] in nets]
        if None in failing:
            raise StudyError(f"{check}: a step on {' or '.join(nets)} never failed, so no tolerance follows")
        found[f"{check}.delta_af"] = min(failing) / 4 * 1e18
        coupled = [result["failing"] for result in results if result["step"] == pair]
        if None in coupled:
            raise StudyError(f"{check}: the step between {' and '.join(nets)} never failed")
        first, second = ("xsense_out", "xsense_outb") if check == "ph_balance" else ("ml", "mlr")
        existing = balance.balance(balance.capacitors(netlist), first, second)["coupling_af"]
        found[f"{check}.coupling_existing_af"] = existing
        found[f"{check}.coupling_af"] = (existing + min(coupled) * 1e18) / 4
    return found


# MAIN
def main(arguments=None):
    parser = argparse.ArgumentParser(description="Steps a capacitor on OUT, OUTB, ML and MLR of the extracted cam_word and "
                                     "between each pair, and gives the balance tolerances.")
    parser.add_argument("--netlist", default=str(ROOT / "build/extracted/cam_word.spice"))
    parser.add_argument("--limits", default=str(ROOT / "signoff/cisla.limits.toml"))
    parser.add_argument("--work", default=str(ROOT / "build/study/balance"))
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    options = parser.parse_args(arguments)
    try:
        corners = ngspice.read_corners(options.limits)
        ph_word.Word(options.netlist)
        jobs = [(corner, options.netlist, step, options.work) for step in STEPS for corner in corners]
        with ProcessPoolExecutor(max_workers=options.jobs) as pool:
            results = list(pool.map(search, jobs))
        for result in results:
            prefix = f"{result['corner']}.{result['step']}"
            if result["failing"] is None:
                print(f"{prefix}.failing_ff = none up to {result['passing'] * 1e15:.4g}")
            else:
                print(f"{prefix}.failing_ff = {result['failing'] * 1e15:.4f}")
                print(f"{prefix}.passing_ff = {result['passing'] * 1e15:.4f}")
                print(f"{prefix}.reason = {result['reason']}")
        for name, value in tolerances(results, options.netlist).items():
            print(f"{name} = {value:.0f}")
    except (StudyError, ngspice.SimulationError, word_bench.BenchError, balance.BalanceError) as error:
        print(f"balance study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
