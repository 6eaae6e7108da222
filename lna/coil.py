"""Lumped model of a drawn spiral inductor from its polygons: partial inductances, skin ladder, parasitics."""

import itertools
import math
import re
from collections import namedtuple
from dataclasses import dataclass

import numpy as np

from lna.nf import design_point
from lna.post import Figures, PostError, kit_parameter, number, parameters, read_raw, subcircuit_text, text_of

MU0 = 4e-7 * math.pi
EPSILON0 = 8.8541878128e-12
DESIGN_HZ = 2.44e9


@dataclass(frozen=True)
class Metal:
    thickness: float
    sheet: float


# thickness in um (SG13G2 Process Specification, section 2.16), sheet resistance in ohm/sq (section 2.13)
METALS = {"TopMetal2": Metal(3.0, 11e-3), "TopMetal1": Metal(2.0, 18e-3)}
TOPVIA2_OHMS = 1.1
# TopMetal2 over TopMetal1 (section 2.17), in F/um^2
OVERLAP_F_PER_UM2 = 13e-18
# RSBLK, 50 ohm cm (section 2.13)
SILICON_OHM_M = 0.5
SILICON_PERMITTIVITY = 11.7 * EPSILON0

# current-sheet coefficients c1..c4 of the octagon
OCTAGON = (1.07, 2.29, 0.0, 0.19)
# The product's coils agree within 5% (tests/test_coil.py). The model itself refuses only a figure
# so far off that the path cannot have been read as drawn, so that a coil drawn wrong still gets
# its model and fails its row.
CURRENT_SHEET_AGREEMENT = 0.05
CURRENT_SHEET_GUARD = 0.15

# geometry tolerances in um
TOUCH = 0.01
ZERO_LENGTH = 1e-5
# vias in one array sit one pitch (1.96 um) apart; arrays are several um apart
VIA_LINK = 3.0
# a 45-degree miter widens the trace by 1/cos(22.5), a square corner by sqrt(2)
MITER_LIMIT = 1.42

# the kit's PCell grid in um
PCELL_GRID = 0.01

GAUSS_ORDER = 8
MAX_PANELS = 64


class CoilError(Exception):
    """Geometry or numbers that the coil model refuses to turn into a netlist."""


def where(point):
    return f"({point[0]:.2f}, {point[1]:.2f})"


# polygons

def sides(outline):
    """The two sides of a trace polygon that runs one side forward and the other back.

    Pairing vertex k + 1 + i with vertex k - i puts both vertices of a 45-degree miter on the
    corner's bisector, so their midpoint lies on the centerline. Of all the splits that give a
    constant width, we keep the narrowest, which for a rectangle runs along its long axis.
    """
    points = np.asarray(outline, dtype=float)
    if points.ndim != 2 or points.shape[1] != 2 or len(points) < 4 or len(points) % 2:
        raise CoilError(f"polygon of {len(points)} points is not a trace")
    count = len(points)
    half = count // 2

    best = None
    for start in range(half):
        forward = points[(start + 1 + np.arange(half)) % count]
        backward = points[(start - np.arange(half)) % count]
        gaps = np.hypot(*(forward - backward).T)
        width = gaps[0]
        if width <= TOUCH or abs(gaps[-1] - width) > TOUCH:
            continue
        if np.any(gaps < width - TOUCH) or np.any(gaps > MITER_LIMIT * width):
            continue
        if best is None or width < best[0]:
            best = (width, forward, backward)
    if best is None:
        raise CoilError(f"polygon at {where(points.mean(axis=0))} is not a trace of constant width")
    return best[1], best[2]


def trace(outline):
    """Centerline polyline and width of a trace polygon, in the polygon's units."""
    forward, backward = sides(outline)
    return (forward + backward) / 2, float(np.hypot(*(forward[0] - backward[0])))


@dataclass
class Piece:
    layer: str
    points: np.ndarray
    width: float
    forward: np.ndarray
    backward: np.ndarray

    @property
    def outline(self):
        return np.vstack([self.forward, self.backward[::-1]])

    def quads(self):
        """The trace cut at its corners into convex quadrilaterals."""
        return [np.array([self.forward[i], self.forward[i + 1], self.backward[i + 1], self.backward[i]])
                for i in range(len(self.forward) - 1)]


def piece(layer, outline):
    if layer not in METALS:
        raise CoilError(f"no metal data for layer {layer}")
    centerline, width = trace(outline)
    return Piece(layer, centerline, width, *sides(outline))


def polygon_area(points):
    x, y = np.asarray(points, dtype=float).T
    return 0.5 * (np.dot(x, np.roll(y, -1)) - np.dot(y, np.roll(x, -1)))


def inside(outline, point):
    """Point strictly inside the polygon, by ray casting."""
    x, y = point
    x1, y1 = np.asarray(outline, dtype=float).T
    x2, y2 = np.roll(x1, -1), np.roll(y1, -1)
    crosses = (y1 > y) != (y2 > y)
    with np.errstate(divide="ignore", invalid="ignore"):
        at = x1 + (y - y1) * (x2 - x1) / (y2 - y1)
    return bool(np.count_nonzero(crosses & (x < at)) % 2)


