import re
import subprocess
import sys

import klayout.db as db

# Half a contact and Cnt_f put a gate this far from the diffusion beside it, before half its length
CONTACT_TO_GATE_UM = 0.19
LEAST_LENGTH_UM = 0.13
TOLERANCE_UM = 0.002


class Mismatch(Exception):
    pass


# INPUTS
def layer_numbers(path, name):
    for line in open(path):
        words = line.split()
        if len(words) == 3 and words[0] == name:
            return int(words[1]), int(words[2])
    raise Mismatch(f"{path} has no layer {name}")


def probes(source):
    """Point of each source or drain of the symbolic rows, by NET/nmos or NET/pmos, in um along x."""
    found = {}
    for line in open(source):
        match = re.match(r"\s*row\s+\S+\s+(nmos|pmos)\s+at\s+(\S+)\s+width\s+\S+(?:\s+length\s+(\S+))?\s*:\s*(.*)",
                         line.split("#")[0])
        if not match:
            continue
        kind, at, elements = match[1], float(match[2]), match[4].split()
        pitch = CONTACT_TO_GATE_UM + float(match[3] or LEAST_LENGTH_UM) / 2
        for k in range(0, len(elements), 2):
            if elements[k] != "~":
                found.setdefault(f"{elements[k]}/{kind}", []).append(at + k * pitch)
    return found


def cisla_spacings(cisla, rules, source, pairs):
    run = subprocess.run([cisla, "spacing", "--rules", rules, source, *pairs], capture_output=True, text=True)
    if run.returncode != 0:
        raise Mismatch(f"cisla spacing failed: {run.stderr.strip()}")
    values = dict(re.findall(r"^(\S+) = (\S+)$", run.stdout, re.M))
    missing = [pair for pair in pairs if pair not in values]
    if missing:
        raise Mismatch(f"cisla printed no spacing for {', '.join(missing)}")
    return {pair: float(value) for pair, value in values.items()}


# KLAYOUT
def diffusions(gds, layers):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    activ = db.Region(top.begin_shapes_rec(layout.layer(*layer_numbers(layers, "Activ.drawing"))))
    poly = db.Region(top.begin_shapes_rec(layout.layer(*layer_numbers(layers, "GatPoly.drawing"))))
    # Sources and drains are the device Activ outside the gates; the tap rings span the cell and drop out
    pieces = [polygon for polygon in (activ - poly).merged().each() if polygon.bbox().width() < 1000]
    half = top.bbox().height() // 2
    return pieces, half, layout.dbu


def node_region(pieces, half, dbu, node, xs):
    kind = node.split("/")[1]
    region = db.Region()
    for x in xs:
        column = round(x / dbu)
        hits = [p for p in pieces if p.bbox().left <= column <= p.bbox().right and (p.bbox().top < half if kind == "nmos" else p.bbox().bottom > half)]
        if len(hits) != 1:
            raise Mismatch(f"{len(hits)} diffusions of {node} at x = {x:.3f} um in the GDS")
        region.insert(hits[0])
    return region


def least_distance(first, second, dbu):
    if not (first & second).is_empty():
        return 0.0
    pairs = first.separation_check(second, round(30 / dbu))
    distances = [pair.distance() for pair in pairs.each()]
    if not distances:
        raise Mismatch("KLayout found no separation within 30 um")
    return min(distances) * dbu


def main(gds, source, cisla, rules, layers, *pairs):
    if not pairs:
        raise Mismatch("no pair to measure")
    expected = cisla_spacings(cisla, rules, source, pairs)
    pieces, half, dbu = diffusions(gds, layers)
    points = probes(source)
    worst = 0.0
    for pair in pairs:
        first, second = pair.split(":")
        if first not in points or second not in points:
            raise Mismatch(f"the source has no row for {pair}")
        measured = least_distance(node_region(pieces, half, dbu, first, points[first]),
                                  node_region(pieces, half, dbu, second, points[second]), dbu)
        print(f"{pair}: cisla {expected[pair]:.3f} um, KLayout {measured:.3f} um")
        worst = max(worst, abs(measured - expected[pair]))
        if abs(measured - expected[pair]) > TOLERANCE_UM:
            raise Mismatch(f"{pair}: cisla gives {expected[pair]:.3f} um, KLayout {measured:.3f} um")
    print(f"largest difference {worst * 1000:.1f} nm over {len(pairs)} pairs")


if __name__ == "__main__":
    try:
        if len(sys.argv) < 6:
            raise Mismatch("usage: spacing_readback.py GDS SOURCE CISLA RULES LAYERS PAIR...")
        main(*sys.argv[1:])
    except (Mismatch, OSError, RuntimeError, TypeError) as error:
        print(f"spacing readback: {error}", file=sys.stderr)
        sys.exit(1)
