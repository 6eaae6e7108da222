"""Magic's extraction of a drawn block, with its identical parallel transistors as one instance each.

A drawn transistor is many 4 um fingers, and Magic writes each finger as its own instance:
lna_core and lna_buffer give 411 of them, and evaluating them is nearly all of a transient's
time. Fingers with the same gate, bulk, model, w and l, the same pair of drain and source nets
and the same areas and perimeters on each of those nets carry the same currents, so one
instance with m = their count gives the same circuit. A finger written source first is the same
finger turned round: PSP is symmetric in drain and source, and the kit's parameters keep its
junctions symmetric too (swjunasym = 0 in sg13g2_moslv_parm.lib), so each finger is written with
the lower-sorting net of the pair first, its areas and perimeters swapped with its nets. Nothing
else changes: edge fingers with other areas, capacitors and resistors stay as Magic wrote them,
and the kit's models scale mismatch with m (sqrt(m*l*w)).

    python layout/pex.py MAGIC.spice OUT.spice
"""

import argparse
import sys
from pathlib import Path

MERGED_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


class PexError(Exception):
    pass


def logical_lines(text):
    """The file's lines, with '+' continuation lines joined to the line before."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise PexError("a continuation line opens the file")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def transistor_key(line):
    """The line without its instance name, for a transistor of a merged model; None otherwise."""
    words = line.split()
    if not words or words[0][0].lower() != "x":
        return None
    nodes = [word for word in words[1:] if "=" not in word]
    if not any(node.lower() in MERGED_MODELS for node in nodes):
        return None
    if len(nodes) != 5 or nodes[4].lower() not in MERGED_MODELS:
        raise PexError(f"an unreadable transistor line: {line}")
    if any(word.lower().startswith("m=") for word in words):
        raise PexError(f"a transistor already has a multiplier: {line}")
    values = [word.split("=", 1) for word in words[6:]]
    if len(words) != 6 + len(values) or any(len(pair) != 2 for pair in values):
        raise PexError(f"an unreadable transistor line: {line}")
    drain, gate, source, bulk, model = nodes
    if source < drain:
        drain, source = source, drain
        given = {key.lower(): value for key, value in values}
        turned = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
        values = [[key, given.get(turned.get(key.lower()), value)] for key, value in values]
    return " ".join([drain, gate, source, bulk, model] + [f"{key}={value}" for key, value in values])


def merge(text):
    """The netlist with each subcircuit's identical transistors as one instance with m; and the counts."""
    out, groups, order, inside = [], {}, [], False
    before = after = 0

    def flush():
        nonlocal after
        for key in order:
            name, count = groups[key]
            out.append(f"{name} {key}" + (f" m={count}" if count > 1 else ""))
            after += 1
        groups.clear()
        order.clear()

    for line in logical_lines(text):
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            inside = True
        elif word == ".ends":
            if not inside:
                raise PexError(".ends without .subckt")
            flush()
            inside = False
            out.append(line)
            continue
        key = transistor_key(line)
        if key is None:
            out.append(line)
            continue
        if not inside:
            raise PexError(f"a transistor outside a subcircuit: {line}")
        before += 1
        if key in groups:
            groups[key] = (groups[key][0], groups[key][1] + 1)
        else:
            groups[key] = (line.split()[0], 1)
            order.append(key)
    if inside:
        raise PexError("a subcircuit without .ends")
    return "\n".join(out) + "\n", before, after


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("magic", type=Path, help="the netlist that `signoff extract` wrote")
    parser.add_argument("out", type=Path)
    args = parser.parse_args(argv)
    try:
        text, before, after = merge(args.magic.read_text())
    except (OSError, PexError) as error:
        print(f"pex: {args.magic}: {error}", file=sys.stderr)
        return 1
    if before == 0:
        print(f"pex: {args.magic}: no transistors", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(f"* {args.out.stem}: written by layout/pex.py from Magic's extraction;"
                        f" {before} transistor instances as {after}\n" + text)
    print(f"pex: {args.out}: {before} transistor instances as {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
