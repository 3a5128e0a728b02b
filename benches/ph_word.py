import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "char"))

import characterise
import ngspice
from ph_word_schematic import (BITS, CASES, NOMINAL_SLEW_NS, OUTPUT_LOAD_FF, STEP_PS, STORED, TOLERANCE, WORD_OPTIONS,
                               BenchError, Clock, evaluation_lines, figures as evaluation_figures, number, source_lines,
                               start_levels, waveforms as case_waveforms, write_end_ns, wrong_evaluations)

CELL = "cam_word"
GATE = "xsense"
LIMITS = ROOT / "signoff" / "cisla.limits.toml"
PORTS = ("CLK", "WL", *(f"{line}{bit}" for line in ("BL", "BLB", "SL", "SLB") for bit in range(BITS)),
         "MATCH", "MISS", "VDD", "VSS")
SETTINGS = ("DIR", "NETLIST", "HEADER", "CORNER", "PROCESS", "VDD", "SEED")

# Lockout window
# CLK stays high for LOCKOUT_NS after the end of each evaluation, where MATCH and MISS are judged
# at the stated high phase. At ss the outputs settle late in that phase and leave no room for the
# writes inside it. Times are in ns from the end of evaluation, and each write pulse lasts 0.3 ns
# against a cam_bit write time under 80 ps at ss.
LOCKOUT_NS = 1.2
FLIP_DATA_NS = 0.2
FLIP_WRITE_NS = (0.3, 0.6)
RESTORE_DATA_NS = 0.7
RESTORE_WRITE_NS = (0.8, 1.1)


# SIGNOFF SETTING
class Setting:
    """One run as signoff starts it, from the SIGNOFF_ variables."""
    def __init__(self, environment):
        missing = [f"SIGNOFF_{key}" for key in SETTINGS if f"SIGNOFF_{key}" not in environment]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set, as signoff sets them for a command bench")
        self.corner = environment["SIGNOFF_CORNER"]
        self.process = environment["SIGNOFF_PROCESS"]
        self.folder = Path(environment["SIGNOFF_DIR"])
        self.netlist = Path(environment["SIGNOFF_NETLIST"])
        self.header = Path(environment["SIGNOFF_HEADER"])
        try:
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.seed = int(environment["SIGNOFF_SEED"]) if environment["SIGNOFF_SEED"] else None
        except ValueError:
            raise BenchError(f"SIGNOFF_VDD {environment['SIGNOFF_VDD']!r} or SIGNOFF_SEED "
                             f"{environment['SIGNOFF_SEED']!r} is not a number") from None
        if not 0 < self.vdd < 10:
            raise BenchError(f"SIGNOFF_VDD {self.vdd:g} V is no supply")
        self.label = self.corner if self.seed is None else f"{self.corner} seed {self.seed}"
        self.check_header()

    def check_header(self):
        """The header must load the corner's MOS section, its mismatch section for a sample."""
        library = Path(ngspice.MODEL_LIBRARY).name
        section = f"mos_{self.process}" + ("_mismatch" if self.seed is not None else "")
        try:
            text = self.header.read_text()
        except OSError as error:
            raise BenchError(f"cannot read the header {self.header}: {error.strerror}") from None
        except UnicodeDecodeError:
            raise BenchError(f"{self.header} is not a text header") from None
        if not re.search(rf"^\.lib\s+\S*{re.escape(library)}\s+{section}\s*$", text, re.I | re.M):
            raise BenchError(f"{self.header} does not load section {section} of {library}")

    def limits_corner(self):
        """The corner of the locked limits that the run belongs to, which names its Liberty file."""
        try:
            corners = ngspice.read_corners(LIMITS)
        except ngspice.SimulationError as error:
            raise BenchError(str(error)) from None
        for corner in corners:
            if corner["name"] == self.corner:
                return corner
        raise BenchError(f"{LIMITS} has no corner {self.corner}")

    def include_lines(self):
        return [f".include {self.header.resolve()}", f".option {WORD_OPTIONS}", f".include {self.netlist.resolve()}"]


