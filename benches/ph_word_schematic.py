import argparse
import dataclasses
import math
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "char"))

import characterise
import liberty
import ngspice

CELL = "dcsl_sense_ph"
BIT_CELL = "cam_bit"
PORTS = ("CLK", "ML", "MLR", "MATCH", "MISS", "VDD", "VSS")
BIT_PORTS = ("WL", "BL", "BLB", "SL", "SLB", "ML", "MLR", "VDD", "VSS")
PATH_NODES = ("OUT", "OUTB", "ENL")
PROBES = ("OUT", "OUTB", "ENT", "ENL")
WORD_NETS = {"CLK": "clk", "ML": "ml", "MLR": "mlr", "MATCH": "match", "MISS": "miss", "VDD": "vdd", "VSS": "0"}
LATCH_PAIRS = {"nmos": ("XT6", "XT7"), "pmos": ("XT2", "XT3")}
MISMATCH_FILE = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
WORD_CELL = "cam_word"
LIBRARY = "cisla"

BITS = 8
EVERY_BIT = (1 << BITS) - 1
STORED = 0b01010101
FAR_BIT = BITS - 1
TOLERANCE = 0.1          # share of the supply MATCH or MISS may lie from its expected rail
OUTPUT_LOAD_FF = 5       # a match latch input and its wire on each of MATCH and MISS

# Match-line wire
# Bit 0 sits next to the sense gate and bit 7 at the far end, each cell 13.44 um wide. The extracted
# cam_word carries 71.54 fF of wiring on ML, 31.18 fF of it to MLR 0.22 um beside it. Both are spread
# here over the eight cells, the share between the lines as a capacitor from ML to MLR and the rest to
# ground. The resistance is the kit's OpenROAD RC fit for Metal3, from its LibreLane configuration.
CELL_PITCH_UM = 13.44
METAL3_FF_PER_UM = 0.665
COUPLING_FF_PER_UM = 0.290
METAL3_OHM_PER_UM = 1.54

# Timing in ns
# Phases run from 50% to 50% at the nominal slew. A slower CLK widens both phases by its longer
# ramp, so CLK spends the same time at each rail whatever its slew.
SLEW_SHARE = 0.6         # 20% to 80% of a linear ramp
NOMINAL_SLEW_NS = 0.05
HIGH_NS = 2.0
LOW_NS = 1.0
RAMP_NS = 0.05
SEARCH_RAMP_NS = 0.1
WL_RISE_NS = 0.2
WL_FALL_NS = 1.0
FIRST_KEY_NS = 1.2
FIRST_RISE_NS = 2.0
WRITE_LEAD_NS = 0.1      # from the end of CLK's fall to the rise of WL before a search that follows a write

# Solver options
# The direct operating point of the word met a singular matrix at an inner node of a kit device in some
# mismatch samples and offset runs, and the bench stops on that warning. ngspice then found the point by gmin
# stepping, so every word deck starts there. Every figure of the nominal tt word came out the same either way.
WORD_OPTIONS = f"{ngspice.OPTIONS} noopiter"

# Largest solver step
# The solver's error control resolves the edges. Against a 5 ps cap, 20 ps moved no figure by
# more than 1 mV or 1 ps and took half the time at the slowest CLK.
STEP_PS = 20


class BenchError(Exception):
    pass


# CASES
@dataclasses.dataclass(frozen=True)
class Case:
    """One evaluation: the key, the bits masked by holding both search lines low, and whether a write of the
    stored word ends just before it, at the least WL to CLK time that the word's Liberty states."""
    label: str
    key: int
    masked: int = 0
    after_write: bool = False

    @property
    def match(self):
        return (self.key ^ STORED) & ~self.masked & EVERY_BIT == 0

    def lines(self, bit):
        """SL and SLB of one bit."""
        if (self.masked >> bit) & 1:
            return 0, 0
        level = (self.key >> bit) & 1
        return level, 1 - level


