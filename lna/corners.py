"""Worst value of each specification row over the corners of a sign-off run."""

import argparse
import collections
import csv
import dataclasses
import math
import sys
import tomllib
from pathlib import Path

from lna.post import PostError, spice_lines, subcircuit_text

ROOT = Path(__file__).resolve().parents[1]
HEADER = ["row", "where", "value", "unit", "netlist"]
MODEL_BENCH = "model"


class ValuesError(PostError):
    """A values file or configuration that cannot be read as a whole."""


@dataclasses.dataclass(frozen=True)
class Record:
    row: str
    where: str
    value: float
    unit: str
    netlist: str


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    figure: str
    min: float | None
    max: float | None
    unit: str
    corners: tuple
    samples: int
    stretch: bool
    source: str | None

    @property
    def bench(self):
        return self.figure.partition(".")[0]

    def margin(self, value):
        """Distance inside the nearer limit (negative beyond it) and that limit's kind."""
        margins = []
        if self.min is not None:
            margins.append((value - self.min, "min"))
        if self.max is not None:
            margins.append((self.max - value, "max"))
        return min(margins)


@dataclasses.dataclass(frozen=True)
class Worst:
    row: str
    value: float
    where: str
    unit: str
    source: str
    limit: str
    bar: float


# values.csv

def read_values(path):
    """Records of a values.csv, refusing a file that is missing, empty, garbled or cut short."""
    path = Path(path)
    if not path.is_file():
        raise ValuesError(f"{path}: no such file; the run wrote no values")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise ValuesError(f"{path}: empty file")

    # csv accepts a last line without its line end, so a file cut inside a number would pass.
    if not text.endswith("\n"):
        raise ValuesError(f"{path}: no line end after the last line; the file is cut short")
    lines = list(csv.reader(text.splitlines()))
    if lines[0] != HEADER:
        raise ValuesError(f"{path}: header {','.join(lines[0])!r} where {','.join(HEADER)!r} is expected")
    if len(lines) == 1:
        raise ValuesError(f"{path}: a header and no values")

    records = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise ValuesError(f"{path}:{number}: {len(fields)} fields where {len(HEADER)} are expected")
        row, where, value, unit, netlist = fields
        try:
            value = float(value)
        except ValueError:
            raise ValuesError(f"{path}:{number}: value {value!r} of row {row} is not a number") from None
        if not math.isfinite(value):
            raise ValuesError(f"{path}:{number}: value {value} of row {row} is not a finite number")
        if not row or not where:
            raise ValuesError(f"{path}:{number}: a line without its row or corner")
        records.append(Record(row, where, value, unit, netlist))
    return records


# configuration

def load_configuration(config_path, root=ROOT):
    """[[spec]], [[bench]], [[cell]] and [[corner]] entries and [library] tables of a configuration and every file
    it includes."""
    tables = {"spec": [], "bench": [], "cell": [], "corner": [], "library": []}
    read = set()

    def load(path, chain):
        path = path.resolve()
        if path in chain:
            raise ValuesError(f"{path}: included by itself through {' -> '.join(map(str, chain))}")

        # a file included twice over two paths counts once
        if path in read:
            return
        read.add(path)
        try:
            entries = tomllib.loads(path.read_text())
        except OSError:
            raise ValuesError(f"{path}: no such configuration file") from None
        except tomllib.TOMLDecodeError as error:
            raise ValuesError(f"{path}: {error}") from None
        included = entries.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            load(Path(root) / name, chain + [path])
        for key, found in tables.items():
            entry = entries.get(key, [])
            found += [entry] if isinstance(entry, dict) else entry

    load(Path(config_path), [])
    return tables