# WORD NETLIST
def read_subckts(path):
    """The words of each line of every complete .subckt, by cell name in lower case. The first
    definition of a name counts, as in ngspice."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    found, lines, name = {}, None, ""
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1:
            lines, name = [words], words[1].lower()
        elif head == ".ends" and lines is not None:
            found.setdefault(name, lines)
            lines = None
        elif lines is not None:
            lines.append(words)
    return found


class Word:
    """The word's netlist as signoff gives it, flat from the extraction or hierarchical from the
    schematic, and the names under which the deck reaches nets inside it."""
    def __init__(self, path):
        characterise.require_ports(path, CELL, PORTS)
        self.path = Path(path)
        self.cells = read_subckts(path)
        if CELL not in self.cells:
            raise BenchError(f"{path} has no complete .subckt {CELL}")
        self.instances, self.nets = self.contents(CELL)

    def contents(self, cell):
        """Instances of other subcircuits of the file, and every word that may name a net."""
        lines = self.cells[cell]
        instances, nets = {}, {word.lower() for word in lines[0][2:] if "=" not in word}
        for words in lines[1:]:
            nodes = [word.lower() for word in words[1:] if "=" not in word and word.lower() != "params:"]
            if words[0][0] in "xX" and nodes and nodes[-1] in self.cells:
                instances[words[0].lower()] = nodes[-1]
                nodes = nodes[:-1]
            nets.update(nodes)
        return instances, nets

    def node(self, net, instance=None):
        """The deck's name for a net of the word or of one of its instances: x1.n in the schematic,
        x1_n once flattened. A name that the netlist lacks would make a new floating node, so it fails here."""
        net = net.lower()
        if instance in self.instances:
            name = f"{instance}.{net}"
            found = net in self.contents(self.instances[instance])[1]
        else:
            name = net if instance is None else f"{instance}_{net}"
            found = name in self.nets
        if not found:
            raise BenchError(f"{self.path}: {CELL} has no net {name}, which the bench reaches")
        return f"xdut.{name}"


def instance_line():
    return f"xdut {' '.join('0' if port == 'VSS' else port.lower() for port in PORTS)} {CELL}"


# LOCKOUT STIMULUS
def flipped_bit(index):
    """The stored bit written over after each evaluation, each position in turn."""
    return index % BITS


def waveforms(clock):
    """The case list, and after each evaluation every search line toggled and one stored bit
    written to its complement and back."""
    events = case_waveforms(clock)
    for index, case in enumerate(CASES):
        end = clock.sample(index)
        bit = flipped_bit(index)
        data = (STORED >> bit) & 1
        events["wl"] += [(end + time, level) for time, level in
                         ((FLIP_WRITE_NS[0], 1), (FLIP_WRITE_NS[1], 0), (RESTORE_WRITE_NS[0], 1), (RESTORE_WRITE_NS[1], 0))]
        events[f"bl{bit}"] += [(end + FLIP_DATA_NS, 1 - data), (end + RESTORE_DATA_NS, data)]
        for line in range(BITS):
            sl, slb = toggled(case, line)
            events[f"sl{line}"].append((end, sl))
            events[f"slb{line}"].append((end, slb))
    return {name: sorted(levels) for name, levels in events.items()}


def toggled(case, bit):
    """SL and SLB of one bit in the lockout window. A masked bit turns into a mismatch, since both lines high
    is no legal key."""
    sl, slb = case.lines(bit)
    if (sl, slb) == (0, 0):
        data = (STORED >> bit) & 1
        return 1 - data, data
    return 1 - sl, 1 - slb


def lockout_lines(clock, word):
    """Highest and lowest MATCH and MISS in each lockout window, and the flipped bit after each write."""
    lines, names = [], []
    for index in range(len(CASES)):
        end = clock.sample(index)
        window = f"from={end:.6g}n to={end + LOCKOUT_NS:.6g}n"
        for output in ("match", "miss"):
            for kind, function in (("top", "max"), ("bottom", "min")):
                lines.append(f".meas tran case{index}_{output}_{kind} {function} v({output}) {window}")
                names.append(f"case{index}_{output}_{kind}")
        stored = word.node("x0", f"xbit{flipped_bit(index)}")
        for kind, time in (("flipped", RESTORE_DATA_NS), ("restored", LOCKOUT_NS)):
            lines.append(f".meas tran case{index}_{kind} find v({stored}) at={end + time:.6g}n")
            names.append(f"case{index}_{kind}")
    return lines, names


# DECK
def deck(setting, word, clock):
    vdd = setting.vdd
    lines = [f"* {CELL} case list and lockout at {setting.label}", *setting.include_lines()]
    lines += source_lines(waveforms(clock), vdd)
    lines += [f"vclk clk 0 {clock.source(vdd)}", instance_line(),
              f"cmatch match 0 {OUTPUT_LOAD_FF}f", f"cmiss miss 0 {OUTPUT_LOAD_FF}f",
              start_levels(vdd, lambda bit, node: word.node(node, f"xbit{bit}"))]

    measures, names = evaluation_lines(clock, vdd, lambda net: word.node(net, None if net in ("ml", "mlr") else GATE))
    lockout, lockout_names = lockout_lines(clock, word)
    lines += measures + lockout
    lines += [".control", f"tran {STEP_PS}p {clock.end:.6g}n", f"echo {ngspice.END_MARK}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", names + lockout_names


# CHECKS
def lockout_excursions(values, vdd):
    """(excursion in V, evaluation index, output) for MATCH and MISS in every lockout window,
    each from the rail that its evaluation should have left it on."""
    found = []
    for index, case in enumerate(CASES):
        match = case.match
        for output, level in (("MATCH", match), ("MISS", not match)):
            rail = level * vdd
            top, bottom = (values[f"case{index}_{output.lower()}_{kind}"] for kind in ("top", "bottom"))
            found.append((max(top - rail, rail - bottom), index, output))
    return found


def failed_writes(values, vdd):
    """One line for each lockout write that left the flipped bit's X0 more than TOLERANCE from its level."""
    margin = TOLERANCE * vdd
    failed = []
    for index in range(len(CASES)):
        bit = flipped_bit(index)
        data = (STORED >> bit) & 1
        for kind, level in (("flipped", 1 - data), ("restored", data)):
            value = values[f"case{index}_{kind}"]
            if abs(value - level * vdd) > margin:
                failed.append(f"after evaluation {index + 1}, bit {bit} was not {kind}: X0 at {value:.3f} V")
    return failed


