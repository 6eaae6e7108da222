"""Tone gain settling after the last rising en, for the datasheet's runs outside the nominal sequence.

    python -m datasheet.settle RAW_FILE    (a post: reads RAW_FILE in $SIGNOFF_DIR)
"""

import sys

import numpy as np

from lna import post, wake
from lna.post import report


def edges(time, signal, level, rising):
    """Every crossing of the level in the given sense."""
    found, after = [], -np.inf
    while (at := wake.crossing(time, signal, level, rising, after)) is not None:
        found.append(at)

        # crossing() looks at the sample after each edge, so the next search starts from that sample
        after = time[np.searchsorted(time, at)]
    return found


def last_enable(time, data, vdd):
    """Every rising en, and the record from the fall of en before the last one.

    The cut keeps gain that settled after an earlier enable from counting.
    """
    en = data["v(en)"]
    rises = edges(time, en, vdd / 2, rising=True)
    if not rises:
        raise wake.WakeDataError("en never rises through vdd/2")
    falls = [at for at in edges(time, en, vdd / 2, rising=False) if at < rises[-1]]
    kept = time >= falls[-1] if falls else np.ones(time.size, dtype=bool)
    return rises, time[kept], {name: values[kept] for name, values in data.items()}


def measure(time, data, vdd):
    """The wake bench's figures after the last rising en, which need no wake pulse."""
    rises, time, data = last_enable(time, data, vdd)
    enable = rises[-1]
    if time[-1] - enable < wake.AFTER_ENABLE_NS * 1e-9:
        raise wake.WakeDataError(f"the record ends {(time[-1] - enable) * 1e9:.0f} ns after the last enable, "
                                 f"short of {wake.AFTER_ENABLE_NS:.0f} ns")
    figures = wake.settling(time, data, enable)
    del figures["vc_v"]
    wake_high = np.any(data["v(wake)"][time > enable] > vdd / 2)
    return figures | {"enables": len(rises), "wake_pulse": int(wake_high)}


def figures_of_run(folder, name):
    vdd = post.supply()
    time, data = wake.read_record(folder / name)
    return measure(time, data, vdd)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python -m datasheet.settle RAW_FILE")
    report("datasheet.settle", lambda folder: figures_of_run(folder, sys.argv[1]))
