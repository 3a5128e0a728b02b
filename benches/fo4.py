import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "char"))

import characterise
import ngspice

OUR_CELL = "inv_x1"
KIT_CELL = "sg13g2_inv_1"
PORTS = ("A", "Y", "VDD", "VSS")
KIT_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"

FANOUT = 4
START_NS = 0.1
RAMP_NS = 0.04
HALF_PERIOD_NS = 1.0
QUIET_NS = 0.05          # how long before each ramp levels are read and the cycle starts
STEP_PS = 1
SETTLED = 0.02           # share of the supply the output may still lie from its rail before the next edge


class BenchError(Exception):
    pass


# INPUTS
def subckt_ports(netlist, cell):
    """The cell's ports in netlist order, which may differ between our cell and the kit's."""
    ports = characterise.subckt_ports(netlist, cell)
    if sorted(ports) != sorted(PORTS):
        raise BenchError(f"{netlist}: {cell} has ports {' '.join(ports)}, not {' '.join(PORTS)}")
    return ports


# DECK
def instance(name, cell, ports, nets):
    return f"x{name} " + " ".join(nets[port] for port in ports) + f" {cell}"


def chain(cell, ports, vdd):
    """One FO4 chain of a cell, its measured stage on a supply of its own."""
    def node(suffix):
        return f"{cell}_{suffix}"

    def stage(name, a, y, supply="vdd"):
        return instance(node(name), cell, ports, {"A": node(a), "Y": node(y), "VDD": node(supply), "VSS": "0"})

    t1 = START_NS
    t2 = START_NS + HALF_PERIOD_NS
    ramp = f"0 0 {t1}n 0 {t1 + RAMP_NS:.6g}n {vdd} {t2}n {vdd} {t2 + RAMP_NS:.6g}n 0"
    lines = [
        f"* {cell}",
        f"vin_{cell} {node('in')} 0 pwl({ramp})",
        f"vvdd_{cell} {node('vdd')} 0 {vdd}",
        f"vvdd_{cell}_stage {node('vdd_stage')} 0 {vdd}",
        stage("first", "in", "first"),
        stage("shape", "first", "a"),
        stage("stage", "a", "y", "vdd_stage"),
    ]

    # Loads
    # Each node of the chain drives four inputs and each of those drives four more, so that the measured stage
    # sees the edge of a long FO4 chain on its input as well as its load. Two stages shape the ideal ramp.
    for net in ("first", "a"):
        for k in range(1, FANOUT):
            side = f"{net}_side{k}"
            lines.append(stage(side, net, side))
            lines += [stage(f"{side}_far{j}", side, f"{side}_far{j}") for j in range(1, FANOUT + 1)]
    for i in range(1, FANOUT + 1):
        lines.append(stage(f"load{i}", "y", f"load{i}"))
        lines += [stage(f"far{i}_{j}", f"load{i}", f"far{i}_{j}") for j in range(1, FANOUT + 1)]

    # Measures
    # The ramp rises first, so the measured stage sees its input rise and its output fall first.
    # Its supply charge is taken over one whole period between two instants in the same state,
    # so that charge coupled in from its input through the cell's capacitances cancels.
    a, y = node("a"), node("y")
    middle = vdd / 2
    first, last = t1 - QUIET_NS, t1 - QUIET_NS + 2 * HALF_PERIOD_NS
    lines += [
        f".meas tran {cell}_rise trig v({a}) val={middle:.6g} fall=1 targ v({y}) val={middle:.6g} rise=1",
        f".meas tran {cell}_fall trig v({a}) val={middle:.6g} rise=1 targ v({y}) val={middle:.6g} fall=1",
        f".meas tran {cell}_low find v({y}) at={t2 - QUIET_NS:.6g}n",
        f".meas tran {cell}_high find v({y}) at={last:.6g}n",
        f".meas tran {cell}_charge integ i(vvdd_{cell}_stage) from={first:.6g}n to={last:.6g}n",
    ]
    names = [f"{cell}_{kind}" for kind in ("rise", "fall", "high", "low", "charge")]
    return lines, names


