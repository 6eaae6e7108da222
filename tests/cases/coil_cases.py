"""Broken coil GDS for tests/test_coil.py, written into the folder given, from a drawn coil when one is given."""

import sys
from pathlib import Path

import klayout.db as db

TOPMETAL1 = (126, 0)
TOPMETAL2_TEXT = (134, 25)


def empty(folder):
    layout = db.Layout()
    layout.create_cell("coil_empty")
    layout.write(str(folder / "coil_empty.gds"))


def variant(coil, folder, name, change):
    layout = db.Layout()
    layout.read(str(coil))
    cell = layout.top_cell()
    change(layout, cell)
    cell.name = name
    layout.write(str(folder / f"{name}.gds"))


def drop_labels(layout, cell):
    cell.shapes(layout.layer(*TOPMETAL2_TEXT)).clear()


def drop_crossunder(layout, cell):
    # the first TopMetal1 jog, so the path breaks between two turns
    shapes = cell.shapes(layout.layer(*TOPMETAL1))
    jog = next(shape for shape in shapes.each() if shape.is_polygon() and shape.polygon.num_points() == 8)
    shapes.erase(jog)


def main():
    if len(sys.argv) not in (2, 3):
        print("usage: coil_cases.py FOLDER [COIL_GDS]", file=sys.stderr)
        return 2
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    empty(folder)
    if len(sys.argv) == 3:
        variant(sys.argv[2], folder, "coil_unlabelled", drop_labels)
        variant(sys.argv[2], folder, "coil_broken", drop_crossunder)
    return 0


if __name__ == "__main__":
    sys.exit(main())
