"""Tone gain in high and low gain and its settling after each lowgain edge, from the gain step bench."""

import numpy as np

from lna import post, wake
from lna.post import PostError, report

RAW_FILE = "gain_step.raw"
COLUMNS = ("v(rfin)", "v(rfout)", "v(lowgain)")
FINAL_NS = 40.0
MIN_INTERVAL_NS = 100.0
FINAL_DRIFT_DB = 0.05


class GainStepError(PostError):
    pass


def read_record(path):
    return post.read_record(path, COLUMNS)


def lowgain_edges(time, lowgain, vdd):
    """The rising and the falling lowgain edge, refusing a record that does not switch exactly twice."""
    if lowgain[0] > vdd / 2:
        raise GainStepError("lowgain starts high; the record must begin in high gain")
    rise = wake.crossing(time, lowgain, vdd / 2, rising=True)
    if rise is None:
        raise GainStepError("lowgain never rises through vdd/2")
    fall = wake.crossing(time, lowgain, vdd / 2, rising=False, after=rise)
    if fall is None:
        raise GainStepError("lowgain never falls after it rises")
    if wake.crossing(time, lowgain, vdd / 2, rising=True, after=fall) is not None:
        raise GainStepError("lowgain rises again after it falls; the record must hold one step down and one up")
    return rise, fall


def final_gain(starts, gains, span, begin, end, what):
    """Median gain over the last FINAL_NS of an interval.

    The gain over the stretch before must agree within FINAL_DRIFT_DB, and every window of both
    stretches must lie within the settling band, or else the gain has not settled in the interval.
    """
    if end - begin < MIN_INTERVAL_NS * 1e-9:
        raise GainStepError(f"the {what} interval lasts {(end - begin) * 1e9:.0f} ns, short of {MIN_INTERVAL_NS:.0f} ns")
    stretch = FINAL_NS * 1e-9
    last = (starts >= end - stretch) & (starts + span <= end)
    before = (starts >= end - 2 * stretch) & (starts + span <= end - stretch)
    final = np.median(gains[last])
    drift = final - np.median(gains[before])
    if abs(drift) > FINAL_DRIFT_DB:
        raise GainStepError(f"the gain still moves by {drift:+.3f} dB over the last {FINAL_NS:g} ns of the {what} interval")
    worst = np.max(np.abs(gains[last | before] - final))
    if worst > wake.SETTLE_BAND_DB:
        raise GainStepError(f"the gain strays {worst:.2f} dB from its final value in the last {2 * FINAL_NS:g} ns "
                            f"of the {what} interval")
    return final


def settling_time(starts, gains, span, edge, end, final):
    """Time from the edge until the gain stays within the band around its new final value.

    Windows slide by one tone period and stand for their centres. The gain enters the band
    halfway between the last window outside it and the next, so the time is good to half a period.
    Only windows wholly after the edge count, so a step faster than half a window (1.6 ns) reads
    about that long.
    """
    after = (starts >= edge) & (starts + span <= end)
    period = 1 / wake.TONE_HZ
    centres = starts[after] + span / 2
    return wake.band_entry(centres, gains[after], final, wake.SETTLE_BAND_DB, period / 2) - edge


def measure(time, data, vdd):
    rise, fall = lowgain_edges(time, data["v(lowgain)"], vdd)
    starts, gains, _, span = wake.gain_track(time, data["v(rfin)"], data["v(rfout)"], stride_periods=1)

    # High gain first, then low, then high again. gain_high_db is the first interval's, which no
    # switching has touched, and the return is printed on its own so that any difference shows.
    high = final_gain(starts, gains, span, time[0], rise, "first high-gain")
    low = final_gain(starts, gains, span, rise, fall, "low-gain")
    back = final_gain(starts, gains, span, fall, time[-1], "second high-gain")

    t_low = settling_time(starts, gains, span, rise, fall, low) * 1e9
    t_high = settling_time(starts, gains, span, fall, time[-1], back) * 1e9
    return {
        "gain_high_db": high,
        "gain_low_db": low,
        "step_db": high - low,
        "gain_return_db": back,
        "t_low_ns": t_low,
        "t_high_ns": t_high,
        "t_settle_ns": max(t_low, t_high),
    }


def figures_of_run(folder):
    vdd = post.supply()
    return measure(*read_record(folder / RAW_FILE), vdd)


if __name__ == "__main__":
    report("lna.gain_step", figures_of_run)
