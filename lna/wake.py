"""Gain against time after enable, from the wake bench's transient."""

import numpy as np

from lna import post
from lna.post import Figures, PostError, deck_parameter, report

TONE_HZ = 2.44e9
WINDOW_PERIODS = 8
SETTLE_BAND_DB = 1.0
DC_BAND_V = 0.010
FINAL_NS = 100.0
FINAL_DRIFT_DB = 0.05
AFTER_ENABLE_NS = 400.0
RAW_FILE = "wake.raw"
COLUMNS = ("v(rfin)", "v(rfout)", "v(en)", "v(wake)", "i(vdd)", "v(vc)")


class WakeDataError(PostError):
    pass


def read_record(path):
    """Time and the bench's vectors from the wake bench's raw file."""
    return post.read_record(path, COLUMNS)


def crossing(time, signal, level, rising, after=-np.inf):
    """First time after `after` at which the signal passes the level in the given sense."""
    above = signal > level
    edges = np.flatnonzero((above[1:] != above[:-1]) & (above[1:] == rising) & (time[1:] > after))
    if edges.size == 0:
        return None
    index = edges[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def tone_amplitude(time, signal, start, stop, frequency=TONE_HZ):
    """Amplitude of the tone in [start, stop), after removing the slow baseline."""
    inside = (time >= start) & (time < stop)
    t, v = time[inside], signal[inside]
    if t.size < 8:
        raise WakeDataError(f"too few points between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    v = v - np.polyval(np.polyfit(t - t[0], v, 1), t - t[0])
    phasor = np.exp(-2j * np.pi * frequency * t)
    return 2 * abs(np.mean(v * phasor))


def gain_track(time, vin, vout, frequency=TONE_HZ, stride_periods=None):
    """(window start times, gain in dB, mean of vout, window span) over windows of whole periods.

    The windows follow each other unless stride_periods sets how far they slide.
    """
    points = 32
    step = 1 / (points * frequency)
    grid = np.arange(time[0], time[-1], step)
    vin, vout = np.interp(grid, time, vin), np.interp(grid, time, vout)
    span = WINDOW_PERIODS / frequency
    if stride_periods is None:
        starts = np.arange(grid[0], grid[-1] - span, span)
    else:
        # A window that starts on a grid point can take one point too many, which moves its gain
        # by as much as 0.07 dB. Sliding windows start half a step past one, so each holds whole periods.
        starts = grid[:grid.size - points * WINDOW_PERIODS:points * stride_periods] + step / 2
    gains, levels = [], []
    for start in starts:
        inside = tone_amplitude(grid, vin, start, start + span, frequency)
        outside = tone_amplitude(grid, vout, start, start + span, frequency)
        gains.append(20 * np.log10(max(outside, 1e-30) / max(inside, 1e-30)))
        window = (grid >= start) & (grid < start + span)
        levels.append(np.mean(vout[window]))
    return starts, np.array(gains), np.array(levels), span


def band_entry(times, values, final, band, delay):
    """The time `delay` after the last value outside final +- band, or the first time if none is outside."""
    outside = np.flatnonzero(np.abs(values - final) > band)
    return times[outside[-1]] + delay if outside.size else times[0]


def measure(time, data, vdd):
    enable = crossing(time, data["v(en)"], vdd / 2, rising=True)
    if enable is None:
        raise WakeDataError("en never rises through vdd/2")
    if time[-1] - enable < AFTER_ENABLE_NS * 1e-9:
        raise WakeDataError(f"the record ends {(time[-1] - enable) * 1e9:.0f} ns after enable, short of {AFTER_ENABLE_NS:.0f} ns")
    wake_end = crossing(time, data["v(wake)"], vdd / 2, rising=False, after=enable)
    if wake_end is None:
        raise WakeDataError("wake never falls after enable")

    current = -data["i(vdd)"]
    late = time >= time[-1] - FINAL_NS * 1e-9
    return settling(time, data, enable) | {
        "p_mw": vdd * np.mean(current[late]) * 1e3,
        "wake_pulse_ns": (wake_end - enable) * 1e9,
    }


def settling(time, data, enable):
    """Tone gain, the mixer gate's DC level and vc against their final values, after enable."""
    starts, gains, levels, span = gain_track(time, data["v(rfin)"], data["v(rfout)"])
    last = starts >= time[-1] - FINAL_NS * 1e-9 - span
    final = np.median(gains[last])
    settled_at = band_entry(starts, gains, final, SETTLE_BAND_DB, span)

    # the mixer gate's DC level, as the mean over whole tone periods
    final_level = np.mean(levels[last])
    level_at = band_entry(starts, levels, final_level, DC_BAND_V, span)

    # the cascode gate's start-up, which carries M1's bias
    vc = data["v(vc)"]
    vc_final = np.mean(vc[time >= time[-1] - FINAL_NS * 1e-9])
    vc_away = np.flatnonzero((np.abs(vc - vc_final) > DC_BAND_V) & (time > enable))
    vc_at = time[vc_away[-1] + 1] if vc_away.size else enable

    return {
        "t_settle_ns": (settled_at - enable) * 1e9,
        "t_dc_ns": (level_at - enable) * 1e9,
        "gain_db": final,
        "rfout_dc_v": final_level,
        "t_vc_ns": (vc_at - enable) * 1e9,
        "vc_v": vc_final,
    }


def check_final_gain(record, what):
    """The gain over the record's final window must match the window before it.

    A record that ends before the gain has settled moves the final value, and with it the settling
    time, without any other sign: the wake deck cut at 500 ns after enable reads 10 ns short at
    ss_cold without the wake pulse.
    """
    time, data, _ = record
    starts, gains, _, span = gain_track(time, data["v(rfin)"], data["v(rfout)"])
    last = starts >= time[-1] - FINAL_NS * 1e-9 - span
    drift = np.median(gains[last]) - np.median(gains[(starts >= time[-1] - 2 * FINAL_NS * 1e-9 - span) & ~last])
    if abs(drift) > FINAL_DRIFT_DB:
        raise WakeDataError(f"{what}: the gain still moves by {drift:+.3f} dB over the last {FINAL_NS:g} ns; "
                            "the record ends before the gain settles")


def read_run(folder, raw_name=RAW_FILE, measure=measure, names=("wake_pulse_ns",)):
    """A run's record (time, vectors, vdd) and its figures, measured as its post measures them (this
    bench's or another on its record), held to the post's log and to a settled end."""
    record = (*read_record(folder / raw_name), deck_parameter(folder / "run.sp", "vdd"))
    figures = measure(*record)
    Figures(folder / "post.log").hold(figures, ("t_settle_ns", "t_dc_ns", "gain_db") + tuple(names), folder)
    check_final_gain(record, folder)
    return record, figures


def figures_of_run(folder):
    vdd = post.supply()
    time, data = read_record(folder / RAW_FILE)
    return measure(time, data, vdd)


if __name__ == "__main__":
    report("lna.wake", figures_of_run)