def case_list():
    """The evaluations in the order they are searched. The stored word never changes, and each write
    writes it again."""
    far_miss = STORED ^ (1 << FAR_BIT)
    cases = [Case("full_match", STORED)]
    cases += [Case(f"miss_bit{bit}", STORED ^ (1 << bit)) for bit in range(BITS)]
    cases += [Case("full_miss", STORED ^ EVERY_BIT),
              Case("miss_even_bits", STORED ^ 0b01010101),
              Case("miss_odd_bits", STORED ^ 0b10101010),
              Case("full_miss", STORED ^ EVERY_BIT),
              Case("full_match", STORED),
              Case(f"miss_bit{FAR_BIT}", far_miss),
              Case("full_match", STORED),
              Case("masked_far_half", STORED, masked=0b11110000),
              Case("masked_all", STORED, masked=EVERY_BIT),
              Case(f"write_then_miss_bit{FAR_BIT}", far_miss, after_write=True),
              Case("write_then_full_match", STORED, after_write=True)]
    return cases


CASES = case_list()
# resolve_ps and clk_to_output_ps are printed for the first full match and the far-end miss after a miss
NAMED_CASES = (0, 1 + FAR_BIT)


def case_name(index):
    return f"e{index + 1:02d}_{CASES[index].label}"