def distance_to_outline(outline, point):
    start = np.asarray(outline, dtype=float)
    end = np.roll(start, -1, axis=0)
    edge = end - start
    along = np.clip(np.einsum("ij,ij->i", np.asarray(point) - start, edge) / np.einsum("ij,ij->i", edge, edge), 0, 1)
    return float(np.min(np.hypot(*(start + along[:, None] * edge - point).T)))


def covers(outline, point):
    return inside(outline, point) or distance_to_outline(outline, point) <= TOUCH


def clip(subject, window):
    """Sutherland-Hodgman: the part of a convex polygon inside another convex polygon."""
    if polygon_area(window) < 0:
        window = window[::-1]
    result = list(subject)
    for a, b in zip(window, np.roll(window, -1, axis=0)):
        if not result:
            break
        edge = b - a
        side = [edge[0] * (p[1] - a[1]) - edge[1] * (p[0] - a[0]) for p in result]
        kept = []
        for i, p in enumerate(result):
            q, side_q = result[i - 1], side[i - 1]
            if (side[i] >= 0) != (side_q >= 0):
                kept.append(q + (p - q) * side_q / (side_q - side[i]))
            if side[i] >= 0:
                kept.append(p)
        result = kept
    return np.array(result)


def overlap_area(first, second):
    area = 0.0
    for a in first.quads():
        for b in second.quads():
            common = clip(a, b)
            if len(common) >= 3:
                area += abs(polygon_area(common))
    return area


# vias

@dataclass
class ViaArray:
    center: np.ndarray
    count: int


def via_arrays(boxes):
    """Group TopVia2 cuts, given as (x1, y1, x2, y2) in um, into arrays of neighbouring cuts."""
    boxes = np.asarray(boxes, dtype=float).reshape(-1, 4)
    centers = (boxes[:, :2] + boxes[:, 2:]) / 2
    group = np.full(len(boxes), -1)
    arrays = []
    for seed in range(len(boxes)):
        if group[seed] >= 0:
            continue
        group[seed] = len(arrays)
        stack = [seed]
        while stack:
            near = np.max(np.abs(centers - centers[stack.pop()]), axis=1) <= VIA_LINK
            found = np.flatnonzero(near & (group < 0))
            group[found] = len(arrays)
            stack.extend(found)
        members = boxes[group == len(arrays)]
        lower, upper = members[:, :2].min(axis=0), members[:, 2:].max(axis=0)
        arrays.append(ViaArray((lower + upper) / 2, len(members)))
    return arrays


# current path

@dataclass
class Path:
    pieces: list
    via_counts: list
    joined: set


def project(points, at_start, target):
    """Move one end of a centerline along its end segment to the foot of target."""
    points = points.copy()
    end, inner = (0, 1) if at_start else (-1, -2)
    direction = points[end] - points[inner]
    length = np.hypot(*direction)
    reach = np.dot(target - points[inner], direction) / length
    if reach <= TOUCH:
        raise CoilError(f"via array at {where(target)} lies behind the end segment at {where(points[end])}")
    points[end] = points[inner] + direction * reach / length
    return points


