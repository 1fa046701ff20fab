#!/usr/bin/env python3
"""Latch-up tie distance (LU.b) of a flattened GDS, measured with klayout.db."""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# GDS layer and datatype, from the kit's KLayout layer table
LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "nSD.block": (7, 21),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "DigiSub": (60, 0),
}

# SG13G2 Layout Rules, section 7.2 (latch-up)
TIE_REACH_UM = 20.0

# The reach is an inscribed polygon, so it falls short of the true circle by under 0.5 nm at 20 um.
CIRCLE_POINTS = 512


class LayoutError(Exception):
    pass


def load(path, top_name):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    if path.stat().st_size == 0:
        raise LayoutError(f"{path}: empty file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable GDS ({str(error).splitlines()[0]})")

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise LayoutError(f"{path}: no cell named {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{path}: {len(tops)} top cells, name one with --top")
        top = tops[0]
    if top.bbox().empty():
        raise LayoutError(f"{path}: cell {top.name} is empty")
    return layout, top


def flat_regions(layout, top):
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        regions[name] = region.merged()
    return regions


def circle(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


# N+ area and substrate tie, derived as in the kit's KLayout deck
def nplus_and_ties(regions, top):
    extent = db.Region(top.bbox())
    digisub = regions["DigiSub"]
    digisub_gap = digisub - digisub.sized(-1)
    pwell = extent - regions["PWell.block"] - regions["NWell"] - digisub_gap
    activ = regions["Activ"]
    nactiv = activ - (regions["pSD"] + regions["nSD.block"])
    pactiv = activ & regions["pSD"]
    return nactiv & pwell, pactiv & pwell


def beyond_reach(nplus, ties, distance):
    near = ties.interacting(nplus.sized(distance))
    return nplus - near.minkowski_sum(circle(distance)).merged()


def latchup(nplus, ties, dbu):
    limit = round(TIE_REACH_UM / dbu)
    if nplus.is_empty():
        return 0.0, []
    if ties.is_empty():
        return math.inf, list(nplus.each())
    # The kit's deck flags only N+ areas that no grown tie touches at all. We flag every part
    # beyond reach, as the rule reads.
    outside = beyond_reach(nplus, ties, limit)

    # Worst distance by bisection to one database unit. Only the N+ areas that a shorter reach
    # left uncovered can hold the worst point, so the others are dropped on the way.
    if outside.is_empty():
        low, high, candidates = 0, limit, nplus
    else:
        box = (nplus + ties).bbox()
        low, high = limit, math.ceil(math.hypot(box.width(), box.height())) + 1
        candidates = nplus.interacting(outside)
    while high - low > 1:
        middle = (low + high) // 2
        uncovered = beyond_reach(candidates, ties, middle)
        if uncovered.is_empty():
            high = middle
        else:
            low = middle
            candidates = candidates.interacting(uncovered)
    return high * dbu, list(outside.each())


def um(value, dbu):
    return f"{value * dbu:.3f}"


def place(box, dbu):
    return (f"({um(box[0], dbu)}, {um(box[1], dbu)}) to ({um(box[2], dbu)}, {um(box[3], dbu)}) um")


def figure(value):
    return "inf" if math.isinf(value) else f"{value:.3f}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the only top cell)")
    args = parser.parse_args(argv)

    try:
        layout, top = load(args.gds, args.top)
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2
    dbu = layout.dbu
    regions = flat_regions(layout, top)
    print(f"cell = {top.name}")

    nplus, ties = nplus_and_ties(regions, top)
    worst, outside = latchup(nplus, ties, dbu)
    print(f"lu_b_worst_um = {figure(worst)}")
    print(f"lu_b_violations = {len(outside)}")
    for polygon in outside:
        box = polygon.bbox()
        print(f"violation LU.b Activ (N+) {place((box.left, box.bottom, box.right, box.top), dbu)}"
              f" lies beyond {TIE_REACH_UM:g} um of a substrate tie")
    return 1 if outside else 0


if __name__ == "__main__":
    sys.exit(main())
