#!/usr/bin/env python3
"""Writes small GDS cases for scripts/layout_rules.py: one that breaks each rule, and a clean one.

Run with the klayout module: $PYTHON_EXE tests/cases/layout_rules_cases.py FOLDER
"""

import sys
from pathlib import Path

import klayout.db as db

ACTIV, PSD, CONT = (1, 0), (14, 0), (6, 0)
METALS = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0)}
TOP_METAL2 = (134, 0)


def new():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell("case")


def box(layout, cell, layer, x0, y0, x1, y1):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))


def tie(layout, cell, x, y):
    box(layout, cell, ACTIV, x, y, x + 0.6, y + 0.6)
    box(layout, cell, PSD, x - 0.1, y - 0.1, x + 0.7, y + 0.7)
    box(layout, cell, CONT, x + 0.22, y + 0.22, x + 0.38, y + 0.38)


def wide_pair(layout, cell, layer, wide, space, run, y=0.0):
    """A line of width wide and length run + 4, and a 0.2 um line beside it over run."""
    box(layout, cell, layer, 0, y, run + 4, y + wide)
    box(layout, cell, layer, 2, y + wide + space, 2 + run, y + wide + space + 0.2)


def cases():
    # an N+ strip that reaches 25 um from its only tie
    layout, cell = new()
    tie(layout, cell, -1.0, 0.0)
    box(layout, cell, ACTIV, 0.0, 0.0, 25.0, 0.6)
    yield "LU.b", layout

    # a line just wider than the limit, a neighbour 0.01 um too close over 2 um
    for name, layer in METALS.items():
        layout, cell = new()
        wider, space = (0.3, 0.22) if name == "M1" else (0.39, 0.24)
        wide_pair(layout, cell, layer, wider + 0.01, space - 0.01, 2.0)
        yield f"{name}.e", layout

    # a 12 um plate, a neighbour at 0.5 um over 12 um
    for name, layer in METALS.items():
        layout, cell = new()
        wide_pair(layout, cell, layer, 12.0, 0.5, 12.0)
        yield f"{name}.f", layout

    layout, cell = new()
    wide_pair(layout, cell, TOP_METAL2, 6.0, 4.0, 60.0)
    yield "TM2.bR", layout

    # every limit met exactly: a tie 19 um away, spaces at the limit, runs of exactly the limit
    layout, cell = new()
    tie(layout, cell, -1.0, 0.0)
    box(layout, cell, ACTIV, 0.0, 0.0, 18.0, 0.6)
    for index, (name, layer) in enumerate(METALS.items()):
        wider, space = (0.3, 0.22) if name == "M1" else (0.39, 0.24)
        wide_pair(layout, cell, layer, wider + 0.01, space, 2.0, y=0.0)
        wide_pair(layout, cell, layer, wider + 0.01, space - 0.02, 1.0, y=5.0)
        wide_pair(layout, cell, layer, 12.0, 0.6, 12.0, y=10.0)
    wide_pair(layout, cell, TOP_METAL2, 6.0, 5.0, 60.0, y=30.0)
    yield "clean", layout


def main(argv):
    if len(argv) != 2:
        print("usage: layout_rules_cases.py FOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    for name, layout in cases():
        layout.write(str(folder / f"{name}.gds"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
