#!/usr/bin/env python3
"""Latch-up tie distance and wide-line spacing of a drawn cell, apart from the kit's deck."""

import argparse
import os
import sys

import klayout.db as db

GDS_HEADER = b"\x00\x06\x00\x02"

ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)

TIE_REACH = 20.0

# name, layer, line wider than, run above, space (um)
SPACING_RULES = [
    ("M1.e", "Metal1", (8, 0), 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", (8, 0), 10.0, 10.0, 0.6),
    ("M2.e", "Metal2", (10, 0), 0.39, 1.0, 0.24),
    ("M2.f", "Metal2", (10, 0), 10.0, 10.0, 0.6),
    ("M3.e", "Metal3", (30, 0), 0.39, 1.0, 0.24),
    ("M3.f", "Metal3", (30, 0), 10.0, 10.0, 0.6),
    ("M4.e", "Metal4", (50, 0), 0.39, 1.0, 0.24),
    ("M4.f", "Metal4", (50, 0), 10.0, 10.0, 0.6),
    ("M5.e", "Metal5", (67, 0), 0.39, 1.0, 0.24),
    ("M5.f", "Metal5", (67, 0), 10.0, 10.0, 0.6),
    ("TM2.bR", "TopMetal2", (134, 0), 5.0, 50.0, 5.0),
]

PLACES_SHOWN = 5

# Inscribed circle, so distances read at most 2e-5 of the radius long
CIRCLE_POINTS = 512


class LayoutError(Exception):
    pass


def load(path, top_name):
    if not os.path.isfile(path):
        raise LayoutError(f"{path} does not exist")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise LayoutError(f"{path} is empty or not a GDS file")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path} cannot be read ({error})") from None

    top = layout.cell(top_name)
    if top is None:
        raise LayoutError(f"{path} has no cell {top_name}")
    if top.bbox().empty():
        raise LayoutError(f"cell {top_name} in {path} holds no shapes")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def report(name, markers, detail, dbu):
    print(f"{name:8}{markers.count():<12}{detail}")
    centres = sorted((p.bbox().center().x, p.bbox().center().y) for p in markers.each())
    if centres:
        print(" " * 20 + "at " + ", ".join(
            f"({x * dbu:.3f}, {y * dbu:.3f})" for x, y in centres[:PLACES_SHOWN]))


def grown(ties, reach):
    # Sum convex pieces, since the sum of a ring with its hole is slow
    pieces = ties.decompose_convex_to_region()
    pieces.merged_semantics = False
    circle = db.Polygon.ellipse(db.Box(-reach, -reach, reach, reach), CIRCLE_POINTS)
    return pieces.minkowski_sum(circle).merged()


def farthest(n_plus, ties):
    """Smallest reach in dbu from the ties that covers every part of n_plus."""
    extent = n_plus.bbox() + ties.bbox()
    low, high = 0, extent.width() + extent.height()
    while high - low > 1:
        middle = (low + high) // 2
        if (n_plus - grown(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


def check_latchup(layout, top):
    """LU.b, measured on every part of the N+ area as the specification reads it."""
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    p_select = region(layout, top, PSD)
    outside_well = activ - region(layout, top, NWELL)

    # N+ is any Activ without pSD, as the kit derives it, since the PCells draw no nSD
    n_plus = outside_well - p_select - region(layout, top, NSD_BLOCK)
    ties = outside_well & p_select

    if n_plus.is_empty():
        report("LU.b", n_plus, "no N+ area outside NWell", dbu)
        return True
    if ties.is_empty():
        report("LU.b", n_plus.merged(), "no substrate tie", dbu)
        return False

    worst = farthest(n_plus, ties) * dbu
    uncovered = (n_plus - grown(ties, round(TIE_REACH / dbu))).merged()
    report("LU.b", uncovered, f"worst tie distance {worst:.3f} um, limit {TIE_REACH:g} um", dbu)
    return uncovered.is_empty()


def check_spacing(layout, top, rule):
    name, layer_name, layer, width, run, space = rule
    dbu = layout.dbu
    metal = region(layout, top, layer)
    if metal.is_empty():
        report(name, metal, f"no {layer_name}", dbu)
        return True

    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)

    # Check unshielded, since the wide copy would shield each wide line from its wide neighbours
    pairs = metal.separation_check(
        wide, round(space / dbu), False, db.Region.Euclidian, None,
        round(run / dbu) + 1, None, False)
    markers = pairs.polygons().merged()

    report(name, markers, f"space {space:g} um beside {layer_name} wider than {width:g} um, "
           f"run above {run:g} um", dbu)
    return markers.is_empty()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("top")
    arguments = parser.parse_args()

    try:
        layout, top = load(arguments.gds, arguments.top)
    except LayoutError as error:
        print(f"layout_rules: error: {error}", file=sys.stderr)
        return 2

    print(f"{arguments.top} in {arguments.gds}")
    print(f"{'rule':8}{'violations':12}measure")
    results = [check_latchup(layout, top)]
    results += [check_spacing(layout, top, rule) for rule in SPACING_RULES]
    print("layout rules: " + ("pass" if all(results) else "FAIL"))
    return 0 if all(results) else 1


if __name__ == "__main__":
    sys.exit(main())