def assemble(pieces, arrays, ports):
    """Order and orient the pieces into the one current path from the first port to the second.

    A piece whose outline holds a port's point inside is that port's landing, the reference plane;
    its via array still counts in series. Two piece ends join where they touch on one layer, or
    where a via array lies in both pieces within one trace width of both ends. Both ends then move
    to the array's center, so the overlap that the vias share is not counted twice.
    """
    if len(ports) != 2:
        raise CoilError(f"expected two ports, found {len(ports)}")
    ports = [np.asarray(port, dtype=float) for port in ports]
    landings = [[i for i, candidate in enumerate(pieces)
                 if inside(candidate.outline, port) and distance_to_outline(candidate.outline, port) > TOUCH]
                for port in ports]
    on_path = [i for i in range(len(pieces)) if not any(i in landing for landing in landings)]
    if not on_path:
        raise CoilError("no pieces between the ports")

    def end_point(end):
        i, side = end
        return pieces[i].points[0] if side == 0 else pieces[i].points[-1]

    links = {(i, side): [] for i in on_path for side in (0, 1)}
    ends = list(links)
    trims = {}
    joined = set()
    via_counts = []

    # via junctions
    for array in arrays:
        if any(covers(pieces[i].outline, array.center) for landing in landings for i in landing):
            via_counts.append(array.count)
            continue
        hosts = [i for i in on_path if covers(pieces[i].outline, array.center)]
        layers = {pieces[i].layer for i in hosts}
        if len(hosts) != 2 or len(layers) != 2:
            found = ", ".join(pieces[i].layer for i in hosts) or "none"
            raise CoilError(f"via array at {where(array.center)} sits in pieces on {found}; "
                            "a junction needs one TopMetal1 and one TopMetal2 piece")
        pair = []
        for i in hosts:
            gaps = [np.hypot(*(end_point((i, side)) - array.center)) for side in (0, 1)]
            side = int(np.argmin(gaps))
            if gaps[side] > pieces[i].width + TOUCH:
                raise CoilError(f"via array at {where(array.center)} is not at an end of the "
                                f"{pieces[i].layer} piece ending at {where(end_point((i, side)))}")
            pair.append((i, side))
            trims[(i, side)] = array.center
        links[pair[0]].append(pair[1])
        links[pair[1]].append(pair[0])
        joined.add(frozenset(hosts))
        via_counts.append(array.count)

    # same-layer joints
    for a, first in enumerate(ends):
        for second in ends[a + 1:]:
            if first[0] == second[0] or pieces[first[0]].layer != pieces[second[0]].layer:
                continue
            if np.hypot(*(end_point(first) - end_point(second))) <= TOUCH:
                links[first].append(second)
                links[second].append(first)

    # port ends
    terminals = []
    for port, landing in zip(ports, landings):
        attached = [end for end in ends
                    if np.hypot(*(end_point(end) - port)) <= TOUCH
                    or any(pieces[i].layer == pieces[end[0]].layer and covers(pieces[i].outline, end_point(end))
                           for i in landing)]
        if len(attached) != 1:
            raise CoilError(f"port at {where(port)} meets {len(attached)} piece ends, not one")
        terminals.append(attached[0])
    for end in ends:
        count = len(links[end]) + (end in terminals)
        if count != 1:
            state = "is open" if count == 0 else f"meets {count} others"
            raise CoilError(f"the {pieces[end[0]].layer} piece end at {where(end_point(end))} {state}")

    # walk from port to port
    order = []
    end = terminals[0]
    while True:
        i, entry = end
        if any(i == visited for visited, _ in order):
            raise CoilError(f"the path returns to the piece at {where(end_point(end))}")
        order.append((i, entry))
        if (i, 1 - entry) == terminals[1]:
            break
        end = links[(i, 1 - entry)][0]
    left_over = [i for i in on_path if all(i != visited for visited, _ in order)]
    if left_over:
        raise CoilError(f"{len(left_over)} pieces are not on the path from port to port, "
                        f"one at {where(pieces[left_over[0]].points.mean(axis=0))}")

    oriented = []
    for i, entry in order:
        source = pieces[i]
        points = source.points
        for side in (0, 1):
            if (i, side) in trims:
                points = project(points, side == 0, trims[(i, side)])
        forward, backward = source.forward, source.backward
        if entry == 1:
            points, forward, backward = points[::-1], forward[::-1], backward[::-1]
        oriented.append(Piece(source.layer, points, source.width, forward, backward))
    position = {i: k for k, (i, _) in enumerate(order)}
    return Path(oriented, via_counts, {frozenset(position[i] for i in pair) for pair in joined})


@dataclass
class Segments:
    start: np.ndarray
    end: np.ndarray
    width: np.ndarray
    layer: np.ndarray
    piece: np.ndarray

    def __len__(self):
        return len(self.start)

    @property
    def length(self):
        return np.hypot(*(self.end - self.start).T)

    @property
    def thickness(self):
        return np.array([METALS[layer].thickness for layer in self.layer])

    @property
    def sheet(self):
        return np.array([METALS[layer].sheet for layer in self.layer])


def segments(pieces):
    rows = []
    for index, part in enumerate(pieces):
        for a, b in zip(part.points[:-1], part.points[1:]):
            if np.hypot(*(b - a)) > TOUCH:
                rows.append((a, b, part.width, part.layer, index))
    if not rows:
        raise CoilError("the path has no segments")
    return Segments(*(np.array(column) for column in zip(*rows)))


# inductance

def self_inductance(length, width, thickness):
    """Partial self inductance of a straight bar of rectangular section, in H, from sizes in um.

    L = mu0 l / (2 pi) [ln(2 l / (w + t)) + 1/2 + 0.2235 (w + t) / l]
    (Grover, "Inductance Calculations", the straight bar of rectangular section; Ruehli's form)
    """
    length = np.asarray(length, dtype=float)
    side = np.asarray(width, dtype=float) + np.asarray(thickness, dtype=float)
    return MU0 / (2 * math.pi) * length * 1e-6 * (np.log(2 * length / side) + 0.5 + 0.2235 * side / length)


def parallel_integral(length, start, stop, distance):
    """Integral of ds dt / r over parallel filaments: s on [0, length], t on [start, stop].

    Grover's closed form for parallel filaments with an offset, as the four corner terms of
    G(x) = x asinh(x / d) - sqrt(x^2 + d^2).
    """
    low, high = min(start, stop), max(start, stop)
    corners = [(length - low, 1), (-low, -1), (length - high, -1), (-high, 1)]
    if distance > ZERO_LENGTH:
        return sum(sign * (x * math.asinh(x / distance) - math.hypot(x, distance)) for x, sign in corners)
    if low < length - TOUCH and high > TOUCH:
        raise CoilError("two collinear filaments overlap")
    # d -> 0: the ln d terms cancel between the corners of filaments that do not overlap
    return sum(sign * (abs(x) * math.log(abs(x)) - abs(x)) for x, sign in corners if abs(x) > 0)


