import pytest

from lna import corners
from lna.post import PostError

CONFIG = """
include = "signoff/amp.limits.toml"

[[cell]]
name = "core"
layout = "build/layout/core.gds"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "mixer"
deck = "benches/mixer.sp"
"""

LIMITS = """
include = ["signoff/corners.toml"]

[[spec]]
name = "nf"
figure = "noise.nf_db"
max = 4.0
unit = "dB"

[[spec]]
name = "gain"
figure = "noise.gain_db"
min = 14.0
unit = "dB"

[[spec]]
name = "model_nf"
figure = "model.nf_error_db"
max = 0.4
unit = "dB"
"""

CORNERS = """
include = "signoff/mixer.toml"

[[corner]]
name = "tt"
"""

MIXER = """
[[spec]]
name = "conversion"
figure = "mixer.gain_db"
min = 2.0
max = 9.0
unit = "dB"
"""

# the core reached through the amplifier's own include, as the benches reach lna_core
NOISE_DECK = """* noise
.include ../design/amp.spice
.include $PDK_ROOT/kit/cells.spice
xdut in out vdd 0 amp
"""
AMP = """.subckt amp in out vdd vss
xcore in mid vdd vss
+ core
xload mid out vdd vss load w=1u
.ends amp
"""
MIXER_DECK = """* mixer
xmix in out vdd 0 mixer_pair
"""

HEADER = "row,where,value,unit,netlist\r\n"


@pytest.fixture
def project(tmp_path):
    files = {
        "signoff/amp.toml": CONFIG, "signoff/amp.limits.toml": LIMITS, "signoff/corners.toml": CORNERS,
        "signoff/mixer.toml": MIXER, "benches/noise.sp": NOISE_DECK, "design/amp.spice": AMP,
        "benches/mixer.sp": MIXER_DECK,
    }
    for name, text in files.items():
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text(text)
    return tmp_path


@pytest.fixture
def rows(project):
    return corners.read_rows(project / "signoff/amp.toml", root=project)


def values_file(path, lines):
    path.write_text(HEADER + "".join(line + "\r\n" for line in lines))
    return path


def worst(tmp_path, rows, lines, expected=None):
    return corners.worst_of_corners(corners.read_values(values_file(tmp_path / "values.csv", lines)), rows, expected)


ALL_ROWS = [
    "nf,tt,2.5,dB,schematic",
    "gain,tt,18.0,dB,schematic",
    "model_nf,tt,0.1,dB,configured",
    "conversion,tt,5.0,dB,schematic",
]


# includes and sources

def test_rows_come_from_every_include(rows):
    assert list(rows) == ["conversion", "nf", "gain", "model_nf"]
    assert (rows["gain"].min, rows["gain"].max, rows["nf"].max) == (14.0, None, 4.0)


def test_sources(tmp_path, rows):
    found = worst(tmp_path, rows, ALL_ROWS)
    assert {name: item.source for name, item in found.items()} == {
        "nf": "extracted", "gain": "extracted", "model_nf": "model", "conversion": "schematic"}


def test_a_bench_without_the_drawn_cell_is_schematic(project):
    (project / "design/amp.spice").write_text(AMP.replace("+ core", "+ core_v2"))
    rows = corners.read_rows(project / "signoff/amp.toml", root=project)
    assert rows["nf"].source == "schematic"


def test_a_library_layout_draws_its_cells(project):
    text = CONFIG.replace('[[cell]]\nname = "core"\nlayout = "build/layout/core.gds"\n',
                          '[library]\ncells = ["core"]\nlayout = "build/layout/{cell}.gds"\n')
    (project / "signoff/amp.toml").write_text(text)
    rows = corners.read_rows(project / "signoff/amp.toml", root=project)
    assert (rows["nf"].source, rows["conversion"].source) == ("extracted", "schematic")
    (project / "signoff/amp.toml").write_text(text.replace('layout = "build/layout/{cell}.gds"\n', ""))
    assert corners.read_rows(project / "signoff/amp.toml", root=project)["nf"].source == "schematic"


