"""Raw-file reading, run folder and figure printing shared by the bench posts."""

import os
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


def spice_lines(text):
    """A SPICE file's lines in lower case, with '+' continuation lines joined to the line before."""
    lines = []
    for line in text.lower().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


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


def report(program, compute):
    """Print compute(run folder) as 'name = value' lines, or exit non-zero with the reason."""
    try:
        figures = compute(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except PostError as error:
        sys.exit(f"{program}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