def meeting_integral(first, second, cosine):
    """Integral of ds dt / r over two filaments that leave one point at an angle.

    2 [l atanh(m / (l + R)) + m atanh(l / (m + R))], R^2 = l^2 + m^2 - 2 l m cos(angle)
    (Grover, "Inductance Calculations", straight filaments inclined to each other, meeting at a point)
    """
    far = math.sqrt(max(first ** 2 + second ** 2 - 2 * first * second * cosine, 0.0))
    return 2 * (first * math.atanh(second / (first + far)) + second * math.atanh(first / (second + far)))


def segment_distance(a0, a1, b0, b1):
    def to_segment(point, start, stop):
        edge = stop - start
        along = np.clip(np.dot(point - start, edge) / np.dot(edge, edge), 0, 1)
        return np.hypot(*(start + along * edge - point))
    return min(to_segment(a0, b0, b1), to_segment(a1, b0, b1), to_segment(b0, a0, a1), to_segment(b1, a0, a1))


def gauss_points(start, stop, panels):
    nodes, weights = np.polynomial.legendre.leggauss(GAUSS_ORDER)
    length = np.hypot(*(stop - start))
    fractions = ((np.arange(panels)[:, None] + (nodes + 1) / 2) / panels).ravel()
    return start + fractions[:, None] * (stop - start), np.tile(weights, panels) * length / (2 * panels)


def neumann_integral(a0, a1, b0, b1):
    """Integral of (ds . dt) / r over two straight filaments, in um, signed by their directions.

    Parallel pairs take the closed form, perpendicular pairs give 0. Other pairs that meet or cross
    are cut at the common point into filaments that leave it, each pair in closed form; the rest go
    to composite Gauss-Legendre quadrature with panels no longer than the gap between the filaments.
    """
    along_a, along_b = a1 - a0, b1 - b0
    length_a, length_b = np.hypot(*along_a), np.hypot(*along_b)
    u, v = along_a / length_a, along_b / length_b
    dot = float(np.dot(u, v))
    cross = float(u[0] * v[1] - u[1] * v[0])
    if abs(dot) < 1e-9:
        return 0.0

    if abs(cross) < 1e-9:
        offset = b0 - a0
        distance = abs(u[0] * offset[1] - u[1] * offset[0])
        return dot * parallel_integral(length_a, float(np.dot(offset, u)), float(np.dot(b1 - a0, u)), distance)

    offset = b0 - a0
    s = (offset[0] * v[1] - offset[1] * v[0]) / cross
    t = (offset[0] * u[1] - offset[1] * u[0]) / cross
    if -TOUCH <= s <= length_a + TOUCH and -TOUCH <= t <= length_b + TOUCH:
        s, t = min(max(s, 0.0), length_a), min(max(t, 0.0), length_b)
        # rays from the common point, +1 along the current and -1 against it
        rays_a = [(length_a - s, 1), (s, -1)]
        rays_b = [(length_b - t, 1), (t, -1)]
        return dot * sum(meeting_integral(la, lb, sign_a * sign_b * dot)
                         for la, sign_a in rays_a for lb, sign_b in rays_b
                         if la > ZERO_LENGTH and lb > ZERO_LENGTH)

    gap = segment_distance(a0, a1, b0, b1)
    panels_a = int(min(MAX_PANELS, math.ceil(length_a / gap)))
    panels_b = int(min(MAX_PANELS, math.ceil(length_b / gap)))
    points_a, weights_a = gauss_points(a0, a1, panels_a)
    points_b, weights_b = gauss_points(b0, b1, panels_b)
    r = np.hypot(*(points_a[:, None, :] - points_b[None, :, :]).transpose(2, 0, 1))
    return dot * float(weights_a @ (1 / r) @ weights_b)


def mutual_inductance(a0, a1, b0, b1):
    """Mutual partial inductance of two straight filaments, in H, from coordinates in um."""
    points = [np.asarray(p, dtype=float) for p in (a0, a1, b0, b1)]
    return MU0 / (4 * math.pi) * 1e-6 * neumann_integral(*points)


def partial_inductances(parts):
    """Matrix of partial inductances in H: self terms on the diagonal, signed mutuals elsewhere.

    All filaments lie in one plane, on the centerlines; the TopMetal1 to TopMetal2 height is left out.
    """
    count = len(parts)
    matrix = np.diag(self_inductance(parts.length, parts.width, parts.thickness))
    for i in range(count):
        for j in range(i + 1, count):
            matrix[i, j] = matrix[j, i] = mutual_inductance(parts.start[i], parts.end[i], parts.start[j], parts.end[j])
    return matrix


def current_sheet(turns, width, space, inner):
    """Octagonal spiral, sizes in um, in H (Mohan, Hershenson, Boyd and Lee, "Simple Accurate
    Expressions for Planar Spiral Inductances", IEEE JSSC 1999, the current-sheet expression).

    L = mu0 n^2 d_avg c1 / 2 [ln(c2 / rho) + c3 rho + c4 rho^2], with flat-to-flat diameters
    d_out = d_in + 2 (n w + (n - 1) s), d_avg = (d_out + d_in) / 2, rho = (d_out - d_in) / (d_out + d_in)
    """
    c1, c2, c3, c4 = OCTAGON
    outer = inner + 2 * (turns * width + (turns - 1) * space)
    average = (outer + inner) / 2
    fill = (outer - inner) / (outer + inner)
    return MU0 * turns ** 2 * average * 1e-6 * c1 / 2 * (math.log(c2 / fill) + c3 * fill + c4 * fill ** 2)


