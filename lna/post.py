"""Raw-file reading, run folder and figure printing shared by the bench posts."""

import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np


class PostError(Exception):
    """Input that a post refuses rather than turn into a figure."""


class RawFile:
    """One plot of an ngspice ASCII raw file."""

    def __init__(self, path, plotname, names, types, values):
        self.path = path
        self.plotname = plotname
        self.names = names
        self.types = types
        self.values = values

    def vector(self, name):
        if name not in self.names:
            raise PostError(f"{self.path}: no vector {name}")
        return self.values[:, self.names.index(name)]


def read_raw(path):
    """Read an ngspice ASCII raw file (set filetype=ascii), refusing anything short of complete."""
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path}: no such file; the simulation wrote no data")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise PostError(f"{path}: empty file")

    header, marker, body = text.partition("\nValues:\n")
    if not marker:
        raise PostError(f"{path}: no 'Values:' section; not an ASCII raw file or cut short")
    fields = {}
    lines = header.splitlines()
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            variable_lines = lines[number + 1:]
            break
        key, colon, value = line.partition(":")
        if colon:
            fields[key.strip()] = value.strip()
    else:
        raise PostError(f"{path}: no 'Variables:' list")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        flags = fields["Flags"].split()
        plotname = fields["Plotname"]
    except (KeyError, ValueError):
        raise PostError(f"{path}: header lacks a readable variable count, point count, flags or plot name") from None
    if count < 2 or points < 1:
        raise PostError(f"{path}: {count} variables and {points} points; nothing to measure")

    names, types = [], []
    for line in variable_lines:
        columns = line.strip("\n").split("\t")
        if len(columns) < 4 or columns[1] != str(len(names)):
            raise PostError(f"{path}: unreadable variable line {line[:60]!r}")
        names.append(columns[2])
        types.append(columns[3])
    if len(names) != count:
        raise PostError(f"{path}: {len(names)} variables listed where the header says {count}")

    complex_data = "complex" in flags
    words = body.split()
    if len(words) != points * (count + 1):
        raise PostError(f"{path}: {len(words)} words of data where {points} points of {count} variables "
                             f"need {points * (count + 1)}; the file is cut short or garbled")

    # A file cut inside its last number still has every word, so only the newline shows the cut.
    if not body.endswith("\n"):
        raise PostError(f"{path}: no newline after the last number; the file is cut short")
    rows = np.array(words, dtype=object).reshape(points, count + 1)
    if any(index != str(point) for point, index in enumerate(rows[:, 0])):
        raise PostError(f"{path}: point numbers out of order; the file is garbled")
    try:
        if complex_data:
            values = np.array([[complex(*map(float, word.split(","))) for word in row] for row in rows[:, 1:]])
        else:
            values = rows[:, 1:].astype(float)
    except (TypeError, ValueError):
        raise PostError(f"{path}: unreadable number in the data; the file is garbled") from None
    if not np.all(np.isfinite(values)):
        raise PostError(f"{path}: the data hold nan or inf")
    return RawFile(path, plotname, names, types, values)


def read_record(path, columns):
    """Time and the named vectors of a transient raw file, refusing time that does not increase."""
    raw = read_raw(path)
    time = raw.vector("time")
    if np.any(np.diff(time) <= 0):
        raise PostError(f"{path}: time does not increase")
    return time, {name: raw.vector(name) for name in columns}


def spice_lines(text):
    """A SPICE file's lines in lower case, with '+' continuation lines joined to the line before."""
    lines = []
    for line in text.lower().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def number(text):
    """A SPICE number with its scale factor."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.e]+)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise PostError(f"cannot read the number {text!r}")
    return float(match[1]) * scale.get(match[2] or "", 1.0)


def parameters(words):
    return {key: value for key, _, value in (word.partition("=") for word in words if "=" in word)}


def subcircuit_words(text, cell):
    """The words of each element line inside one subcircuit of a SPICE file, comments left out."""
    found, inside = [], False
    for line in spice_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif words[0] == ".ends":
            inside = False
        elif inside:
            found.append(words)
    return found


def supply():
    """The run's supply in volts, which signoff gives a post in SIGNOFF_VDD."""
    if "SIGNOFF_VDD" not in os.environ:
        raise PostError("SIGNOFF_VDD is not set")
    return float(os.environ["SIGNOFF_VDD"])


