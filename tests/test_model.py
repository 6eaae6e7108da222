import math
import os
import subprocess

import numpy as np
import pytest

from spice_runs import kit_header

from lna import model, model_bench
from lna.post import PostError

VDRAIN = 0.44
CURRENT = 2e-3
FINGERS = 80


def synthetic_device(c11, c22, c12, y=None):
    """What benches/model/device.sp would print for these noise currents, read back."""
    weight = model_bench.DEVICE_WEIGHT
    y = np.eye(3, dtype=complex) if y is None else y
    total = math.sqrt(weight ** 2 * c11 + c22 + 2 * weight * c12.real)
    quadrature = math.sqrt(weight ** 2 * c11 + c22 + 2 * weight * c12.imag)
    return model.device_from_measurement(y, 1e-3, math.sqrt(c11), math.sqrt(c22), total, quadrature, weight)


# correlation of the gate and drain noise currents

@pytest.mark.parametrize("c12", [0.4j, -0.4j, 0.3, -0.2 + 0.3j])
def test_correlation_read_back(c12):
    c11, c22 = 2.5e-25, 4.0e-22
    scaled = c12 * math.sqrt(c11 * c22)
    device = synthetic_device(c11, c22, scaled)
    assert device.correlation() == pytest.approx(c12, abs=1e-9)
    assert device.noise()[0, 1] == pytest.approx(scaled, rel=1e-9)
    assert device.noise()[1, 0] == pytest.approx(scaled.conjugate(), rel=1e-9)


# M1 alone against ngspice, with a source impedance that makes the correlation count

@pytest.fixture(scope="module")
def fitted(tmp_path_factory):
    folder = kit_header(tmp_path_factory.mktemp("device"))
    environment = {"SIGNOFF_HEADER": str(folder / "header.spice"), "SPICE_USERINIT_DIR": str(folder)}
    saved = {name: os.environ.get(name) for name in environment}
    os.environ.update(environment)
    try:
        runs = model_bench.device_runs(folder, VDRAIN, ("fingers", "l=0.13u"))
    finally:
        for name, value in saved.items():
            if value is None:
                os.environ.pop(name, None)
            else:
                os.environ[name] = value
    devices, disagreement = model.fit_device(runs)
    return folder, devices, disagreement, runs


SOURCE_DECK = """* M1 alone from a 50 ohm source through a series inductor
.include header.spice
vsrc src 0 dc 0.5 ac 1
rs src a 50 noisy=0
lseries a g {inductance}
vd d 0 dc {vdrain}
xm1 d g 0 0 sg13_lv_nmos w={width}u l=0.13u ng={fingers}
hout out 0 vd 1
.control
* gate bias for the current, then the noise at 2.44 GHz
dc vsrc 0.3 0.9 1m
meas dc vgs when i(vd)=-{current}
set vgs = "$&vgs"
alter @vsrc[dc] = $vgs
noise v(out) vsrc lin 1 2.44e9 2.44e9
setplot noise1
let f = 1 + inoise_spectrum^2 / (4*1.380649e-23*290*50)
print f
.endc
.end
"""


def ngspice_factor(folder, inductance):
    deck = folder / "source.sp"
    deck.write_text(SOURCE_DECK.format(inductance=inductance, vdrain=VDRAIN, width=FINGERS * 4,
                                       fingers=FINGERS, current=CURRENT))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=60,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    assert result.returncode == 0, result.stdout + result.stderr
    return float(next(line.split("=")[1] for line in result.stdout.splitlines() if line.startswith("f =")))


def model_factor(device, inductance, conjugate=False):
    """F of the device with its source admittance at the gate and the drain shorted."""
    y = device.y()[:2, :2]
    source = 1 / (50 + 1j * model.OMEGA * inductance)
    correlation = device.noise()
    if conjugate:
        correlation = correlation.conj()
    # the drain short-circuit current from each source, per unit current into the gate node
    weights = np.array([-y[1, 0] / (source + y[0, 0]), 1.0])
    noise = (weights @ correlation @ weights.conj()).real
    signal = abs(y[1, 0] / (source + y[0, 0])) ** 2 * 4 * model.BOLTZMANN * model.T0_KELVIN * source.real
    return 1 + noise / signal


@pytest.mark.parametrize("inductance", [1e-12, 8e-9, 20e-9])
def test_device_noise_against_ngspice(fitted, inductance):
    folder, devices, _, _ = fitted
    device = devices.device(CURRENT, FINGERS)
    simulated = 10 * math.log10(ngspice_factor(folder, inductance))
    predicted = 10 * math.log10(model_factor(device, inductance))
    assert predicted == pytest.approx(simulated, abs=0.015)


