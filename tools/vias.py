"""Holds each drawn block's supply and output junctions to twice their current.

Usage: python3 tools/vias.py TECH_LEF CELL.gds [CELL.gds ...]

Each layout script writes CELL.vias beside its GDS, one junction a line: name, cut layer, box in
um, the cuts it counted, the current at ff and 85 C in mA and the limit it printed. This script
counts the cuts of that layer inside the box in the GDS itself, takes the per-cut limit from the
kit's technology LEF, and prints one line a junction. It exits non-zero when a table is missing
or garbled, when the GDS holds fewer cuts than the table, or when the cuts carry less than twice
the current.
"""
import re
import sys
from pathlib import Path

import klayout.db as klayout_db

CUT_LAYERS = {"mcon": (67, 44), "via1": (68, 44), "via2": (69, 44), "via3": (70, 44), "via4": (71, 44)}
LEF_NAMES = {"mcon": "mcon", "via1": "via", "via2": "via2", "via3": "via3", "via4": "via4"}
MARGIN = 2.0


def cut_limits(lef_text):
    """Per-cut DC limit (mA) of each cut layer, from the LEF's DCCURRENTDENSITY AVERAGE."""
    limits = {}
    for match in re.finditer(r"^LAYER\s+(\S+)\s*\n(.*?)^END\s+\1", lef_text, re.S | re.M):
        name, body = match.groups()
        found = re.search(r"DCCURRENTDENSITY\s+AVERAGE\s+([0-9.]+)\s*;", body)
        if found and re.search(r"TYPE\s+CUT", body):
            limits[name] = float(found.group(1))
    out = {}
    for layer, lef_name in LEF_NAMES.items():
        if lef_name not in limits:
            raise ValueError(f"the LEF gives no DC limit for {lef_name}")
        out[layer] = limits[lef_name]
    return out


def read_table(path):
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split("\t")
        if len(fields) != 9 or fields[1] not in CUT_LAYERS:
            raise ValueError(f"{path}:{number}: garbled junction line")
        name, layer = fields[:2]
        try:
            x1, y1, x2, y2, current, limit = (float(value) for value in fields[2:6] + fields[7:9])
            count = int(fields[6])
        except ValueError:
            raise ValueError(f"{path}:{number}: garbled junction line") from None
        rows.append(dict(name=name, layer=layer, box=(x1, y1, x2, y2), count=count, current=current, limit=limit))
    if not rows:
        raise ValueError(f"{path}: no junctions")
    return rows


def count_cuts(layout, layer, box):
    index = layout.find_layer(*CUT_LAYERS[layer])
    if index is None:
        return 0
    x1, y1, x2, y2 = box
    area = klayout_db.DBox(x1, y1, x2, y2)
    region = klayout_db.Region(layout.top_cell().begin_shapes_rec(index))
    return sum(1 for polygon in region.each() if area.contains(polygon.bbox().center().to_dtype(layout.dbu)))


def check_cell(gds, limits):
    table = Path(gds).with_suffix(".vias")
    if not Path(gds).is_file():
        raise ValueError(f"{gds}: no such layout")
    rows = read_table(table)
    layout = klayout_db.Layout()
    layout.read(str(gds))
    failures = 0
    for row in rows:
        cuts = count_cuts(layout, row["layer"], row["box"])
        capacity = cuts * limits[row["layer"]]
        problems = []
        if cuts < row["count"]:
            problems.append(f"{row['count']} cuts in the table, {cuts} in the GDS")
        if capacity < MARGIN * row["current"]:
            problems.append(f"{capacity:.3f} mA carries less than twice {row['current']:.4g} mA")
        verdict = "short: " + "; ".join(problems) if problems else "ok"
        print(f"{Path(gds).stem} {row['name']} {row['layer']} cuts={cuts} current_ma={row['current']:.4g} "
              f"capacity_ma={capacity:.4g} {verdict}")
        failures += bool(problems)
    return failures


def main(argv):
    if len(argv) < 3:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    try:
        limits = cut_limits(Path(argv[1]).read_text())
        failures = sum(check_cell(gds, limits) for gds in argv[2:])
    except (OSError, ValueError, RuntimeError) as error:
        print(f"vias: {error}", file=sys.stderr)
        return 2
    print(f"vias: {failures} junctions short")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