def subcircuits_reached(deck, root=ROOT):
    """Lower-case names of every subcircuit a deck instantiates, directly or inside the project's own includes."""
    deck = Path(root) / deck
    bodies, top, seen = {}, set(), set()

    def read(path):
        if path in seen:
            return
        seen.add(path)
        try:
            lines = spice_lines(path.read_text())
        except OSError:
            raise ValuesError(f"{path}: no such deck or include") from None
        inside = None
        for line in lines:
            words = line.split()
            if not words:
                continue
            if words[0] in (".include", ".inc") and len(words) > 1:
                name = words[1].strip("'\"")

                # the kit's files come through $PDK_ROOT and hold no cell of ours
                if "$" not in name:
                    read((path.parent / name).resolve())
            elif words[0] == ".subckt" and len(words) > 1:
                inside = words[1]
                bodies.setdefault(inside, set())
            elif words[0] == ".ends":
                inside = None
            elif words[0].startswith("x"):
                model = [word for word in words[1:] if "=" not in word][-1:]
                (bodies[inside] if inside else top).update(model)

    read(deck.resolve())
    reached, waiting = set(), list(top)
    while waiting:
        name = waiting.pop()
        if name not in reached:
            reached.add(name)
            waiting += bodies.get(name, ())
    return reached


def read_rows(config_path, root=ROOT):
    """{row name: Row} of a configuration and the files it includes, each with the source of its figure.

    The source is not in values.csv. Its netlist column says 'schematic' whenever any cell of the
    bench is still a schematic, and every bench of the amplifier holds one (the mixer pair, the next
    stage's input, is never drawn), so the column reads 'schematic' whether or not the drawn blocks
    were extracted. We take the source from the configuration instead:

    - 'model': the figure belongs to the bench named model (the Python two-port model).
    - 'extracted': the bench's deck reaches a cell that the configuration gives a layout, in its
      [[cell]] entry or through [library] layout for the library's cells, which `signoff run`
      extracts. The bench's other cells stay schematics.
    - 'schematic': the bench's deck reaches no drawn cell.

    This holds for folders made by `signoff run`. A folder from `signoff sim --schematic` looks the
    same in values.csv and would be labelled wrongly.
    """
    tables = load_configuration(config_path, root)
    decks = {entry.get("name"): entry.get("deck") for entry in tables["bench"]}
    drawn = {entry["name"].lower() for entry in tables["cell"] if entry.get("layout") and "name" in entry}
    for library in tables["library"]:
        if library.get("layout"):
            drawn |= {name.lower() for name in library.get("cells", [])}

    sources = {}
    for bench, deck in decks.items():
        if deck:
            sources[bench] = "extracted" if subcircuits_reached(deck, root) & drawn else "schematic"
    sources[MODEL_BENCH] = "model"

    rows = {}
    for entry in tables["spec"]:
        name = entry.get("name")
        if not name or name in rows:
            raise ValuesError(f"{config_path}: a [[spec]] row without a name of its own ({name!r})")
        figure = entry.get("figure", "")
        rows[name] = Row(name=name, figure=figure, min=entry.get("min"), max=entry.get("max"),
                         unit=entry.get("unit", ""), corners=tuple(entry.get("corners", ())),
                         samples=entry.get("samples", 0), stretch=entry.get("stretch", False),
                         source=sources.get(figure.partition(".")[0]))
    if not rows:
        raise ValuesError(f"{config_path}: no [[spec]] rows")
    return rows


# worst over corners

def worst_of_corners(records, rows, expected=None):
    """{row name: Worst} for every row with a limit and values, in the configuration's order.

    The worst is the highest value of a max row and the lowest of a min row. A row with both
    limits takes the value with the least margin to either one, and Worst.limit says which.
    Every row of the configuration must have a value, or only the rows named in expected when it
    is given. A row without a limit has no worst and is left out.
    """
    by_row = {}
    for record in records:
        if record.row not in rows:
            raise ValuesError(f"values for row {record.row}, which the configuration does not hold")
        row = rows[record.row]
        if record.unit != row.unit:
            raise ValuesError(f"row {row.name} is in {row.unit or 'no unit'} but a value at {record.where} is in "
                              f"{record.unit or 'no unit'}; the values are not of this configuration")
        by_row.setdefault(record.row, []).append(record)

    required = list(rows) if expected is None else list(expected)
    unknown = [name for name in required if name not in rows]
    if unknown:
        raise ValuesError(f"expected rows {', '.join(unknown)} are not in the configuration")
    missing = [name for name in required if name not in by_row]
    if missing:
        raise ValuesError(f"rows {', '.join(missing)} have no value")

    worst = {}
    for name, row in rows.items():
        found = by_row.get(name)
        if not found or row.min is None and row.max is None:
            continue
        if row.source is None:
            raise ValuesError(f"row {name} has values, but its bench {row.bench} is not in the configuration")

        # ties go to the first corner by name, so the order of the file does not matter
        record = min(found, key=lambda one: (row.margin(one.value)[0], one.where))
        limit = row.margin(record.value)[1]
        worst[name] = Worst(row=name, value=record.value, where=record.where, unit=row.unit, source=row.source,
                            limit=limit, bar=row.min if limit == "min" else row.max)
    return worst


