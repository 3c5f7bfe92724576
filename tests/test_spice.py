import numpy as np
import pytest

from measure.spice import MeasureError, read_columns, read_table, run_folder

# The samples are written afresh by ngspice from tests/cases/rc_samples.sp (conftest.py).


def test_transient_sample_has_time_and_vd(cases):
    table = read_table(cases / "eye.txt")
    assert list(table) == ["time", "vd"]
    assert table["time"][0] == 0 and table["time"][-1] == pytest.approx(20e-9)
    assert not np.iscomplexobj(table["vd"])


def test_ac_sample_gives_complex_vector(cases):
    table = read_table(cases / "ac_complex.txt")
    assert list(table) == ["frequency", "zt"]
    assert not np.iscomplexobj(table["frequency"])
    assert np.iscomplexobj(table["zt"])
    assert table["zt"][0] == pytest.approx(999.9996 - 0.6283j, abs=1e-3)
    magnitude = read_table(cases / "ac.txt")["zt"]
    assert np.allclose(magnitude, np.abs(table["zt"]), rtol=1e-6)


def test_complex_scale_is_paired(tmp_path, wrdata):
    frequency = np.array([1e6, 1e7]) + 0j
    table = read_table(wrdata(tmp_path / "ac.txt", {"frequency": frequency, "zt": np.array([3.0, 4.0])}))
    assert np.allclose(table["frequency"].real, [1e6, 1e7])
    assert np.allclose(table["zt"], [3, 4])


def test_lookup_ignores_case(tmp_path, wrdata):
    path = wrdata(tmp_path / "x.txt", {"TIME": [0, 1], "V(Out)": [2, 3]})
    time, out = read_columns(path, "time", "v(out)")
    assert list(out) == [2, 3]


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        read_table(tmp_path / "eye.txt")


def test_missing_column_names_the_others(tmp_path, wrdata):
    path = wrdata(tmp_path / "eye.txt", {"time": [0, 1], "v(out)": [2, 3]})
    with pytest.raises(MeasureError, match=r"no column vd \(it has time, v\(out\)\)"):
        read_columns(path, "time", "vd")


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" 0.0 1.0\n 1.0 2.0\n", "no header"),
    (" time vd\n", "no data"),
    (" time vd\n 0 1\n 1 2 3\n", "3 numbers where the header names 2"),
    (" time vd\n 0 1\n 1 abc\n", r":3: not a number"),
    (" time vd\n 0 1\n 1 nan\n", r":3: nan in column 'vd'"),
    (" time vd\n 0 1\n 1 -inf\n", r":3: -inf in column 'vd'"),
    (" time v(a) time v(b)\n 0 1 0 2\n", "appears twice"),
])
def test_bad_files_fail(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_table(path)


def test_run_folder_from_environment(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert run_folder(None) == tmp_path
    assert run_folder(str(tmp_path / "..")) == tmp_path / ".."
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(MeasureError, match="give --dir or set SIGNOFF_DIR"):
        run_folder(None)
    with pytest.raises(MeasureError, match="does not exist"):
        run_folder(str(tmp_path / "absent"))