def text_of(path, errors="strict"):
    """A file's text, refusing a file that is not there."""
    if not Path(path).is_file():
        raise PostError(f"{path}: no such file")
    return Path(path).read_text(errors=errors)


class Figures(dict):
    """The 'name = number' lines of a run's log, as report() and ngspice's .meas print them, each name once."""

    def __init__(self, path):
        super().__init__()
        self.path = Path(path)
        for name, text in re.findall(r"(?m)^[ \t]*(\w+)[ \t]*=[ \t]*(\S+)[ \t]*$", text_of(path, "replace")):
            try:
                value = float(text)
            except ValueError:
                continue
            if name in self:
                raise PostError(f"{path}: {name} is printed twice")
            if not math.isfinite(value):
                raise PostError(f"{path}: {name} = {text} is not a finite number")
            self[name] = value

    def __missing__(self, name):
        raise PostError(f"{self.path}: no figure {name}")

    def hold(self, measured, names, what, at=""):
        """Each named figure of a run's data against the one printed here; the figures, for more use."""
        for name in names:
            agree(measured[name], self[name], f"{what}: {name}{at}")
        return self


# report() prints six significant digits.
FIGURE_AGREEMENT = 1e-4


def agree(value, printed, what):
    if abs(value - printed) > FIGURE_AGREEMENT * max(1.0, abs(printed)):
        raise PostError(f"{what}: {value:.6g} from the data against {printed:.6g} printed by the run; "
                        "the files are not of one run")


def summary_of_run(folder, name):
    """The JSON summary that a post writes beside its log, its figures held to those the post printed."""
    summary = json.loads(text_of(Path(folder) / name))
    Figures(Path(folder) / "post.log").hold(summary["figures"], summary["figures"], folder)
    return summary


def deck_parameter(deck, name):
    """A .param of a run's deck, the last setting winning as in ngspice."""
    values = [word.partition("=")[2] for line in text_of(deck).splitlines()
              if line.lower().startswith(".param ") for word in line.split()[1:] if word.partition("=")[0] == name]
    if not values:
        raise PostError(f"{deck}: no .param {name}")
    return number(values[-1])


def kit_parameter(deck, library, name):
    """A .param of the kit's library section that a run's deck loads with .lib PATH SECTION."""
    loads = re.findall(rf"(?m)^\.lib\s+(\S*{re.escape(library)})\s+(\w+)\s*$", text_of(deck))
    if len(loads) != 1:
        raise PostError(f"{deck}: {len(loads)} .lib lines of {library} where one is expected")
    path, section = loads[0]
    match = re.search(rf"(?ims)^\.lib\s+{section}\s*$(.*?)^\.endl", text_of(path))
    values = re.findall(rf"(?m)^\s*\.param\s+{name}\s*=\s*(\S+)\s*$", match[1]) if match else []
    if len(values) != 1:
        raise PostError(f"{path}: no .param {name} in section {section}")
    return float(values[0])


def subcircuit_text(path, cell):
    """The lines of a subcircuit from .subckt to .ends as written, without comments and blank lines."""
    match = re.search(rf"(?ms)^\.subckt {re.escape(cell)} .*?^\.ends\b[^\n]*", text_of(path))
    if not match:
        raise PostError(f"{path}: no subcircuit {cell}")
    return "\n".join(line.strip() for line in match[0].splitlines() if line.strip() and not line.startswith("*"))


