"""Input third-order intercept from the two-tone bench, with its slope and floor checks."""

import json

import numpy as np

from lna import post
from lna.post import PostError, available_dbm, check_start, decibels, report, tone_phasor

TONES_HZ = (2.440e9, 2.450e9)
IM3_HZ = (2.430e9, 2.460e9)
WINDOW_S = 100e-9
MAX_STEP_S = 5e-12
LEAST_SETTLING_S = {"low": 80e-9, "high": 80e-9, "floor": 150e-9}

LEVELS_DBM = {"low": -45.0, "high": -35.0}
FLOOR_DBM = -35.0
LEVEL_TOLERANCE_DB = 0.05
ABSENT_DB = 60.0

SLOPE_RANGE = (2.7, 3.3)
FLOOR_MARGIN_DB = 20.0

RAW_FILES = {"low": "iip3_low.raw", "high": "iip3_high.raw", "floor": "iip3_floor.raw"}
COLUMNS = ("v(src)", "v(rfin)", "v(rfout)", "v(vc)", "v(s1)")
JSON_FILE = "iip3.json"


class Iip3Error(PostError):
    pass


def read_record(path):
    return post.read_record(path, COLUMNS)


def measure(time, data, name, settling=0.0):
    """Tones, IM3 bins and the start check of one run, over its last 100 ns."""
    stop = time[-1]
    start = stop - WINDOW_S
    if start <= time[0] or start - time[0] < settling * (1 - 1e-6):
        raise Iip3Error(f"{name}: the record is {(stop - time[0]) * 1e9:.1f} ns long, short of "
                        f"{settling * 1e9:.0f} ns of settling and the {WINDOW_S * 1e9:.0f} ns window")
    inside = (time >= start - MAX_STEP_S) & (time <= stop)
    largest = np.max(np.diff(time[inside]))
    if largest > MAX_STEP_S * (1 + 1e-6):
        raise Iip3Error(f"{name}: a time step of {largest * 1e12:.2f} ps in the window, "
                        f"above {MAX_STEP_S * 1e12:.0f} ps")

    def spectrum(column, frequencies):
        return [tone_phasor(time, data[column], frequency, start, stop) for frequency in frequencies]

    try:
        start_point = check_start(time, data["v(vc)"], data["v(s1)"], start, stop)
    except PostError as error:
        raise Iip3Error(f"{name}: {error}") from None

    return {
        "window_ns": [start * 1e9, stop * 1e9],
        "available_dbm": [available_dbm(value) for value in spectrum("v(src)", TONES_HZ)],
        "rfin_dbv": [decibels(value) for value in spectrum("v(rfin)", TONES_HZ)],
        "rfout_dbv": [decibels(value) for value in spectrum("v(rfout)", TONES_HZ)],
        "im3_dbv": [decibels(value) for value in spectrum("v(rfout)", IM3_HZ)],
    } | start_point


def check_levels(runs):
    for name, level in LEVELS_DBM.items():
        for frequency, power in zip(TONES_HZ, runs[name]["available_dbm"]):
            if abs(power - level) > LEVEL_TOLERANCE_DB:
                raise Iip3Error(f"{name}: {power:.2f} dBm available at {frequency / 1e9:.3f} GHz, "
                                f"where the bench drives {level:.0f} dBm per tone")
    powers = runs["floor"]["available_dbm"]
    loud = int(np.argmax(powers))
    if abs(powers[loud] - FLOOR_DBM) > LEVEL_TOLERANCE_DB or powers[1 - loud] > FLOOR_DBM - ABSENT_DB:
        raise Iip3Error(f"floor: {powers[0]:.2f} and {powers[1]:.2f} dBm available at the two tones, "
                        f"where the bench drives one tone at {FLOOR_DBM:.0f} dBm")


def intercept(runs):
    # Each level's IM3 is the worse (higher) of its two sidebands, the conservative reading where
    # memory in the bias network makes them unequal.
    im3 = {name: max(runs[name]["im3_dbv"]) for name in LEVELS_DBM}
    fundamental = np.mean(runs["low"]["rfout_dbv"])
    drive = {name: np.mean(runs[name]["available_dbm"]) for name in LEVELS_DBM}
    floor = max(runs["floor"]["im3_dbv"])
    return {
        "iip3_dbm": drive["low"] + (fundamental - im3["low"]) / 2,
        "im3_slope": (im3["high"] - im3["low"]) / (drive["high"] - drive["low"]),
        "im3_floor_db": im3["low"] - floor,
    }


def judge(figures):
    if figures["im3_floor_db"] < FLOOR_MARGIN_DB:
        raise Iip3Error(f"the one-tone floor is {figures['im3_floor_db']:.1f} dB under the IM3 at "
                        f"{LEVELS_DBM['low']:.0f} dBm, less than {FLOOR_MARGIN_DB:.0f} dB; "
                        "the figure is not a third-order intercept")
    low, high = SLOPE_RANGE
    if not low <= figures["im3_slope"] <= high:
        raise Iip3Error(f"IM3 rises {figures['im3_slope']:.2f} dB per dB of input, outside {low} to {high}; "
                        "the figure is not a third-order intercept")


def figures_of_run(folder):
    runs = {name: measure(*read_record(folder / file), name, LEAST_SETTLING_S[name]) for name, file in RAW_FILES.items()}
    check_levels(runs)
    figures = intercept(runs)
    (folder / JSON_FILE).write_text(json.dumps({"tones_hz": TONES_HZ, "im3_hz": IM3_HZ,
                                                "runs": runs, "figures": figures}, indent=1) + "\n")
    judge(figures)
    return figures


if __name__ == "__main__":
    report("lna.iip3", figures_of_run)