@dataclass
class Spiral:
    turns: int
    width: float
    space: float
    inner: float
    outer: float


def measure_spiral(outlines):
    """Turns, width, space and flat-to-flat diameters, from a horizontal cut through the middle."""
    outlines = [np.asarray(outline, dtype=float) for outline in outlines]
    if not outlines:
        raise CoilError("no spiral polygons to measure")
    everything = np.vstack(outlines)
    (left, bottom), (right, top) = everything.min(axis=0), everything.max(axis=0)
    middle_x, middle_y = (left + right) / 2, (bottom + top) / 2
    # off the grid, so that no vertex sits on the cut
    middle_y += 1e-4

    spans = []
    for outline in outlines:
        y1, y2 = outline[:, 1], np.roll(outline[:, 1], -1)
        x1, x2 = outline[:, 0], np.roll(outline[:, 0], -1)
        crossing = (y1 - middle_y) * (y2 - middle_y) < 0
        xs = np.sort(x1[crossing] + (middle_y - y1[crossing]) * (x2[crossing] - x1[crossing]) / (y2[crossing] - y1[crossing]))
        spans.extend(zip(xs[0::2], xs[1::2]))
    if any(a < middle_x < b for a, b in spans):
        raise CoilError("the metal runs through the middle of the spiral")
    right_side = sorted((a, b) for a, b in spans if a > middle_x)
    left_side = sorted(((a, b) for a, b in spans if b < middle_x), reverse=True)
    if len(right_side) != len(left_side) or len(right_side) < 2:
        raise CoilError(f"a cut through the spiral meets {len(left_side)} turns on the left and "
                        f"{len(right_side)} on the right; we need at least two, the same on both sides")

    widths = np.array([b - a for a, b in right_side + left_side])
    spaces = np.array([right_side[k + 1][0] - right_side[k][1] for k in range(len(right_side) - 1)]
                      + [left_side[k][0] - left_side[k + 1][1] for k in range(len(left_side) - 1)])
    for name, values in (("widths", widths), ("spaces", spaces)):
        if np.ptp(values) > 0.05 * values.mean():
            raise CoilError(f"turn {name} vary from {values.min():.2f} to {values.max():.2f} um")
    return Spiral(len(right_side), float(widths.mean()), float(spaces.mean()),
                  right_side[0][0] - left_side[0][1], right_side[-1][1] - left_side[-1][0])


# resistance

def skin_factor(frequency, metal):
    """R_ac / R_dc of a strip, t / (delta (1 - exp(-t / delta))), delta = sqrt(rho / (pi f mu0))
    (Yue and Wong, "Physical Modeling of Spiral Inductors on Silicon", IEEE TED 2000)."""
    thickness = metal.thickness * 1e-6
    depth = math.sqrt(metal.sheet * thickness / (math.pi * frequency * MU0))
    ratio = thickness / depth
    return ratio / (1 - math.exp(-ratio))


def resistance(parts, via_counts, frequency=None):
    """Series resistance of the path in ohm: squares at the sheet resistance, and the via arrays."""
    ohms = parts.length / parts.width * parts.sheet
    if frequency is not None:
        ohms = ohms * np.array([skin_factor(frequency, METALS[layer]) for layer in parts.layer])
    return float(ohms.sum() + sum(TOPVIA2_OHMS / count for count in via_counts))


@dataclass
class Ladder:
    ls: float
    rdc: float
    sections: list

    def impedance(self, frequency):
        omega = 2 * math.pi * frequency
        return 1j * omega * self.ls + self.rdc + sum(1 / (1 / r + 1 / (1j * omega * l)) for r, l in self.sections)


# The ladder holds the strip formula over 0.5 to 10 GHz, because the corners scale every
# resistor of the series branch by 0.51 (ff_cold) to 1.61 (ss_hot), which acts as a shift of
# the frequency by that factor: 1 to 5 GHz at every corner falls inside.
SKIN_BAND_HZ = (0.5e9, 10e9)
SKIN_POINTS = 60
SKIN_TIME_CONSTANTS = np.geomspace(1e-12, 1e-9, 40)


