"""Writes the GDS test cases for layout/kitrules.py into the folder given as the argument."""

import sys
from pathlib import Path

import klayout.db as db

# Layers are repeated here rather than imported, so a wrong number in the
# script is not copied into its own tests.
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
TOPMETAL2 = (134, 0)

TOP = "kitrule_case"


def transistor(x, y, length=2.0):
    return [(ACTIV, (x, y, x + length, y + 1.0)),
            (GATPOLY, (x + 0.935, y - 0.18, x + 1.065, y + 1.18)),
            (CONT, (x + 0.3, y + 0.42, x + 0.46, y + 0.58)),
            (CONT, (x + 1.54, y + 0.42, x + 1.7, y + 0.58))]


def tie(x, y, contact=True):
    shapes = [(ACTIV, (x, y, x + 0.6, y + 1.0)),
              (PSD, (x - 0.1, y - 0.1, x + 0.7, y + 1.1))]
    if contact:
        shapes.append((CONT, (x + 0.22, y + 0.42, x + 0.38, y + 0.58)))
    return shapes


def line_pair(layer, width, space, run, x=0.0, y=0.0):
    return [(layer, (x, y, x + width, y + run)),
            (layer, (x + width + space, y, x + 2 * width + space, y + run))]


def write(folder, name, shapes, repeated=()):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(TOP)
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))

    # shapes placed through a child cell, to see that the check flattens
    if repeated:
        layer, box, offsets = repeated
        child = layout.create_cell("line")
        child.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        for dx, dy in offsets:
            top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(dx, dy)))

    layout.write(str(folder / f"{name}.gds"))


def main(folder):
    folder.mkdir(parents=True, exist_ok=True)

    # passing layouts
    write(folder, "clean", transistor(0, 0) + tie(7.0, 0)
          + line_pair(METAL1, 0.4, 0.5, 5.0, y=5.0)
          + line_pair(METAL2, 0.5, 0.3, 5.0, y=5.0))
    write(folder, "lu_well", [(NWELL, (-1.0, -1.0, 4.0, 3.0)), (PSD, (-0.5, -0.5, 2.5, 1.5))]
          + transistor(0, 0) + [(ACTIV, (3.0, 0, 3.6, 1.0)), (CONT, (3.22, 0.42, 3.38, 0.58))])
    write(folder, "m1_narrow", line_pair(METAL1, 0.25, 0.2, 5.0))
    write(folder, "m1_short_run", line_pair(METAL1, 0.4, 0.2, 0.8))
    write(folder, "m4_threshold", line_pair(METAL4, 0.39, 0.22, 5.0))

    # latch-up
    write(folder, "lu_far", transistor(0, 0) + tie(32.0, 0))
    write(folder, "lu_none", transistor(0, 0))
    write(folder, "lu_nocont", transistor(0, 0) + tie(7.0, 0, contact=False))
    write(folder, "lu_partial", transistor(0, 0, length=40.0) + tie(-1.6, 0))

    # spacing beside wide lines
    write(folder, "m1_wide_space", [],
          repeated=(METAL1, (0, 0, 0.4, 5.0), [(0, 0), (0.6, 0)]))
    write(folder, "m2_wide_space", line_pair(METAL2, 0.5, 0.22, 3.0))
    write(folder, "m3_wide_narrow", [(METAL3, (0, 0, 0.5, 3.0)), (METAL3, (0.72, 0, 0.92, 3.0))])
    write(folder, "m1_huge_space", line_pair(METAL1, 12.0, 0.4, 12.0))
    write(folder, "tm2_space", line_pair(TOPMETAL2, 6.0, 4.0, 60.0))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: kitrule_cases.py FOLDER")
    main(Path(sys.argv[1]))
