import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

import liberty


class VerilogError(Exception):
    pass


def table_range(group):
    flat = [value for line in liberty.values(group) for value in line]
    return min(flat), max(flat)


def centre(group):
    rows = liberty.values(group)
    middle = rows[len(rows) // 2]
    return middle[len(middle) // 2]


def cell_groups(path):
    try:
        library = liberty.read(Path(path).read_text())
    except OSError as error:
        raise VerilogError(f"cannot read {path}: {error.strerror}") from None
    return {group["arguments"][0]: group for group in liberty.groups(library, "cell")}


def arcs(cell):
    """(input, output, rise table, fall table) of each path with delays in a Liberty cell. A clocked output may
    take its rise and its fall from two timing groups, one on each edge of the clock."""
    found = {}
    for pin in liberty.groups(cell, "pin"):
        for timing in liberty.groups(pin, "timing"):
            related = timing["attributes"].get("related_pin", [""])[0]
            edges = {kind: liberty.groups(timing, f"cell_{kind}") for kind in ("rise", "fall")}
            if not any(edges.values()):
                continue
            if not related or any(len(groups) > 1 for groups in edges.values()):
                raise VerilogError(f"{cell['arguments'][0]}: arc to {pin['arguments'][0]} lacks related_pin or has two tables of one edge")
            path = found.setdefault((related, pin["arguments"][0]), {})
            for kind, groups in edges.items():
                if groups and kind in path:
                    raise VerilogError(f"{cell['arguments'][0]}: two cell_{kind} tables from {related} to {pin['arguments'][0]}")
                if groups:
                    path[kind] = groups[0]
    for (related, output), path in found.items():
        if set(path) != {"rise", "fall"}:
            raise VerilogError(f"{cell['arguments'][0]}: the path from {related} to {output} lacks a cell_rise or a cell_fall")
    return [(related, output, path["rise"], path["fall"]) for (related, output), path in found.items()]


def shared_value(wanted, ranges, typical, what):
    """The wanted value, or the nearest value that every corner's table holds. Where the corners hold none in
    common, the value of the typical table nearest to the gap between them."""
    low, high = max(low for low, _ in ranges), min(high for _, high in ranges)
    if low > high:
        wanted, (low, high) = (low + high) / 2, typical
    value = min(max(round(wanted, 3), math.ceil(low * 1000) / 1000), math.floor(high * 1000) / 1000)
    if not low <= value <= high:
        raise VerilogError(f"{what} share no value")
    return value


def constraints(cell):
    """{(pin, pin edge, related pin, clock edge): {"setup" or "hold": table}} of each setup and hold in a Liberty cell."""
    found = {}
    for pin in liberty.groups(cell, "pin"):
        for timing in liberty.groups(pin, "timing"):
            kind = timing["attributes"].get("timing_type", [""])[0]
            step, _, clock_edge = kind.partition("_")
            if step not in ("setup", "hold") or clock_edge not in ("rising", "falling"):
                continue
            related = timing["attributes"].get("related_pin", [""])[0]
            for edge in ("rise", "fall"):
                for table in liberty.groups(timing, f"{edge}_constraint"):
                    checks = found.setdefault((pin["arguments"][0], edge, related, clock_edge), {})
                    if step in checks:
                        raise VerilogError(f"{cell['arguments'][0]}: two {kind} {edge} constraints of {pin['arguments'][0]}")
                    checks[step] = table
    return found


def timing_checks(name, typical, corners):
    """A $setuphold for each constrained edge with both limits, else a $setup or a $hold, whose lone limit
    must not be negative. A simulation's edges take no time, so each limit is the typical table's value at its
    quickest edges, or the nearest value that every corner's table holds."""
    lines = []
    for (pin, edge, related, clock_edge), checks in constraints(typical).items():
        limits = {}
        for step, group in checks.items():
            ranges = []
            for label, cells in corners.items():
                other = constraints(cells[name]).get((pin, edge, related, clock_edge), {})
                if step not in other:
                    raise VerilogError(f"{name}: {label} has no {step} of {pin} to {related}")
                ranges.append(table_range(other[step]))
            quickest = liberty.values(group)[0][0]
            limits[step] = shared_value(quickest, ranges, table_range(group), f"{name}: the corners' {step} tables of {pin} {edge} to {related}")
        data = f"{'posedge' if edge == 'rise' else 'negedge'} {pin}"
        clock = f"{'posedge' if clock_edge == 'rising' else 'negedge'} {related}"
        if len(limits) == 2:
            lines.append(f"        $setuphold({clock}, {data}, {limits['setup']:.3f}, {limits['hold']:.3f});")
            continue
        step, limit = next(iter(limits.items()))
        if limit < 0:
            raise VerilogError(f"{name}: the lone {step} of {pin} {edge} to {related} is negative, {limit:.3f} ns")
        if step == "setup":
            lines.append(f"        $setup({data}, {clock}, {limit:.3f});")
        else:
            lines.append(f"        $hold({clock}, {data}, {limit:.3f});")
    return lines


def specify_block(name, typical, corners):
    """Delays and timing checks at the centre of the typical tables. Where a centre lies outside another corner's
    table, as a slow corner's tables can all lie above it, the value is the nearest that every corner's table holds."""
    lines = []
    for related, output, rise, fall in arcs(typical):
        delays = []
        for edge, group in (("cell_rise", rise), ("cell_fall", fall)):
            ranges = []
            for label, cells in corners.items():
                matching = [arc for arc in arcs(cells[name]) if arc[:2] == (related, output)]
                if not matching:
                    raise VerilogError(f"{name}: {label} has no arc from {related} to {output}")
                ranges.append(table_range(matching[0][2 if edge == "cell_rise" else 3]))
            value = shared_value(centre(group), ranges, table_range(group), f"{name}: the corners' {edge} tables from {related} to {output}")
            delays.append(f"{value:.3f}")
        lines.append(f"        ({related} => {output}) = ({delays[0]}, {delays[1]});")
    lines += timing_checks(name, typical, corners)
    if not lines:
        return []
    return ["    specify", *lines, "    endspecify"]


def generate(name, source_path, typical_path, cells_by_file):
    try:
        source = Path(source_path).read_text()
    except OSError as error:
        raise VerilogError(f"cannot read {source_path}: {error.strerror}") from None
    typical = cells_by_file[typical_path]
    if name not in typical:
        raise VerilogError(f"{typical_path} has no cell {name}")
    for path, cells in cells_by_file.items():
        if name not in cells:
            raise VerilogError(f"{path} has no cell {name}")
    ends = [match.start() for match in re.finditer(r"^endmodule\b", source, re.M)]
    if len(ends) != 1 or not re.search(rf"^module\s+{re.escape(name)}\b", source, re.M):
        raise VerilogError(f"{source_path} does not hold exactly one module {name}")
    block = specify_block(name, typical[name], cells_by_file)
    header = [f"// generated by char/verilog.py from {source_path} and {Path(typical_path).name}; do not edit", "`timescale 1ns / 1ps"]
    held = re.search(r"^[ \t]*specify\b.*?^[ \t]*endspecify[ \t]*\n", source, re.M | re.S)
    if held:
        # A model that signoff reads from its source keeps the block there, which must be the one written here
        if held[0].rstrip("\n").splitlines() != block:
            wanted = "\n".join(block) or "no specify block"
            raise VerilogError(f"{source_path} holds a specify block other than the one its tables give:\n{wanted}")
        return "\n".join(header) + "\n" + source
    body = source[:ends[0]] + ("\n".join(block) + "\n" if block else "") + source[ends[0]:]
    return "\n".join(header) + "\n" + body


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Writes each cell's Verilog model with specify delays from the Liberty files.")
    parser.add_argument("--description", default="char/library.toml")
    parser.add_argument("--typical", required=True, help="the Liberty file whose tables give the delays")
    parser.add_argument("--lib", action="append", default=[], help="another corner's Liberty file, to bound the delays")
    parser.add_argument("--out", default="build/verilog")
    options = parser.parse_args(arguments)
    try:
        description = tomllib.loads(Path(options.description).read_text())
        cells_by_file = {path: cell_groups(path) for path in [options.typical, *options.lib]}
        Path(options.out).mkdir(parents=True, exist_ok=True)
        for cell in description["cell"]:
            name = cell["name"]
            text = generate(name, description["source_verilog"].format(cell=name), options.typical, cells_by_file)
            (Path(options.out) / f"{name}.v").write_text(text)
    except (OSError, KeyError, tomllib.TOMLDecodeError, VerilogError, liberty.LibertyError, ValueError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