# INPUTS
def subckt_lines(schematic, cell):
    lines = re.sub(r"\n\+", " ", Path(schematic).read_text()).splitlines()
    heads = [i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", cell]]
    ends = [i for i, line in enumerate(lines) if heads and i > heads[0] and line.split()[:1] == [".ends"]]
    if not heads or not ends:
        raise BenchError(f"{schematic} has no complete .subckt {cell}")
    return lines[heads[0]:ends[0] + 1]


def gate_ports(netlist):
    """The gate's ports in the order of its .subckt line, which may differ from the schematic's.
    The deck probes OUT, OUTB, ENT and ENL inside the gate, so an extraction must keep those nets."""
    ports = characterise.require_ports(netlist, CELL, PORTS, any_order=True)
    nets = {word.upper() for line in subckt_lines(netlist, CELL)[1:-1] if not line.lstrip().startswith("*")
            for word in line.split()[1:] if "=" not in word}
    absent = [net for net in PROBES if net not in nets]
    if absent:
        raise BenchError(f"{netlist}: {CELL} has no net {', '.join(absent)}, which the deck probes")
    return ports


def mismatch_corner(corner):
    """The corner with the kit's mismatch section in place of its process section."""
    section = f"mos_{corner['process']}_mismatch"
    library = ngspice.kit_root() / ngspice.MODEL_LIBRARY
    if not re.search(rf"^\.lib\s+{section}\s*$", library.read_text(), re.I | re.M):
        raise BenchError(f"{library} has no section {section}")
    return dict(corner, process=f"{corner['process']}_mismatch")


# LATCH OFFSET
def gate_area(lines, name):
    """W times L times m of one device, in square microns."""
    for line in lines:
        words = line.split()
        if words and words[0].upper() == name:
            sizes = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            try:
                return float(sizes["w"].rstrip("u")) * float(sizes["l"].rstrip("u")) * float(sizes.get("m", "1"))
            except (KeyError, ValueError):
                raise BenchError(f"{CELL}: {name} has no readable w, l and m") from None
    raise BenchError(f"{CELL}: no device {name}")


def latch_sigma_mv(schematic):
    """Offset sigma of the latch pairs T6, T7 and T2, T3 from the kit's threshold mismatch coefficients.
    Each pair counts in full, which bounds the offset from above."""
    text = (ngspice.kit_root() / MISMATCH_FILE).read_text()
    lines = subckt_lines(schematic, CELL)
    variance = 0.0
    for kind, pair in LATCH_PAIRS.items():
        found = re.search(rf"sg13g2_lv_{kind}_delvto_mm\s*=\s*(\S+)", text)
        if not found:
            raise BenchError(f"{MISMATCH_FILE} gives no sg13g2_lv_{kind}_delvto_mm")
        coefficient_mv = float(found[1]) * 1e3
        variance += coefficient_mv ** 2 * sum(1 / gate_area(lines, name) for name in pair)
    return math.sqrt(variance)


# THRESHOLD OFFSETS
def read_offsets(words):
    """DEVICE=MV pairs of --offset, by device name in upper case."""
    offsets = {}
    for word in words:
        name, _, value = word.partition("=")
        try:
            offsets[name.strip().upper()] = float(value)
        except ValueError:
            raise BenchError(f"--offset {word!r} is not DEVICE=MV") from None
        if not name.strip():
            raise BenchError(f"--offset {word!r} names no device")
    return offsets


def offset_gate(schematic, offsets):
    """The gate's subcircuit with a source in series with the gate of each named device, so that the
    device sees its gate net raised by the offset. An NMOS then acts as if its threshold were lower by the
    offset and a PMOS as if its threshold magnitude were higher."""
    lines = subckt_lines(schematic, CELL)
    found = set()
    for index, line in enumerate(lines[1:-1], start=1):
        words = line.split()
        name = words[0].upper() if words else ""
        if name in offsets and len(words) > 4:
            shifted = f"{words[2]}_shifted_{name.lower()}"
            lines[index] = " ".join([words[0], words[1], shifted, *words[3:]])
            lines[index] += f"\nv_offset_{name.lower()} {shifted} {words[2]} {offsets[name] / 1e3:.6g}"
            found.add(name)
    missing = sorted(set(offsets) - found)
    if missing:
        raise BenchError(f"{schematic}: {CELL} has no device {', '.join(missing)} to offset")
    return "\n".join(lines) + "\n"


# WRITE TO SEARCH TIME
def interpolate(index, value):
    """The two neighbouring points of an index and the share of the way from the first to the second."""
    if not index[0] <= value <= index[-1]:
        raise BenchError(f"{value:g} ns lies outside the index {index[0]:g} to {index[-1]:g} ns")
    upper = next(k for k in range(1, len(index)) if value <= index[k])
    return upper - 1, upper, (value - index[upper - 1]) / (index[upper] - index[upper - 1])


def write_end_ns(corner, folder=ROOT / "lib"):
    """The least time from WL falling to CLK rising that the word's Liberty at the corner states, at the bench's
    CLK slew and WL slew, interpolated in its table."""
    path = Path(folder) / f"{LIBRARY}_{characterise.corner_label(corner)}.lib"
    try:
        library = liberty.read(path.read_text())
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    except liberty.LibertyError as error:
        raise BenchError(f"{path}: {error}") from None
    cells = [cell for cell in liberty.groups(library, "cell") if cell["arguments"] == [WORD_CELL]]
    pins = [pin for cell in cells for pin in liberty.groups(cell, "pin") if pin["arguments"] == ["WL"]]
    tables = [table for pin in pins for timing in liberty.groups(pin, "timing")
              if timing["attributes"].get("related_pin") == ["CLK"] and timing["attributes"].get("timing_type") == ["setup_rising"]
              for table in liberty.groups(timing, "fall_constraint")]
    if len(tables) != 1:
        raise BenchError(f"{path}: {WORD_CELL} gives {len(tables)} tables of WL falling before CLK rises, not one")
    try:
        clocks, lines = ([float(word) for word in tables[0]["attributes"][key][0].split(",")] for key in ("index_1", "index_2"))
        values = liberty.values(tables[0])
    except (KeyError, ValueError, liberty.LibertyError) as error:
        raise BenchError(f"{path}: the WL to CLK table cannot be read ({error})") from None
    if len(values) != len(clocks) or any(len(row) != len(lines) for row in values):
        raise BenchError(f"{path}: the WL to CLK table does not fit its indices")
    i0, i1, s = interpolate(clocks, NOMINAL_SLEW_NS)
    j0, j1, r = interpolate(lines, RAMP_NS * SLEW_SHARE)
    near = values[i0][j0] + r * (values[i0][j1] - values[i0][j0])
    far = values[i1][j0] + r * (values[i1][j1] - values[i1][j0])
    return near + s * (far - near)


# STIMULUS
class Clock:
    """With hold_ns, CLK stays high for that long after the end of each evaluation. write_end_ns is the time from
    WL falling to CLK rising, both at 50%, of a write that ends just before an evaluation."""
    def __init__(self, slew_ns, high_ns=HIGH_NS, low_ns=LOW_NS, hold_ns=0.0, write_end_ns=None, cases=CASES):
        self.write_end = write_end_ns
        self.cases = cases
        self.ramp = slew_ns / SLEW_SHARE
        widen = self.ramp - NOMINAL_SLEW_NS / SLEW_SHARE
        self.high = high_ns + widen
        self.low = low_ns + widen
        self.hold = hold_ns
        period = self.high + self.hold + self.low
        self.rises = [FIRST_RISE_NS + i * period for i in range(len(cases))]
        self.end = self.rises[-1] + period

    def fall(self, index):
        return self.rises[index] + self.high + self.hold

    def sample(self, index):
        """The end of evaluation, where CLK starts to fall unless it is held."""
        return self.rises[index] + self.high - self.ramp / 2

    def source(self, vdd):
        points = [(0.0, 0.0)]
        for index, rise in enumerate(self.rises):
            fall = self.fall(index)
            points += [(rise - self.ramp / 2, 0.0), (rise + self.ramp / 2, vdd),
                       (fall - self.ramp / 2, vdd), (fall + self.ramp / 2, 0.0)]
        return pwl(points)


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g}n {level:.6g}" for time, level in points) + ")"