def read_run(run, config_path, root=ROOT, expected=None):
    """A sign-off run's records, the rows of its configuration, and each row's worst value."""
    records = read_values(Path(run) / "spec" / "values.csv")
    rows = read_rows(config_path, root)
    return records, rows, worst_of_corners(records, rows, expected)


def corners_of(records, row, first="tt"):
    """The places a row has values at, the first corner ahead of the others by name."""
    return sorted({record.where for record in records if record.row == row}, key=lambda where: (where != first, where))


def values_at(records, row, places, run):
    """{place: value} of one row, exactly one value at each place."""
    found = {where: [record.value for record in records if (record.row, record.where) == (row, where)]
             for where in places}
    for where, values in found.items():
        if len(values) != 1:
            raise ValuesError(f"{run}: {len(values)} values of row {row} at {where} where one is expected")
    return {where: values[0] for where, values in found.items()}


def extracted_blocks(run, cells):
    """True when a run simulated every one of the drawn cells extracted, False when none.

    signoff names a schematic netlist CELL.schematic.spice in the run's netlists folder. This tells
    a folder of `signoff sim --schematic` from one of `signoff run`, which values.csv and read_rows()
    cannot. A run with some of the cells extracted is refused.
    """
    netlists = Path(run) / "netlists"
    if not netlists.is_dir():
        raise ValuesError(f"{netlists}: no such folder")
    schematic = {cell for cell in cells if (netlists / f"{cell}.schematic.spice").is_file()}
    if schematic and schematic != set(cells):
        raise ValuesError(f"{run}: {', '.join(sorted(schematic))} simulated as schematics and the other drawn "
                          "blocks extracted; the datasheet takes a full `signoff run`")
    for cell in [] if schematic else cells:
        if not (netlists / f"{cell}.spice").is_file():
            raise ValuesError(f"{netlists / cell}.spice: no such file")
    return not schematic


def same_design(reference, run, top="lna"):
    """Two runs, each (run folder, bench folder of it), simulated the same netlists and the same top-level
    subcircuit in the bench's deck."""
    def files(folder):
        folder = Path(folder) / "netlists"
        if not folder.is_dir():
            raise ValuesError(f"{folder}: no such folder")
        return {path.relative_to(folder): path.read_bytes() for path in sorted(folder.rglob("*")) if path.is_file()}

    ours, theirs = files(reference[0]), files(run[0])
    differing = sorted(str(name) for name in set(ours) | set(theirs) if ours.get(name) != theirs.get(name))
    if subcircuit_text(reference[1] / "run.sp", top) != subcircuit_text(run[1] / "run.sp", top):
        differing.append(f"the subcircuit {top}")
    if differing:
        raise ValuesError(f"{run[0]} and {reference[0]} were run on different designs ({', '.join(differing)} "
                          "differ)")


def bench_folder(run, bench, corner):
    """The one folder of a bench at a corner in a run, where signoff adds any `at` setting to the corner's name
    (as in tt_wake_on_0.0)."""
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        raise ValuesError(f"{folder}: no such folder")
    found = [path for path in folder.iterdir() if path.is_dir() and (path.name == corner or path.name.startswith(f"{corner}_"))]
    if len(found) != 1:
        raise ValuesError(f"{folder}: {len(found)} run folders where one at {corner} is expected")
    return found[0]


