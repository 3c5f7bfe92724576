import subprocess
import sys
from pathlib import Path

import pytest

from measure import crossings
from measure.crossings import FROM_VALUES, read_configuration
from measure.spice import MeasureError

ROOT = Path(__file__).resolve().parent.parent

LIMITS = """
kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "transimpedance"
figure = "ac.zt_100m_dbohm"
min = 60
unit = "dBohm"

[[spec]]
name = "bandwidth"
figure = "ac.bw_ghz"
min = 5
unit = "GHz"

[[spec]]
name = "pd_current"
figure = "pd.idd_pd_ua"
max = 10
unit = "uA"
"""

CONFIGURATION = """
include = "limits.toml"

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.08
temp = -40

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.32
temp = 85
res = "wcs"
"""

# every figure at 1.0 but these
FIGURES = {
    "slow_cold": {"transimpedance": 60.1, "bandwidth": 5.2, "pd_current": 0.5, "tia_gain": 211.627,
                  "saturation_margin": -76.2399},
    "fast_hot": {"transimpedance": 59.9, "bandwidth": 3.8935, "pd_current": 10.5, "tia_gain": 226.363,
                 "saturation_margin": -140.704},
}

# tails: (LA1 vsat, LA2 vsat, LA1 ids, LA2 ids)
TAILS = {
    "slow_cold": (-0.0582, -0.0762399, 2.48005e-3, 2.19455e-3),
    "fast_hot": (0.0212, -0.140704, 5.17741e-3, 2.69765e-3),
}


def device(name, vsat, ids):
    rows = {"model": "x:sg13g2_lv_nmos_psp", "ids": ids, "vds": 0.3, "vdss": 0.3 - vsat, "vsat": vsat}
    return f"{name}:\n" + "".join(f"    {key:<19}= {value}\n" for key, value in rows.items())


def write_show(build, corner, la1_vsat, la2_vsat, la1_ids, la2_ids):
    folder = build / "spec" / "op" / corner
    folder.mkdir(parents=True, exist_ok=True)
    text = "vdd:\n    model              = V\n    dc                 = 1.2\n"
    text += device("n.xdut.xla1.xt.nsg13_lv_nmos", la1_vsat, la1_ids)
    text += device("n.xdut.xla2.xt.nsg13_lv_nmos", la2_vsat, la2_ids)
    text += device("n.xdut.xtia.xcore.xmcsn.nsg13_lv_nmos", 0.0437, 1.55e-3)
    # a power-down switch, deep in triode and left out
    text += device("n.xdut.xbias.xsbtd.nsg13_lv_nmos", -0.5, 1e-9)
    (folder / "show.txt").write_text(text)


def value_lines(figures=FIGURES):
    lines = []
    for corner, own in figures.items():
        for figure in FROM_VALUES:
            lines.append(f"{figure},{corner},{own.get(figure, 1.0)},x,schematic")
    return lines


@pytest.fixture
def project(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "crossings.toml").write_text(CONFIGURATION)
    build = tmp_path / "build"
    for corner, tails in TAILS.items():
        write_show(build, corner, *tails)
    write_values(tmp_path, value_lines())
    return tmp_path


def write_values(project, lines):
    path = project / "build" / "spec" / "values.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")


def make_page(project):
    output = project / "crossings.rst"
    crossings.main([str(project / "crossings.toml"), str(project / "build"), str(output), "--root", str(project)])
    return output.read_text()


def table(text, title):
    """rows of the list-table under a section title, heading row first"""
    lines = text.split(f"\n{title}\n")[1].split("\n\n.. list-table::")[1].split("\n\n")[1].splitlines()
    rows = []
    for line in lines:
        if line.startswith("   * - "):
            rows.append([line[7:]])
        else:
            rows[-1].append(line[7:])
    return rows


def prose(text):
    return " ".join(text.split())


def column(rows, heading):
    index = rows[0].index(heading)
    return {row[0]: row[index] for row in rows[1:]}


def test_macro_figures_and_misses(project):
    rows = table(make_page(project), "Macro")
    assert [row[0] for row in rows[1:]] == ["slow_cold", "fast_hot"]
    assert column(rows, "Transimpedance, dBohm (at least 60)") == {
        "slow_cold": "60.1", "fast_hot": "59.9 (**missed**)"}
    assert column(rows, "Bandwidth, GHz (at least 5)") == {"slow_cold": "5.20", "fast_hot": "3.89 (**missed**)"}
    assert column(rows, "Power-down current, uA (at most 10)") == {
        "slow_cold": "0.50", "fast_hot": "10.50 (**missed**)"}
    assert column(rows, "LA1 tail, mA") == {"slow_cold": "2.48", "fast_hot": "5.18"}
    assert column(rows, "LA2 tail, mA") == {"slow_cold": "2.19", "fast_hot": "2.70"}
    assert column(rows, "Worst margin, mV") == {"slow_cold": "-76", "fast_hot": "-141"}


def test_block_figures_and_crossings(project):
    text = make_page(project)
    sentences = prose(text)
    assert column(table(text, "Gain and bandwidth"), "TIA gain, ohm") == {"slow_cold": "212", "fast_hot": "226"}
    described = table(text, "Crossings")
    assert described[2] == ["fast_hot", "ff", "1.32", "85", "wcs", "typical"]
    assert "All figures are from the schematic" in sentences
    assert "``make crossings``" in sentences
    assert "The transimpedance row (at least 60 dBohm) is missed at fast_hot." in sentences
    assert "The power-down current row (at most 10 uA) is missed at fast_hot." in sentences
    assert "The bandwidth row (at least 5 GHz) is missed at fast_hot." in sentences


