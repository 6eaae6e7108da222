"""Two-port model of the LNA at 2.44 GHz, solved by nodal analysis with every noise source as a current."""

import math
from dataclasses import dataclass

import numpy as np
from numpy.polynomial import Polynomial
from scipy.optimize import brentq

from lna.post import PostError

BOLTZMANN = 1.380649e-23
T0_KELVIN = 290.0
SOURCE_OHMS = 50.0
DESIGN_HZ = 2.44e9
OMEGA = 2 * math.pi * DESIGN_HZ

# the specification's lumped coil: 2 ohm/nH, Q 7.5 at 2.4 GHz
COIL_OHMS_PER_HENRY = 2e9
COIL_BUDGET_H = 7.5e-9
FINGER_M = 4e-6

# polynomial in ln(density) for every per-width term
FIT_DEGREE = 3
FIT_RESIDUAL = 0.02
# the two widths must agree this well at equal density (see doc/design_review.rst, DR17)
WIDTH_AGREEMENT = 0.05

NODES = ("rfin", "g_in", "g1", "s1", "d1", "d2")


class ModelError(PostError):
    """A fit or a solve that the model refuses to turn into a figure."""


def kelvin(celsius):
    return celsius + 273.15


def thermal(admittance, temperature):
    """Current noise density of a passive admittance, A^2/Hz."""
    return 4 * BOLTZMANN * temperature * max(admittance.real, 0.0)


def coil(inductance):
    """Admittance of a lumped coil, L in series with 2 ohm/nH."""
    return 1 / (COIL_OHMS_PER_HENRY * inductance + 1j * OMEGA * inductance)


# --- M1 ---

# M1's Y-matrix has the bulk as reference, so that body effect and the source junction act
# at s1, which Ls lifts off ground.
TERMINALS = ("g", "d", "s")
ENTRIES = tuple(row + column for row in TERMINALS for column in TERMINALS)
TERMS = tuple(f"y_{entry}_{part}" for entry in ENTRIES for part in ("re", "im")) + ("gd0", "c11", "c22", "c12_re", "c12_im")
# terms whose two-width agreement is checked: all that carry more than a small share of NF or match
CHECKED = ("y_gg_im", "y_gd_im", "y_dg_re", "y_dd_re", "y_ds_re", "y_ss_im", "gd0", "c11", "c22", "c12_im")


