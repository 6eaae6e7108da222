"""Input match and stability of the LNA from the sparam bench's Touchstone file."""

import warnings
from pathlib import Path

import numpy as np
import skrf

from lna.post import Figures, PostError, report

TOUCHSTONE_FILE = "lna.s2p"
DESIGN_HZ = 2.44e9
BAND_HZ = (2.40e9, 2.48e9)
SWEEP_HZ = (0.1e9, 10e9)
GRID_TOLERANCE_HZ = 1e3
REFERENCE_OHMS = 50.0
MIN_DIRECTIVITY_DB = 10.0


class SparamDataError(PostError):
    pass


def read_touchstone(path):
    path = Path(path)
    if not path.is_file():
        raise SparamDataError(f"{path}: no such file; the simulation wrote no data")
    if not path.read_text(errors="replace").strip():
        raise SparamDataError(f"{path}: empty file")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            network = skrf.Network(str(path))
    except Exception as error:
        raise SparamDataError(f"{path}: not a readable Touchstone file ({type(error).__name__}: {error}); "
                              "the file is cut short or garbled") from None
    check(network, path)
    return network


def check(network, path):
    """Refuse a network that is not a complete two-port sweep of the bench."""
    if network.nports != 2:
        raise SparamDataError(f"{path}: {network.nports} ports where the bench writes 2")
    if not np.allclose(network.z0, REFERENCE_OHMS):
        raise SparamDataError(f"{path}: reference impedance is not {REFERENCE_OHMS:g} ohm")
    if not np.all(np.isfinite(network.s)):
        raise SparamDataError(f"{path}: the data hold nan or inf")
    frequency = network.f
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise SparamDataError(f"{path}: frequencies do not increase")
    if frequency[0] > SWEEP_HZ[0] + GRID_TOLERANCE_HZ or frequency[-1] < SWEEP_HZ[1] - GRID_TOLERANCE_HZ:
        raise SparamDataError(f"{path}: the sweep covers {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz, "
                              f"short of {SWEEP_HZ[0] / 1e9:g} to {SWEEP_HZ[1] / 1e9:g} GHz; the file is cut short")
    for edge in BAND_HZ + (DESIGN_HZ,):
        if np.min(np.abs(frequency - edge)) > GRID_TOLERANCE_HZ:
            raise SparamDataError(f"{path}: no point at {edge / 1e9:g} GHz")


def check_port_order(network, path=""):
    """Port 1 must be the LNA input: forward transmission exceeds reverse at 2.44 GHz."""
    index = int(np.argmin(np.abs(network.f - DESIGN_HZ)))
    forward = abs(network.s[index, 1, 0])
    reverse = abs(network.s[index, 0, 1])
    if reverse == 0:
        return
    directivity_db = 20 * np.log10(max(forward, 1e-300) / reverse)
    if directivity_db < MIN_DIRECTIVITY_DB:
        swapped = " the port order looks swapped," if directivity_db < 0 else ""
        raise SparamDataError(
            f"{path}: |S21| is {directivity_db:+.1f} dB against |S12| at {DESIGN_HZ / 1e9:g} GHz;{swapped} "
            f"an amplifier with port 1 at rfin and port 2 at the mixer gate must show forward transmission "
            f"at least {MIN_DIRECTIVITY_DB:g} dB above reverse")


def edwards_sinsky_mu(s):
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))


def measure(network):
    frequency = network.f
    band = (frequency >= BAND_HZ[0] - GRID_TOLERANCE_HZ) & (frequency <= BAND_HZ[1] + GRID_TOLERANCE_HZ)
    sweep = (frequency >= SWEEP_HZ[0] - GRID_TOLERANCE_HZ) & (frequency <= SWEEP_HZ[1] + GRID_TOLERANCE_HZ)
    s11_db = 20 * np.log10(np.maximum(np.abs(network.s[:, 0, 0]), 1e-300))
    return {
        "s11_max_db": float(np.max(s11_db[band])),
        "k_min": float(np.min(network.stability[sweep])),
        "mu_min": float(np.min(edwards_sinsky_mu(network.s[sweep]))),
    }


def read_network(folder):
    """The bench's network, refused where it is incomplete or its ports are swapped."""
    path = folder / TOUCHSTONE_FILE
    network = read_touchstone(path)
    check_port_order(network, path)
    return network


def network_of_run(folder):
    """read_network(), held to the figures the run's post printed."""
    network = read_network(folder)
    measured = measure(network)
    Figures(folder / "post.log").hold(measured, measured, folder)
    return network


def figures_of_run(folder):
    return measure(read_network(folder))


if __name__ == "__main__":
    report("lna.sparams", figures_of_run)
