"""Whole-LNA transistor runs at tt for the optima of the model's width and Cp sweep."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from lna import nf
from lna.model_bench import deck, netlist_facts
from lna.post import PostError, number, parameters, read_raw, text_of

ROOT = Path(__file__).resolve().parents[1]
HEADER = ("design", "M1 fingers", "Cp (pF)", "Lg (nH)", "Ls (nH)", "model NF (dB)", "transistor NF (dB)", "gain (dB)",
          "S11 at 2.44 GHz (dB)")


def unmerged(text):
    """The netlist with every instance of m copies written as m instances of one (layout/pex.py
    merges identical fingers), so that fingers can be taken away or added one at a time."""
    lines = []
    for line in text.split("\n"):
        match = re.search(r"(?i)\s+m=(\d+)\s*$", line)
        if not match or not line.lower().startswith("x"):
            lines.append(line)
            continue
        bare = line[:match.start()]
        lines += [re.sub(r"^(\S+)", rf"\1_{copy}", bare) for copy in range(int(match[1]))]
    return lines


def edit_core(text, cp, cp_drawn):
    """lna_core's lines with Cp of cp farads (none for 0), and where M1's instances are."""
    lines = unmerged(text)
    inside, m1, out = False, [], []
    for line in lines:
        words = line.lower().split()
        if words[:2] == [".subckt", "lna_core"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        if inside and words and words[0].startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            if nodes[-1] == "sg13_lv_nmos" and nodes[1] == "g1" and {nodes[0], nodes[2]} == {"d1", "s1"}:
                m1.append(len(out))
            elif nodes[-1] == "cap_cmim" and set(nodes[:2]) == {"g1", "s1"}:
                if cp == 0:
                    continue
                side = cp_drawn[0] * math.sqrt(cp / cp_drawn[1])
                line = re.sub(r"(?i)\bw=\S+", f"w={side:.3f}u", re.sub(r"(?i)\bl=\S+", f"l={side:.3f}u", line))
        out.append(line)
    return out, m1


def run(run_folder, spice_init, out, name, fingers, cp, lg, ls):
    run_folder, out = Path(run_folder).resolve(), (Path(out) / name).resolve()
    out.mkdir(parents=True, exist_ok=True)
    facts = netlist_facts(run_folder / "cells.spice")
    text = (run_folder / "cells.spice").read_text()
    lines, m1 = edit_core(text, cp, (facts["cp_sides"][0] * 1e6, cp_drawn_farads(run_folder)))
    per_instance = facts["fingers"] // len(m1)
    wanted = fingers // per_instance
    if wanted * per_instance != fingers:
        raise PostError(f"{fingers} fingers is not a whole number of M1's {per_instance}-finger instances")
    # Added fingers copy the most common M1 line, so on an extracted netlist their wiring is
    # not extracted; the datasheet says so beside the table.
    finger = max((lines[index] for index in m1), key=[lines[index] for index in m1].count)
    kept = m1[:wanted]
    extra = [re.sub(r"^(\S+)", rf"\1_extra{copy}", finger) for copy in range(max(0, wanted - len(m1)))]
    edited = [line for index, line in enumerate(lines) if index not in m1 or index in kept]
    position = edited.index(lines[kept[-1]]) + 1
    edited[position:position] = extra
    edited = scale_mb(edited, fingers / facts["fingers"])
    (out / "cells.spice").write_text("\n".join(edited))

    top = (ROOT / "design" / "lna.spice").read_text()
    for instance, value in (("xlg", lg), ("xls", ls)):
        top, count = re.subn(rf"(?m)^({instance} \S+ \S+ coil) l=\S+", rf"\1 l={value * 1e9:.4f}n", top)
        if count != 1:
            raise PostError(f"design/lna.spice: {count} lines of {instance} with a coil, expected one")
    (out / "lna.spice").write_text(top)

    text = deck("reference.sp", f"whole LNA at 2.44 GHz, {name}", {}, with_cells=True)
    text = text.replace('.include "$SIGNOFF_HEADER"', f'.include "{run_folder / "header.spice"}"')
    text = text.replace('.include "$SIGNOFF_NETLIST"', f'.include "{out / "cells.spice"}"')
    text = text.replace(f".include {ROOT}/design/lna.spice", f".include {out / 'lna.spice'}")
    (out / "reference.sp").write_text(os.path.expandvars(text))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(Path(spice_init).resolve()))
    result = subprocess.run(["ngspice", "-b", "reference.sp"], cwd=out, capture_output=True, text=True,
                            env=environment, timeout=600)
    (out / "reference.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise PostError(f"{out}/reference.log: ngspice failed")
    ac, noise = read_raw(out / "reference_ac.raw"), read_raw(out / "reference_noise.raw")
    figures = nf.measure(ac, noise, nf.subcircuit_devices(out / "cells.spice", "lna_core"))
    source, pin = ac.vector("v(src)")[0], ac.vector("v(rfin)")[0]
    figures["s11_db"] = 20 * math.log10(abs(2 * pin / source - 1))
    return figures


def cp_drawn_farads(run_folder):
    return float(re.search(r"(?m)^cp_f\s*=\s*(\S+)", (run_folder / "caps.log").read_text())[1])


def scale_mb(lines, factor):
    """MB follows M1's width, so M1 stays at 2 mA."""
    out, count = [], 0
    for line in lines:
        words = line.lower().split()
        nodes = [word for word in words[1:] if "=" not in word]
        if words and words[0].startswith("x") and len(nodes) > 3 and nodes[-1] == "sg13_lv_nmos" and nodes[:2] == ["nb", "iref"]:
            width = number(parameters(words)["w"])
            line = re.sub(r"(?i)\bw=\S+", f"w={width * factor * 1e6:.4f}u", line)
            count += 1
        out.append(line)
    if count == 0:
        raise PostError("no MB (sg13_lv_nmos from nb with its gate on iref) in lna_core")
    return out