@dataclass(frozen=True)
class Device:
    """M1 at one bias, whole device: Y-matrix in S, noise in A^2/Hz, as a dict of real terms."""

    terms: dict

    @classmethod
    def from_measurement(cls, y, gd0, c11, c22, c12):
        terms = {f"y_{entry}_re": y[index // 3, index % 3].real for index, entry in enumerate(ENTRIES)}
        terms |= {f"y_{entry}_im": y[index // 3, index % 3].imag for index, entry in enumerate(ENTRIES)}
        terms |= {"gd0": gd0, "c11": c11, "c22": c22, "c12_re": c12.real, "c12_im": c12.imag}
        return cls(terms)

    def y(self):
        """Currents into gate, drain and source per volt on each, bulk at ground."""
        return np.array([complex(self.terms[f"y_{entry}_re"], self.terms[f"y_{entry}_im"]) for entry in ENTRIES]).reshape(3, 3)

    def noise(self):
        """Correlation matrix of the gate and drain short-circuit noise currents, A^2/Hz."""
        c12 = complex(self.terms["c12_re"], self.terms["c12_im"])
        return np.array([[self.terms["c11"], c12], [c12.conjugate(), self.terms["c22"]]])

    # the usual small-signal names, for the report
    @property
    def gm(self):
        return self.terms["y_dg_re"]

    @property
    def gds(self):
        return self.terms["y_dd_re"]

    @property
    def gmb(self):
        return -(self.terms["y_dg_re"] + self.terms["y_dd_re"] + self.terms["y_ds_re"])

    @property
    def cgs(self):
        return -self.terms["y_gs_im"] / OMEGA

    @property
    def cgd(self):
        return -self.terms["y_gd_im"] / OMEGA

    def gamma(self, temperature):
        return self.terms["c22"] / (4 * BOLTZMANN * temperature * self.terms["gd0"])

    def delta(self, temperature):
        return self.terms["c11"] * 5 * self.terms["gd0"] / (4 * BOLTZMANN * temperature * (OMEGA * self.cgs) ** 2)

    def correlation(self):
        return complex(self.terms["c12_re"], self.terms["c12_im"]) / math.sqrt(self.terms["c11"] * self.terms["c22"])


def device_from_measurement(y, gd0, gate_noise, drain_noise, sum_noise, quadrature_noise, weight):
    """M1's terms from one run of benches/model/device.sp; noise figures are A/rtHz as printed.

    sum_noise is |weight*i1 + i2| and quadrature_noise is |i2 - j*weight*i1|, so the
    correlation <i1 i2*> comes out of the two cross terms.
    """
    c11, c22 = gate_noise ** 2, drain_noise ** 2
    c12 = complex((sum_noise ** 2 - weight ** 2 * c11 - c22) / (2 * weight),
                  (quadrature_noise ** 2 - weight ** 2 * c11 - c22) / (2 * weight))
    return Device.from_measurement(y, gd0, c11, c22, c12)


@dataclass
class WidthFit:
    """Per-micron terms of one width against ln(density), density in uA/um."""

    fingers: int
    density: np.ndarray
    per_um: dict
    polynomials: dict

    @classmethod
    def fit(cls, fingers, points):
        """points: [(drain current in A, Device)], at least FIT_DEGREE + 3 of them."""
        if len(points) < FIT_DEGREE + 3:
            raise ModelError(f"{fingers} fingers: {len(points)} bias points, too few for a degree-{FIT_DEGREE} fit")
        width_um = fingers * FINGER_M * 1e6
        density = np.array([current / width_um * 1e6 for current, _ in points])
        per_um = {name: np.array([device.terms[name] / width_um for _, device in points]) for name in TERMS}
        polynomials = {}
        for name, values in per_um.items():
            polynomial = Polynomial.fit(np.log(density), values, FIT_DEGREE)
            scale = np.max(np.abs(values))
            residual = np.max(np.abs(polynomial(np.log(density)) - values)) / scale if scale else 0.0
            if not np.isfinite(residual) or residual > FIT_RESIDUAL:
                raise ModelError(f"{fingers} fingers: the fit of {name} per um misses by {residual:.1%} of its largest value "
                                 f"(bound {FIT_RESIDUAL:.0%}); the fit failed")
            polynomials[name] = polynomial
        return cls(fingers, density, per_um, polynomials)

    def at(self, density):
        return {name: float(polynomial(math.log(density))) for name, polynomial in self.polynomials.items()}


def width_disagreement(first, second, densities):
    """Largest relative difference of the checked terms of two widths, at equal densities."""
    worst = (0.0, "", 0.0)
    for density in densities:
        a, b = first.at(density), second.at(density)
        for name in CHECKED:
            scale = max(abs(a[name]), abs(b[name]))
            difference = abs(a[name] - b[name]) / scale if scale else 0.0
            if difference > worst[0]:
                worst = (difference, name, density)
    return worst


@dataclass
class DeviceModel:
    """M1's terms per micron against density, pooled over the fitted widths."""

    widths: list
    low: float
    high: float

    def device(self, current, fingers):
        width_um = fingers * FINGER_M * 1e6
        density = current / width_um * 1e6
        if not self.low * 0.999 <= density <= self.high * 1.001:
            raise ModelError(f"{density:.2f} uA/um is outside the fitted {self.low:.2f} to {self.high:.2f} uA/um")
        terms = [width.at(density) for width in self.widths]
        return Device({name: float(np.mean([term[name] for term in terms])) * width_um for name in TERMS})


def fit_device(runs):
    """runs: {fingers: [(current, Device)]}. Fits each width, checks agreement, returns the model and the worst disagreement."""
    widths = [WidthFit.fit(fingers, points) for fingers, points in sorted(runs.items())]
    if len(widths) != 2:
        raise ModelError(f"{len(widths)} widths fitted where the model needs two")
    low = max(min(width.density) for width in widths)
    high = min(max(width.density) for width in widths)
    if low >= high:
        raise ModelError("the two widths share no density range")
    disagreement = width_disagreement(*widths, np.geomspace(low, high, 15))
    if disagreement[0] > WIDTH_AGREEMENT:
        raise ModelError(f"{widths[0].fingers} and {widths[1].fingers} fingers disagree on {disagreement[1]} by "
                         f"{disagreement[0]:.1%} at {disagreement[2]:.1f} uA/um (bound {WIDTH_AGREEMENT:.0%})")
    return DeviceModel(widths, low, high), disagreement


# --- the LNA ---

@dataclass(frozen=True)
class Blocks:
    """What the block runs and the netlist give, at one corner."""

    temperature: float   # K, for the coils and capacitor losses
    current: float       # M1's drain current, A
    y_cdc: complex       # Cdc with the g_in-g1 wiring
    c_gin: float         # g_in to everything else, F
    c_p_wiring: float    # g1-s1 wiring, beside Cp
    c_gd_wiring: float   # g1-d1 wiring
    c_ds_wiring: float   # d1-s1 wiring
    c_s1: float          # s1 to everything else
    y_g1: complex        # the rest of g1: Rb, idle wake leg, power-down pull, wiring
    noise_g1: float      # their noise as a current at g1, A^2/Hz
    cascode: tuple       # (y11, y12, y21, y22) between d1 and d2, y22 with the tank and the buffer's input
    gain_out: complex    # rfout per volt at d2: buffer, Cc and the mixer gate
    noise_cascode: float # M2 and its gate bias, as a current from d1 to d2, A^2/Hz
    noise_d2: float      # tank and Ld, as a current into d2, A^2/Hz
    noise_out: float     # buffer and mixer, as a voltage at rfout, V^2/Hz


@dataclass(frozen=True)
class Design:
    fingers: int
    cp: float            # Cp, F (0 for the no-Cp arm)
    lg: float
    ls: float


@dataclass(frozen=True)
class Prediction:
    nf_db: float
    gain_db: float
    s11_db: float
    z_in: complex
    contributions: dict  # F - 1 by group


# predict()'s groups of F - 1, in words
GROUP_NAMES = {
    "coils": "Lg and Ls (coil loss)", "cdc": "Cdc", "g1_rest": "the rest at g1 (Rb, bias and wake leg)", "m1": "M1",
    "cascode": "M2 and its gate bias", "tank": "Ld and the load (Cd, Rq)", "buffer_and_mixer": "buffer and mixer pair",
}


def stamp(matrix, a, b, admittance):
    """A two-terminal admittance between nodes a and b (None is ground)."""
    for node in (a, b):
        if node is not None:
            matrix[node, node] += admittance
    if a is not None and b is not None:
        matrix[a, b] -= admittance
        matrix[b, a] -= admittance


def stamp_two_port(matrix, y, ports):
    """A Y-matrix between two ports, each a (plus, minus) pair of nodes."""
    for row, (row_plus, row_minus) in enumerate(ports):
        for column, (column_plus, column_minus) in enumerate(ports):
            for node, row_sign in ((row_plus, 1), (row_minus, -1)):
                for other, column_sign in ((column_plus, 1), (column_minus, -1)):
                    if node is not None and other is not None:
                        matrix[node, other] += row_sign * column_sign * y[row, column]


def stamp_terminals(matrix, y, nodes):
    """A Y-matrix whose reference terminal is ground."""
    for row, node in enumerate(nodes):
        for column, other in enumerate(nodes):
            matrix[node, other] += y[row, column]


def injection(a, b=None):
    """Unit current into node a, out of node b."""
    vector = np.zeros(len(NODES), complex)
    vector[a] += 1
    if b is not None:
        vector[b] -= 1
    return vector


def network(design, blocks, m1, source_ohms=SOURCE_OHMS):
    """Nodal admittance matrix of the LNA up to d2; source_ohms None leaves rfin open."""
    rfin, g_in, g1, s1, d1, d2 = range(len(NODES))
    matrix = np.zeros((len(NODES), len(NODES)), complex)
    if source_ohms is not None:
        stamp(matrix, rfin, None, 1 / source_ohms)
    stamp(matrix, rfin, g_in, coil(design.lg))
    stamp(matrix, g_in, None, 1j * OMEGA * blocks.c_gin)
    stamp(matrix, g_in, g1, blocks.y_cdc)
    stamp(matrix, g1, None, blocks.y_g1)
    stamp(matrix, g1, s1, 1j * OMEGA * (design.cp + blocks.c_p_wiring))
    stamp(matrix, g1, d1, 1j * OMEGA * blocks.c_gd_wiring)
    stamp(matrix, d1, s1, 1j * OMEGA * blocks.c_ds_wiring)
    stamp(matrix, s1, None, coil(design.ls) + 1j * OMEGA * blocks.c_s1)
    stamp_terminals(matrix, m1.y(), (g1, d1, s1))
    stamp_two_port(matrix, np.array(blocks.cascode).reshape(2, 2), ((d1, None), (d2, None)))
    return matrix


def predict(design, blocks, m1):
    """NF, gain and S11 of one design at DESIGN_HZ, with F - 1 by group."""
    rfin, g_in, g1, s1, d1, d2 = range(len(NODES))
    impedance = np.linalg.inv(network(design, blocks, m1))

    def at_output(current):
        return blocks.gain_out * (impedance @ current)[d2]

    source = at_output(injection(rfin))
    if abs(source) == 0:
        raise ModelError("no signal reaches the output")
    source_noise = abs(source) ** 2 * 4 * BOLTZMANN * T0_KELVIN / SOURCE_OHMS
    temperature = blocks.temperature

    # uncorrelated sources: (group, transfer to rfout, density)
    terms = [
        ("coils", at_output(injection(rfin, g_in)), thermal(coil(design.lg), temperature)),
        ("coils", at_output(injection(s1)), thermal(coil(design.ls), temperature)),
        ("cdc", at_output(injection(g_in, g1)), thermal(blocks.y_cdc, temperature)),
        ("g1_rest", at_output(injection(g1)), blocks.noise_g1),
        ("cascode", at_output(injection(d2, d1)), blocks.noise_cascode),
        ("tank", at_output(injection(d2)), blocks.noise_d2),
        ("buffer_and_mixer", 1.0, blocks.noise_out),
    ]
    groups = {"coils": 0.0, "cdc": 0.0, "g1_rest": 0.0, "m1": 0.0, "cascode": 0.0, "tank": 0.0, "buffer_and_mixer": 0.0}
    for group, transfer, density in terms:
        groups[group] += abs(transfer) ** 2 * density

    # M1's gate and drain noise, correlated
    gate = at_output(injection(g1, s1))
    drain = at_output(injection(d1, s1))
    correlation = m1.noise()
    groups["m1"] = (abs(gate) ** 2 * correlation[0, 0].real + abs(drain) ** 2 * correlation[1, 1].real
                    + 2 * (gate * drain.conjugate() * correlation[0, 1]).real)

    contributions = {group: value / source_noise for group, value in groups.items()}
    factor = 1 + sum(contributions.values())

    gain = abs(source / (impedance @ injection(rfin))[rfin])
    z_in = np.linalg.inv(network(design, blocks, m1, source_ohms=None))[rfin, rfin]
    reflection = (z_in - SOURCE_OHMS) / (z_in + SOURCE_OHMS)
    return Prediction(10 * math.log10(factor), 20 * math.log10(gain), 20 * math.log10(abs(reflection)),
                      z_in, contributions)


def input_impedance(design, blocks, m1):
    """Impedance into g_in, after Lg. With rfin open, Lg carries no current."""
    g_in = NODES.index("g_in")
    return np.linalg.inv(network(design, blocks, m1, source_ohms=None))[g_in, g_in]


def match(fingers, cp, blocks, devices, ls_range=(0.05e-9, 6e-9)):
    """Lg and Ls that make Zin 50 ohm at DESIGN_HZ, or None where no Ls does."""
    m1 = devices.device(blocks.current, fingers)

    def lg_for(ls):
        return -input_impedance(Design(fingers, cp, 1e-9, ls), blocks, m1).imag / OMEGA

    def excess(ls):
        z_gin = input_impedance(Design(fingers, cp, 1e-9, ls), blocks, m1)
        return COIL_OHMS_PER_HENRY * lg_for(ls) + z_gin.real - SOURCE_OHMS

    low, high = excess(ls_range[0]), excess(ls_range[1])
    if low * high > 0:
        return None
    ls = brentq(excess, *ls_range, xtol=1e-14)
    lg = lg_for(ls)
    if lg <= 0:
        return None
    return Design(fingers, cp, lg, ls)


def sweep(blocks, devices, fingers_grid, cp_grid):
    """NF over width and Cp at the corner's M1 current, each point matched with Lg and Ls."""
    rows = []
    for fingers in fingers_grid:
        for cp in cp_grid:
            design = match(fingers, cp, blocks, devices)
            if design is None:
                rows.append({"fingers": fingers, "cp": cp, "lg": math.nan, "ls": math.nan, "nf_db": math.nan,
                             "s11_db": math.nan, "gain_db": math.nan, "in_budget": False})
                continue
            result = predict(design, blocks, devices.device(blocks.current, fingers))
            rows.append({"fingers": fingers, "cp": cp, "lg": design.lg, "ls": design.ls, "nf_db": result.nf_db,
                         "s11_db": result.s11_db, "gain_db": result.gain_db,
                         "in_budget": design.lg + design.ls <= COIL_BUDGET_H * 1.0001})
    return rows


def best(rows, with_cp, fingers=None):
    """The lowest NF within the coil budget, with Cp (cp > 0) or without it, at any width or the one given."""
    candidates = [row for row in rows if row["in_budget"] and np.isfinite(row["nf_db"]) and (row["cp"] > 0) == with_cp
                  and fingers in (None, row["fingers"])]
    if not candidates:
        raise ModelError(f"no matched point within the {COIL_BUDGET_H * 1e9:g} nH coil budget "
                         f"{'with' if with_cp else 'without'} Cp")
    return min(candidates, key=lambda row: row["nf_db"])