def deck(corner, cells):
    lines = [f"* FO4 of {', '.join(cell['name'] for cell in cells)} at {corner['name']}", *ngspice.header(corner)]
    lines += [f".include {Path(cell['netlist']).resolve()}" for cell in cells]
    names = []
    for cell in cells:
        chain_lines, chain_names = chain(cell["name"], cell["ports"], corner["vdd"])
        lines += chain_lines
        names += chain_names
    end = START_NS + 2 * HALF_PERIOD_NS
    lines += [".control", f"tran {STEP_PS}p {end:.6g}n", f"echo {ngspice.END_MARK}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


# FIGURES
def cell_figures(values, name, corner):
    """Delays in ps and energy per cycle in fJ of one cell's measured stage, which must settle and give positive figures."""
    vdd = corner["vdd"]
    if abs(values[f"{name}_high"] - vdd) > SETTLED * vdd or abs(values[f"{name}_low"]) > SETTLED * vdd:
        raise BenchError(f"{name} at {corner['name']}: the measured stage does not reach its rails between edges")
    rise = values[f"{name}_rise"] * 1e12
    fall = values[f"{name}_fall"] * 1e12
    energy = -values[f"{name}_charge"] * vdd * 1e15
    if rise <= 0 or fall <= 0 or energy <= 0:
        raise BenchError(f"{name} at {corner['name']}: rise {rise:.3g} ps, fall {fall:.3g} ps, "
                         f"energy {energy:.3g} fJ, each must be positive")
    return {"fall_ps": fall, "rise_ps": rise, "delay_ps": (rise + fall) / 2, "energy_fj": energy}


def measure(corner, cells, folder):
    """Figures of each cell's measured stage at one corner."""
    text, names = deck(corner, cells)
    output, _ = ngspice.run(folder, "fo4", text)
    values = ngspice.parse(output, names)
    return {cell["name"]: cell_figures(values, cell["name"], corner) for cell in cells}


# MAIN
def kit_lef_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set, so the kit's LEF cannot be found")
    return Path(root) / KIT_LEF


def main(arguments=None):
    parser = argparse.ArgumentParser(description=f"FO4 delay and energy of {OUR_CELL} against {KIT_CELL} on extracted netlists.")
    parser.add_argument("--netlists", default=str(ROOT / "build/extracted"))
    parser.add_argument("--lef", default=str(ROOT / "build/lef"))
    parser.add_argument("--kit-lef")
    parser.add_argument("--limits", default=str(ROOT / "signoff/cisla.limits.toml"))
    parser.add_argument("--work", default=str(ROOT / "build/bench/fo4"))
    options = parser.parse_args(arguments)

    try:
        kit_lef = options.kit_lef or kit_lef_path()
        corners = ngspice.read_corners(options.limits)
        cells = []
        for name, lef in ((OUR_CELL, Path(options.lef) / f"{OUR_CELL}.lef"), (KIT_CELL, Path(kit_lef))):
            netlist = Path(options.netlists) / f"{name}.spice"
            cells.append({"name": name, "netlist": netlist, "ports": subckt_ports(netlist, name), "area": characterise.lef_area(lef, name)})

        for corner in corners:
            try:
                figures = measure(corner, cells, Path(options.work) / corner["name"])
            except ngspice.SimulationError as error:
                raise BenchError(f"{corner['name']}: {error}") from None
            for cell in cells:
                for key, value in figures[cell["name"]].items():
                    print(f"{corner['name']}.{cell['name']}.{key} = {value:.2f}")
            print(f"{corner['name']}.delay_ratio = {figures[OUR_CELL]['delay_ps'] / figures[KIT_CELL]['delay_ps']:.3f}")
            print(f"{corner['name']}.energy_ratio = {figures[OUR_CELL]['energy_fj'] / figures[KIT_CELL]['energy_fj']:.3f}", flush=True)

        for cell in cells:
            print(f"{cell['name']}.area_um2 = {cell['area']:.4f}")
        print(f"area_ratio = {cells[0]['area'] / cells[1]['area']:.3f}")
    except (BenchError, characterise.CharacterisationError, ngspice.SimulationError) as error:
        print(f"fo4: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
