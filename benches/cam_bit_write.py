import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "char"))

import characterise
import ngspice

CELL = "cam_bit"
PORTS = ("WL", "BL", "BLB", "SL", "SLB", "ML", "MLR", "VDD", "VSS")
NODES = ("X0", "X1", "X2", "X3")
TRUE_NODES = ("X0", "X2")
SEARCH_LINES = ("SL", "SLB")
WRITES = (("write0", 0), ("write1", 1), ("write0_again", 0))

LINE_FF = 15
RAMP_NS = 0.05
STEP_PS = 2
TOLERANCE = 0.1          # share of the supply a stored node or a match line may lie from its rail

# Times within one write cycle, in ns
CYCLE_NS = 7.0
DATA_NS = 0.1
WL_RISE_NS = 0.5
WL_FALL_NS = 1.5
READ_NS = 2.0
SEARCH_NS = (2.5, 4.5)   # precharge released at each start
LINE_RISE_NS = 0.2
SAMPLE_NS = 1.2
LINE_FALL_NS = 1.3
PRECHARGE_NS = 1.5


class BenchError(Exception):
    pass


# STIMULUS
def pwl(events, vdd):
    """A piecewise-linear source from (time in ns, level 0 or 1) pairs, each change a ramp of RAMP_NS."""
    points = [(0.0, events[0][1])]
    for time, level in events[1:]:
        if level != points[-1][1]:
            points += [(time, points[-1][1]), (time + RAMP_NS, level)]
    return "pwl(" + " ".join(f"{time:.6g}n {level * vdd:.6g}" for time, level in points) + ")"


def search_window(cycle, line):
    return cycle * CYCLE_NS + SEARCH_NS[SEARCH_LINES.index(line)]


def waveforms():
    """Levels of WL, BL, BLB, SL, SLB and of the precharge control over the whole run."""
    events = {name: [(0.0, 0)] for name in ("WL", "BL", "SL", "SLB")}
    events["PRECHARGE"] = [(0.0, 1)]
    for cycle, (_, bit) in enumerate(WRITES):
        start = cycle * CYCLE_NS
        events["BL"].append((start + DATA_NS, bit))
        events["WL"] += [(start + WL_RISE_NS, 1), (start + WL_FALL_NS, 0)]
        for line in SEARCH_LINES:
            window = search_window(cycle, line)
            events["PRECHARGE"] += [(window, 0), (window + PRECHARGE_NS, 1)]
            events[line] += [(window + LINE_RISE_NS, 1), (window + LINE_FALL_NS, 0)]
    events["BLB"] = [(time, 1 - level) for time, level in events["BL"]]
    return events


