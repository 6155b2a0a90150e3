#!/usr/bin/env python3
"""Latch-up tie distance and wide-metal spacing on a GDS

Usage: scripts/layout_rules.py GDS [TOPCELL]
Exits 1 on a violation and 2 when the GDS, its top cell or a layer that the
rules need can't be read.
"""

import math
import sys
from pathlib import Path

import klayout.db as db

# GDS layers of the kit
ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
NEEDED = {"Activ": ACTIV, "Cont": CONT, "pSD": PSD, "NWell": NWELL, "Metal1": METALS["Metal1"]}

# latch-up: N+ outside a well within this distance of a substrate tie
TIE_DISTANCE = 20.0

# The tie area is grown by a 64-sided polygon inscribed in the circle, which
# stays inside the true distance by at most 0.12 %.
CIRCLE_SIDES = 64

# wide-metal spacing: layers, width above, run above, least space (um)
WIDE_RULES = [
    (["Metal1"], 0.30, 1.0, 0.22),
    (["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    (["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.60),
    (["TopMetal2"], 5.0, 50.0, 5.0),
]


class RuleError(Exception):
    """The layout can't be checked."""


def load(path, top_name=None):
    """Layout and top cell of a GDS, or RuleError."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: can't read: {error}") from error
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise RuleError(f"{path}: no cell {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path}: {len(tops)} top cells, name one")
        top = tops[0]
    return layout, top


def region(layout, top, spec):
    """Merged shapes of one layer, flattened; None when the layer is absent."""
    index = layout.find_layer(*spec)
    if index is None:
        return None
    return db.Region(top.begin_shapes_rec(index)).merged()


def tie_distance(layout, top):
    """N+ areas outside a well that lie farther than TIE_DISTANCE from a substrate tie."""
    layers = {name: region(layout, top, spec) for name, spec in NEEDED.items()}
    missing = [name for name, shapes in layers.items() if shapes is None or shapes.is_empty()]
    if missing:
        raise RuleError(f"no shapes on {', '.join(missing)}")
    activ, cont, psd, nwell = layers["Activ"], layers["Cont"], layers["pSD"], layers["NWell"]

    # find N+ outside wells and contacted P+ ties
    nplus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(cont)
    radius = TIE_DISTANCE / layout.dbu
    circle = db.Polygon([db.Point(int(radius * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                                  int(radius * math.sin(2 * math.pi * k / CIRCLE_SIDES)))
                         for k in range(CIRCLE_SIDES)])
    reach = db.Region()
    for tie in ties.each():
        reach.insert(tie.minkowski_sum(circle, False))
    far = nplus - reach.merged()
    return nplus.count(), ties.count(), far


def wide_spacing(layout, top, name, width, run, space):
    """Edge pairs beside a line wider than width that are closer than space over more than run."""
    shapes = region(layout, top, METALS[name])
    if shapes is None or shapes.is_empty():
        return None
    dbu = layout.dbu
    half = int(round(width / 2 / dbu))

    # keep the parts wider than width, and their outer edges
    wide = shapes.sized(-half).sized(half) & shapes
    if wide.is_empty():
        return db.EdgePairs()
    outline = wide.edges() & shapes.edges()

    # close pairs with enough run, kept where one side lies on a wide part
    pairs = shapes.space_check(int(round(space / dbu)), False, db.Metrics.Projection, None,
                               int(round(run / dbu)) + 1, None)
    found = db.EdgePairs()
    for pair in pairs.each():
        for edge in (pair.first, pair.second):
            if not (db.Edges([edge]) & outline).is_empty():
                found.insert(pair)
                break
    return found


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit(__doc__)
    path = sys.argv[1]
    top_name = sys.argv[2] if len(sys.argv) == 3 else None
    try:
        layout, top = load(path, top_name)
        print(f"layout_rules: {path}, top cell {top.name}, dbu {layout.dbu} um")

        # latch-up tie distance
        count, ties, far = tie_distance(layout, top)
        print(f"layout_rules: LU.b: {count} N+ areas outside wells, {ties} substrate ties, "
              f"{far.count()} pieces beyond {TIE_DISTANCE:g} um")
        violations = far.count()
        for polygon in far.each():
            box = polygon.bbox().to_dtype(layout.dbu)
            print(f"  LU.b violation at ({box.left:.2f}, {box.bottom:.2f}) to ({box.right:.2f}, {box.top:.2f})")

        # wide-metal spacing
        for names, width, run, space in WIDE_RULES:
            for name in names:
                pairs = wide_spacing(layout, top, name, width, run, space)
                if pairs is None:
                    print(f"layout_rules: {name} has no shapes, width {width:g} rule has nothing to check")
                    continue
                print(f"layout_rules: {name} wider than {width:g} um, run above {run:g} um, "
                      f"space {space:g} um: {pairs.count()} violations")
                violations += pairs.count()
                for pair in pairs.each():
                    box = pair.bbox().to_dtype(layout.dbu)
                    print(f"  {name} spacing violation at ({box.left:.2f}, {box.bottom:.2f}) "
                          f"to ({box.right:.2f}, {box.top:.2f})")
    except RuleError as error:
        print(f"layout_rules: FAILED: {error}", file=sys.stderr)
        sys.exit(2)
    print(f"layout_rules: {violations} violations")
    sys.exit(1 if violations else 0)


if __name__ == "__main__":
    main()