def test_swapped_correlation_is_seen(fitted):
    """The check above has teeth: the conjugate correlation misses by far more than its bound."""
    folder, devices, _, _ = fitted
    device = devices.device(CURRENT, FINGERS)
    simulated = 10 * math.log10(ngspice_factor(folder, 20e-9))
    swapped = 10 * math.log10(model_factor(device, 20e-9, conjugate=True))
    assert abs(swapped - simulated) > 0.2


def test_two_widths_agree_at_equal_density(fitted):
    _, _, disagreement, _ = fitted
    assert disagreement[0] < model.WIDTH_AGREEMENT


def test_widths_that_disagree_fail(fitted):
    _, _, _, runs = fitted
    narrow, wide = sorted(runs)
    skewed = {narrow: runs[narrow],
              wide: [(current, model.Device({name: value * (1.2 if name == "y_dg_re" else 1.0)
                                             for name, value in device.terms.items()}))
                     for current, device in runs[wide]]}
    with pytest.raises(model.ModelError, match="disagree on y_dg_re"):
        model.fit_device(skewed)


def test_too_few_points_fail(fitted):
    _, _, _, runs = fitted
    with pytest.raises(model.ModelError, match="too few"):
        model.fit_device({fingers: points[:3] for fingers, points in runs.items()})


def test_rough_term_fails(fitted):
    _, _, _, runs = fitted
    rng = np.random.default_rng(7)
    narrow = min(runs)
    rough = [(current, model.Device(dict(device.terms, c22=device.terms["c22"] * (1 + 0.3 * rng.standard_normal()))))
             for current, device in runs[narrow]]
    with pytest.raises(model.ModelError, match="c22"):
        model.WidthFit.fit(narrow, rough)


def test_density_outside_the_fit_fails(fitted):
    _, devices, _, _ = fitted
    with pytest.raises(model.ModelError, match="outside the fitted"):
        devices.device(CURRENT, 4)


# the netlist

NETLIST = """* cells
.subckt lna_core g_in s1 d2 en wake iref vdd vss
X0 d1 g1 s1 vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X1 s1 g1 d1 vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X2 g1 s1 cap_cmim l=9u w=9u
X3 g1 g_in cap_cmim l=63u w=63u
X4 nb iref vss vss sg13_lv_nmos w=7.6u l=0.13u ng=2
Cw0 d1 s1 7e-14
Cw1 g1 d1 1.1e-14
Cw2 g1 vss 3e-14
Cw3 g_in vss 2e-15
Cw4 g_in g1 4.7e-15
.ends lna_core
"""


def test_netlist_facts(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    facts = model_bench.netlist_facts(path)
    assert facts["fingers"] == 2
    assert facts["m1_form"][0] == "instances"
    assert facts["cp_sides"] == pytest.approx((9e-6, 9e-6))
    assert facts["c_ds_wiring"] == pytest.approx(7e-14)
    assert facts["c_gd_wiring"] == pytest.approx(1.1e-14)
    assert facts["c_gin_g1"] == pytest.approx(4.7e-15)
    assert facts["c_gin"] == pytest.approx(2e-15)


def test_netlist_facts_count_merged_fingers(tmp_path):
    """layout/pex.py writes identical fingers as one instance with m: each counts m times."""
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST.replace("pre_layout=0\nX1", "pre_layout=0 m=36\nX1", 1))
    facts = model_bench.netlist_facts(path)
    assert facts["fingers"] == 37
    assert facts["m1_form"][0] == "instances"


@pytest.mark.parametrize("removed, message", [("X0 ", "no M1"), ("X2 ", "no cap_cmim between g1 and s1")])
def test_netlist_without_a_part_fails(tmp_path, removed, message):
    path = tmp_path / "cells.spice"
    lines = [line for line in NETLIST.splitlines() if not line.startswith(removed)]
    if removed == "X0 ":
        lines = [line for line in lines if not line.startswith("X1 ")]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(PostError, match=message):
        model_bench.netlist_facts(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        model_bench.netlist_facts(tmp_path / "cells.spice")


def test_best_outside_the_budget_fails():
    rows = [{"fingers": 20, "cp": 0.0, "nf_db": 2.5, "in_budget": False}]
    with pytest.raises(model.ModelError, match="coil budget"):
        model.best(rows, with_cp=False)


def test_best_picks_the_lowest_of_its_arm():
    rows = [{"fingers": 60, "cp": 0.0, "nf_db": 2.6, "in_budget": True},
            {"fingers": 80, "cp": 0.0, "nf_db": 2.5, "in_budget": True},
            {"fingers": 80, "cp": 0.1e-12, "nf_db": 2.4, "in_budget": True},
            {"fingers": 90, "cp": 0.0, "nf_db": 2.3, "in_budget": False}]
    assert model.best(rows, with_cp=False)["fingers"] == 80
    assert model.best(list(reversed(rows)), with_cp=False)["fingers"] == 80
    assert model.best(rows, with_cp=True)["cp"] == pytest.approx(0.1e-12)