# FIGURES
def figures(values, vdd):
    """The printed figures by name. Figures under a limit keep every digit that ngspice gave, so
    that rounding never carries one across its limit."""
    failed = failed_writes(values, vdd)
    if failed:
        raise BenchError(f"the lockout write did not take, so nothing was locked out: {failed[0]}")
    evaluation = evaluation_figures(values, vdd)
    excursion, _, _ = max(lockout_excursions(values, vdd))
    printed = {"wrong": str(evaluation.pop("wrong")), "lockout_mv": f"{excursion * 1e3:.10g}"}
    printed.update({name.replace(".", "_"): str(value) if isinstance(value, int) else number(value)
                    for name, value in evaluation.items()})
    return printed


def measure(setting):
    """The printed figures and the notes of one run."""
    word = Word(setting.netlist)
    clock = Clock(NOMINAL_SLEW_NS, hold_ns=LOCKOUT_NS, write_end_ns=write_end_ns(setting.limits_corner()))
    text, names = deck(setting, word, clock)
    output, seconds = ngspice.run(setting.folder, "ph_word", text)
    values = ngspice.parse(output, names)
    printed = figures(values, setting.vdd)
    excursion, index, output_name = max(lockout_excursions(values, setting.vdd))
    notes = wrong_evaluations(values, setting.vdd)
    notes += [f"largest lockout excursion {excursion * 1e3:.1f} mV on {output_name} after evaluation "
              f"{index + 1} ({CASES[index].label})", f"write end {clock.write_end * 1e3:.1f} ps",
              f"ngspice took {seconds:.1f} s of CPU"]
    return printed, notes


# MAIN
def run_command(bench, work, environment=None):
    """Runs work(setting) and prints its figures as name = value, for signoff to read. Any failure
    prints one line and returns 1, so that signoff counts the run as failed."""
    try:
        printed, notes = work(Setting(os.environ if environment is None else environment))
    except (BenchError, characterise.CharacterisationError, ngspice.SimulationError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in printed.items():
        print(f"{name} = {value}")
    for line in notes:
        print(f"{bench}: {line}", file=sys.stderr)
    return 0


def main(environment=None):
    return run_command("ph_word", measure, environment)


if __name__ == "__main__":
    sys.exit(main())
