import json
import sys

# Nearest 8-byte reals to 1e-3 (database units per user unit) and 1e-9 (metres per database unit)
USER_UNIT_BITS = "3e4189374bc6a7f0"
DATABASE_UNIT_BITS = "3944b82fa09b5a53"
DBU_UM = 0.001

UNITS = 0x0305
STRNAME = 0x0606
ENDLIB = 0x0400


class Mismatch(Exception):
    pass


# RAW RECORDS
def read_records(path):
    with open(path, "rb") as handle:
        data = handle.read()

    records = []
    offset = 0
    while offset < len(data):
        if offset + 4 > len(data):
            raise Mismatch(f"record header cut off at byte {offset}")
        length = int.from_bytes(data[offset:offset + 2], "big")
        kind = int.from_bytes(data[offset + 2:offset + 4], "big")
        if length < 4 or length % 2 or offset + length > len(data):
            raise Mismatch(f"bad record length {length} at byte {offset}")
        records.append((kind, data[offset + 4:offset + length]))
        offset += length
        if kind == ENDLIB:
            break

    if not records or records[-1][0] != ENDLIB:
        raise Mismatch("stream does not end with ENDLIB")
    if offset != len(data):
        raise Mismatch(f"{len(data) - offset} bytes after ENDLIB")
    return records


def check_raw(path, expected_names):
    records = read_records(path)

    units = [payload for kind, payload in records if kind == UNITS]
    if len(units) != 1 or len(units[0]) != 16:
        raise Mismatch(f"expected one 16-byte UNITS record, found {[len(u) for u in units]}")
    user_bits, database_bits = units[0][:8].hex(), units[0][8:].hex()
    if user_bits != USER_UNIT_BITS:
        raise Mismatch(f"user unit bits {user_bits}, expected {USER_UNIT_BITS}")
    if database_bits != DATABASE_UNIT_BITS:
        raise Mismatch(f"database unit bits {database_bits}, expected {DATABASE_UNIT_BITS}")

    names = [payload.rstrip(b"\0").decode("ascii") for kind, payload in records
             if kind == STRNAME]
    if names != expected_names:
        raise Mismatch(f"structures in file order {names}, expected {expected_names}")


# LAYOUT
def box_region(db, boxes):
    region = db.Region()
    for x1, y1, x2, y2 in boxes:
        region.insert(db.Box(x1, y1, x2, y2))
    return region


def check_cell(db, layout, cell, expected):
    name = expected["name"]
    polygons = {}
    texts = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = (info.layer, info.datatype)
        for shape in cell.shapes(index).each():
            if shape.is_text():
                text = shape.text
                texts.append((info.layer, info.datatype, text.x, text.y, text.string))
            elif shape.is_box() or shape.is_polygon():
                polygons.setdefault(key, []).append(shape.polygon)
            else:
                raise Mismatch(f"{name}: unexpected shape {shape} on {key[0]}/{key[1]}")

    wanted = {(entry["layer"], entry["datatype"]): entry["boxes"] for entry in expected["layers"]}
    if set(polygons) != set(wanted):
        raise Mismatch(f"{name}: layers {sorted(polygons)}, expected {sorted(wanted)}")

    for key, boxes in sorted(wanted.items()):
        found = polygons[key]
        if len(found) != len(boxes):
            raise Mismatch(f"{name}: {len(found)} polygons on {key[0]}/{key[1]}, "
                           f"expected {len(boxes)}")
        region = db.Region()
        for polygon in found:
            region.insert(polygon)
        difference = region ^ box_region(db, boxes)
        if not difference.is_empty():
            raise Mismatch(f"{name}: shapes on {key[0]}/{key[1]} differ by {difference}")

    wanted_texts = sorted((t["layer"], t["datatype"], t["x"], t["y"], t["string"])
                          for t in expected["labels"])
    if sorted(texts) != wanted_texts:
        raise Mismatch(f"{name}: texts {sorted(texts)}, expected {wanted_texts}")


def check(gds_path, json_path):
    try:
        import klayout.db as db
    except ImportError as error:
        raise Mismatch(f"klayout module not available: {error}")

    with open(json_path) as handle:
        expected = json.load(handle)
    cells = expected["cells"]
    expected_names = [entry["name"] for entry in cells]

    check_raw(gds_path, expected_names)

    layout = db.Layout()
    layout.read(gds_path)
    if layout.dbu != DBU_UM:
        raise Mismatch(f"dbu {layout.dbu!r}, expected {DBU_UM}")

    top_names = sorted(cell.name for cell in layout.top_cells())
    if top_names != sorted(expected_names) or layout.cells() != len(expected_names):
        raise Mismatch(f"top cells {top_names} of {layout.cells()}, expected {sorted(expected_names)}")

    for entry in cells:
        check_cell(db, layout, layout.cell(entry["name"]), entry)


def main():
    if len(sys.argv) != 3:
        print("usage: gds_readback.py LIBRARY.gds EXPECTED.json", file=sys.stderr)
        return 2
    try:
        check(sys.argv[1], sys.argv[2])
    except Mismatch as error:
        print(f"readback failed: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"readback failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    print("readback ok")
    return 0


if __name__ == "__main__":
    sys.exit(main())