def ladder(inductance, resistance_at, frequency=DESIGN_HZ):
    """Series branch j w ls + rdc + sum of (r_k || j w l_k), k = 1, 2, that follows the
    resistance resistance_at(f) over SKIN_BAND_HZ and has Im Z / w = inductance at frequency.

    Each section adds r x^2 / (1 + x^2) to Re Z, x = w l / r, which is linear in r for a fixed
    time constant l / r. We take the pair of time constants from a grid whose least-squares
    resistances give the smallest worst relative error.
    """
    rdc = resistance_at(0)
    band = np.geomspace(*SKIN_BAND_HZ, SKIN_POINTS)
    excess = np.array([resistance_at(f) for f in band]) - rdc
    if not np.all(excess > 0):
        raise CoilError(f"an AC resistance over {rdc:.4g} ohm DC that does not rise with frequency")
    omega = 2 * math.pi * band

    best = None
    for first, second in itertools.combinations(SKIN_TIME_CONSTANTS, 2):
        shares = np.stack([(omega * tau) ** 2 / (1 + (omega * tau) ** 2) for tau in (first, second)], axis=1)
        ohms = np.linalg.lstsq(shares / excess[:, None], np.ones_like(excess), rcond=None)[0]
        if np.any(ohms <= 0):
            continue
        error = np.max(np.abs(shares @ ohms / excess - 1))
        if best is None or error < best[0]:
            best = (error, [(r, r * tau) for r, tau in zip(ohms, (first, second))])
    if best is None:
        raise CoilError("no skin ladder fits the AC resistance")

    series = Ladder(0.0, rdc, best[1])
    ls = inductance - series.impedance(frequency).imag / (2 * math.pi * frequency)
    if ls <= 0:
        raise CoilError(f"the skin ladder takes more than the {inductance * 1e9:.3g} nH of the coil")
    return Ladder(ls, rdc, best[1])


# capacitance

def crossunder_area(path):
    """TopMetal1 under TopMetal2 of another part of the path, in um^2; via landings left out."""
    area = 0.0
    for i, low in enumerate(path.pieces):
        for j, high in enumerate(path.pieces):
            if low.layer == "TopMetal1" and high.layer == "TopMetal2" and frozenset((i, j)) not in path.joined:
                area += overlap_area(low, high)
    return area


@dataclass
class Substrate:
    cox: float
    rsub: float
    csub: float


def substrate(oxide, metal_area):
    """Oxide and substrate branch of one port, from the spiral's whole oxide capacitance in F and
    its metal area in um^2. The silicon under each half is a disc of half the metal area, with
    the spreading resistance rho / (4 r) of a disc on a thick substrate."""
    radius = math.sqrt(metal_area * 1e-12 / (2 * math.pi))
    rsub = SILICON_OHM_M / (4 * radius)
    return Substrate(oxide / 2, rsub, SILICON_OHM_M * SILICON_PERMITTIVITY / rsub)


# model and netlist

@dataclass
class CoilModel:
    name: str
    spiral: Spiral
    inductance: float
    segment_count: int
    turns_inductance: float
    current_sheet: float
    ladder: Ladder
    rac: float
    cs: float
    magic: float
    branch: Substrate

    @property
    def deviation(self):
        return self.inductance / self.current_sheet - 1

    @property
    def quality(self):
        return 2 * math.pi * DESIGN_HZ * self.inductance / self.rac


def model(name, pieces, arrays, ports, magic, metal_area):
    """The whole model of one coil; raises CoilError where the drawing or the numbers do not hold."""
    if not magic > 0:
        raise CoilError(f"{name}: no oxide capacitance")
    path = assemble(pieces, arrays, ports)
    parts = segments(path.pieces)
    matrix = partial_inductances(parts)
    inductance = float(matrix.sum())

    # We hold the whole path, leads included, against the current-sheet expression. The leads
    # leave the innermost turn open at the bottom, and the turns alone come out some 7% under;
    # with the leads the drawn coil lands where a plain spiral of whole turns does, about 4% under,
    # mostly from the 3 um of TopMetal2 that the expression does not know. The header of the
    # netlist gives both figures.
    on_top = [k for k, part in enumerate(path.pieces) if part.layer == "TopMetal2"]
    if not on_top:
        raise CoilError(f"{name}: no TopMetal2 on the path")
    turns = (parts.piece >= on_top[0]) & (parts.piece <= on_top[-1])
    turns_inductance = float(matrix[np.ix_(turns, turns)].sum())
    spiral = measure_spiral([path.pieces[k].outline for k in on_top])
    expected = current_sheet(spiral.turns, spiral.width, spiral.space, spiral.inner)
    if abs(inductance / expected - 1) > CURRENT_SHEET_GUARD:
        raise CoilError(f"{name}: {inductance * 1e9:.3f} nH from the segments but "
                        f"{expected * 1e9:.3f} nH from the current-sheet expression")

    rac = resistance(parts, path.via_counts, DESIGN_HZ)
    series = ladder(inductance, lambda frequency: resistance(parts, path.via_counts, frequency or None))
    cs = crossunder_area(path) * OVERLAP_F_PER_UM2
    return CoilModel(name, spiral, inductance, len(parts), turns_inductance, expected, series, rac, cs,
                     magic, substrate(magic, metal_area))


def pcell_parameters(spiral):
    """w, s, d and nr_r of the kit's PCell that drew the spiral, on its 10 nm grid.

    The PCell widens each turn by 2 (s + w + 10 nm), so the gap between turns is s + 10 nm.
    """
    def size(value):
        return f"{round(value / PCELL_GRID) * PCELL_GRID:.2f}".rstrip("0").rstrip(".") + "u"
    return {"w": size(spiral.width), "s": size(spiral.space - PCELL_GRID), "d": size(spiral.inner),
            "nr_r": str(spiral.turns)}


