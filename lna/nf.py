"""Noise figure, gain and noise breakdown at 2.44 GHz from the noise bench's raw files."""

import fnmatch
import math
import sys

import numpy as np

from lna.post import PostError, read_raw, report

BOLTZMANN = 1.380649e-23
T0_KELVIN = 290.0
SOURCE_OHMS = 50.0
DESIGN_HZ = 2.44e9
GRID_TOLERANCE_HZ = 1e3
GAIN_AGREEMENT = 0.01
SUM_AGREEMENT = 0.01

AC_FILE = "noise_ac.raw"
NOISE_FILE = "noise_spectra.raw"
AC_VECTORS = ("v(src)", "v(rfin)", "v(rfout)")

# F-1 groups, by instance path. A device belongs to the first group whose
# pattern matches its path or one of the path's parents.
GROUPS = (
    ("f1_coils", ("xdut.xlg", "xdut.xls")),
    ("f1_rb", ("xdut.xcore.xrb", "xdut.xcore.xrb_*")),
    ("f1_m1", ("xdut.xcore.xm1", "xdut.xcore.xm1_*")),
    ("f1_tank", ("xdut.xload", "xdut.xld")),
    ("f1_m2_buffer_mixer", ("xdut.xcore.xm2", "xdut.xcore.xm2_*", "xdut.xbuffer", "xmix")),
)
OTHER_GROUP = "f1_other"


class NoiseDataError(PostError):
    pass


def design_point(raw, frequency=DESIGN_HZ):
    scale = raw.values[:, 0].real
    nearest = int(np.argmin(np.abs(scale - frequency)))
    if abs(scale[nearest] - frequency) > GRID_TOLERANCE_HZ:
        raise NoiseDataError(f"{raw.path}: no point at {frequency / 1e9:g} GHz (nearest {scale[nearest] / 1e9:g} GHz)")
    return nearest


def device_totals(raw):
    """Output noise density vectors of whole devices, leaving out their single generators."""
    contributions = [name for name in raw.names if name.startswith("onoise_") and name != "onoise_spectrum"]
    generators = {name for name in contributions
                  if any(other != name and name.startswith(other + "_") for other in contributions)}
    return [name for name in contributions if name not in generators]


def instance_path(vector):
    """'onoise_n.xdut.xcore.xm1.nsg13_lv_nmos' -> 'xdut.xcore.xm1'; a top-level device -> ''."""
    parts = vector[len("onoise_"):].split(".")
    return ".".join(parts[1:-1])


def group_of(path):
    parents = path.split(".")
    for figure, patterns in GROUPS:
        for depth in range(len(parents), 0, -1):
            prefix = ".".join(parents[:depth])
            if any(fnmatch.fnmatchcase(prefix, pattern) for pattern in patterns):
                return figure
    return OTHER_GROUP


def measure(ac, noise):
    if not np.iscomplexobj(ac.values):
        raise NoiseDataError(f"{ac.path}: the ac file holds real data; expected an AC analysis")
    for name in ("inoise_spectrum", "onoise_spectrum"):
        if name not in noise.names:
            raise NoiseDataError(f"{noise.path}: no vector {name}; expected the noise1 plot of a .noise run")
    ac_index, noise_index = design_point(ac), design_point(noise)

    source, pin, output = (ac.vector(name)[ac_index] for name in AC_VECTORS)
    if abs(source) == 0 or abs(pin) == 0:
        raise NoiseDataError(f"{ac.path}: zero drive at the source or the input pin")
    gain = abs(output / source)
    if gain == 0:
        raise NoiseDataError(f"{ac.path}: no signal at the output")

    onoise = noise.vector("onoise_spectrum")[noise_index]
    inoise = noise.vector("inoise_spectrum")[noise_index]
    if onoise <= 0 or inoise <= 0:
        raise NoiseDataError(f"{noise.path}: output or input noise is not positive")
    noise_gain = onoise / inoise
    if abs(noise_gain / gain - 1) > GAIN_AGREEMENT:
        raise NoiseDataError(f"source-to-output gain {gain:.5g} from {ac.path} and {noise_gain:.5g} from "
                             f"{noise.path} differ by more than {GAIN_AGREEMENT:.0%}; the files are not of one run")

    source_term = 4 * BOLTZMANN * T0_KELVIN * SOURCE_OHMS * gain ** 2
    factor = 1 + onoise ** 2 / source_term
    figures = {
        "nf_db": 10 * math.log10(factor),
        "gain_db": 20 * math.log10(abs(output / pin)),
    }

    groups = {}
    for name in device_totals(noise):
        density = noise.vector(name)[noise_index]
        if density < 0:
            raise NoiseDataError(f"{noise.path}: {name} is negative")
        figure = group_of(instance_path(name))
        groups[figure] = groups.get(figure, 0.0) + density ** 2
    total = sum(groups.values())
    if abs(total / onoise ** 2 - 1) > SUM_AGREEMENT:
        raise NoiseDataError(f"{noise.path}: the devices' contributions add up to {total:.4g} V^2/Hz against "
                             f"{onoise ** 2:.4g} in total; the contribution vectors are incomplete")
    for figure in [name for name, _ in GROUPS] + [OTHER_GROUP]:
        if figure in groups:
            figures[figure] = groups[figure] / source_term
    return figures


def figures_of_run(folder):
    figures = measure(read_raw(folder / AC_FILE), read_raw(folder / NOISE_FILE))
    for name, _ in GROUPS:
        if name not in figures:
            print(f"lna.nf: no device falls in {name}", file=sys.stderr)
    return figures


if __name__ == "__main__":
    report("lna.nf", figures_of_run)