def test_drawn_cells_named(project):
    configuration = project / "crossings.toml"
    configuration.write_text(CONFIGURATION + '\n[[cell]]\nname = "tia_core"\nlayout = "core.gds"\n'
                             '\n[[cell]]\nname = "la_stage"\nlayout = ""\n')
    sentences = prose(make_page(project))
    assert "The figures are from the extracted layout of tia_core and the schematics of the other blocks" in sentences
    assert "All figures are from the schematic" not in sentences


def test_miss_at_every_crossing(project):
    figures = {**FIGURES, "slow_cold": {**FIGURES["slow_cold"], "bandwidth": 4.99}}
    write_values(project, value_lines(figures))
    assert "The bandwidth row (at least 5 GHz) is missed at every crossing." in prose(make_page(project))


@pytest.mark.parametrize("la1_vsat, la2_vsat, worst", [
    (-0.0901, -0.0762399, "xla1.xt"),
    (-0.0762399, -0.0901, "xla2.xt"),
])
def test_worst_device_either_way(project, la1_vsat, la2_vsat, worst):
    write_show(project / "build", "slow_cold", la1_vsat, la2_vsat, 2e-3, 2e-3)
    figures = {**FIGURES, "slow_cold": {**FIGURES["slow_cold"], "saturation_margin": -90.1}}
    write_values(project, value_lines(figures))
    assert column(table(make_page(project), "Macro"), "Worst device")["slow_cold"] == worst


def test_negative_power_down_current_is_no_pass(project):
    figures = {**FIGURES, "slow_cold": {**FIGURES["slow_cold"], "pd_current": -0.2}}
    write_values(project, value_lines(figures))
    rows = table(make_page(project), "Macro")
    assert column(rows, "Power-down current, uA (at most 10)")["slow_cold"] == "-0.20 (**negative**)"


def test_figure_printed_twice_alike(project):
    write_values(project, value_lines() + ["tia_gain,slow_cold,211.63,ohm,schematic"])
    assert column(table(make_page(project), "Gain and bandwidth"), "TIA gain, ohm")["slow_cold"] == "212"


@pytest.mark.parametrize("change, message", [
    (lambda lines: [line for line in lines if not line.startswith("la2_bandwidth,fast_hot,")],
     "no la2_bandwidth at fast_hot"),
    (lambda lines: lines + ["bandwidth,slow_cold,nan,GHz,schematic"], "unparsed line"),
    (lambda lines: lines + ["bandwidth,slow_cold,4.1 GHz,GHz,schematic"], "unparsed line"),
    (lambda lines: lines + ["bandwidth,slow_cold,4.1"], "unparsed line"),
    (lambda lines: lines + ["tia_gain,slow_cold,231.6,ohm,schematic"], "is both"),
    (lambda lines: lines + ["bandwidth,tt,4.5,GHz,schematic"], "does not define"),
    (lambda lines: [line.replace("-140.704", "-140.5") for line in lines], "another run"),
])
def test_bad_values_fail(project, change, message):
    write_values(project, change(value_lines()))
    with pytest.raises(MeasureError, match=message):
        make_page(project)


def test_missing_inputs_fail(project):
    (project / "build" / "spec" / "op" / "fast_hot" / "show.txt").unlink()
    with pytest.raises(MeasureError, match="show.txt: file not found"):
        make_page(project)
    (project / "build" / "spec" / "values.csv").write_text("row,where,value\n")
    with pytest.raises(MeasureError, match="header"):
        make_page(project)
    (project / "build" / "spec" / "values.csv").unlink()
    with pytest.raises(MeasureError, match="values.csv: file not found"):
        make_page(project)


def test_unbounded_specification_row_fails(project):
    (project / "limits.toml").write_text(LIMITS.replace("max = 10\n", ""))
    with pytest.raises(MeasureError, match="no bounded .* pd_current"):
        make_page(project)


def test_command_line(project):
    command = [sys.executable, "-m", "measure.crossings", str(project / "crossings.toml"),
               str(project / "build"), str(project / "out.rst"), "--root", str(project)]
    assert subprocess.run(command, cwd=ROOT, capture_output=True).returncode == 0
    assert (project / "out.rst").read_text().startswith("Block figures at the crossings")
    (project / "build" / "spec" / "values.csv").unlink()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "values.csv: file not found" in result.stderr


def test_project_configuration():
    own, corners, rows, drawn = read_configuration(ROOT / "benches" / "crossings.toml", ROOT)
    assert drawn == ["tia_core"]
    assert len(own) == 12
    assert not {"tt", "ss_cold", "ss_hot", "ss_hot_lowr", "ff_hot"} & set(own)
    assert {corners[name]["process"] for name in own} == {"ss", "ff", "sf", "fs"}
    assert {corners[name]["temp"] for name in own} == {-40, 85}
    assert set(FROM_VALUES) <= set(rows)
    assert crossings.limits(rows) == {"transimpedance": (60, None, "dBohm"), "bandwidth": (5, None, "GHz"),
                                      "pd_current": (None, 10, "uA")}
