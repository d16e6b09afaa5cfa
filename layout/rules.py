#!/usr/bin/env python3
# Latch-up and wide-metal spacing rules
import argparse
import math
import os
import sys

import klayout.db as db

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

TIE_REACH = 20.0
CIRCLE_VERTICES = 256

# name, GDS layer, then (wider than, parallel run above, least space) in um
WIDE_SPACE = [
    ("metal1", (8, 0), [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)]),
    ("metal2", (10, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("metal3", (30, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("metal4", (50, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("metal5", (67, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("topmetal2", (134, 0), [(5.0, 50.0, 5.0)]),
]


def progress(text):
    print(f"rules: {text}", file=sys.stderr, flush=True)


def fail(text):
    print(f"rules: error: {text}", file=sys.stderr, flush=True)
    sys.exit(1)


def load(path, cell_name):
    if not os.path.isfile(path):
        fail(f"no GDS file at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        fail(f"cannot read {path}: {error}")
    cell = layout.cell(cell_name)
    if cell is None:
        tops = ", ".join(top.name for top in layout.top_cells()) or "none"
        fail(f"no cell {cell_name} in {path} (top cells: {tops})")
    return layout, cell


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def circle(radius):
    # Inscribe the polygon, so that the reach is never overstated.
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_VERTICES)),
                 round(radius * math.sin(2 * math.pi * k / CIRCLE_VERTICES)))
        for k in range(CIRCLE_VERTICES)
    ])


def latchup(layout, cell, dbu):
    activ = shapes(layout, cell, ACTIV)
    if activ.is_empty():
        fail(f"no Activ shapes under {cell.name}, so LU.b cannot be measured")

    # Split Activ into N+ areas and substrate ties
    not_substrate = shapes(layout, cell, NWELL) + shapes(layout, cell, PWELL_BLOCK)
    psd = shapes(layout, cell, PSD)
    nplus = (activ - (psd + shapes(layout, cell, NSD_BLOCK)) - not_substrate).merged()
    ties = ((activ & psd) - not_substrate).merged()
    progress(f"LU.b on {nplus.count()} N+ areas and {ties.count()} substrate ties")

    # Flag every N+ area with a part beyond the reach of all ties
    reach = ties.minkowski_sum(circle(TIE_REACH / dbu)).merged()
    far = nplus - reach
    violating = nplus.interacting(far)
    return {
        "nplus_areas": nplus.count(),
        "substrate_ties": ties.count(),
        "lub_violations": violating.count(),
    }


def wide_space(metal, dbu, rules):
    markers = db.Region()
    for width, run, space in rules:
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half)

        # Turn shielding off, because the edges of a wide neighbour lie on its own metal
        # edges and would hide it
        pairs = metal.separation_check(
            wide, round(space / dbu), False, db.Metrics.Projection, None,
            round(run / dbu) + 1, None, False)
        markers += pairs.polygons()

    # Both lines of a wide pair give the same marker, so merge before counting
    return markers.merged().count()


def main():
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--cell", default="nair_core")
    args = parser.parse_args()

    progress(f"reading {args.gds}")
    layout, cell = load(args.gds, args.cell)
    dbu = layout.dbu
    figures = latchup(layout, cell, dbu)

    # Measure each metal layer
    total = 0
    polygons = 0
    for name, layer, rules in WIDE_SPACE:
        metal = shapes(layout, cell, layer)
        count = wide_space(metal, dbu, rules) if not metal.is_empty() else 0
        progress(f"{name}: {metal.count()} polygons, {count} wide-spacing violations")
        figures[f"{name}_polygons"] = metal.count()
        figures[f"wide_space_{name}"] = count
        polygons += metal.count()
        total += count
    if polygons == 0:
        fail(f"no shapes on Metal1 to Metal5 or TopMetal2 under {cell.name}, so wide spacing cannot be measured")
    figures["wide_space_violations"] = total

    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