def read_table(path, summary):
    """main()'s table as its text and {design: figures}, held to the model NF of the built design in summary,
    the run's model.json."""
    lines = [line for line in text_of(path).splitlines() if line.strip()]
    cells = [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in lines]
    if len(cells) < 2 or cells[0] != list(HEADER) or not set("".join(cells[1])) <= set("-"):
        raise PostError(f"{path}: not the table that lna/optima.py writes")
    rows = {}
    for row in cells[2:]:
        if len(row) != len(HEADER):
            raise PostError(f"{path}: a row of {len(row)} cells")
        try:
            rows[row[0]] = [float(value) for value in row[1:]]
        except ValueError:
            raise PostError(f"{path}: an unreadable number in the row {row[0]}") from None
    if "built" not in rows or len(rows) < 2:
        raise PostError(f"{path}: the rows are {', '.join(rows) or 'none'}; the built design and an optimum are expected")
    built = summary["figures"]["model_nf_db"]
    if abs(rows["built"][4] - built) > 0.006:
        raise PostError(f"{path}: model NF {rows['built'][4]:.2f} dB of the built design against {built:.2f} dB "
                        "in the run's model.json; the table is of another run, so run lna.optima again")
    return "\n".join(lines), rows


def main(run_folder, spice_init, out):
    summary = json.loads((Path(run_folder) / "model.json").read_text())
    built = summary["design"]
    cases = [("built", built["fingers"], built["cp"], built["lg"], built["ls"], summary["figures"]["model_nf_db"])]
    for arm, name in (("with_cp", "best with Cp"), ("without_cp", "best without Cp"),
                      ("with_cp_at_drawn_width", "best with Cp at the drawn width")):
        row = summary["optima"][arm]
        cases.append((name, row["fingers"], row["cp"], row["lg"], row["ls"], row["nf_db"]))
    lines = ["| " + " | ".join(HEADER) + " |", "|" + "---|" * len(HEADER)]
    for name, fingers, cp, lg, ls, model_nf in cases:
        figures = run(run_folder, spice_init, out, name.replace(" ", "_"), fingers, cp, lg, ls)
        lines.append(f"| {name} | {fingers} | {cp * 1e12:.3f} | {lg * 1e9:.3f} | {ls * 1e9:.3f} | {model_nf:.2f} | "
                     f"{figures['nf_db']:.2f} | {figures['gain_db']:.2f} | {figures['s11_db']:.1f} |")
    table = "\n".join(lines) + "\n"
    (Path(out) / "optima.md").write_text(table)
    print(table, end="")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: python -m lna.optima RUN_FOLDER SPICE_INIT_FOLDER OUT_FOLDER")
    try:
        main(*sys.argv[1:])
    except (PostError, OSError, KeyError) as error:
        sys.exit(f"lna.optima: {error}")
