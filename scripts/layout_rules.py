#!/usr/bin/env python3
"""LU.b and the wide-line spacings of IHP SG13G2, measured on a GDS.

Run with the klayout module, for example $PYTHON_EXE scripts/layout_rules.py build/layout/porcim_carray.gds.
Prints a count for each rule and exits non-zero on any violation.
"""

import sys

import klayout.db as db

ACTIV, PSD, NWELL, CONT = (1, 0), (14, 0), (31, 0), (6, 0)
TIE_REACH = 20.0

# layer, wider than, space, parallel run above (um)
WIDE_RULES = [
    ("M1.e", (8, 0), 0.3, 0.22, 1.0),
    ("M2.e", (10, 0), 0.39, 0.24, 1.0),
    ("M3.e", (30, 0), 0.39, 0.24, 1.0),
    ("M4.e", (50, 0), 0.39, 0.24, 1.0),
    ("M5.e", (67, 0), 0.39, 0.24, 1.0),
    ("M1.f", (8, 0), 10.0, 0.6, 10.0),
    ("M2.f", (10, 0), 10.0, 0.6, 10.0),
    ("M3.f", (30, 0), 10.0, 0.6, 10.0),
    ("M4.f", (50, 0), 10.0, 0.6, 10.0),
    ("M5.f", (67, 0), 10.0, 0.6, 10.0),
    ("TM2.bR", (134, 0), 5.0, 5.0, 50.0),
]


class LayoutRulesError(Exception):
    pass


def read(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutRulesError(f"{path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutRulesError(f"{path}: {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def latchup(layout, top):
    """N+ area outside NWell farther than 20 um from every contacted P+ tie."""
    activ, psd, nwell = (region(layout, top, layer) for layer in (ACTIV, PSD, NWELL))
    nplus = activ - psd - nwell
    ties = (activ & psd - nwell).interacting(region(layout, top, CONT))
    reach = int(round(TIE_REACH / layout.dbu))
    return (nplus - ties.sized(reach)).merged()


def wide_spacing(layout, top, layer, wider, space, run):
    """Pairs of edges closer than space over a run above run, one of them on a line wider than wider."""
    metal = region(layout, top, layer)
    half = int(round(wider / 2 / layout.dbu)) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return db.Region()
    pairs = metal.space_check(
        int(round(space / layout.dbu)),
        False,
        db.Metrics.Projection,
        None,
        int(round(run / layout.dbu)) + 1,
    )
    return pairs.polygons(1).interacting(wide)


def check(path):
    layout, top = read(path)
    counts = {"LU.b": latchup(layout, top).count()}
    for name, layer, wider, space, run in WIDE_RULES:
        counts[name] = wide_spacing(layout, top, layer, wider, space, run).count()
    return counts


def main(argv):
    if len(argv) != 2:
        print("usage: layout_rules.py LAYOUT.gds", file=sys.stderr)
        return 2
    try:
        counts = check(argv[1])
    except LayoutRulesError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 1
    for name, count in counts.items():
        print(f"{name} = {count}")
    return 1 if any(counts.values()) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