# DECK
def deck(corner, schematic):
    vdd = corner["vdd"]
    middle = vdd / 2
    lines = [f"* {CELL} write and compare at {corner['name']}", *ngspice.header(corner),
             f".include {Path(schematic).resolve()}",
             f"vvdd vdd 0 {vdd}"]
    for name, events in waveforms().items():
        lines.append(f"v{name.lower()} {name.lower()} 0 {pwl(events, vdd)}")
    lines += [f"xbit wl bl blb sl slb ml mlr vdd 0 {CELL}",
              f"cml ml 0 {LINE_FF}f",
              f"cmlr mlr 0 {LINE_FF}f"]

    # Precharge switches
    # Precharge goes through ideal switches rather than kit devices. Open, a switch moves its line by under
    # a microvolt over a search, so a line that is released is held by nothing and only the cell moves it.
    lines += [".model ideal_switch sw vt=0.5 vh=0.1 ron=100 roff=1e14",
              "sml ml vdd precharge 0 ideal_switch",
              "smlr mlr vdd precharge 0 ideal_switch"]

    # Start from the bit at 1
    # The first write then flips the cell like the other two.
    lines.append(".ic " + " ".join(f"v(xbit.{node.lower()})={vdd if node in TRUE_NODES else 0}" for node in NODES))

    names = []
    for cycle, (label, _) in enumerate(WRITES):
        start = cycle * CYCLE_NS
        for node in NODES:
            name = f"{label}_{node.lower()}"
            lines.append(f".meas tran {name} find v(xbit.{node.lower()}) at={start + READ_NS:.6g}n")
            names.append(name)
        for line in SEARCH_LINES:
            name = f"{label}_{line.lower()}_ml"
            lines.append(f".meas tran {name} find v(ml) at={search_window(cycle, line) + SAMPLE_NS:.6g}n")
            names.append(name)

    write1 = [label for label, _ in WRITES].index("write1") * CYCLE_NS
    end = len(WRITES) * CYCLE_NS
    lines += [f".meas tran write_delay trig v(wl) val={middle:.6g} rise=1 td={write1:.6g}n "
              f"targ v(xbit.x0) val={middle:.6g} rise=1 td={write1:.6g}n",
              f".meas tran mlr_min min v(mlr) from={SEARCH_NS[0]:.6g}n to={end:.6g}n"]
    names += ["write_delay", "mlr_min"]

    lines += [".control", f"tran {STEP_PS}p {end:.6g}n", f"echo {ngspice.END_MARK}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


# CHECKS
def wrong_results(values, vdd):
    """One line for each stored node, match result or MLR level that is off its rail by more than TOLERANCE."""
    margin = TOLERANCE * vdd
    wrong = []
    for label, bit in WRITES:
        for node in NODES:
            level = bit if node in TRUE_NODES else 1 - bit
            value = values[f"{label}_{node.lower()}"]
            if abs(value - level * vdd) > margin:
                wrong.append(f"{label}: {node} at {value:.3f} V, not {level * vdd:.3g} V")
        for line in SEARCH_LINES:
            mismatch = (line == "SL") != (bit == 1)
            value = values[f"{label}_{line.lower()}_ml"]
            if mismatch and value > margin:
                wrong.append(f"{label}: {line} high leaves ML at {value:.3f} V on a mismatch")
            if not mismatch and value < vdd - margin:
                wrong.append(f"{label}: {line} high pulls ML to {value:.3f} V on a match")
    if values["mlr_min"] < vdd - margin:
        wrong.append(f"MLR falls to {values['mlr_min']:.3f} V")
    if values["write_delay"] <= 0:
        wrong.append(f"X0 crosses VDD/2 {-values['write_delay'] * 1e12 + 0.0:.1f} ps before WL rises on the write of a 1")
    return wrong


# FIGURES
def measure(corner, schematic, folder):
    text, names = deck(corner, schematic)
    output, _ = ngspice.run(folder, CELL, text)
    return ngspice.parse(output, names)


def volts(value):
    return f"{round(value, 3) + 0.0:.3f}"


def report(corner, values, wrong):
    prefix = corner["name"]
    for label, _ in WRITES:
        for node in NODES:
            print(f"{prefix}.{label}_{node.lower()}_v = {volts(values[f'{label}_{node.lower()}'])}")
        for line in SEARCH_LINES:
            print(f"{prefix}.{label}_{line.lower()}_ml_v = {volts(values[f'{label}_{line.lower()}_ml'])}")
    print(f"{prefix}.mlr_min_v = {volts(values['mlr_min'])}")
    print(f"{prefix}.write_ps = {values['write_delay'] * 1e12:.1f}")
    print(f"{prefix}.wrong = {len(wrong)}", flush=True)
    for line in wrong:
        print(f"cam_bit_write: {prefix}: {line}", file=sys.stderr)


# MAIN
def main(arguments=None):
    parser = argparse.ArgumentParser(description=f"Writes 0, 1 and 0 into {CELL} and checks its stored nodes and compare.")
    parser.add_argument("--schematic", default=str(ROOT / "cells" / CELL / f"{CELL}.spice"))
    parser.add_argument("--limits", default=str(ROOT / "signoff/cisla.limits.toml"))
    parser.add_argument("--work", default=str(ROOT / "build/bench/cam_bit_write"))
    options = parser.parse_args(arguments)

    failed = False
    try:
        corners = ngspice.read_corners(options.limits)
        characterise.require_ports(options.schematic, CELL, PORTS)
        for corner in corners:
            try:
                values = measure(corner, options.schematic, Path(options.work) / corner["name"])
            except ngspice.SimulationError as error:
                raise BenchError(f"{corner['name']}: {error}") from None
            wrong = wrong_results(values, corner["vdd"])
            report(corner, values, wrong)
            failed = failed or bool(wrong)
    except (BenchError, characterise.CharacterisationError, ngspice.SimulationError) as error:
        print(f"cam_bit_write: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
