"""design/wire.spice under ngspice against the equations of lna/wire.py."""

import math

import pytest
from spice_runs import CASES, KIT_MODELS, ROOT, run_ngspice

from lna import wire
from lna.post import read_raw

BOLTZMANN = 1.380649e-23
# pytest.approx also passes anything within 1e-12 absolute, which would pass every pH and fF
TOLERANCE = {"rel": 0.02, "abs": 0}
RPPD = {"res_typ": 260.0, "res_wcs": 286.0, "res_bcs": 234.0}


def run_wire(folder, corner, length, width):
    library = KIT_MODELS / "models" / "cornerRES.lib"
    if not library.is_file():
        pytest.fail(f"{library} is missing; the wire's R follows the kit's resistor corner")
    (folder / "header.spice").write_text("\n".join([
        f".lib {library} {corner}", f".include {ROOT / 'design' / 'wire.spice'}",
        f".param length={length}u width={width}u", ""]))
    (folder / "wire.sp").write_text((CASES / "wire.sp").read_text())
    run_ngspice(folder / "wire.sp", folder)
    return {name: read_raw(folder / f"wire_{name}.raw") for name in ("dc", "ac", "noise")}


@pytest.fixture(scope="module", params=[("res_typ", 200, 5), ("res_wcs", 60, 10), ("res_bcs", 150, 5)],
                ids=lambda case: f"{case[0]}_{case[1]}x{case[2]}")
def run(request, tmp_path_factory):
    corner, length, width = request.param
    folder = tmp_path_factory.mktemp(f"wire_{corner}")
    return corner, length, width, run_wire(folder, corner, length, width)


def test_resistance_at_27_and_85_c(run):
    corner, length, width, raws = run
    dc = raws["dc"]
    assert list(dc.vector("temp-sweep")) == pytest.approx([27, 85])
    expected = [wire.resistance(length, width, celsius, RPPD[corner]) for celsius in (27, 85)]
    assert list(dc.vector("r_wire")) == pytest.approx(expected, rel=0.01, abs=0)


def test_inductance(run):
    _, length, width, raws = run
    inductance = raws["ac"].vector("l_wire")[0].real
    assert inductance == pytest.approx(wire.inductance(length, width), **TOLERANCE)


def test_capacitance_half_at_each_end(run):
    _, length, width, raws = run
    # open at its far end the wire shows its whole C, within 0.1% at 2.44 GHz
    capacitance = wire.capacitance(length, width)
    assert raws["ac"].vector("c_wire")[0].real == pytest.approx(capacitance, **TOLERANCE)
    assert raws["ac"].vector("c_near_end")[0].real == pytest.approx(capacitance / 2, **TOLERANCE)


def test_resistance_carries_its_thermal_noise(run):
    corner, length, width, raws = run
    # at 1 MHz the open end sees R alone: wL and 1/wC are far from it
    density = raws["noise"].vector("onoise_spectrum")[0]
    resistance = wire.resistance(length, width, 27, RPPD[corner])
    assert density ** 2 == pytest.approx(4 * BOLTZMANN * 300.15 * resistance, **TOLERANCE)


def test_equations_by_hand():
    # 200 um by 5 um of TopMetal2: 40 squares of 11 mOhm; at 85 C 3.8e-3 x 58 K more
    assert wire.resistance(200, 5) == pytest.approx(0.44)
    assert wire.resistance(200, 5, 85) == pytest.approx(0.44 * 1.2204)
    assert wire.resistance(200, 5, rppd=286) == pytest.approx(0.58)
    # 0.2 nH/mm x 0.2 mm x [ln(400 / 8) + 0.5 + 0.2235 x 8 / 200]
    assert wire.inductance(200, 5) == pytest.approx(4e-11 * (math.log(50) + 0.5 + 0.2235 * 0.04), rel=1e-9, abs=0)
    # 1000 um^2 at 3.233 aF and 400 um of edge at 31.175 aF
    assert wire.capacitance(200, 5) == pytest.approx(15.703e-15, rel=1e-4, abs=0)
