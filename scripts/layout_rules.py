#!/usr/bin/env python3
"""LU.b and the wide-metal spacing rules of SG13G2, measured on a GDS.

    python3 scripts/layout_rules.py GDS [CELL]

Prints one line per rule with its violation count, then the figures
lu_b_violations and wide_metal_violations, and exits 1 on any violation or
on a file that can't be read.
"""

import math
import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONT = (6, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
         "Metal5": (67, 0), "TopMetal2": (134, 0)}

LU_B_UM = 20.0

# (layers, wider than, parallel run above, least space), all in um
WIDE_RULES = [
    ("M1.e", ["Metal1"], 0.3, 1.0, 0.22),
    ("M1.f", ["Metal1"], 10.0, 10.0, 0.6),
    ("Mn.e", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("Mn.f", ["Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    ("TM2.bR", ["TopMetal2"], 5.0, 50.0, 5.0),
]


class LayoutError(Exception):
    pass


def load(path, cell_name=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise LayoutError(f"can't read {path}: {error}")
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"{path} has no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{path} has {len(tops)} top cells; name one")
        cell = tops[0]
    return layout, cell


def region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def lu_b(layout, cell):
    """N+ Activ outside NWell farther than 20 um from a substrate tie.

    A tie is P+ Activ outside NWell with a contact under Metal1. Where that
    metal goes is LVS's to judge, not this script's."""
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    cont = region(layout, cell, CONT)
    metal1 = region(layout, cell, METAL["Metal1"])
    n_plus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(cont & metal1)
    if n_plus.is_empty():
        return n_plus
    radius = int(round(LU_B_UM / layout.dbu))
    # a 64-sided polygon inside the 20 um circle errs by 24 nm at most, on the safe side
    disc = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), 64)
    reach = db.Region()
    for tie in ties.each():
        reach.insert(tie.minkowski_sum(disc, True))
    return n_plus - reach.merged()


def wide_space(layout, cell, layer, wider, run, space):
    """Edge pairs closer than space where one side is metal wider than 'wider' over more than 'run'."""
    metal = region(layout, cell, METAL[layer])
    if metal.is_empty():
        return []
    dbu = layout.dbu
    half = int(math.floor(wider / dbu / 2)) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    wide_edges = wide.edges()
    pairs = metal.space_check(int(round(space / dbu)), False, db.Metrics.Projection,
                              None, int(round(run / dbu)) + 1)
    found = []
    for pair in pairs.each():
        for edge in (pair.first, pair.second):
            beside = db.Edges([edge]) & wide_edges
            if beside.length() * dbu > run:
                found.append(pair)
                break
    return found


def check(path, cell_name=None):
    layout, cell = load(path, cell_name)
    results = {}
    far = lu_b(layout, cell)
    results["LU.b"] = [polygon.bbox() for polygon in far.each()]
    for name, layers, wider, run, space in WIDE_RULES:
        found = []
        for layer in layers:
            found += [(layer, pair) for pair in wide_space(layout, cell, layer, wider, run, space)]
        results[name] = found
    return layout, results


def main(argv):
    if len(argv) < 2:
        print("usage: layout_rules.py GDS [CELL]", file=sys.stderr)
        return 2
    try:
        layout, results = check(argv[1], argv[2] if len(argv) > 2 else None)
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    dbu = layout.dbu
    for name, found in results.items():
        print(f"{name}: {len(found)} violations")
        for item in found[:5]:
            if name == "LU.b":
                print(f"  N+ Activ beyond 20 um of a tie at ({item.left * dbu:.3f}, {item.bottom * dbu:.3f})")
            else:
                layer, pair = item
                box = pair.bbox()
                print(f"  {layer} at ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}), "
                      f"space {pair.distance() * dbu:.3f} um")
    lu = len(results["LU.b"])
    wide = sum(len(found) for name, found in results.items() if name != "LU.b")
    print(f"lu_b_violations = {lu}")
    print(f"wide_metal_violations = {wide}")
    return 1 if lu or wide else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
