import numpy as np
import pytest
import skrf
from spice_runs import CASES, run_ngspice, run_post

from lna import sparams

# tests/cases/amplifier.sp
SERIES_HENRY = 1e-9
INPUT_OHMS = 50.0
TRANSCONDUCTANCE = 0.4
OUTPUT_OHMS = 50.0
FEEDBACK_OHMS = 10e3


def amplifier_z(frequency):
    """Z matrix of the amplifier deck, from its nodal equations."""
    feedback = 1 / FEEDBACK_OHMS
    core = np.array([[1 / INPUT_OHMS + feedback, -feedback],
                     [TRANSCONDUCTANCE - feedback, 1 / OUTPUT_OHMS + feedback]])
    z = np.repeat(np.linalg.inv(core)[None].astype(complex), frequency.size, axis=0)
    z[:, 0, 0] += 2j * np.pi * frequency * SERIES_HENRY
    return z


def write_network(path, frequency, s):
    network = skrf.Network(frequency=frequency, s=s, z0=50, f_unit="Hz")
    network.write_touchstone(str(path.with_suffix("")))
    return path


def sweep():
    return np.linspace(sparams.SWEEP_HZ[0], sparams.SWEEP_HZ[1], 991)


def assert_refused(folder, message):
    result, figures = run_post("lna.sparams", folder)
    assert result.returncode != 0
    assert message in result.stderr
    assert figures == {}


@pytest.fixture(scope="module")
def amplifier(tmp_path_factory):
    return run_ngspice(CASES / "amplifier.sp", tmp_path_factory.mktemp("amplifier"))


# known answers

def test_amplifier_matches_its_equations(amplifier):
    network = sparams.read_touchstone(amplifier / sparams.TOUCHSTONE_FILE)
    z = amplifier_z(network.f)
    expected = np.linalg.solve((z + 50 * np.eye(2)).transpose(0, 2, 1),
                               (z - 50 * np.eye(2)).transpose(0, 2, 1)).transpose(0, 2, 1)
    assert np.allclose(network.s, expected, rtol=1e-5, atol=1e-6)

    result, figures = run_post("lna.sparams", amplifier)
    assert result.returncode == 0, result.stderr
    band = (network.f >= 2.40e9 - 1) & (network.f <= 2.48e9 + 1)
    assert abs(figures["s11_max_db"] - np.max(20 * np.log10(np.abs(expected[band, 0, 0])))) < 0.01
    # Rollett K in Z parameters, an independent form
    loop = z[:, 0, 1] * z[:, 1, 0]
    k_from_z = (2 * z[:, 0, 0].real * z[:, 1, 1].real - loop.real) / np.abs(loop)
    assert figures["k_min"] == pytest.approx(np.min(k_from_z), rel=1e-3)


def test_matched_pad_stability():
    half = np.zeros((3, 2, 2), complex)
    half[:, 0, 1] = half[:, 1, 0] = 0.5
    network = skrf.Network(frequency=np.array([0.1e9, 2.44e9, 10e9]), s=half, z0=50, f_unit="Hz")
    assert network.stability == pytest.approx([2.125] * 3)
    assert sparams.edwards_sinsky_mu(network.s) == pytest.approx([4.0] * 3)


def test_potentially_unstable_two_port():
    # delta = 0.25 - 0.4 = -0.15, by hand
    s = np.array([[[0.5, 0.2], [2.0, 0.5]]])
    network = skrf.Network(frequency=np.array([2.44e9]), s=s, z0=50, f_unit="Hz")
    assert network.stability == pytest.approx([0.5225 / 0.8])
    assert sparams.edwards_sinsky_mu(s) == pytest.approx([0.75 / 0.975])


def test_unilateral_mu():
    s = np.array([[[0.5, 0.0], [2.0, 0.5j]]])
    # 0.75 / |0.5j - 0.25j * 0.5|
    assert sparams.edwards_sinsky_mu(s) == pytest.approx([2.0])


@pytest.mark.parametrize("rising", [True, False])
def test_worst_s11_in_band_either_way(tmp_path, rising):
    frequency = sweep()
    s11_db = -30 + 10 * (frequency - 2.40e9) / 0.08e9
    if not rising:
        s11_db = -30 - 10 * (frequency - 2.48e9) / 0.08e9
    s = np.zeros((frequency.size, 2, 2), complex)
    s[:, 0, 0] = 10 ** (np.clip(s11_db, -60, -1) / 20)
    s[:, 1, 0], s[:, 0, 1] = 3.0, 0.01
    write_network(tmp_path / sparams.TOUCHSTONE_FILE, frequency, s)
    result, figures = run_post("lna.sparams", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["s11_max_db"] == pytest.approx(-20.0, abs=1e-3)


# bad input

def test_swapped_ports_are_refused(amplifier, tmp_path):
    network = sparams.read_touchstone(amplifier / sparams.TOUCHSTONE_FILE)
    network.flipped().write_touchstone(str(tmp_path / "lna"))
    assert_refused(tmp_path, "port order looks swapped")


def test_missing_file_fails(tmp_path):
    assert_refused(tmp_path, "no such file")


def test_empty_file_fails(tmp_path):
    (tmp_path / sparams.TOUCHSTONE_FILE).write_text("")
    assert_refused(tmp_path, "empty file")


@pytest.mark.parametrize("share", [0.5, 0.97])
def test_truncated_file_fails(amplifier, tmp_path, share):
    text = (amplifier / sparams.TOUCHSTONE_FILE).read_text()
    (tmp_path / sparams.TOUCHSTONE_FILE).write_text(text[: int(len(text) * share)])
    assert_refused(tmp_path, "cut short")


def test_file_cut_at_a_line_end_fails(amplifier, tmp_path):
    lines = (amplifier / sparams.TOUCHSTONE_FILE).read_text().splitlines(keepends=True)
    (tmp_path / sparams.TOUCHSTONE_FILE).write_text("".join(lines[:-3]))
    assert_refused(tmp_path, "cut short")