def netlist(coil, source, keep_out):
    """The coil's netlist; keep_out is the width and height of its keep-out in um."""
    series, branch, spiral = coil.ladder, coil.branch, coil.spiral
    pcell = " ".join(f"{key}={value}" for key, value in pcell_parameters(spiral).items())
    return "\n".join([
        f"* {coil.name}: model of the drawn spiral, written by layout/coil_model.py from {source}",
        f"* L {coil.inductance * 1e9:.3f} nH from {coil.segment_count} segments (current-sheet expression "
        f"{coil.current_sheet * 1e9:.2f} nH, {coil.deviation * 100:+.1f}%; the turns without their leads "
        f"{coil.turns_inductance * 1e9:.3f} nH); Rdc {series.rdc:.2f} ohm; Magic {coil.magic * 1e15:.1f} fF",
        f"* {spiral.turns} turns of {spiral.width:.2f} um at {spiral.space:.2f} um, inner {spiral.inner:.2f} um and "
        f"outer {spiral.outer:.2f} um flat to flat; keep-out {keep_out[0]:.2f} x {keep_out[1]:.2f} um",
        f".subckt {coil.name} LA LB vss",
        f"xl1 LA LB vss inductor2 {pcell} ls={series.ls * 1e9:.4g}n rdc={series.rdc:.4g} "
        + " ".join(f"rskin{k}={r:.4g} lskin{k}={l * 1e9:.4g}n" for k, (r, l) in enumerate(series.sections, 1))
        + f" cs={coil.cs * 1e15:.3g}f",
        f"cox_a LA sub_a {branch.cox * 1e15:.4g}f",
        f"cox_b LB sub_b {branch.cox * 1e15:.4g}f",
        f"rsub_a sub_a vss {branch.rsub:.0f}",
        f"csub_a sub_a vss {branch.csub * 1e15:.3g}f",
        f"rsub_b sub_b vss {branch.rsub:.0f}",
        f"csub_b sub_b vss {branch.csub * 1e15:.3g}f",
        f".ends {coil.name}",
        "",
    ])


# reading a model netlist back

class ModelNetlistError(PostError):
    """A coil's model netlist or the kit model's law that does not read as netlist() and the kit write them."""


@dataclass(frozen=True)
class Header:
    name: str
    inductance_nh: float
    segments: int
    current_sheet_nh: float
    deviation_percent: float
    magic_ff: float
    turns: int
    width_um: float
    gap_um: float
    inner_um: float
    outer_um: float
    keep_out_um: tuple
    space_um: float
    body: str


HEADER_LINES = {
    "name": r"^\* (\w+): model of the drawn spiral, written by layout/coil_model\.py from \S+$",
    "inductance": r"^\* L (\S+) nH from (\d+) segments \(current-sheet expression (\S+) nH, (\S+)%; .*\); "
                  r"Rdc \S+ ohm; Magic (\S+) fF$",
    "geometry": r"^\* (\d+) turns of (\S+) um at (\S+) um, inner (\S+) um and outer (\S+) um flat to flat(.*)$",
}


def read_header(path, name):
    """The geometry and L that netlist() writes into the head of a coil's model netlist, held to the PCell
    parameters of its xl1."""
    text, found = text_of(path), {}
    for key, pattern in HEADER_LINES.items():
        match = re.search(pattern, text, re.M)
        if not match:
            raise ModelNetlistError(f"{path}: no {key} line in the header; make coils writes it")
        found[key] = match.groups()
    if found["name"][0] != name:
        raise ModelNetlistError(f"{path}: the header names {found['name'][0]}, not {name}")
    keep_out = re.fullmatch(r"; keep-out (\S+) x (\S+) um", found["geometry"][-1])
    if not keep_out:
        raise ModelNetlistError(f"{path}: no keep-out in the header; make coils writes it")
    body = subcircuit_text(path, name)
    instance = re.search(r"(?m)^xl1 \S+ \S+ \S+ inductor2 (.*)$", body)
    if not instance:
        raise ModelNetlistError(f"{path}: no inductor2 instance xl1")
    try:
        inductance, segments, current_sheet, deviation, magic = found["inductance"]
        turns, width, gap, inner, outer = found["geometry"][:-1]
        pcell = {key: number(value) for key, value in parameters(instance[1].split()).items()
                 if key in ("w", "s", "d", "nr_r")}
        header = Header(name, float(inductance), int(segments), float(current_sheet), float(deviation), float(magic),
                        int(turns), float(width), float(gap), float(inner), float(outer),
                        (float(keep_out[1]), float(keep_out[2])), pcell["s"] * 1e6, body)
    except (ValueError, KeyError) as error:
        raise ModelNetlistError(f"{path}: an unreadable header or PCell parameter ({error})") from None

    # The PCell draws the gap between turns 10 nm wider than its s.
    drawn = (pcell["w"] * 1e6, pcell["s"] * 1e6 + PCELL_GRID, pcell["d"] * 1e6)
    if pcell["nr_r"] != header.turns or any(abs(value - measured) > 1.5 * PCELL_GRID for value, measured in
                                            zip(drawn, (header.width_um, header.gap_um, header.inner_um))):
        raise ModelNetlistError(f"{path}: the header's turns, width, gap and inner diameter disagree with the "
                                "PCell parameters of xl1")
    return header