def steps(events, vdd, ramp):
    """A piecewise-linear source from (time in ns, level 0 or 1) pairs, each change a ramp, or a
    constant one from a single pair."""
    if len(events) == 1:
        return f"{events[0][1] * vdd}"
    points = [(0.0, events[0][1])]
    for time, level in events[1:]:
        if level != points[-1][1]:
            points += [(time, points[-1][1]), (time + ramp, level)]
    return pwl([(time, level * vdd) for time, level in points])


def search_events(clock, bit):
    """SL and SLB of one bit: both low through the write, then each key from the end of the
    previous falling CLK edge."""
    sl, slb = [(0.0, 0)], [(0.0, 0)]
    for index, case in enumerate(clock.cases):
        start = FIRST_KEY_NS if index == 0 else clock.fall(index - 1) + clock.ramp / 2
        levels = case.lines(bit)
        sl.append((start, levels[0]))
        slb.append((start, levels[1]))
    return sl, slb


def write_events(clock):
    """WL of the first write, then a pulse in the low phase before each evaluation that follows a write,
    falling write_end before CLK rises. Each edge is a ramp of RAMP_NS that starts at its event."""
    events = [(0.0, 0), (WL_RISE_NS, 1), (WL_FALL_NS, 0)]
    for index, case in enumerate(clock.cases):
        if not case.after_write:
            continue
        if clock.write_end is None or index == 0:
            raise BenchError(f"evaluation {index + 1} follows a write, which needs the WL to CLK time and an evaluation before it")
        rise = clock.fall(index - 1) + clock.ramp / 2 + WRITE_LEAD_NS
        fall = clock.rises[index] - clock.write_end - RAMP_NS / 2
        if fall - rise < RAMP_NS:
            raise BenchError(f"a write that ends {clock.write_end * 1e3:.0f} ps before CLK rises leaves no WL pulse "
                             f"in a low phase of {clock.low:.3f} ns")
        events += [(rise, 1), (fall, 0)]
    return events


def waveforms(clock):
    """WL, BL, SL and SLB as (time in ns, level) pairs: the write of the stored word, then the case list,
    in which each write writes the stored word again."""
    events = {"wl": write_events(clock)}
    for bit in range(BITS):
        events[f"bl{bit}"] = [(0.0, (STORED >> bit) & 1)]
        events[f"sl{bit}"], events[f"slb{bit}"] = search_events(clock, bit)
    return events


def held_waveforms(key):
    """WL held high over the stored word, and the search lines held at one key."""
    events = {"wl": [(0.0, 1)]}
    for bit in range(BITS):
        level = (key >> bit) & 1
        events[f"bl{bit}"] = [(0.0, (STORED >> bit) & 1)]
        events[f"sl{bit}"], events[f"slb{bit}"] = [(0.0, level)], [(0.0, 1 - level)]
    return events


def source_lines(events, vdd):
    """The supply and a source for each line of the waveforms, with BLB the complement of BL."""
    lines = [f"vvdd vdd 0 {vdd}"]
    for name, levels in events.items():
        ramp = SEARCH_RAMP_NS if name.startswith("sl") else RAMP_NS
        lines.append(f"v{name} {name} 0 {steps(levels, vdd, ramp)}")
        if name.startswith("bl"):
            complement = [(time, 1 - level) for time, level in levels]
            lines.append(f"vblb{name[2:]} blb{name[2:]} 0 {steps(complement, vdd, ramp)}")
    return lines


