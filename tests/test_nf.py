import shutil

import pytest
from spice_runs import CASES, run_ngspice, run_post

from lna import nf


@pytest.fixture(scope="module")
def pads(tmp_path_factory):
    return {loss: run_ngspice(CASES / f"pad_{loss}db.sp", tmp_path_factory.mktemp(f"pad_{loss}db")) for loss in (6, 3)}


def copy_run(source, target):
    for name in (nf.AC_FILE, nf.NOISE_FILE):
        shutil.copy(source / name, target / name)
    return target


def assert_refused(folder, message):
    result, figures = run_post("lna.nf", folder)
    assert result.returncode != 0
    assert message in result.stderr
    assert figures == {}


# matched pads at 290 K

@pytest.mark.parametrize("loss", [6, 3])
def test_pad_reads_its_loss(pads, loss):
    result, figures = run_post("lna.nf", pads[loss])
    assert result.returncode == 0, result.stderr
    assert abs(figures["nf_db"] - loss) < 0.05
    assert abs(figures["gain_db"] + loss) < 0.05
    assert abs(figures["f1_other"] - (10 ** (loss / 10) - 1)) < 0.01
    assert "f1_m1" not in figures


# bad input

def test_missing_files_fail(tmp_path):
    assert_refused(tmp_path, "no such file")


def test_empty_file_fails(pads, tmp_path):
    copy_run(pads[6], tmp_path)
    (tmp_path / nf.NOISE_FILE).write_text("")
    assert_refused(tmp_path, "empty file")


@pytest.mark.parametrize("name", [nf.AC_FILE, nf.NOISE_FILE])
def test_truncated_file_fails(pads, tmp_path, name):
    copy_run(pads[6], tmp_path)
    text = (tmp_path / name).read_text()
    (tmp_path / name).write_text(text[: int(len(text) * 0.8)])
    assert_refused(tmp_path, "cut short")


def test_file_cut_at_a_line_end_fails(pads, tmp_path):
    copy_run(pads[6], tmp_path)
    lines = (tmp_path / nf.NOISE_FILE).read_text().splitlines(keepends=True)
    (tmp_path / nf.NOISE_FILE).write_text("".join(lines[:-7]))
    assert_refused(tmp_path, "cut short")


def test_garbled_number_fails(pads, tmp_path):
    copy_run(pads[6], tmp_path)
    text = (tmp_path / nf.AC_FILE).read_text()
    head, values = text.split("Values:\n")
    (tmp_path / nf.AC_FILE).write_text(head + "Values:\n" + values.replace("e+00", "e+0O", 1))
    assert_refused(tmp_path, "garbled")


def test_noise_run_without_contributions_fails(tmp_path):
    deck = (CASES / "pad_6db.sp").read_text().replace("2.9e9 1\n", "2.9e9\n")
    (tmp_path / "pad_summary_off.sp").write_text(deck)
    run_ngspice(tmp_path / "pad_summary_off.sp", tmp_path)
    assert_refused(tmp_path, "contribution vectors are incomplete")


def test_files_of_two_runs_fail(pads, tmp_path):
    shutil.copy(pads[6] / nf.AC_FILE, tmp_path / nf.AC_FILE)
    shutil.copy(pads[3] / nf.NOISE_FILE, tmp_path / nf.NOISE_FILE)
    assert_refused(tmp_path, "not of one run")


# breakdown groups

@pytest.mark.parametrize("vector, group", [
    ("onoise_r.xdut.xlg.r1", "f1_coils"),
    ("onoise_r.xdut.xls.r1", "f1_coils"),
    ("onoise_n.xdut.xcore.xm1.nsg13_lv_nmos", "f1_m1"),
    ("onoise_n.xdut.xcore.xm10.nsg13_lv_nmos", "f1_other"),
    ("onoise_n.xdut.xcore.xrb.nr1", "f1_rb"),
    ("onoise_n.xdut.xload.xrq.nr1", "f1_tank"),
    ("onoise_r.xdut.xld.r1", "f1_tank"),
    ("onoise_n.xdut.xcore.xm2.nsg13_lv_nmos", "f1_m2_buffer_mixer"),
    ("onoise_n.xdut.xbuffer.xm3.nsg13_lv_nmos", "f1_m2_buffer_mixer"),
    ("onoise_n.xmix.xm5.nsg13_lv_nmos", "f1_m2_buffer_mixer"),
    ("onoise_rseries1", "f1_other"),
])
def test_groups(vector, group):
    assert nf.group_of(nf.instance_path(vector)) == group
