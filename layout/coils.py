"""Lg, Ls and Ld as the kit's octagonal spiral (KLayout PCell inductor2), one GDS a cell."""

import os
import sys
import tempfile
from pathlib import Path

# the kit's PCell library and its API, as KLayout's own start-up adds them
KIT_PYTHON = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
sys.path[:0] = [str(KIT_PYTHON), str(KIT_PYTHON / "pycell4klayout-api" / "source"),
                str(KIT_PYTHON / "pycell4klayout-api" / "source" / "python")]

import pya  # noqa: E402

TOPMETAL1 = (126, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
TOPMETAL2_PIN = (134, 2)
TOPMETAL2_TEXT = (134, 25)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)

# TopVia2 array as the PCell draws it: 0.9 um vias on a 1.96 um pitch, 0.5 um inside the metals
VIA = 0.9
VIA_PITCH = 1.96
VIA_MARGIN = 0.5

# port landings below the keep-out, and the substrate tie under them
LANDING_GAP = 1.0
TIE_GAP = 6.0
TIE_WIDTH = 2.0


# Turns wider than 5 um need 5 um between them (TM2.bR). The PCell's 45-degree edges snap 4 nm
# closer than its s, so every coil asks 5.01 um.

def coil_lg(make):
    # Lg just above the smallest hole that four turns allow (177.01 um). Turns of 10 um keep Q
    # above 7.5 at ss_hot. Turns of 11 um raise it to 8.3 but add 0.37 nH, which costs more in
    # the match than the Q gives (NF 3.40 against 3.36 dB at ss_hot).
    return make("coil_lg", turns=4, width=10, space=5.01, diameter=178)


def coil_ls(make):
    # Ls near 2 nH in two wide turns, since its loss adds straight to the noise figure. The
    # largest hole that keeps the keep-out under 400 um, for the real part of the match.
    return make("coil_ls", turns=2, width=20, space=5.01, diameter=245)


def coil_ld(make):
    # Ld near 6 nH for the drain tank; its Q only has to stay well above the tank's loaded Q of 3.2
    return make("coil_ld", turns=4, width=10, space=5.01, diameter=186)


COILS = [coil_lg, coil_ls, coil_ld]


def um(layout, value):
    return round(value / layout.dbu)


def box(layout, x1, y1, x2, y2):
    return pya.Box(um(layout, x1), um(layout, y1), um(layout, x2), um(layout, y2))


def via_array(layout, cell, x1, y1, size):
    count = round((size + 0.06) / VIA_PITCH - 0.5)
    offset = VIA_MARGIN + (size - count * VIA - (count - 1) * (VIA_PITCH - VIA) - 1) / 2
    layer = layout.layer(*TOPVIA2)
    for column in range(count):
        for row in range(count):
            x = x1 + offset + column * VIA_PITCH
            y = y1 + offset + row * VIA_PITCH
            cell.shapes(layer).insert(box(layout, x, y, x + VIA, y + VIA))


def draw(layout, name, turns, width, space, diameter):
    cell = layout.create_cell(name)
    spiral = layout.create_cell("inductor2", "SG13_dev",
                                {"w": f"{width}u", "s": f"{space}u", "d": f"{diameter}u", "nr_r": turns})
    if spiral is None:
        raise SystemExit("coils: the kit's PCell library SG13_dev has no inductor2")
    cell.insert(pya.CellInstArray(spiral.cell_index(), pya.Trans()))
    cell.flatten(True)

    # The PCell ends both leads on TopMetal1 at y = -1 um, half a width either side of
    # x = +-lead. Each gets a TopMetal2 landing of one width square below it.
    topmetal1 = layout.layer(*TOPMETAL1)
    leads = [shape.bbox() for shape in cell.shapes(topmetal1).each()
             if shape.bbox().bottom == um(layout, -1.0)]
    if len(leads) != 2:
        raise SystemExit(f"coils: {name}: expected two TopMetal1 leads at y = -1 um, found {len(leads)}")
    leads.sort(key=lambda lead: lead.center().x)

    bottom = -1.0 - LANDING_GAP - width
    for port, lead in zip(("LA", "LB"), leads):
        x1 = lead.left * layout.dbu
        landing = box(layout, x1, bottom, x1 + width, -1.0)
        cell.shapes(topmetal1).insert(landing)
        cell.shapes(layout.layer(*TOPMETAL2)).insert(landing)
        cell.shapes(layout.layer(*TOPMETAL2_PIN)).insert(landing)
        via_array(layout, cell, x1, bottom, width)
        cell.shapes(layout.layer(*TOPMETAL2_TEXT)).insert(pya.Text(port, landing.center().x, landing.center().y))

    # substrate tie for the oxide and substrate branches, between and below the landings
    tie = layout.create_cell("ptap1", "SG13_dev", {"w": f"{TIE_WIDTH * 4}u", "l": f"{TIE_WIDTH}u"})
    tie_y = bottom - TIE_GAP - TIE_WIDTH
    cell.insert(pya.CellInstArray(tie.cell_index(), pya.Trans(pya.Point(um(layout, -2 * TIE_WIDTH), um(layout, tie_y)))))
    cell.flatten(True)
    # Pin.e: the pin may not stick out of the tie's own Metal1
    tie_box = pya.Box()
    for shape in cell.shapes(layout.layer(*METAL1)).each():
        tie_box += shape.bbox()
    cell.shapes(layout.layer(*METAL1_PIN)).insert(tie_box)
    cell.shapes(layout.layer(*METAL1_TEXT)).insert(pya.Text("vss", tie_box.center().x, tie_box.center().y))
    return cell


def main():
    if len(sys.argv) != 2:
        print("usage: coils.py OUTPUT_FOLDER", file=sys.stderr)
        return 2
    if not KIT_PYTHON.is_dir():
        print(f"coils: no kit PCell library at {KIT_PYTHON} (is PDK_ROOT set?)", file=sys.stderr)
        return 2
    # The kit's PCell library writes its preprocessed modules under fixed names in the
    # temporary folder and deletes them, so two runs at once (fault builds) collide. Each run
    # takes a folder of its own.
    with tempfile.TemporaryDirectory(prefix="coils-") as private:
        tempfile.tempdir = private
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    tempfile.tempdir = None

    output = Path(sys.argv[1])
    output.mkdir(parents=True, exist_ok=True)
    for coil in COILS:
        layout = pya.Layout()
        layout.technology_name = "sg13g2"

        def make(name, **geometry):
            return draw(layout, name, **geometry)

        cell = coil(make)
        for index in list(layout.each_cell_bottom_up()):
            if index != cell.cell_index() and layout.cell(index).parent_cells() == 0:
                layout.delete_cell(index)
        layout.write(str(output / f"{cell.name}.gds"))
        print(f"coils: wrote {output / cell.name}.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