@pytest.mark.parametrize("name", ["signoff/lna_load.toml", "signoff/lna_buffer.toml"])
def test_block_configurations_are_extracted(name):
    assert {row.source for row in corners.read_rows(corners.ROOT / name).values()} == {"extracted"}


def test_missing_include_fails(project):
    (project / "signoff/mixer.toml").unlink()
    with pytest.raises(PostError, match="no such configuration file"):
        corners.read_rows(project / "signoff/amp.toml", root=project)


def test_include_cycle_fails(project):
    (project / "signoff/mixer.toml").write_text('include = "signoff/amp.limits.toml"\n' + MIXER)
    with pytest.raises(PostError, match="included by itself"):
        corners.read_rows(project / "signoff/amp.toml", root=project)


# worst over corners

@pytest.mark.parametrize("order", [1, -1])
def test_max_row_takes_the_highest(tmp_path, rows, order):
    lines = ["nf,ss_hot,3.1,dB,schematic", "nf,tt,2.2,dB,schematic", "nf,ff_cold,1.9,dB,schematic"][::order]
    found = worst(tmp_path, rows, lines + ALL_ROWS[1:])["nf"]
    assert (found.value, found.where, found.limit, found.bar) == (3.1, "ss_hot", "max", 4.0)


@pytest.mark.parametrize("order", [1, -1])
def test_min_row_takes_the_lowest(tmp_path, rows, order):
    lines = ["gain,tt,16.0,dB,schematic", "gain,tt sample 3,14.5,dB,schematic", "gain,ff_cold,19.0,dB,schematic"][::order]
    found = worst(tmp_path, rows, ALL_ROWS[:1] + lines + ALL_ROWS[2:])["gain"]
    assert (found.value, found.where, found.limit, found.bar) == (14.5, "tt sample 3", "min", 14.0)


@pytest.mark.parametrize("order", [1, -1])
def test_row_with_both_limits_takes_the_least_margin(tmp_path, rows, order):
    lines = ["conversion,ss_hot,2.5,dB,schematic", "conversion,ff_cold,8.8,dB,schematic"][::order]
    found = worst(tmp_path, rows, ALL_ROWS[:3] + lines)["conversion"]
    assert (found.value, found.where, found.limit) == (8.8, "ff_cold", "max")


def test_equal_values_pick_one_corner_in_both_orders(tmp_path, rows):
    lines = ["nf,ss_hot,3.1,dB,schematic", "nf,ss_cold,3.1,dB,schematic"]
    first = worst(tmp_path, rows, lines + ALL_ROWS[1:])["nf"].where
    second = worst(tmp_path, rows, lines[::-1] + ALL_ROWS[1:])["nf"].where
    assert first == second == "ss_cold"


def test_row_without_a_value_fails(tmp_path, rows):
    with pytest.raises(PostError, match="rows model_nf have no value"):
        worst(tmp_path, rows, ALL_ROWS[:2] + ALL_ROWS[3:])


def test_expected_rows_excuse_the_others(tmp_path, rows):
    found = worst(tmp_path, rows, ALL_ROWS[:2], expected=["nf", "gain"])
    assert list(found) == ["nf", "gain"]
    with pytest.raises(PostError, match="rows gain have no value"):
        worst(tmp_path, rows, ALL_ROWS[:1], expected=["nf", "gain"])


def test_values_of_another_configuration_fail(tmp_path, rows):
    with pytest.raises(PostError, match="does not hold"):
        worst(tmp_path, rows, ALL_ROWS + ["s11,tt,-12,dB,schematic"])
    with pytest.raises(PostError, match="not of this configuration"):
        worst(tmp_path, rows, ["nf,tt,2.5,mW,schematic"] + ALL_ROWS[1:])


