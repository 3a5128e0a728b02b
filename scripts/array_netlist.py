#!/usr/bin/env python3
import argparse
import dataclasses
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
SUPPLIES = ("VDD", "VSS")
DIRECTIONS = ("input", "output", "inout")
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
TRACK = re.compile(r"[1-9][0-9]*")
LINE_WIDTH = 100


class ArrayError(Exception):
    pass


@dataclasses.dataclass
class Leaf:
    instance: str
    cell: str
    bindings: dict
    place: str


@dataclasses.dataclass
class Array:
    path: Path
    cell: str = ""
    leaves: list = dataclasses.field(default_factory=list)
    lines: dict = dataclasses.field(default_factory=dict)
    pins: dict = dataclasses.field(default_factory=dict)


def show(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def name(word, what, place):
    if not NAME.fullmatch(word):
        raise ArrayError(f"{place}: {what} '{word}' is not a single name")
    return word


# ARRAY DESCRIPTION
def read_leaf(words, place):
    if len(words) < 5 or words[3] != ":":
        raise ArrayError(f"{place}: expected 'leaf INSTANCE CELL : PORT=NET ...'")
    leaf = Leaf(name(words[1], "instance", place), name(words[2], "cell", place), {}, place)
    for word in words[4:]:
        port, equals, net = word.partition("=")
        if not equals:
            raise ArrayError(f"{place}: binding '{word}' of {leaf.instance} is not PORT=NET")
        name(port, "port", place)
        name(net, "net", place)
        if port in leaf.bindings:
            raise ArrayError(f"{place}: {leaf.instance} binds its port {port} twice")
        leaf.bindings[port] = net
    return leaf


def read_array(path):
    try:
        text = Path(path).read_text(encoding="utf-8")
    except OSError as error:
        raise ArrayError(f"cannot read the array description {path}: {error.strerror}")

    array = Array(Path(path))
    instances = set()
    tracks = {}
    for number, raw in enumerate(text.splitlines(), 1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        place = f"{show(path)}:{number}"
        keyword = words[0]

        if keyword == "cell":
            if len(words) != 2:
                raise ArrayError(f"{place}: expected 'cell NAME'")
            if array.cell:
                raise ArrayError(f"{place}: a second cell statement, after cell {array.cell}")
            array.cell = name(words[1], "cell", place)

        elif keyword == "leaf":
            leaf = read_leaf(words, place)
            if leaf.instance in instances:
                raise ArrayError(f"{place}: instance {leaf.instance} appears twice")
            instances.add(leaf.instance)
            array.leaves.append(leaf)

        elif keyword == "line":
            if len(words) != 3 or not TRACK.fullmatch(words[2]):
                raise ArrayError(f"{place}: expected 'line NET TRACK' with a track number from 1")
            net, track = name(words[1], "net", place), int(words[2])
            if net in array.lines:
                raise ArrayError(f"{place}: net {net} has a second line")
            if track in tracks:
                raise ArrayError(f"{place}: track {track} already carries {tracks[track]}")
            array.lines[net], tracks[track] = place, net

        elif keyword == "pin":
            if len(words) != 3 or words[2] not in DIRECTIONS:
                raise ArrayError(f"{place}: expected 'pin NET DIRECTION' with a direction of {', '.join(DIRECTIONS)}")
            net = name(words[1], "net", place)
            if net in SUPPLIES:
                raise ArrayError(f"{place}: {net} is a supply, which the schematic adds after the pins")
            if net in array.pins:
                raise ArrayError(f"{place}: pin {net} appears twice")
            array.pins[net] = (words[2], place)

        else:
            raise ArrayError(f"{place}: unknown statement '{keyword}'")

    if not array.cell:
        raise ArrayError(f"{show(path)} has no cell statement")
    if not array.leaves:
        raise ArrayError(f"{show(path)} has no leaf")
    return array


# LEAF SCHEMATICS
def statements(text):
    """Whole SPICE statements, with comments dropped and continuation lines joined."""
    joined = []
    for raw in text.splitlines():
        line = re.sub(r"\s\$.*$", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def leaf_ports(cell, cache, place):
    if cell in cache:
        return cache[cell]
    path = CELLS / cell / f"{cell}.spice"
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise ArrayError(f"{place}: no schematic for leaf cell {cell}, cannot read {show(path)} ({error.strerror})")
    for statement in statements(text):
        words = statement.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            if not ports:
                raise ArrayError(f"{show(path)}: .subckt {cell} has no ports")
            cache[cell] = ports
            return ports
    raise ArrayError(f"{show(path)} has no .subckt {cell}")


# NETS
def check_nets(array, port_orders):
    leaves_on = {}
    for leaf in array.leaves:
        ports = leaf_ports(leaf.cell, port_orders, leaf.place)
        unknown = [port for port in leaf.bindings if port not in ports]
        if unknown:
            raise ArrayError(f"{leaf.place}: {leaf.instance} binds {', '.join(unknown)}, "
                             f"which {leaf.cell} does not have")
        unbound = [port for port in ports if port not in leaf.bindings]
        if unbound:
            raise ArrayError(f"{leaf.place}: {leaf.instance} leaves {', '.join(unbound)} "
                             f"of {leaf.cell} unbound")
        for net in leaf.bindings.values():
            leaves_on.setdefault(net, {}).setdefault(leaf.instance, leaf.place)

    for net, instances in leaves_on.items():
        if net not in array.pins and net not in SUPPLIES and len(instances) < 2:
            instance, place = next(iter(instances.items()))
            raise ArrayError(f"{place}: net {net} reaches only {instance} and is no pin of {array.cell}")
    for net, (_, place) in array.pins.items():
        if net not in leaves_on:
            raise ArrayError(f"{place}: pin {net} reaches no leaf")
    for net, place in array.lines.items():
        if net not in leaves_on:
            raise ArrayError(f"{place}: line {net} carries a net that no leaf binds")


# SCHEMATIC
def wrapped(words):
    lines = [words[0]]
    for word in words[1:]:
        if len(lines[-1]) + 1 + len(word) > LINE_WIDTH:
            lines.append("+")
        lines[-1] += " " + word
    return lines


def schematic(array):
    port_orders = {}
    check_nets(array, port_orders)
    ports = [*array.pins, *SUPPLIES]
    lines = [f"* generated by scripts/array_netlist.py from {show(array.path)}; do not edit"]
    lines += wrapped([".subckt", array.cell, *ports])
    for leaf in array.leaves:
        nets = [leaf.bindings[port] for port in port_orders[leaf.cell]]
        lines += wrapped([f"X{leaf.instance}", *nets, leaf.cell])
    lines.append(f".ends {array.cell}")
    return "".join(line + "\n" for line in lines)


def main():
    parser = argparse.ArgumentParser(
        description="Write the SPICE schematic of an array cell from its array description.")
    parser.add_argument("array", type=Path, help="the array description, such as cells/cam_word/cam_word.array")
    parser.add_argument("--folder", type=Path,
                        help="where the schematic goes (default: beside the description)")
    options = parser.parse_args()

    try:
        array = read_array(options.array)
        text = schematic(array)
    except ArrayError as error:
        print(f"array_netlist: {error}", file=sys.stderr)
        return 2

    folder = options.folder or options.array.parent
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{array.cell}.spice"
    count = f"{len(array.leaves)} leaves and {len(array.pins) + len(SUPPLIES)} ports"
    path.write_text(text, encoding="utf-8")
    print(f"wrote {show(path)} with {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
