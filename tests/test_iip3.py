import json

import numpy as np
import pytest
from spice_runs import run_post
from test_wake import write_raw

from lna import iip3
from lna.post import PostError

GAIN = 8.0
CUBIC = -337.0
QUINTIC = 1e4
WINDOW_S = 100e-9
VC = 0.995
LS_DROP = 7.75e-3


def peak(dbm):
    return np.sqrt(400 * 10 ** ((dbm - 30) / 10))


def closed_form_iip3_dbm(linear, cubic):
    """Small-signal intercept of y = a1 x + a3 x^3 with x = v(rfin), half the source in a match."""
    rfin_squared = 4 / 3 * abs(linear / cubic)
    return 10 * np.log10(4 * rfin_squared / (8 * 50) / 1e-3)


def time_grid(seed, settling):
    """Coarse steps while settling, then uneven steps of 2 to 5 ps with a short one here and there."""
    rng = np.random.default_rng(seed)
    coarse = np.arange(0, settling - 10e-12, 50e-12)
    steps = rng.uniform(2e-12, 5e-12, int((WINDOW_S + 10e-12) / 2e-12))
    steps[rng.integers(0, steps.size, 200)] = 1e-13
    fine = settling - 10e-12 + np.cumsum(steps)
    stop = settling + WINDOW_S
    return np.concatenate([coarse, fine[fine < stop - 1e-13], [stop]])


def write_run(path, seed, tones, linear=GAIN, cubic=CUBIC, quintic=QUINTIC, spur=0.0, vc_start=VC, upper=0.0):
    """One run: sources of the given (frequency, dBm, phase), a matched input and a polynomial output.

    upper adds that fraction of the cubic's own product to the upper IM3 sideband alone.
    """
    time = time_grid(seed, iip3.LEAST_SETTLING_S[path.stem.removeprefix("iip3_")])
    source = sum(peak(dbm) * np.cos(2 * np.pi * frequency * time + phase) for frequency, dbm, phase in tones)
    rfin = source / 2
    rfout = 0.9 + linear * rfin + cubic * rfin**3 + quintic * rfin**5
    if len(tones) == 2 and upper:
        (low, dbm, low_phase), (high, _, high_phase) = sorted(tones)
        product = 0.75 * cubic * (peak(dbm) / 2) ** 3
        rfout += upper * product * np.cos(2 * np.pi * (2 * high - low) * time + 2 * high_phase - low_phase)
    rfout += spur * (np.cos(2 * np.pi * 2.43e9 * time + 0.4) + np.cos(2 * np.pi * 2.46e9 * time + 1.1))
    vc = np.full(time.size, VC)
    vc[0] = vc_start
    drop = np.full(time.size, LS_DROP)
    write_raw(path, ("time", *iip3.COLUMNS), np.column_stack([time, source, rfin, rfout, vc, drop]))


def write_bench(folder, order=(2.44e9, 2.45e9), **options):
    first, second = order
    write_run(folder / "iip3_low.raw", 1, [(first, -45, 0.3), (second, -45, 1.9)], **options)
    write_run(folder / "iip3_high.raw", 2, [(first, -35, 2.2), (second, -35, 0.7)], **options)
    write_run(folder / "iip3_floor.raw", 3, [(first, -35, 1.2)], **options)
    return folder


@pytest.mark.parametrize("order", [(2.44e9, 2.45e9), (2.45e9, 2.44e9)])
def test_known_intercept_in_either_tone_order(tmp_path, order):
    figures = iip3.figures_of_run(write_bench(tmp_path, order))
    assert abs(figures["iip3_dbm"] - closed_form_iip3_dbm(GAIN, CUBIC)) < 0.2
    assert abs(figures["im3_slope"] - 3) < 0.05
    assert figures["im3_floor_db"] > 60


def test_intercept_follows_the_cubic(tmp_path):
    figures = iip3.figures_of_run(write_bench(tmp_path, cubic=4 * CUBIC))
    assert abs(figures["iip3_dbm"] - closed_form_iip3_dbm(GAIN, 4 * CUBIC)) < 0.2
    assert abs(figures["iip3_dbm"] - closed_form_iip3_dbm(GAIN, CUBIC) + 10 * np.log10(4)) < 0.2