# DECK
def word_lines(vdd, key, clock=None):
    """Sources and the eight bits. With a clock the search runs through the case list over the
    match-line wire, without one the key is held."""
    lines = source_lines(waveforms(clock) if clock else held_waveforms(key), vdd)
    segment_ohm = CELL_PITCH_UM * METAL3_OHM_PER_UM
    ground_ff = CELL_PITCH_UM * (METAL3_FF_PER_UM - COUPLING_FF_PER_UM)
    coupling_ff = CELL_PITCH_UM * COUPLING_FF_PER_UM
    for bit in range(BITS):
        if clock:
            ml, mlr = f"ml{bit}", f"mlr{bit}"
            previous = ("ml", "mlr") if bit == 0 else (f"ml{bit - 1}", f"mlr{bit - 1}")
            lines += [f"rml{bit} {previous[0]} {ml} {segment_ohm:.4g}",
                      f"rmlr{bit} {previous[1]} {mlr} {segment_ohm:.4g}",
                      f"cml{bit} {ml} 0 {ground_ff:.4g}f", f"cmlr{bit} {mlr} 0 {ground_ff:.4g}f",
                      f"clines{bit} {ml} {mlr} {coupling_ff:.4g}f"]
        else:
            ml, mlr = "ml", "mlr"
        lines.append(f"xbit{bit} wl bl{bit} blb{bit} sl{bit} slb{bit} {ml} {mlr} vdd 0 {BIT_CELL}")
    return lines


def paths_cell(schematic):
    """The sense gate with OUT, OUTB and ENL brought out as ports, so the DC bench can hold them."""
    lines = subckt_lines(schematic, CELL)
    lines[0] = " ".join([".subckt", f"{CELL}_paths", *PORTS, *PATH_NODES])
    lines[-1] = f".ends {CELL}_paths"
    return "\n".join(lines) + "\n"


def paths_deck(corner, bit_schematic, cell_copy):
    """OUT and OUTB held at VDD with the tree enabled, the latch foot off and the far bit mismatching.
    WL stays high so that the operating point holds the stored word."""
    vdd = corner["vdd"]
    lines = [f"* {CELL} path currents at {corner['name']}", *ngspice.header(corner, WORD_OPTIONS),
             f".include {Path(bit_schematic).resolve()}", f".include {Path(cell_copy).resolve()}"]
    lines += word_lines(vdd, STORED ^ (1 << FAR_BIT))
    lines += [f"vclk clk 0 {vdd}", f"vout out 0 {vdd}", f"voutb outb 0 {vdd}", "venl enl 0 0",
              f"xsense clk ml mlr match miss vdd 0 out outb enl {CELL}_paths", ".end"]
    return "\n".join(lines) + "\n"


def start_levels(vdd, storage):
    """An .ic line that starts every bit from the complement of the stored word, so that the write
    flips every bit instead of settling latches that the operating point left at mid-rail.
    storage(bit, node) names a stored node in the deck."""
    levels = []
    for bit in range(BITS):
        data = (STORED >> bit) & 1
        levels += [f"v({storage(bit, node)})={(1 - data if node in ('x0', 'x2') else data) * vdd:.6g}"
                   for node in ("x0", "x1", "x2", "x3")]
    return ".ic " + " ".join(levels)


def evaluation_lines(clock, vdd, probe, timed=NAMED_CASES):
    """The measures of every evaluation and their names, with the resolution and the delay of the timed
    evaluations. probe(net) names a net of the gate (OUT, OUTB, ENT, ENL) or a line (ML, MLR) in the deck."""
    middle = vdd / 2
    lines = [f"bsteer steer 0 v=v({probe('out')})-v({probe('outb')})", "bapart apart 0 v=abs(v(steer))",
             "bdecided decided 0 v=max(v(match),v(miss))"]
    names = []
    for index in range(len(clock.cases)):
        for output in ("match", "miss"):
            lines.append(f".meas tran case{index}_{output} find v({output}) at={clock.sample(index):.6g}n")
            names.append(f"case{index}_{output}")

    start = clock.rises[0] - clock.ramp / 2
    lines += [f".meas tran ent_to_enl trig v({probe('ent')}) val={middle:.6g} rise=1 td={start:.6g}n "
              f"targ v({probe('enl')}) val={middle:.6g} rise=1 td={start:.6g}n",
              f".meas tran ml_max max v({probe('ml')}) from={start:.6g}n to={clock.end:.6g}n",
              f".meas tran mlr_max max v({probe('mlr')}) from={start:.6g}n to={clock.end:.6g}n"]
    names += ["ent_to_enl", "ml_max", "mlr_max"]

    # Steering and resolution
    # steer is OUT less OUTB, so a match resolves upward and a miss downward. The resolution counts
    # to the outputs lying half the supply apart either way, so that a wrong decision still gives a
    # time and leaves its count to wrong. It is negative where the paths alone split the outputs
    # before ENL. The delay runs to the first output that rises, for the same reason.
    for index in range(len(clock.cases)):
        start = clock.rises[index] - clock.ramp / 2
        lines.append(f".meas tran case{index}_steer find v(steer) when v({probe('enl')})={middle:.6g} rise=1 td={start:.6g}n")
        names.append(f"case{index}_steer")
        if index in timed:
            lines += [f".meas tran case{index}_resolve trig v({probe('enl')}) val={middle:.6g} rise=1 td={start:.6g}n "
                      f"targ v(apart) val={middle:.6g} rise=1 td={start:.6g}n",
                      f".meas tran case{index}_delay trig v(clk) val={middle:.6g} rise=1 td={start:.6g}n "
                      f"targ v(decided) val={middle:.6g} rise=1 td={start:.6g}n"]
            names += [f"case{index}_{kind}" for kind in ("resolve", "delay")]
    return lines, names


