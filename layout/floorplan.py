"""Floorplan sketch of the top level: writes doc/floorplan.png and prints the wire table of doc/floorplan.md."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Rectangle  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from lna import wire  # noqa: E402

# Outlines and pins in each cell's own coordinates (um), as build/layout/*.gds has them. The core's
# vss is a point on its substrate tap ring, under Ls's LB; its label sits at (-1.3, -1.3).
# lna_load is planned at its grown size, with d2 on its north edge and vdd on its east edge.
CORE = {"outline": (-82.4, -9.0, 81.41, 80.2),
        "pins": {"g_in": (-82.1, 23.1), "s1": (-2.5, 1.02), "d2": (81.06, 16.07), "vss": (22.51, -1.3)}}
BUFFER = {"outline": (0.0, -0.63, 61.8, 41.27), "pins": {"d2": (0.4, 6.27), "rfout": (13.6, 21.67)}}
LOAD_SIZE = (80.0, 70.0)
LOAD_PIN_INSET = 5.0


@dataclass(frozen=True)
class Coil:
    side: float
    port_x: float
    port_y: float
    landing: tuple
    tie_y: float


# keep-out square from y = 0 up, ports LA (-port_x) and LB (+port_x) on landings below it,
# and the substrate tie further below
COIL_LG = Coil(348.14, 31.68, -6.5, (10.0, 11.0), -20.03)
COIL_LS = Coil(395.06, 12.505, -11.5, (20.0, 21.0), -30.03)
COIL_LD = Coil(356.14, 31.68, -6.5, (10.0, 11.0), -20.03)

# clearances (um)
COIL_TO_COIL = 30.0
PORTS_TO_BLOCK = 30.0
KEEP_OUT_TO_BLOCK = 10.0
BLOCK_TO_BLOCK = 20.0
TRUNK_TO_BLOCK = 13.0

# widths of the TopMetal2 leads (um): 10 where coil current flows, 5 on signal-only branches
COIL_LEAD = 10.0
SIGNAL_LEAD = 5.0


class Placement:
    """A cell's own coordinates onto the top level: a 2 x 2 orientation, then an offset."""

    def __init__(self, matrix, offset):
        self.matrix = matrix
        self.offset = offset

    def __call__(self, x, y):
        (a, b), (c, d) = self.matrix
        return a * x + b * y + self.offset[0], c * x + d * y + self.offset[1]

    def box(self, x1, y1, x2, y2):
        corners = [self(x1, y1), self(x2, y2)]
        xs, ys = zip(*corners)
        return min(xs), min(ys), max(xs), max(ys)


# orientations
R0 = ((1, 0), (0, 1))
MIRROR_Y = ((-1, 0), (0, 1))
PORTS_NORTH = ((1, 0), (0, -1))
PORTS_EAST_LA_ABOVE = ((0, -1), (-1, 0))
PORTS_WEST_LA_BELOW = ((0, 1), (1, 0))


@dataclass
class Lead:
    name: str
    nodes: tuple
    points: list
    width: float

    @property
    def length(self):
        return sum(abs(x2 - x1) + abs(y2 - y1) for (x1, y1), (x2, y2) in zip(self.points[:-1], self.points[1:]))


def coil_parts(coil, place):
    keep_out = place.box(-coil.side / 2, 0, coil.side / 2, coil.side)
    width, height = coil.landing
    landings = [place.box(x - width / 2, coil.port_y - height / 2, x + width / 2, coil.port_y + height / 2)
                for x in (-coil.port_x, coil.port_x)]
    ports = {"LA": place(-coil.port_x, coil.port_y), "LB": place(coil.port_x, coil.port_y)}
    tie = place.box(-4, coil.tie_y, 4, coil.tie_y + 2.06)
    return {"keep_out": keep_out, "landings": landings, "ports": ports, "tie": tie}