def table(worst):
    lines = [("Row", "Limit", "Worst", "Unit", "Where", "Source")]
    for item in worst.values():
        bar = f"{'>=' if item.limit == 'min' else '<='} {item.bar:g}"
        lines.append((item.row, bar, f"{item.value:.5g}", item.unit, item.where, item.source))
    widths = [max(len(line[column]) for line in lines) for column in range(len(lines[0]))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines)


# the results table of the README and the datasheet

FORMATS = {"dB": "{:.2f}", "ns": "{:.1f}", "mW": "{:.2f}", "uA": "{:.2f}", "GHz": "{:.3f}", "dBm": "{:.1f}"}
ResultLine = collections.namedtuple("ResultLine", "label limit typical worst source")


def markdown(headings, lines):
    """A Markdown table of text cells."""
    def cells(line):
        return "|" + "|".join(f" {cell} " if cell else " " for cell in line) + "|"
    return "\n".join([cells(headings), "|" + "---|" * len(headings)] + [cells(line) for line in lines])


def quantity(value, unit):
    text = FORMATS.get(unit, "{:.4g}").format(value)
    return f"{text} {unit}" if unit else text


def limit_text(row):
    parts = [f"{word} {bound:g}" for word, bound in (("at least", row.min), ("at most", row.max)) if bound is not None]
    return " and ".join(parts) + (f" {row.unit}" if row.unit else "")


def result_lines(records, rows, worst, labels, typical="tt"):
    """A ResultLine for each row with a limit: the rows that labels names first, in its order and with its
    labels, then the others in the configuration's order. The typical cell gives the value at the typical corner (with
    the row's own parameters, if it has any), or the span of its mismatch samples where the row runs only those."""
    lines = []
    for name in [name for name in labels if name in rows] + [name for name in rows if name not in labels]:
        row, item = rows[name], worst.get(name)
        if item is None and (row.min, row.max) != (None, None):
            raise ValuesError(f"row {name} has no worst value")
        if item is None:
            continue
        # a row run at its own parameters (at = {lowgain = 1}) has its typical value at "tt lowgain=1"
        at_typical = [record.value for record in records if record.row == name
                      and record.where.split(" ")[0] == typical and " sample " not in f"{record.where} "]
        samples = [record.value for record in records if record.row == name and record.where.startswith(f"{typical} sample ")]
        if len(at_typical) > 1:
            raise ValuesError(f"row {name} has {len(at_typical)} values at {typical}")
        typical_text = (quantity(at_typical[0], row.unit) if at_typical else "not run" if not samples else
                        f"{FORMATS.get(row.unit, '{:.4g}').format(min(samples))} to {quantity(max(samples), row.unit)}")
        label = ("Stretch: " if row.stretch else "") + labels.get(name, name)
        label += f", {row.samples} mismatch samples" if row.samples else ""
        lines.append(ResultLine(label, limit_text(row), typical_text, f"{quantity(item.value, row.unit)} ({item.where})",
                                item.source))
    return lines


def main(arguments=None, root=ROOT):
    parser = argparse.ArgumentParser(prog="lna.corners", description="Worst value of each row over a sign-off run's corners.")
    parser.add_argument("run", type=Path, help="a run folder, such as build/signoff/lna")
    parser.add_argument("--config", type=Path, help="configuration (default signoff/NAME.toml, NAME the run folder's)")
    parser.add_argument("--rows", help="the rows expected to have values, with commas between them (default every row)")
    options = parser.parse_args(arguments)

    config = options.config or root / "signoff" / f"{options.run.name}.toml"
    expected = [name.strip() for name in options.rows.split(",") if name.strip()] if options.rows else None
    try:
        _, _, worst = read_run(options.run, config, root, expected)
    except PostError as error:
        sys.exit(f"lna.corners: {error}")
    print(table(worst))


if __name__ == "__main__":
    main()
