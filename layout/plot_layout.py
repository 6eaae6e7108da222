"""Small PNG picture of a GDS cell, drawn with the kit's layer colours."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# a tall cell is drawn narrower, so that no picture is more than this high
MAX_HEIGHT = 700


def layer_properties():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        return None
    path = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    return path if path.is_file() else None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", help="cell to draw (default: the only top cell)")
    parser.add_argument("--width", type=int, default=900, help="picture width in pixels")
    arguments = parser.parse_args()

    if not Path(arguments.gds).is_file():
        print(f"plot_layout: no file {arguments.gds}", file=sys.stderr)
        return 2

    view = lay.LayoutView()
    try:
        index = view.load_layout(arguments.gds, True)
    except RuntimeError as error:
        print(f"plot_layout: cannot read {arguments.gds}: {error}", file=sys.stderr)
        return 2
    cellview = view.cellview(index)
    layout = cellview.layout()

    if arguments.cell:
        if layout.cell(arguments.cell) is None:
            print(f"plot_layout: {arguments.gds} has no cell named {arguments.cell}", file=sys.stderr)
            return 2
        cellview.cell_name = arguments.cell
    elif len(layout.top_cells()) != 1:
        print(f"plot_layout: {arguments.gds} needs exactly one top cell or --cell", file=sys.stderr)
        return 2

    properties = layer_properties()
    if properties:
        view.load_layer_props(str(properties))
    else:
        print("plot_layout: sg13g2.lyp not found, using default colours", file=sys.stderr)

    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    box = cellview.cell.dbbox()
    aspect = box.height() / box.width() if box.width() > 0 else 1.0
    width = min(arguments.width, max(1, round(MAX_HEIGHT / aspect)))
    view.save_image(arguments.png, width, max(1, round(width * aspect)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