def plan(origin=(0.0, 0.0)):
    """Every outline, port and lead of the top level in um, the core's own origin at origin."""
    core = Placement(R0, origin)
    core_box = core.box(*CORE["outline"])
    pin = {name: core(*xy) for name, xy in CORE["pins"].items()}
    trunk_y = pin["d2"][1]

    # Ls below the core with LA under s1, its keep-out just under the load
    load_bottom = trunk_y - TRUNK_TO_BLOCK - LOAD_SIZE[1]
    ls = coil_parts(COIL_LS, Placement(PORTS_NORTH, (pin["s1"][0] + COIL_LS.port_x, load_bottom - KEEP_OUT_TO_BLOCK)))
    if core_box[1] - ls["tie"][3] < PORTS_TO_BLOCK:
        raise SystemExit("floorplan: Ls's tie comes too close to the core")

    # Lg west of Ls with LB level with g_in, Ld east of Ls with LB on the d2 trunk
    lg_x = ls["keep_out"][0] - COIL_TO_COIL + COIL_LG.tie_y
    lg = coil_parts(COIL_LG, Placement(PORTS_EAST_LA_ABOVE, (lg_x, pin["g_in"][1] + COIL_LG.port_x)))
    ld_x = ls["keep_out"][2] + COIL_TO_COIL - COIL_LD.tie_y
    ld = coil_parts(COIL_LD, Placement(PORTS_WEST_LA_BELOW, (ld_x, trunk_y - COIL_LD.port_x)))

    # the load below the trunk and the buffer above it, next to Ld's ports
    load_right = ld["tie"][0] - PORTS_TO_BLOCK
    load_box = (load_right - LOAD_SIZE[0], load_bottom, load_right, load_bottom + LOAD_SIZE[1])
    if load_box[0] - core_box[2] < BLOCK_TO_BLOCK:
        raise SystemExit("floorplan: the load overlaps the core's clearance")
    junction = (load_right - 2 * LOAD_PIN_INSET, trunk_y)
    load_pin = {"d2": (junction[0], load_box[3] - LOAD_PIN_INSET),
                "vdd": (load_right - LOAD_PIN_INSET, ld["ports"]["LA"][1])}
    buffer = Placement(MIRROR_Y, (junction[0] + BUFFER["pins"]["d2"][0],
                                  trunk_y + TRUNK_TO_BLOCK - BUFFER["outline"][1]))
    buffer_pin = {name: buffer(*xy) for name, xy in BUFFER["pins"].items()}

    # rfin and rfout leave on the north edge, which Lg's keep-out sets
    top = lg["keep_out"][3]
    rfin, rfout = lg["ports"]["LA"], buffer_pin["rfout"]
    leads = [
        Lead("rfin", ("rfin", "rfin_coil"), [(rfin[0], top), rfin], COIL_LEAD),
        Lead("g_in", ("g_in_coil", "g_in"), [lg["ports"]["LB"], pin["g_in"]], COIL_LEAD),
        Lead("s1", ("s1_coil", "s1"), [ls["ports"]["LA"], pin["s1"]], COIL_LEAD),
        Lead("Ls to vss", ("vss_coil", "vss"), [ls["ports"]["LB"], pin["vss"]], COIL_LEAD),
        Lead("d2, core branch", ("d2_core", "d2"), [pin["d2"], junction], SIGNAL_LEAD),
        Lead("d2, buffer branch", ("d2", "d2_buffer"), [junction, buffer_pin["d2"]], SIGNAL_LEAD),
        Lead("d2, load branch", ("d2", "d2_load"), [junction, load_pin["d2"]], COIL_LEAD),
        Lead("d2, Ld branch", ("d2", "d2_coil"), [junction, ld["ports"]["LB"]], COIL_LEAD),
        Lead("Ld to vdd", ("vdd_coil", "vdd"), [ld["ports"]["LA"], load_pin["vdd"]], COIL_LEAD),
        Lead("rfout", ("rfout_buffer", "rfout"), [rfout, (rfout[0], top)], SIGNAL_LEAD),
    ]
    return {"boundary": (lg["keep_out"][0], ls["keep_out"][1], ld["keep_out"][2], top),
            "coils": {"Lg": lg, "Ls": ls, "Ld": ld},
            "blocks": {"lna_core": core_box, "lna_load (planned)": load_box,
                       "lna_buffer": buffer.box(*BUFFER["outline"])},
            "leads": leads}


def placed():
    """The plan moved so that the boundary's lower left is the origin."""
    x1, y1, _, _ = plan()["boundary"]
    return plan((-x1, -y1))


