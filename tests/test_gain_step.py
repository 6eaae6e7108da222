import numpy as np
import pytest
from spice_runs import run_post
from test_wake import write_raw

from lna import gain_step, wake
from lna.post import PostError

VDD = 1.2
RISE = 150e-9
FALL = 300e-9
EDGE = 100e-12
HIGH = 10.0
LOW = 10 ** (8 / 20)
TAU_LOW = 4e-9
TAU_HIGH = 6e-9
PERIOD = 1 / wake.TONE_HZ


def lowgain_pin(time, rise, fall):
    up = np.clip((time - rise) / EDGE + 0.5, 0, 1)
    down = np.clip((time - fall) / EDGE + 0.5, 0, 1)
    return VDD * (up - down)


def envelope(time, rise, fall, tau_low, tau_high):
    """Tone gain that moves exponentially from each lowgain edge's vdd/2 crossing."""
    after_rise, after_fall = time - rise, time - fall
    going_low = LOW + (HIGH - LOW) * np.exp(-np.maximum(after_rise, 0) / tau_low)
    at_fall = LOW + (HIGH - LOW) * np.exp(-(fall - rise) / tau_low)
    going_high = HIGH - (HIGH - at_fall) * np.exp(-np.maximum(after_fall, 0) / tau_high)
    return np.where(after_rise < 0, HIGH, np.where(after_fall < 0, going_low, going_high))


def record(path, stop=450e-9, rise=RISE, fall=FALL, tau_low=TAU_LOW, tau_high=TAU_HIGH, ripple_db=0.0):
    time = np.arange(0, stop, 10e-12)
    vin = 1e-3 * np.sin(2 * np.pi * wake.TONE_HZ * time)
    gain = envelope(time, rise, fall, tau_low, tau_high)

    # a lasting wobble of the low gain, one cycle in each final stretch
    low = (time > rise) & (time < fall)
    gain[low] *= 10 ** (ripple_db * np.sin(2 * np.pi * time[low] / (gain_step.FINAL_NS * 1e-9)) / 20)

    vout = 0.4 + 1e-3 * gain * np.sin(2 * np.pi * wake.TONE_HZ * time + 0.3)
    write_raw(path, ("time", *gain_step.COLUMNS), np.column_stack([time, vin, vout, lowgain_pin(time, rise, fall)]))
    return path


def measured(path):
    time, data = gain_step.read_record(path)
    return gain_step.measure(time, data, VDD)


def test_known_step_and_settling(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    record(tmp_path / gain_step.RAW_FILE)
    result, figures = run_post("lna.gain_step", tmp_path)
    assert result.returncode == 0, result.stderr

    band = 10 ** (1 / 20)
    t_low = TAU_LOW * np.log((HIGH - LOW) / (LOW * (band - 1)))
    t_high = TAU_HIGH * np.log((HIGH - LOW) / (HIGH * (1 - 1 / band)))
    assert abs(figures["step_db"] - 12) < 0.05
    assert abs(figures["gain_high_db"] - 20) < 0.05
    assert abs(figures["gain_low_db"] - 8) < 0.05
    assert abs(figures["gain_return_db"] - 20) < 0.05
    assert abs(figures["t_low_ns"] - t_low * 1e9) < PERIOD * 1e9
    assert abs(figures["t_high_ns"] - t_high * 1e9) < PERIOD * 1e9
    assert figures["t_settle_ns"] == max(figures["t_low_ns"], figures["t_high_ns"])


def test_slower_settling_reads_longer(tmp_path):
    fast = measured(record(tmp_path / "fast.raw"))
    slow = measured(record(tmp_path / "slow.raw", tau_low=2 * TAU_LOW, tau_high=2 * TAU_HIGH))
    assert abs(slow["t_low_ns"] - 2 * fast["t_low_ns"]) < 2 * PERIOD * 1e9
    assert abs(slow["t_high_ns"] - 2 * fast["t_high_ns"]) < 2 * PERIOD * 1e9


@pytest.mark.parametrize("settling, reason", [
    ({"tau_low": 60e-9}, "still moves"),
    ({"ripple_db": 1.5}, "strays"),
])
def test_gain_that_never_settles_fails(tmp_path, settling, reason):
    with pytest.raises(gain_step.GainStepError, match=reason):
        measured(record(tmp_path / gain_step.RAW_FILE, **settling))


def test_record_cut_short_fails(tmp_path):
    with pytest.raises(gain_step.GainStepError, match="short of"):
        measured(record(tmp_path / gain_step.RAW_FILE, stop=380e-9))
    whole = record(tmp_path / gain_step.RAW_FILE).read_text()
    (tmp_path / "cut.raw").write_text(whole[: len(whole) // 2])
    with pytest.raises(PostError, match="cut short"):
        gain_step.read_record(tmp_path / "cut.raw")


@pytest.mark.parametrize("rise, fall, reason", [
    (1, 1, "never rises"),
    (RISE, 1, "never falls"),
])
def test_lowgain_that_does_not_switch_fails(tmp_path, rise, fall, reason):
    with pytest.raises(gain_step.GainStepError, match=reason):
        measured(record(tmp_path / gain_step.RAW_FILE, rise=rise, fall=fall))


def test_missing_raw_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    result, figures = run_post("lna.gain_step", tmp_path)
    assert result.returncode != 0 and figures == {}
    assert "no such file" in result.stderr
