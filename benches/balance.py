import argparse
import os
import re
import sys
from pathlib import Path

# SPICE scale letters, with meg ahead of m
SCALES = (("meg", 1e6), ("f", 1e-15), ("a", 1e-18), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6), ("m", 1e-3), ("k", 1e3),
          ("g", 1e9), ("t", 1e12))
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)", re.I)


class BalanceError(Exception):
    pass


# NETLIST
def farads(text, place):
    """A SPICE value in farads, with its scale letter and any unit letters after it."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise BalanceError(f"{place}: capacitance '{text}' is not a number")
    number, letters = float(match[1]), match[2].lower()
    if not letters:
        return number
    for scale, factor in SCALES:
        if letters.startswith(scale):
            return number * factor
    raise BalanceError(f"{place}: capacitance '{text}' has no known scale")


def capacitors(path):
    """(first node, second node, farads) of each capacitor of a flat netlist, the nodes in lower case."""
    try:
        text = Path(path).read_bytes().decode("utf-8")
    except OSError as error:
        raise BalanceError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise BalanceError(f"{path} is not a text netlist") from None
    found = []
    for number, line in enumerate(re.sub(r"\n\+", " ", text).splitlines(), 1):
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        place = f"{path}:{number}"
        if len(words) < 4:
            raise BalanceError(f"{place}: capacitor '{line.strip()}' lacks a node or a value")
        found.append((words[1].lower(), words[2].lower(), farads(words[3], place)))
    if not found:
        raise BalanceError(f"{path} holds no capacitor")
    return found


# BALANCE
def balance(found, first, second):
    """Total capacitance of each net, each capacitor counted on both its nodes, and the capacitance between them,
    all in aF."""
    names = (first.lower(), second.lower())
    totals = dict.fromkeys(names, 0.0)
    between = 0.0
    for one, other, value in found:
        for node in {one, other} & set(names):
            totals[node] += value
        if {one, other} == set(names):
            between += value
    missing = [name for name in names if totals[name] == 0.0]
    if missing:
        raise BalanceError(f"no capacitor on net {', '.join(missing)}")
    first_af, second_af = (totals[name] * 1e18 for name in names)
    return {f"{first.lower()}_af": first_af, f"{second.lower()}_af": second_af,
            "delta_af": first_af - second_af, "coupling_af": between * 1e18}


# MAIN
def main(arguments=None, environment=None):
    parser = argparse.ArgumentParser(description="Capacitance of two nets of an extracted netlist, their difference and the capacitance between them.")
    parser.add_argument("first")
    parser.add_argument("second")
    parser.add_argument("--netlist", help="the netlist (default: $SIGNOFF_NETLIST, as signoff gives a command bench)")
    options = parser.parse_args(arguments)
    environment = os.environ if environment is None else environment
    try:
        netlist = options.netlist or environment.get("SIGNOFF_NETLIST")
        if not netlist:
            raise BalanceError("no netlist: give --netlist or set SIGNOFF_NETLIST")
        figures = balance(capacitors(netlist), options.first, options.second)
    except BalanceError as error:
        print(f"balance: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