def table(leads):
    rows = ["| Net | Nodes | Length (um) | Width (um) | R at 27 C (mohm) | R at 85 C (mohm) | L (pH) | C (fF) |",
            "|---|---|---|---|---|---|---|---|"]
    for lead in leads:
        length, width = round(lead.length), lead.width
        rows.append(f"| {lead.name} | {lead.nodes[0]}, {lead.nodes[1]} | {length} | {width:g} | "
                    f"{wire.resistance(length, width) * 1e3:.0f} | {wire.resistance(length, width, 85) * 1e3:.0f} | "
                    f"{wire.inductance(length, width) * 1e12:.0f} | {wire.capacitance(length, width) * 1e15:.1f} |")
    return "\n".join(rows)


def draw(layout, path):
    figure, axes = plt.subplots(figsize=(8.0, 4.9), dpi=90)
    x1, y1, x2, y2 = layout["boundary"]
    axes.add_patch(Rectangle((x1, y1), x2 - x1, y2 - y1, fill=False, linestyle="--", edgecolor="0.4"))

    for name, coil in layout["coils"].items():
        kx1, ky1, kx2, ky2 = coil["keep_out"]
        axes.add_patch(Rectangle((kx1, ky1), kx2 - kx1, ky2 - ky1, facecolor="#f3e6c8", edgecolor="#b08a3c",
                                 hatch="//", linewidth=0.8))
        axes.text((kx1 + kx2) / 2, (ky1 + ky2) / 2, f"{name}\n{kx2 - kx1:.0f} um keep-out", ha="center",
                  va="center", fontsize=8)
        for bx1, by1, bx2, by2 in coil["landings"]:
            axes.add_patch(Rectangle((bx1, by1), bx2 - bx1, by2 - by1, facecolor="#b08a3c"))
        for port, (px, py) in coil["ports"].items():
            axes.annotate(port, (px, py), fontsize=6, color="#6b4f12", xytext=(3, 3), textcoords="offset points")

    for name, (bx1, by1, bx2, by2) in layout["blocks"].items():
        axes.add_patch(Rectangle((bx1, by1), bx2 - bx1, by2 - by1, facecolor="#cfe0f3", edgecolor="#2f5d8a"))
        axes.text((bx1 + bx2) / 2, (by1 + by2) / 2, name.replace(" ", "\n"), ha="center", va="center", fontsize=6)

    for lead in layout["leads"]:
        xs, ys = zip(*lead.points)
        axes.plot(xs, ys, color="#c0392b", linewidth=lead.width / 4, solid_capstyle="butt")
    for pin in ("rfin", "rfout"):
        lead = next(lead for lead in layout["leads"] if lead.name == pin)
        px, py = max(lead.points, key=lambda point: point[1])
        axes.plot(px, py, marker="v", color="#c0392b", markersize=6)
        axes.annotate(pin, (px, py), fontsize=7, xytext=(4, -10), textcoords="offset points")

    axes.set_xlim(x1 - 20, x2 + 20)
    axes.set_ylim(y1 - 20, y2 + 20)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title("tayra-front top level, floorplan sketch (TopMetal2 leads in red)", fontsize=9)
    axes.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": "layout/floorplan.py"})
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("png", help="picture to write (doc/floorplan.png)")
    arguments = parser.parse_args()

    layout = placed()
    draw(layout, arguments.png)
    x1, y1, x2, y2 = layout["boundary"]
    print(f"boundary {x2 - x1:.0f} x {y2 - y1:.0f} um")
    for name, parts in layout["coils"].items():
        print(name, " ".join(f"{value:.1f}" for value in parts["keep_out"]))
    for name, box in layout["blocks"].items():
        print(name, " ".join(f"{value:.1f}" for value in box))
    print(table(layout["leads"]))

    # what d2 and the tank loop gain, from the rounded lengths of the table
    def total(figure, names):
        return sum(figure(round(lead.length), lead.width) for lead in layout["leads"] if lead.name in names)

    on_d2 = [lead.name for lead in layout["leads"] if "d2" in lead.nodes]
    loop = ["d2, Ld branch", "d2, load branch", "Ld to vdd"]
    print(f"C on d2: {total(wire.capacitance, on_d2) * 1e15:.1f} fF")
    print(f"tank loop: L {total(wire.inductance, loop) * 1e12:.0f} pH, R {total(wire.resistance, loop) * 1e3:.0f} mohm at 27 C")
    return 0


if __name__ == "__main__":
    sys.exit(main())
