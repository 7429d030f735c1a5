#!/usr/bin/env python3
"""Measure latch-up tie reach (LU.b) and wide-metal spacing on a drawn SG13G2 GDS."""

import argparse
import math
import sys

import klayout.db as db

# GDS layers from the kit's layer map, all on datatype 0
ACTIV = 1
CONT = 6
METAL1 = 8
METAL2 = 10
PSD = 14
METAL3 = 30
NWELL = 31
METAL4 = 50
METAL5 = 67
TOPMETAL2 = 134

TIE_REACH_UM = 20.0

# layer, name, wider than (um), parallel run above (um), least space (um)
WIDE_SPACING = []
for number, name in [(METAL1, "Metal1"), (METAL2, "Metal2"), (METAL3, "Metal3"),
                     (METAL4, "Metal4"), (METAL5, "Metal5")]:
    narrow_width, narrow_space = (0.3, 0.22) if number == METAL1 else (0.39, 0.24)
    WIDE_SPACING.append((number, name, narrow_width, 1.0, narrow_space))
    WIDE_SPACING.append((number, name, 10.0, 10.0, 0.6))
WIDE_SPACING.append((TOPMETAL2, "TopMetal2", 5.0, 50.0, 5.0))


def flat_region(layout, cell, number):
    index = layout.find_layer(number, 0)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def disk(radius, dbu, points=128):
    # Vertices lie on the circle, so the polygon sits inside it and never
    # credits a tie with more reach than it has.
    steps = [2 * math.pi * k / points for k in range(points)]
    return db.Polygon([db.Point(round(radius / dbu * math.cos(a)), round(radius / dbu * math.sin(a)))
                       for a in steps])


def tie_reach(layout, cell):
    dbu = layout.dbu
    nwell = flat_region(layout, cell, NWELL)
    activ = flat_region(layout, cell, ACTIV)
    psd = flat_region(layout, cell, PSD)
    cont = flat_region(layout, cell, CONT)

    nplus = (activ - psd) - nwell

    # p+ with no contact on it ties nothing
    ties = ((activ & psd) - nwell).interacting(cont)
    covered = ties.minkowski_sum(disk(TIE_REACH_UM, dbu)).merged() if not ties.is_empty() else db.Region()
    far = (nplus - covered).merged()

    print(f"LU.b: {nplus.count()} N+ areas outside a well, {ties.count()} contacted substrate ties")
    problems = []
    for polygon in far.each():
        problems.append(f"LU.b: N+ beyond {TIE_REACH_UM:g} um of a substrate tie, "
                        f"{polygon.area() * dbu * dbu:.3f} um2 in {where(polygon.bbox(), dbu)}")
    return problems


def where(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f})"


def wide_spacing(layout, cell):
    dbu = layout.dbu
    problems = []
    for number, name, width, run, space in WIDE_SPACING:
        metal = flat_region(layout, cell, number)

        # Opening by just over half the width keeps the parts strictly wider than it.
        half = math.floor(width / dbu / 2) + 1
        wide = metal.sized(-half).sized(half)
        # Unshielded, because the wide part lies inside the metal that would shield it.
        # Anything seen through a third line also breaks the plain minimum space.
        pairs = wide.separation_check(metal, round(space / dbu), metrics=db.Metrics.Projection,
                                      min_projection=round(run / dbu) + 1, shielded=False)

        print(f"{name}: {wide.count()} parts wider than {width:g} um, "
              f"{pairs.count()} closer than {space:g} um over a run above {run:g} um")
        for pair in pairs.each():
            problems.append(f"{name}: {pair.distance() * dbu:.3f} um from a line wider than {width:g} um "
                            f"over {max(pair.first.length(), pair.second.length()) * dbu:.3f} um, least {space:g} um, "
                            f"in {where(pair.bbox(), dbu)}")
    return problems


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top", help="cell to check (default: the only top cell)")
    args = parser.parse_args()

    layout = db.Layout()
    try:
        layout.read(args.gds)
    except RuntimeError as error:
        print(f"error: cannot read {args.gds}: {error}")
        return 2
    if args.top:
        cell = layout.cell(args.top)
        if cell is None:
            print(f"error: {args.gds} has no cell {args.top}")
            return 2
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            print(f"error: {args.gds} has {len(tops)} top cells; name one with --top")
            return 2
        cell = tops[0]

    print(f"checking {cell.name} in {args.gds}")
    problems = tie_reach(layout, cell) + wide_spacing(layout, cell)
    for problem in problems:
        print(problem)
    print(f"{cell.name}: {len(problems)} violations")
    return 1 if problems else 0


if __name__ == "__main__":
    try:
        status = main()
    except Exception as error:
        print(f"error: {type(error).__name__}: {error}")
        status = 2
    sys.exit(status)
