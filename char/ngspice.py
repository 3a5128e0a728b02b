import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

MODEL_LIBRARY = "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
OSDI_FOLDER = "ihp-sg13g2/libs.tech/ngspice/osdi"
OPTIONS = "klu method=gear reltol=1e-4 chgtol=1e-16"
END_MARK = "run finished"

ERROR_LINE = re.compile(
    r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|no such command|unable to open|"
    r"undefined parameter|too (few|many) parameters|singular matrix|could not find a valid modelname",
    re.IGNORECASE)
VALUE_LINE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)", re.IGNORECASE)


class SimulationError(Exception):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT", "")
    if not root or not Path(root, MODEL_LIBRARY).is_file():
        raise SimulationError(f"no {MODEL_LIBRARY} under PDK_ROOT ({root or 'unset'})")
    return Path(root)


def read_corners(path):
    """The [[corner]] tables of a limits file, each with a name, process, vdd and temp."""
    try:
        corners = tomllib.loads(Path(path).read_text()).get("corner", [])
    except OSError as error:
        raise SimulationError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise SimulationError(f"{path}: {error}") from None
    if not corners:
        raise SimulationError(f"{path} holds no [[corner]] table")
    for corner in corners:
        for key in ("name", "process", "vdd", "temp"):
            if key not in corner:
                raise SimulationError(f"{path}: corner {corner.get('name', '?')} has no {key}")
    return corners


def header(corner, options=OPTIONS):
    """Models, temperature and options of one corner, as the first lines of a deck."""
    library = kit_root() / MODEL_LIBRARY
    return [f".lib {library} mos_{corner['process']}", f".temp {corner['temp']}", f".option {options}"]


def prepare(folder):
    """A run folder with the start-up file that loads the kit's compiled models on one thread."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = sorted((kit_root() / OSDI_FOLDER).glob("*.osdi"))
    if not osdi:
        raise SimulationError(f"no compiled models in {kit_root() / OSDI_FOLDER}")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi '{path}'" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


def run(folder, name, deck):
    """Runs one deck in its folder and returns (its output, the CPU seconds it took). The seconds are those of
    this process's children, so each worker process runs one deck at a time."""
    folder = prepare(folder)
    (folder / f"{name}.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    before = os.times()
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    except FileNotFoundError:
        raise SimulationError("ngspice is not on the path") from None
    after = os.times()
    (folder / f"{name}.log").write_text(done.stdout)
    seconds = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode}; see {folder / name}.log")
    return done.stdout, seconds


def parse(text, names):
    """The values printed under the given names. Anything missing, doubled, failed or unreadable is an error."""
    lines = text.splitlines()
    if not any(line.strip() == END_MARK for line in lines):
        raise SimulationError("the output is cut short: no end mark")
    errors = [line.strip() for line in lines if ERROR_LINE.search(line)]
    if errors:
        raise SimulationError(f"ngspice reported: {errors[0][:160]}")

    wanted = {name.lower(): name for name in names}
    found = {}
    for line in lines:
        match = VALUE_LINE.match(line)
        if not match or match[1].lower() not in wanted:
            continue
        name = wanted[match[1].lower()]
        if name in found:
            raise SimulationError(f"{name} is printed twice")
        if match[2].lower().startswith("failed"):
            raise SimulationError(f"measure {name} failed")
        try:
            value = float(match[2])
        except ValueError:
            raise SimulationError(f"{name} = {match[2]} is not a number") from None
        if not math.isfinite(value):
            raise SimulationError(f"{name} = {match[2]} is not finite")
        found[name] = value

    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"no value for {', '.join(missing[:5])}")
    return found


def read_columns(path, names, until):
    """The columns that wrdata wrote with its vector names, each a list, checked to run to the time until."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SimulationError(f"cannot read {path}: {error.strerror}") from None
    if not lines:
        raise SimulationError(f"{path} is empty")
    heading = lines[0].split()
    missing = [name for name in ["time", *names] if name not in heading]
    if missing:
        raise SimulationError(f"{path} has no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise SimulationError(f"{path} line {number} is not made of numbers") from None
        if len(row) != len(heading) or not all(map(math.isfinite, row)):
            raise SimulationError(f"{path} line {number} has {len(row)} values, not {len(heading)} finite ones")
        rows.append(row)
    if len(rows) < 2 or any(later[0] < earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise SimulationError(f"{path} holds no rising time axis")
    if rows[-1][0] < until * (1 - 1e-6):
        raise SimulationError(f"{path} stops at {rows[-1][0]:.4g} s, short of {until:.4g} s")
    return {name: [row[heading.index(name)] for row in rows] for name in ["time", *names]}
