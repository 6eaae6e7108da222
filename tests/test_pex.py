"""layout/pex.py: identical parallel transistors of Magic's extraction as one instance with m."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from spice_runs import kit_header, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import pex  # noqa: E402

FINGER = "d1 g1 s1 vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0"
EDGE = "d1 g1 s1 vss sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0"
TURNED = "s1 g1 d1 vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0"
BUFFER = "src d2 vdd vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0"

NETLIST = f"""* lna_core, extracted by Magic
.subckt lna_core g_in s1 d2 vss
X0 {FINGER}
X1 {TURNED}
X2 {FINGER}
X3 {EDGE}
X4 g1 s1 cap_cmim l=7u w=7u
X5 {FINGER}
X6 g1 s1 cap_cmim l=7u w=7u
C0 g1 s1 2.1e-15
.ends
.subckt lna_buffer d2 src vss
X0 {BUFFER}
X1 {BUFFER}
X2 {FINGER}
.ends
"""


def instances(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def test_identical_fingers_become_one_instance():
    text, before, after = pex.merge(NETLIST)
    assert (before, after) == (8, 4)
    lines = instances(text)
    assert f"X0 {FINGER} m=4" in lines
    assert f"X3 {EDGE}" in lines


def test_a_turned_finger_is_written_with_its_areas_swapped():
    turned_edge = "s1 g1 d1 vss sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0"
    text, _, _ = pex.merge(NETLIST.replace(f"X5 {FINGER}", f"X5 {turned_edge}"))
    assert f"X3 {EDGE} m=2" in instances(text)


def test_fingers_with_other_areas_on_their_nets_stay_apart():
    other = "s1 g1 d1 vss sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0"
    text, _, after = pex.merge(NETLIST.replace(f"X5 {FINGER}", f"X5 {other}"))
    assert after == 5
    assert "X5 d1 g1 s1 vss sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u" in text


def test_count_of_fingers_is_kept():
    text, _, _ = pex.merge(NETLIST)
    count = 0
    for line in instances(text):
        if "sg13_lv" in line:
            words = dict(word.split("=") for word in line.split() if "=" in word)
            count += int(words.get("m", 1))
    assert count == 8


def test_only_fingers_of_one_subcircuit_merge():
    text, _, _ = pex.merge(NETLIST)
    buffer = text.split(".subckt lna_buffer")[1]
    assert f"X0 {BUFFER} m=2" in buffer
    assert f"X2 {FINGER}" in buffer


def test_capacitors_and_resistors_stay_as_written():
    text, _, _ = pex.merge(NETLIST)
    assert text.count("cap_cmim l=7u w=7u") == 2
    assert "C0 g1 s1 2.1e-15" in text


def test_continuation_lines_are_joined():
    split = NETLIST.replace(f"X2 {FINGER}", "X2 d1 g1 s1 vss sg13_lv_nmos ad=0.76p pd=4.38u\n+ as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0")
    text, _, _ = pex.merge(split)
    assert f"X0 {FINGER} m=4" in instances(text)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace(f"X5 {FINGER}", f"X5 {FINGER} m=2"), "already has a multiplier"),
    (lambda text: text.rsplit(".ends", 1)[0], "without .ends"),
    (lambda text: f"X9 {FINGER}\n" + text, "outside a subcircuit"),
    (lambda text: text.replace(f"X5 {FINGER}", f"X5 {FINGER} nf"), "unreadable transistor line"),
])
def test_unreadable_netlists_fail(edit, message):
    with pytest.raises(pex.PexError, match=message):
        pex.merge(edit(NETLIST))


def test_script_writes_the_merged_netlist(tmp_path):
    source, out = tmp_path / "magic.spice", tmp_path / "pex" / "lna_core.spice"
    source.write_text(NETLIST)
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "pex.py"), str(source), str(out)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "8 transistor instances as 4" in out.read_text().splitlines()[0]


@pytest.mark.parametrize("text", [None, "* no devices\n.subckt x a\nR1 a 0 1k\n.ends\n"])
def test_script_fails_without_a_netlist_or_transistors(tmp_path, text):
    source = tmp_path / "magic.spice"
    if text is not None:
        source.write_text(text)
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "pex.py"), str(source), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert not (tmp_path / "out.spice").exists()


# The same circuit on the kit's models: four fingers written drain first, two written source
# first (one with its edge area on the other net), merged or as Magic wrote them.
KIT_CELL = """.subckt fingers d g s vss
X0 d g s vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X1 s g d vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X2 d g s vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X3 d g s vss sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X4 s g d vss sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X5 d g s vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
C0 d s 3f
.ends
"""
KIT_DECK = """* fingers {name}
.include header.spice
.include {name}.spice
vdd vdd 0 1.2
rd vdd d 200
rs s 0 20
vg g 0 sin(0.65 0.1 2.44g)
xf d g s 0 fingers
.control
tran 5p 2n 0 5p
wrdata {name}.txt v(d) v(s)
.endc
.end
"""


def test_merged_fingers_simulate_as_written(tmp_path):
    kit_header(tmp_path)
    merged, before, after = pex.merge(KIT_CELL)
    assert (before, after) == (6, 2)
    for name, text in (("written", KIT_CELL), ("merged", merged)):
        (tmp_path / f"{name}.spice").write_text(text)
        (tmp_path / f"{name}.sp").write_text(KIT_DECK.format(name=name))
        run_ngspice(tmp_path / f"{name}.sp", tmp_path)
    written, merged = (np.loadtxt(tmp_path / f"{name}.txt") for name in ("written", "merged"))
    assert written.shape == merged.shape and len(written) > 300
    assert np.ptp(written[:, 1]) > 0.1
    assert np.max(np.abs(written - merged)) < 1e-8
