import subprocess
import sys
from pathlib import Path

import pytest

from measure import opmargin
from measure.opmargin import innermost, margins, read_show
from measure.spice import MeasureError

ROOT = Path(__file__).resolve().parent.parent

# show.txt and show_columns.txt are written afresh by ngspice from tests/cases/show_amp.sp (conftest.py).


def block(name, vsat, vds=0.5, ids=1e-4):
    rows = {"model": "x:sg13g2_lv_nmos_psp", "ids": ids, "vds": vds, "vdss": vds - vsat, "vsat": vsat}
    return f"{name}:\n" + "".join(f"    {key:<19}= {value}\n" for key, value in rows.items())


def write_show(folder, *blocks):
    path = folder / "show.txt"
    path.write_text("vdd:\n    model              = V\n    dc                 = 1.2\n" + "".join(blocks))
    return path


def measure_in(folder, *arguments):
    return opmargin.main(["--dir", str(folder), *arguments])


@pytest.mark.parametrize("arguments, expected, worst", [
    ([], 24.1566, "n.xdut.xmt.nsg13_lv_nmos"),
    (["--exclude-leaf", ""], -505.837, "n.xdut.xs2.nsg13_lv_nmos"),
    (["--exclude-leaf", "xs"], -503.597, "n.xdut.xi1n.nsg13_lv_nmos"),
    (["--prefix", "n"], -501.277, "n.xmo.nsg13_lv_nmos"),
])
def test_real_sample(cases, capsys, arguments, expected, worst):
    measure_in(cases, *arguments)
    output = capsys.readouterr()
    assert output.out == f"vsat_min_mv = {expected:g}\n"
    assert output.err.splitlines()[2].split()[0] == worst


def test_real_sample_devices(cases):
    devices = read_show(cases / "show.txt")
    assert len(devices) == 11
    assert devices["n.xdut.xm1.nsg13_lv_nmos"]["vds"] == pytest.approx(0.758, abs=1e-3)
    assert "n.xdut.xr1.nr1" not in devices


def test_column_layout_is_refused(cases, tmp_path):
    (tmp_path / "show.txt").write_text((cases / "show_columns.txt").read_text())
    with pytest.raises(MeasureError, match="cuts device names at 21 characters; put 'set altshow'"):
        measure_in(tmp_path)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_either_order(tmp_path, capsys, order):
    blocks = [block("n.xdut.xm1.nsg13_lv_nmos", 0.12), block("n.xdut.xm2.nsg13_lv_nmos", 0.21),
              block("n.xdut.xtia.xm3.nsg13_lv_pmos", -0.03)]
    write_show(tmp_path, *blocks[::order])
    measure_in(tmp_path)
    assert capsys.readouterr().out == "vsat_min_mv = -30\n"


def test_prefix_and_leaf_rules(tmp_path, capsys):
    write_show(tmp_path,
               block("n.xdut.xm1.nsg13_lv_nmos", 0.12),
               block("n.xdutx.xm1.nsg13_lv_nmos", 0.01),
               block("n.xbias.nsg13_lv_nmos", 0.02),
               block("n.xdut.xs12.nsg13_lv_nmos", 0.03),
               block("n.xdut.xi3p.nsg13_lv_pmos", 0.04),
               block("n.xdut.xswitch.xm9.nsg13_lv_nmos", 0.08))
    measure_in(tmp_path)
    assert capsys.readouterr().out == "vsat_min_mv = 80\n"
    measure_in(tmp_path, "--exclude-leaf", "xi")
    assert capsys.readouterr().out == "vsat_min_mv = 30\n"


@pytest.mark.parametrize("order", [1, -1])
def test_least_current(tmp_path, capsys, order):
    blocks = [block("n.xdut.xtia.x4.nsg13_lv_nmos", -0.11, ids=2e-9),
              block("n.xdut.xtia.x7.nsg13_lv_pmos", 0.045, ids=-3e-4),
              block("n.xdut.xtia.x9.nsg13_lv_nmos", 0.06, ids=4e-4)]
    write_show(tmp_path, *blocks[::order])
    measure_in(tmp_path, "--least-current-ua", "1")
    assert capsys.readouterr().out == "vsat_min_mv = 45\n"
    measure_in(tmp_path)
    assert capsys.readouterr().out == "vsat_min_mv = -110\n"
    with pytest.raises(MeasureError, match="with devices under 500 uA, is left out"):
        measure_in(tmp_path, "--least-current-ua", "500")
    with pytest.raises(MeasureError, match="must be 0 or more"):
        measure_in(tmp_path, "--least-current-ua", "-1")


def test_innermost_instance():
    assert innermost("n.xdut.xtia.xm3.nsg13_lv_nmos") == "xm3"
    assert innermost("n.xm3.nsg13_lv_nmos") == "xm3"


@pytest.mark.parametrize("text, message", [
    (block("n.xdut.xm1.nsg13_lv_nmos", 0.1).replace("= 0.1\n", "= nan\n"), "unreadable vsat"),
    (block("n.xdut.xm1.nsg13_lv_nmos", 0.1).replace("= 0.1\n", "= 0.1e\n"), "unreadable vsat"),
    (block("n.xdut.xm1.nsg13_lv_nmos", 0.1).replace("    vds ", "    vgs "), "has no vds"),
    (block("n.xdut.xm1.nsg13_lv_nmos", 0.1) + "garbled line\n", "unparsed line 'garbled line'"),
    (block("n.xdut.xm1.nsg13_lv_nmos", 0.1) * 2, "listed twice"),
    (block("n.xother.xm1.nsg13_lv_nmos", 0.1), "no MOSFET under n.xdut"),
    (block("n.xdut.xs1.nsg13_lv_nmos", 0.1), "no MOSFET under n.xdut once xs, xi is left out"),
])
def test_bad_input(tmp_path, text, message):
    write_show(tmp_path, text)
    with pytest.raises(MeasureError, match=message):
        measure_in(tmp_path)


def run_opmargin(*arguments):
    return subprocess.run([sys.executable, "-m", "measure.opmargin", *arguments],
                          cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("naming, expected", [
    ((), "vsat_min_mv = 24.1566\n"),
    (("--name", "vsat_tia_mv"), "vsat_tia_mv = 24.1566\n"),
])
def test_command_line(cases, naming, expected):
    result = run_opmargin("--dir", str(cases), "--prefix", "n.xdut", "--exclude-leaf", "xs,xi", *naming)
    assert result.returncode == 0, result.stderr
    assert result.stdout == expected


def test_command_line_missing_file(tmp_path):
    result = run_opmargin("--dir", str(tmp_path))
    assert result.returncode != 0
    assert "show.txt: file not found" in result.stderr