def report(program, compute):
    """Print compute(run folder) as 'name = value' lines, or exit non-zero with the reason."""
    try:
        figures = compute(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except PostError as error:
        sys.exit(f"{program}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def window_integral(time, signal, start, stop, frequency=0.0):
    """The integral of signal * exp(-j 2 pi f t) over [start, stop], on the simulator's own time points.

    A cubic spline through the points (uneven steps are fine) is integrated by four-point
    Gauss-Legendre quadrature on every step, with the window's ends as extra nodes.
    """
    if not time[0] <= start < stop <= time[-1]:
        raise PostError(f"the window {start * 1e9:.6g} to {stop * 1e9:.6g} ns lies outside the record "
                        f"({time[0] * 1e9:.6g} to {time[-1] * 1e9:.6g} ns)")
    if np.any(np.diff(time) <= 0):
        raise PostError("time does not increase")
    inside = np.flatnonzero((time > start) & (time < stop))
    if inside.size < 4:
        raise PostError(f"{inside.size} points between {start * 1e9:.6g} and {stop * 1e9:.6g} ns")
    near = slice(max(inside[0] - 2, 0), min(inside[-1] + 3, time.size))
    # imported here, so that scripts under $PYTHON_EXE, which has no scipy, can read SPICE text
    from scipy.interpolate import CubicSpline
    spline = CubicSpline(time[near], signal[near])
    nodes = np.concatenate([[start], time[inside], [stop]])
    step = np.diff(nodes)
    abscissae, weights = np.polynomial.legendre.leggauss(4)
    points = (nodes[:-1] + nodes[1:])[:, None] / 2 + step[:, None] / 2 * abscissae
    return np.sum(step[:, None] / 2 * weights * spline(points) * np.exp(-2j * np.pi * frequency * points))


def tone_phasor(time, signal, frequency, start, stop):
    """Complex peak amplitude of one tone over a window of whole periods."""
    periods = frequency * (stop - start)
    if periods < 1 or abs(periods - round(periods)) > 1e-6 * periods:
        raise PostError(f"{(stop - start) * 1e9:.6g} ns is not a whole number of periods of "
                        f"{frequency / 1e9:.6g} GHz")
    return 2 * window_integral(time, signal, start, stop, frequency) / (stop - start)


def window_mean(time, signal, start, stop):
    return window_integral(time, signal, start, stop).real / (stop - start)


def decibels(amplitude):
    return 20 * np.log10(max(abs(amplitude), 1e-30))


def available_dbm(peak_volts, ohms=50.0):
    """Available power of a source of this open-circuit peak amplitude, in dBm."""
    return 10 * np.log10(max(abs(peak_volts), 1e-30) ** 2 / (8 * ohms) / 1e-3)


# The tones move M1's mean current by well under 1% and vc by tens of uV at the linearity benches'
# settled levels, while a start away from the operating point moves them by far more, so these
# catch a failed operating point without tripping on rectification.
START_VC_TOLERANCE_V = 2e-3
START_LS_DROP_TOLERANCE = 0.02


def check_start(time, vc, ls_drop, start, stop):
    """vc and the DC drop across Ls at t = 0 against their means over a settled window.

    A failed operating point silently becomes a transient one, so a bench that starts from the
    enabled operating point compares its first point with where it settles.
    """
    vc_settled = window_mean(time, vc, start, stop)
    drop_settled = window_mean(time, ls_drop, start, stop)
    if abs(vc[0] - vc_settled) > START_VC_TOLERANCE_V:
        raise PostError(f"vc starts at {vc[0]:.4f} V and settles at {vc_settled:.4f} V; "
                        "the run did not start from the enabled operating point")
    if abs(ls_drop[0] - drop_settled) > START_LS_DROP_TOLERANCE * abs(drop_settled):
        raise PostError(f"the drop across Ls starts at {ls_drop[0] * 1e3:.3f} mV and settles at "
                        f"{drop_settled * 1e3:.3f} mV; the run did not start from the enabled operating point")
    return {"vc_start_v": float(vc[0]), "vc_settled_v": vc_settled,
            "ls_drop_start_mv": float(ls_drop[0]) * 1e3, "ls_drop_settled_mv": drop_settled * 1e3}
