"""Adds the EXTBlock of rhigh and rppd resistors, and rhigh's nSD, to a GDS written by Magic."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

GATPOLY = (5, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)

# rhigh_code.py and rppd_code.py of the kit's PCells: nSD and EXTBlock 0.18 um around
# the body and the heads (Rhi_c, Rppd_b), and EXTBlock as wide as SalBlock (Sal_c) beside the body.
NSD_OVER_UM = 0.18
EXTBLOCK_BESIDE_UM = 0.2


def grown(box, dx, dy):
    return db.Box(box.left - dx, box.bottom - dy, box.right + dx, box.top + dy)


def fix_cell(layout, cell, with_nsd):
    polyres = db.Region(cell.shapes(layout.layer(*POLYRES)))
    gatpoly = db.Region(cell.shapes(layout.layer(*GATPOLY)))
    if polyres.is_empty():
        return 0

    over = round(NSD_OVER_UM / layout.dbu)
    beside = round(EXTBLOCK_BESIDE_UM / layout.dbu)
    nsd = db.Region()
    extblock = db.Region()
    bodies = 0
    for body in polyres.merged().each():
        box = body.bbox()
        heads = gatpoly.interacting(db.Region(body))
        if heads.count() != 2:
            raise ValueError(f"{cell.name}: resistor body at {box} has {heads.count()} heads, not 2")

        # The heads lie at the ends of the body, so the body's sides are
        # the edges that no head touches.
        ends_vertical = all(head.bbox().top <= box.bottom or head.bbox().bottom >= box.top
                            for head in heads.each())
        if ends_vertical:
            nsd_body = grown(box, over, 0)
            ext_body = grown(box, beside, 0)
        else:
            nsd_body = grown(box, 0, over)
            ext_body = grown(box, 0, beside)

        nsd.insert(nsd_body)
        extblock.insert(ext_body)
        for head in heads.each():
            nsd.insert(grown(head.bbox(), over, over))
            extblock.insert(grown(head.bbox(), over, over))
        bodies += 1

    if with_nsd:
        cell.shapes(layout.layer(*NSD)).insert(nsd.merged())
    cell.shapes(layout.layer(*EXTBLOCK)).insert(extblock.merged())
    return bodies


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    arguments = parser.parse_args()

    if not arguments.gds.is_file():
        print(f"fix_gds: no file {arguments.gds}", file=sys.stderr)
        return 2

    layout = db.Layout()
    layout.read(str(arguments.gds))

    # rppd is p+ poly, so it takes EXTBlock alone
    fixed = {"rhigh": 0, "rppd": 0}
    for cell in layout.each_cell():
        kind = next((kind for kind in fixed if cell.name.startswith(kind)), None)
        if kind is None:
            continue
        try:
            fixed[kind] += fix_cell(layout, cell, with_nsd=kind == "rhigh")
        except ValueError as error:
            print(f"fix_gds: {error}", file=sys.stderr)
            return 1

    if not any(fixed.values()):
        print(f"fix_gds: no rhigh or rppd resistor in {arguments.gds}", file=sys.stderr)
        return 1

    layout.write(str(arguments.gds))
    added = {"rhigh": "nSD and EXTBlock", "rppd": "EXTBlock"}
    for kind, count in fixed.items():
        if count:
            print(f"fix_gds: {added[kind]} added to {count} {kind} resistor(s) in {arguments.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