def test_where_with_a_comma(tmp_path, rows):
    found = worst(tmp_path, rows, ['nf,"tt, mean+3sigma of 20 samples",3.3,dB,schematic'] + ALL_ROWS)["nf"]
    assert (found.value, found.where) == (3.3, "tt, mean+3sigma of 20 samples")


def test_command_line(project, capsys):
    run = project / "build/signoff/amp"
    (run / "spec").mkdir(parents=True)
    values_file(run / "spec/values.csv", ["nf,ss_hot,3.1,dB,schematic"] + ALL_ROWS)
    corners.main([str(run)], root=project)
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].split() == ["Row", "Limit", "Worst", "Unit", "Where", "Source"]
    assert [line.split()[0] for line in lines[1:]] == ["conversion", "nf", "gain", "model_nf"]
    assert lines[2].split() == ["nf", "<=", "4", "3.1", "dB", "ss_hot", "extracted"]
    values_file(run / "spec/values.csv", ALL_ROWS[:2])
    with pytest.raises(SystemExit, match="rows conversion, model_nf have no value"):
        corners.main([str(run)], root=project)
    corners.main([str(run), "--rows", "nf,gain"], root=project)
    assert len(capsys.readouterr().out.splitlines()) == 3



# lines as `signoff run signoff/lna.toml` writes them, on the project's own configuration
SIGNOFF_LINES = [
    "rollett_k,tt,16.2276,,schematic",
    "rollett_k,ff_cold,14.5689,,schematic",
    "nf_mismatch,tt sample 3,2.62362,dB,schematic",
    "nf_mismatch,tt sample 14,2.7865,dB,schematic",
    "wake_long_pulse,ss_cold wake_pulse=100n sample 1,104.376,ns,schematic",
    "wake_long_pulse,ss_cold wake_pulse=100n sample 5,104.385,ns,schematic",
    "wake_long_pulse,ss_cold wake_pulse=100n sample 6,104.382,ns,schematic",
]


@pytest.mark.parametrize("order", [1, -1])
def test_project_configuration(tmp_path, order):
    rows = corners.read_rows(corners.ROOT / "signoff/lna.toml")
    assert rows["model_nf"].source == "model"
    assert rows["nf"].source == rows["pd_current"].source == "extracted"
    found = worst(tmp_path, rows, SIGNOFF_LINES[::order], expected=["rollett_k", "nf_mismatch", "wake_long_pulse"])
    assert [(item.value, item.where, item.unit) for item in found.values()] == [
        (14.5689, "ff_cold", ""), (2.7865, "tt sample 14", "dB"), (104.385, "ss_cold wake_pulse=100n sample 5", "ns")]

# bad input

def test_missing_file_fails(tmp_path):
    with pytest.raises(PostError, match="no such file"):
        corners.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("text, message", [
    ("", "empty file"),
    ("\r\n", "empty file"),
    (HEADER, "a header and no values"),
    (HEADER + "nf,tt,2.5,dB,schematic\r\nnf,ss_hot,3.", "cut short"),
    (HEADER + "nf,tt,2.5,dB,schematic\r\ngain,tt,18.0,dB,sche", "cut short"),
    ("row,where,value,unit\r\nnf,tt,2.5,dB\r\n", "header"),
    (HEADER + "nf,tt,2.5,dB\r\n", "4 fields where 5"),
    (HEADER + "nf,tt,2.5,dB,schematic,extra\r\n", "6 fields where 5"),
    (HEADER + "nf,tt,2.5e+0O,dB,schematic\r\n", "not a number"),
    (HEADER + "nf,tt,,dB,schematic\r\n", "not a number"),
    (HEADER + "nf,tt,nan,dB,schematic\r\n", "not a finite number"),
])
def test_bad_values_file_fails(tmp_path, text, message):
    (tmp_path / "values.csv").write_text(text)
    with pytest.raises(PostError, match=message):
        corners.read_values(tmp_path / "values.csv")

