"""Latch-up (LU.b) and wide-line spacing rules of IHP SG13G2, measured on a GDS."""

import argparse
import math
import sys

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

TIE_REACH_UM = 20.0
DISC_SIDES = 64

# layer name, layer, rule, width above, run above, minimum space (um)
WIDE_SPACE_RULES = [
    ("Metal1", METAL1, "M1.e", 0.3, 1.0, 0.22),
    ("Metal1", METAL1, "M1.f", 10.0, 10.0, 0.6),
    ("Metal2", METAL2, "M2.e", 0.39, 1.0, 0.24),
    ("Metal2", METAL2, "M2.f", 10.0, 10.0, 0.6),
    ("Metal3", METAL3, "M3.e", 0.39, 1.0, 0.24),
    ("Metal3", METAL3, "M3.f", 10.0, 10.0, 0.6),
    ("Metal4", METAL4, "M4.e", 0.39, 1.0, 0.24),
    ("Metal4", METAL4, "M4.f", 10.0, 10.0, 0.6),
    ("Metal5", METAL5, "M5.e", 0.39, 1.0, 0.24),
    ("Metal5", METAL5, "M5.f", 10.0, 10.0, 0.6),
    ("TopMetal2", TOPMETAL2, "TM2.bR", 5.0, 50.0, 5.0),
]

MAX_LISTED = 20


class KitRuleError(Exception):
    pass


def load_top(path, cell_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise KitRuleError(f"cannot read {path}: {error}")

    if cell_name:
        top = layout.cell(cell_name)
        if top is None:
            raise KitRuleError(f"{path} has no cell named {cell_name}")
        return layout, top

    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise KitRuleError(f"{path} needs exactly one top cell or --cell (top cells: {names})")
    return layout, tops[0]


def flat_region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def to_dbu(layout, microns):
    return round(microns / layout.dbu)


def location(layout, box):
    center = box.center()
    return f"({center.x * layout.dbu:.3f}, {center.y * layout.dbu:.3f})"


def check_latchup(layout, top):
    activ = flat_region(layout, top, ACTIV)
    psd = flat_region(layout, top, PSD)
    nwell = flat_region(layout, top, NWELL)
    cont = flat_region(layout, top, CONT)

    nplus = activ - psd - nwell
    ties = ((activ & psd) - nwell).overlapping(cont)

    # The reach is a 64-sided disc inside the 20 um circle, so a point is flagged
    # up to 25 nm early on a diagonal rather than passed late.
    radius = to_dbu(layout, TIE_REACH_UM)
    disc = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / DISC_SIDES)),
                                round(radius * math.sin(2 * math.pi * k / DISC_SIDES)))
                       for k in range(DISC_SIDES)])
    reach = ties.minkowski_sum(disc).merged()

    far = (nplus - reach).merged()
    area_um2 = layout.dbu ** 2
    return [f"Activ LU.b N+ area of {piece.area() * area_um2:.2f} um2 beyond {TIE_REACH_UM:g} um "
            f"of a substrate tie at {location(layout, piece.bbox())}"
            for piece in far.each()]


def check_wide_space(layout, top):
    found = []
    for name, layer, rule, width, run, space in WIDE_SPACE_RULES:
        metal = flat_region(layout, top, layer)
        if metal.is_empty():
            continue

        # Shrinking by half the width and growing back keeps the parts wider than
        # the threshold. Wide against wide and wide against the rest are checked
        # apart, so every gap is reported once and shielding still applies. The
        # wide and narrow parts of one shape abut, so zero distances are dropped.
        half = to_dbu(layout, width) // 2
        wide = metal.sized(-half).sized(half)
        rest = metal - wide
        limit = to_dbu(layout, space)
        options = dict(metrics=db.Region.Projection,
                       min_projection=to_dbu(layout, run) + 1,
                       zero_distance_mode=db.ZeroDistanceMode.NeverIncludeZeroDistance)
        pairs = wide.space_check(limit, **options)
        pairs += wide.separation_check(rest, limit, **options)

        for pair in pairs.each():
            found.append(f"{name} {rule} space {pair.distance() * layout.dbu:.3f} um "
                         f"below {space:g} um at {location(layout, pair.bbox())}")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell (default: the only top cell)")
    arguments = parser.parse_args()

    try:
        layout, top = load_top(arguments.gds, arguments.cell)
    except KitRuleError as error:
        print(f"kitrules: {error}", file=sys.stderr)
        return 2

    latchup = check_latchup(layout, top)
    wide_space = check_wide_space(layout, top)

    print(f"LU.b = {len(latchup)}")
    print(f"wide_space = {len(wide_space)}")
    for line in (latchup + wide_space)[:MAX_LISTED]:
        print(f"  {line}")
    return 1 if latchup or wide_space else 0


if __name__ == "__main__":
    sys.exit(main())