def skin_sections(headers):
    """The R-L sections of the skin ladder, one count for every coil, with each oxide capacitor half of Magic's."""
    sections = set()
    for name, header in headers.items():
        sections.add(len(re.findall(r"\brskin\d*=", header.body)))
        oxide = [float(value) for value in re.findall(r"(?m)^cox_\w+ \S+ \S+ (\S+)f$", header.body)]
        if len(oxide) != 2 or any(abs(value - header.magic_ff / 2) > 0.03 for value in oxide):
            raise ModelNetlistError(f"{name}: the oxide capacitors {oxide} fF are not half of Magic's "
                                    f"{header.magic_ff:g} fF at each end")
    if len(sections) != 1 or 0 in sections:
        raise ModelNetlistError(f"the coils' skin ladders have {sorted(sections)} sections")
    return sections.pop()


@dataclass(frozen=True)
class MetalLaw:
    sheet: float
    slope: float
    centre: float
    step: float
    tc1: float

    def at(self, rppd):
        """TopMetal2's sheet resistance in ohm/sq where the kit's rppd reads rppd ohm/sq."""
        return self.sheet + self.slope * (rppd - self.centre) / self.step


def metal_law(path):
    """How the series resistors of inductor2's model follow the kit's resistor corner and the temperature."""
    text = text_of(path)
    law = re.search(r"(?m)^\.param metal = \{1 \+ (\S+) \* \(rsh_rppd - (\S+)\) / (\S+) / (\S+)\}\s*$", text)
    if not law:
        raise ModelNetlistError(f"{path}: no .param metal = {{1 + a * (rsh_rppd - b) / c / d}}")
    tc1 = set(re.findall(r"(?m)^r\w+ .* tc1=(\S+)\s*$", text))
    if len(tc1) != 1:
        raise ModelNetlistError(f"{path}: the series resistors carry {len(tc1)} values of tc1 where one is expected")
    slope, centre, step, sheet = (float(value) for value in law.groups())
    if abs(sheet - METALS["TopMetal2"].sheet) > 1e-9:
        raise ModelNetlistError(f"{path}: the metal scales from {sheet * 1e3:g} mOhm/sq, not TopMetal2's "
                                f"{METALS['TopMetal2'].sheet * 1e3:g} mOhm/sq")
    return MetalLaw(sheet, slope, centre, step, float(tc1.pop()))


# reading the coil bench back

BENCH_RAW = "coil.raw"
BenchCorner = namedtuple("BenchCorner", "temperature nominal sheet figures sweep")


def symbol(name):
    return name.removeprefix("coil_")


def same_models(headers, netlist, what):
    """Each coil's subcircuit in a run's netlist (netlist(name) gives its file) is the model of its header."""
    differing = [name for name, header in headers.items() if subcircuit_text(netlist(name), name) != header.body]
    if differing:
        raise ModelNetlistError(f"{what} simulated other models of {', '.join(differing)} than the headers were "
                                "read from; make coils and the sign-off runs are not of one model")


def bench_sweep(folder, names):
    """Frequency and each coil's L (nH), Q and R (ohm) from the coil bench, held to its run.log at 2.44 GHz."""
    raw = read_raw(folder / BENCH_RAW)
    frequency = raw.values[:, 0].real
    if raw.names[0] != "frequency" or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ModelNetlistError(f"{raw.path}: not a rising frequency sweep")
    at = design_point(raw, DESIGN_HZ)
    curves = {f"{kind}_{symbol(name)}": raw.vector(f"{kind}_{symbol(name)}").real for name in names for kind in "lqr"}
    for vector, values in curves.items():
        if np.any(values <= 0):
            raise ModelNetlistError(f"{raw.path}: {vector} is not positive at {np.count_nonzero(values <= 0)} of "
                                    f"{values.size} points; the file holds no sweep of it")
    Figures(folder / "run.log").hold({name: values[at] for name, values in curves.items()}, curves, folder,
                                     f" at {DESIGN_HZ / 1e9:g} GHz")
    return frequency, curves


def bench_corner(folder, headers, law):
    """One corner of the coil bench on the models of headers: the figures of its log, the temperature,
    TNOM, TopMetal2's sheet and the sweep."""
    same_models(headers, lambda name: folder / "cells.spice", folder)
    figures = Figures(folder / "run.log")
    temperatures = set(re.findall(r"(?m)^Doing analysis at TEMP = (\S+) and TNOM = (\S+)$", figures.path.read_text()))
    if len(temperatures) != 1:
        raise ModelNetlistError(f"{figures.path}: {len(temperatures)} different lines of TEMP and TNOM where one is "
                                "expected")
    sheet = law.at(kit_parameter(folder / "run.sp", "cornerRES.lib", "rsh_rppd"))
    return BenchCorner(*(float(value) for value in temperatures.pop()), sheet, figures, bench_sweep(folder, headers))