def test_worse_sideband_sets_the_intercept(tmp_path):
    # the upper sideband twice the lower: 6 dB more IM3, 3 dB less intercept
    figures = iip3.figures_of_run(write_bench(tmp_path, upper=1.0))
    assert abs(figures["iip3_dbm"] - closed_form_iip3_dbm(GAIN, CUBIC) + 10 * np.log10(2)) < 0.2
    assert abs(figures["im3_slope"] - 3) < 0.05


def test_post_prints_figures_and_writes_levels(tmp_path):
    result, figures = run_post("lna.iip3", write_bench(tmp_path))
    assert result.returncode == 0, result.stderr
    assert abs(figures["iip3_dbm"] - closed_form_iip3_dbm(GAIN, CUBIC)) < 0.2
    levels = json.loads((tmp_path / iip3.JSON_FILE).read_text())
    assert [round(power, 2) for power in levels["runs"]["low"]["available_dbm"]] == [-45.0, -45.0]
    assert abs(levels["runs"]["low"]["rfout_dbv"][0] - 20 * np.log10(GAIN * peak(-45) / 2)) < 0.01


def test_fifth_order_products_fail_the_slope(tmp_path):
    write_bench(tmp_path, cubic=0.0, quintic=1e6)
    with pytest.raises(iip3.Iip3Error, match="not a third-order intercept") as failure:
        iip3.figures_of_run(tmp_path)
    assert "IM3 rises 5.0" in str(failure.value)


def test_products_on_the_floor_fail(tmp_path):
    # a spur 10 dB under the IM3 of the -45 dBm pair, in every run, as a numerical floor would be
    im3_low = 0.75 * abs(CUBIC) * (peak(-45) / 2) ** 3
    write_bench(tmp_path, spur=im3_low / np.sqrt(10))
    with pytest.raises(iip3.Iip3Error, match="floor is 1[0-9].[0-9] dB under"):
        iip3.figures_of_run(tmp_path)


def test_start_off_the_operating_point_fails(tmp_path):
    write_bench(tmp_path, vc_start=VC - 0.01)
    with pytest.raises(PostError, match="did not start from the enabled operating point"):
        iip3.figures_of_run(tmp_path)


def test_wrong_level_fails(tmp_path):
    write_bench(tmp_path)
    write_run(tmp_path / "iip3_low.raw", 1, [(2.44e9, -45, 0.3), (2.45e9, -44, 1.9)])
    with pytest.raises(iip3.Iip3Error, match="-44.00 dBm available at 2.450 GHz"):
        iip3.figures_of_run(tmp_path)


def test_floor_run_with_two_tones_fails(tmp_path):
    write_bench(tmp_path)
    write_run(tmp_path / "iip3_floor.raw", 3, [(2.44e9, -35, 1.2), (2.45e9, -35, 0.1)])
    with pytest.raises(iip3.Iip3Error, match="one tone at -35 dBm"):
        iip3.figures_of_run(tmp_path)


def test_short_settling_fails(tmp_path):
    write_bench(tmp_path)
    time, data = iip3.read_record(tmp_path / "iip3_floor.raw")
    late = time >= time[-1] - iip3.WINDOW_S - 100e-9
    with pytest.raises(iip3.Iip3Error, match="short of 250 ns of settling"):
        iip3.measure(time[late], {name: column[late] for name, column in data.items()}, "floor", 250e-9)


def test_missing_and_cut_short_files_fail(tmp_path):
    write_bench(tmp_path)
    whole = (tmp_path / "iip3_high.raw").read_text()
    (tmp_path / "iip3_high.raw").write_text(whole[: len(whole) * 2 // 3].rsplit("\n", 1)[0] + "\n")
    with pytest.raises(PostError, match="cut short"):
        iip3.figures_of_run(tmp_path)
    (tmp_path / "iip3_high.raw").unlink()
    result, figures = run_post("lna.iip3", tmp_path)
    assert result.returncode != 0 and figures == {}
    assert "iip3_high.raw: no such file" in result.stderr
