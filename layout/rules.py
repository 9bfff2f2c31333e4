#!/usr/bin/env python3
"""Latch-up tie distance (LU.b) and wide-line spacing of SG13G2, measured on a GDS."""

import argparse
import sys

import klayout.db as db

# layer numbers of the kit's layer map
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

TIE_DISTANCE = 20.0

# (rule, layer, line wider than, parallel run above, space)
WIDE_SPACING = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    ("M2.e", "Metal2", 0.39, 1.0, 0.24),
    ("M2.f", "Metal2", 10.0, 10.0, 0.6),
    ("M3.e", "Metal3", 0.39, 1.0, 0.24),
    ("M3.f", "Metal3", 10.0, 10.0, 0.6),
    ("M4.e", "Metal4", 0.39, 1.0, 0.24),
    ("M4.f", "Metal4", 10.0, 10.0, 0.6),
    ("M5.e", "Metal5", 0.39, 1.0, 0.24),
    ("M5.f", "Metal5", 10.0, 10.0, 0.6),
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]


def fail(message):
    print(f"rules: {message}", file=sys.stderr)
    sys.exit(2)


def load(path, top_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"can't read {path}: {error}".replace("\n", " "))
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            fail(f"{path} has no cell {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            fail(f"{path} has {len(tops)} top cells, name one with --top")
        top = tops[0]
    return layout, top


def region(layout, top, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def um(layout, value):
    return int(round(value / layout.dbu))


def where(layout, box):
    center = box.center()
    return f"({center.x * layout.dbu:.3f}, {center.y * layout.dbu:.3f})"


def latchup(layout, top):
    """Parts of N+ active in the substrate that lie farther than 20 um from a substrate tie."""
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    wells = region(layout, top, NWELL) + region(layout, top, PWELL_BLOCK)
    n_plus = (activ - psd - region(layout, top, NSD_BLOCK)) - wells
    ties = (activ & psd) - wells

    # grow the ties in half-micron octagon steps, as the kit's deck does
    reach = ties.dup()
    for _ in range(int(TIE_DISTANCE / 0.5)):
        reach = reach.sized(um(layout, 0.5), 1)
    found = []
    for polygon in (n_plus - reach).each():
        found.append(f"LU.b: N+ active at {where(layout, polygon.bbox())} lies farther than "
                     f"{TIE_DISTANCE:g} um from a substrate tie")
    return found


def wide_spacing(layout, top):
    found = []
    for rule, name, width, run, space in WIDE_SPACING:
        metal = region(layout, top, METALS[name])
        half = um(layout, width / 2)
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue
        pairs = metal.separation_check(wide, um(layout, space), False, db.Metrics.Projection,
                                       None, um(layout, run) + 1, None)
        for pair in pairs.each():
            found.append(f"{rule}: {name} space {pair.distance() * layout.dbu:.3f} um at "
                         f"{where(layout, pair.bbox())} beside a line wider than {width:g} um "
                         f"(run above {run:g} um needs {space:g} um)")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top", help="cell to check (default: the only top cell)")
    args = parser.parse_args()

    layout, top = load(args.gds, args.top)
    found = latchup(layout, top) + wide_spacing(layout, top)
    for line in found:
        print(line)
    print(f"rules: {len(found)} violations of LU.b and wide-line spacing in {top.name} of {args.gds}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