def gate_probe(net):
    """The deck's name for a net of the gate or for a line."""
    return net if net in ("ml", "mlr") else f"xsense.{net}"


def deck(corner, gate, bit_schematic, clock, paths=None, seed=None):
    vdd = corner["vdd"]
    lines = [f"* {CELL} word at {corner['name']}", *ngspice.header(corner, WORD_OPTIONS)]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".include {Path(bit_schematic).resolve()}", f".include {Path(gate).resolve()}"]
    lines += word_lines(vdd, STORED, clock)
    lines.append(start_levels(vdd, lambda bit, node: f"xbit{bit}.{node}"))
    lines += [f"vclk clk 0 {clock.source(vdd)}",
              f"xsense {' '.join(WORD_NETS[port] for port in gate_ports(gate))} {CELL}",
              f"cmatch match 0 {OUTPUT_LOAD_FF}f", f"cmiss miss 0 {OUTPUT_LOAD_FF}f"]
    measures, names = evaluation_lines(clock, vdd, gate_probe)
    lines += measures

    lines += [".control", f"tran {STEP_PS}p {clock.end:.6g}n"]
    if paths:
        lines += [f"source {Path(paths).resolve()}", "op",
                  "let mismatch_path = -i(vout)", "let reference_path = -i(voutb)",
                  "print mismatch_path reference_path"]
        names += ["mismatch_path", "reference_path"]
    lines += [f"echo {ngspice.END_MARK}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


# CHECKS
def wrong_evaluations(values, vdd, cases=CASES):
    """One line for each evaluation whose MATCH or MISS lies more than TOLERANCE from its expected rail."""
    margin = TOLERANCE * vdd
    wrong = []
    for index, case in enumerate(cases):
        label, match = case.label, case.match
        off = []
        for output, level in (("MATCH", match), ("MISS", not match)):
            value = values[f"case{index}_{output.lower()}"]
            if abs(value - level * vdd) > margin:
                off.append(f"{output} at {value:.3f} V")
        if off:
            wrong.append(f"evaluation {index + 1} ({label}, a {'match' if match else 'miss'}): {', '.join(off)}")
    return wrong


# FIGURES
def figures(values, vdd):
    result = {"wrong": len(wrong_evaluations(values, vdd)),
              "ent_to_enl_ps": values["ent_to_enl"] * 1e12,
              "ml_max_mv": values["ml_max"] * 1e3,
              "mlr_max_mv": values["mlr_max"] * 1e3}
    steering = [(1 if case.match else -1) * values[f"case{index}_steer"] * 1e3 for index, case in enumerate(CASES)]
    for index, steer in enumerate(steering):
        result[f"{case_name(index)}.steer_mv"] = steer
    result["steer_mv_min"] = min(steering)
    result["steer_mv_min_evaluation"] = 1 + steering.index(min(steering))
    for index in NAMED_CASES:
        label = CASES[index].label
        result[f"{label}.resolve_ps"] = values[f"case{index}_resolve"] * 1e12
        result[f"{label}.clk_to_output_ps"] = values[f"case{index}_delay"] * 1e12
    if "mismatch_path" in values:
        paths = path_figures(values["mismatch_path"], values["reference_path"])
        result.update({f"ph_paths.{name}": value for name, value in paths.items()})
    return result


def path_figures(mismatch, reference):
    """Both path currents in uA and their ratio, from the currents in A."""
    if mismatch <= 0 or reference <= 0:
        raise BenchError(f"path currents {mismatch:.3g} A and {reference:.3g} A, both must be positive")
    return {"mismatch_ua": mismatch * 1e6, "reference_ua": reference * 1e6, "ratio": mismatch / reference}


def measure(corner, gate, bit_schematic, clock, folder, paths=None, seed=None):
    """The values of one run and the CPU seconds it took."""
    text, names = deck(corner, gate, bit_schematic, clock, paths, seed)
    output, seconds = ngspice.run(folder, "ph_word", text)
    return ngspice.parse(output, names), seconds


def simulate(run):
    """One run of the word, followed by the DC path currents when the gate is the schematic and the run
    is no mismatch sample."""
    corner, seed, options, clock, folder = run
    try:
        folder = ngspice.prepare(folder)
        if seed is not None:
            return measure(mismatch_corner(corner), options.gate_netlist, options.bit_schematic, clock, folder,
                           seed=seed)
        if options.offsets:
            gate = folder / f"{CELL}_offset.spice"
            gate.write_text(offset_gate(options.schematic, options.offsets))
            return measure(corner, gate, options.bit_schematic, clock, folder)
        paths = None
        if options.path_study:
            cell_copy = folder / f"{CELL}_paths.spice"
            cell_copy.write_text(paths_cell(options.schematic))
            paths = folder / "paths.sp"
            paths.write_text(paths_deck(corner, options.bit_schematic, cell_copy))
        return measure(corner, options.gate_netlist, options.bit_schematic, clock, folder, paths)
    except ngspice.SimulationError as error:
        where = corner["name"] if seed is None else f"{corner['name']} seed {seed}"
        raise BenchError(f"{where}: {error}") from None


def number(value):
    return f"{round(value, 2) + 0.0:.2f}"


def report(prefix, values, vdd, seconds):
    for name, value in figures(values, vdd).items():
        print(f"{prefix}.{name} = {value if isinstance(value, int) else number(value)}")
    print(f"{prefix}.cpu_s = {seconds:.1f}", flush=True)
    for line in wrong_evaluations(values, vdd):
        print(f"ph_word_schematic: {prefix}: {line}", file=sys.stderr)


# MAIN
def main(arguments=None):
    parser = argparse.ArgumentParser(description=f"Case list of one word of eight {BIT_CELL} schematics and {CELL}.")
    parser.add_argument("--schematic", default=str(ROOT / "cells" / CELL / f"{CELL}.spice"))
    parser.add_argument("--gate-netlist", help=f"netlist of {CELL} to run in the word, such as its extraction, "
                        "in place of the schematic, which still gives the latch offset")
    parser.add_argument("--bit-schematic", default=str(ROOT / "cells" / BIT_CELL / f"{BIT_CELL}.spice"))
    parser.add_argument("--limits", default=str(ROOT / "signoff/cisla.limits.toml"))
    parser.add_argument("--work", default=str(ROOT / "build/bench/ph_word_schematic"))
    parser.add_argument("--slew", type=float, default=NOMINAL_SLEW_NS, help="CLK slew, 20%% to 80%%, in ns")
    parser.add_argument("--high", type=float, default=HIGH_NS, help="CLK high phase at the nominal slew, in ns")
    parser.add_argument("--low", type=float, default=LOW_NS, help="CLK low phase at the nominal slew, in ns")
    parser.add_argument("--samples", type=int, default=0, help="mismatch samples, seeds 1 to N")
    parser.add_argument("--sample-corners", nargs="+", default=["tt"])
    parser.add_argument("--offset", action="append", default=[], metavar="DEVICE=MV",
                        help="raise the gate of one device of the gate schematic by MV millivolts")
    parser.add_argument("--write-end", type=float, help="time from WL falling to CLK rising of the writes in the case "
                        "list, in ns (default: what the word's Liberty states at each corner)")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    options = parser.parse_args(arguments)

    try:
        corners = ngspice.read_corners(options.limits)
        characterise.require_ports(options.schematic, CELL, PORTS)
        characterise.require_ports(options.bit_schematic, BIT_CELL, BIT_PORTS)
        options.gate_netlist = options.gate_netlist or options.schematic
        gate_ports(options.gate_netlist)
        unknown = set(options.sample_corners) - {corner["name"] for corner in corners}
        if unknown:
            raise BenchError(f"no corner {', '.join(sorted(unknown))} in {options.limits}")
        if min(options.slew, options.high, options.low) <= 0 or options.samples < 0 or options.jobs < 1 \
                or (options.write_end is not None and options.write_end <= 0):
            raise BenchError("slew, phases, write end and jobs must be positive, samples at least 0")

        # Gate other than the schematic
        # The path study rewrites the schematic's named devices, so with another gate it would measure a
        # circuit that did not run. It runs only when the two are one file, and so do mismatch samples.
        options.path_study = Path(options.gate_netlist).resolve() == Path(options.schematic).resolve()
        if options.samples and not options.path_study:
            raise BenchError(f"--samples runs on the gate schematic only, not on {options.gate_netlist}")

        # Offset study
        # The shifted copy is a circuit of its own, so the path study and the samples stay with the
        # schematic as drawn.
        options.offsets = read_offsets(options.offset)
        if options.offsets:
            if not options.path_study or options.samples:
                raise BenchError("--offset runs on the gate schematic only, and without --samples")
            offset_gate(options.schematic, options.offsets)
            options.path_study = False

        sigma = latch_sigma_mv(options.schematic)
        clocks = {corner["name"]: Clock(options.slew, options.high, options.low,
                                        write_end_ns=options.write_end or write_end_ns(corner)) for corner in corners}
        setting = (options.slew, options.high, options.low)
        tag = "" if setting == (NOMINAL_SLEW_NS, HIGH_NS, LOW_NS) else "_slew{:g}_high{:g}_low{:g}".format(*setting)
        tag += "".join(f"_{name.lower()}{value:+g}mv" for name, value in sorted(options.offsets.items()))
        tag += f"_write_end{options.write_end:g}" if options.write_end else ""

        runs = [(corner, None) for corner in corners]
        runs += [(corner, seed) for corner in corners if corner["name"] in options.sample_corners
                 for seed in range(1, options.samples + 1)]
        jobs = [(corner, seed, options, clocks[corner["name"]],
                 Path(options.work) / f"{corner['name']}{'' if seed is None else f'_seed{seed}'}{tag}")
                for corner, seed in runs]

        # Worker processes
        # Each worker runs one ngspice at a time, so the CPU time it reads belongs to that run alone.
        with ProcessPoolExecutor(max_workers=options.jobs) as pool:
            results = list(pool.map(simulate, jobs))

        print(f"gate_netlist = {options.gate_netlist}")
        for name, value in sorted(options.offsets.items()):
            print(f"offset_mv.{name} = {value:g}")
        if options.offsets:
            print("ph_paths not run, since the offsets change the paths")
        elif not options.path_study:
            print("ph_paths not run, since the path study needs the named devices of the gate schematic")
        print(f"clk_slew_ns = {options.slew:g}")
        print(f"clk_high_ns = {next(iter(clocks.values())).high:.3f}")
        print(f"clk_low_ns = {next(iter(clocks.values())).low:.3f}")
        for name, clock in clocks.items():
            print(f"{name}.write_end_ps = {clock.write_end * 1e3:.1f}")
        print(f"latch_sigma_mv = {sigma:.2f}")
        failed = False
        totals = {}
        for (corner, seed), (values, seconds) in zip(runs, results):
            prefix = corner["name"] if seed is None else f"{corner['name']}.seed{seed}"
            report(prefix, values, corner["vdd"], seconds)
            failed = failed or bool(wrong_evaluations(values, corner["vdd"]))
            if seed is not None:
                total = totals.setdefault(corner["name"], {"wrong": 0, "steer": [], "seconds": 0.0})
                sample = figures(values, corner["vdd"])
                total["wrong"] += sample["wrong"]
                total["steer"].append(sample["steer_mv_min"])
                total["seconds"] += seconds
        for name, total in totals.items():
            print(f"{name}.mismatch.samples = {options.samples}")
            print(f"{name}.mismatch.wrong = {total['wrong']}")
            print(f"{name}.mismatch.steer_mv_min = {number(min(total['steer']))}")
            print(f"{name}.mismatch.cpu_s_per_sample = {total['seconds'] / options.samples:.1f}", flush=True)
    except (BenchError, characterise.CharacterisationError, ngspice.SimulationError) as error:
        print(f"ph_word_schematic: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
