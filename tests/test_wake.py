import numpy as np
import pytest

from lna import wake
from lna.post import PostError

VDD = 1.2
ENABLE = 20e-9
PULSE = 50e-9
TAU = 50e-9
GAIN = 10.0


DC_STEP = 0.3
DC_TAU = 40e-9
VC_TAU = 5e-9


def record(path, enable_rises=True, stop=0.75e-6, settle=TAU):
    time = np.arange(0, stop, 10e-12)
    on = time >= ENABLE
    en = np.where(on == enable_rises, VDD, 0.0)
    wake_pin = np.where(on & (time < ENABLE + PULSE), VDD, 0.0)
    envelope = np.where(on, GAIN * (1 - np.exp(-(time - ENABLE) / settle)), 0.001)
    vin = 1e-3 * np.sin(2 * np.pi * wake.TONE_HZ * time)
    level = 0.4 - np.where(on, DC_STEP * np.exp(-(time - ENABLE) / DC_TAU), 0.0)
    vout = level + 1e-3 * envelope * np.sin(2 * np.pi * wake.TONE_HZ * time + 0.3)
    current = np.where(on, -3e-3, -1e-8)
    vc = np.where(on, 0.9 * (1 - np.exp(-(time - ENABLE) / VC_TAU)), 0.0)
    write_raw(path, ("time", *wake.COLUMNS), np.column_stack([time, vin, vout, en, wake_pin, current, vc]))
    return path


def write_raw(path, names, columns):
    """An ngspice ASCII raw file of one transient plot."""
    lines = ["Title: wake record", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(columns)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tnotype" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(columns):
        lines.append(f" {point}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")


def test_known_settling(tmp_path):
    time, data = wake.read_record(record(tmp_path / "wake.raw"))
    figures = wake.measure(time, data, VDD)
    expected = TAU * np.log(1 / (1 - 10 ** (-1 / 20))) * 1e9
    assert abs(figures["t_settle_ns"] - expected) < 5
    assert abs(figures["gain_db"] - 20) < 0.05
    assert abs(figures["p_mw"] - 3.6) < 0.01
    assert abs(figures["t_dc_ns"] - DC_TAU * np.log(DC_STEP / wake.DC_BAND_V) * 1e9) < 5
    assert abs(figures["rfout_dc_v"] - 0.4) < 1e-4
    assert abs(figures["t_vc_ns"] - VC_TAU * np.log(0.9 / wake.DC_BAND_V) * 1e9) < 0.1
    assert abs(figures["wake_pulse_ns"] - 50) < 0.1


def test_slower_settling_reads_longer(tmp_path):
    time, data = wake.read_record(record(tmp_path / "wake.raw", settle=2 * TAU))
    expected = 2 * TAU * np.log(1 / (1 - 10 ** (-1 / 20))) * 1e9
    assert abs(wake.measure(time, data, VDD)["t_settle_ns"] - expected) < 5


def test_falling_enable_is_refused(tmp_path):
    time, data = wake.read_record(record(tmp_path / "wake.raw", enable_rises=False))
    with pytest.raises(wake.WakeDataError, match="en never rises"):
        wake.measure(time, data, VDD)


def test_short_record_is_refused(tmp_path):
    time, data = wake.read_record(record(tmp_path / "wake.raw", stop=0.35e-6))
    with pytest.raises(wake.WakeDataError, match="short of"):
        wake.measure(time, data, VDD)


def test_missing_empty_and_truncated_files_fail(tmp_path):
    with pytest.raises(PostError, match="no such file"):
        wake.read_record(tmp_path / "absent.raw")
    (tmp_path / "empty.raw").write_text("")
    with pytest.raises(PostError, match="empty"):
        wake.read_record(tmp_path / "empty.raw")
    whole = record(tmp_path / "wake.raw").read_text()
    cut = whole[: len(whole) // 2].rsplit(" ", 1)[0]
    (tmp_path / "cut.raw").write_text(cut)
    with pytest.raises(PostError, match="cut short"):
        wake.read_record(tmp_path / "cut.raw")
