#!/usr/bin/env python3
import sys

import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}
TIE_REACH = 20.0     # LU.b

# WIDE-LINE SPACING
# (rule, layer, width above, parallel run above or None, space), all in um
WIDE_RULES = [("M1.wide", "Metal1", 0.3, None, 0.22)]
for name in ["Metal2", "Metal3", "Metal4", "Metal5"]:
    WIDE_RULES += [(f"{name[0]}{name[-1]}.wide", name, 0.39, 1.0, 0.24),
                   (f"{name[0]}{name[-1]}.wide10", name, 10.0, 10.0, 0.6)]
WIDE_RULES.append(("TM2.wide", "TopMetal2", 5.0, 50.0, 5.0))


def read(path):
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path} has {len(tops)} top cells")
    return layout, tops[0]


def region(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def tie_violations(layout, cell):
    """N+ outside a well that lies further than 20 um from every substrate tie."""
    activ, psd, nwell = (region(layout, cell, pair) for pair in (ACTIV, PSD, NWELL))
    nplus = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    reach = int(round(TIE_REACH / layout.dbu))
    # A 64-sided disc, so the reach is 20 um in every direction to within 0.1 %.
    disc = db.Polygon.ellipse(db.Box(-reach, -reach, reach, reach), 64)
    covered = ties.minkowski_sum(disc)
    return (nplus - covered).count()


def wide_violations(layout, cell, layer, width, run, space):
    metal = region(layout, cell, METALS[layer])
    half = int(round(width / layout.dbu / 2))
    wide = metal.sized(-half - 1).sized(half + 1) & metal  # the parts wider than width
    if wide.is_empty():
        return 0
    pairs = metal.space_check(int(round(space / layout.dbu)), False, db.Metrics.Projection, None,
                              None if run is None else int(round(run / layout.dbu)) + 1)
    near = wide.sized(1)
    count = 0
    for pair in pairs.each():
        if any(near.interacting(db.Region(db.Box(edge.p1, edge.p2).enlarged(1, 1))).count() > 0
               for edge in (pair.first, pair.second)):
            count += 1
    return count


def main(arguments):
    if len(arguments) != 1:
        print("usage: check_rules.py LAYOUT.gds", file=sys.stderr)
        return 2
    try:
        layout, cell = read(arguments[0])
    except Exception as error:
        print(f"check_rules: cannot read {arguments[0]}: {error}", file=sys.stderr)
        return 2

    counts = {"LU.b": tie_violations(layout, cell)}
    for rule, layer, width, run, space in WIDE_RULES:
        counts[rule] = wide_violations(layout, cell, layer, width, run, space)
    for rule, count in counts.items():
        print(f"{rule} = {count}")
    total = sum(counts.values())
    print(f"violations = {total}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
