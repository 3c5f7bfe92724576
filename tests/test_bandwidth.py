import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import bandwidth as bandwidth_module
from measure.bandwidth import bandwidth
from measure.spice import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SWEEP = np.logspace(np.log10(1.3e6), np.log10(9e10), 200)
F100 = 1e8


def test_one_pole():
    pole = 3e9
    zt = 2000 / (1 + 1j * SWEEP / pole)
    reference, corner = bandwidth(SWEEP, zt)
    assert reference == pytest.approx(20 * np.log10(2000 / np.hypot(1, F100 / pole)), abs=1e-3)
    assert corner == pytest.approx(pole * np.sqrt(1 + 2 * (F100 / pole) ** 2), rel=2e-3)


def test_two_pole_butterworth():
    natural = 7e9
    x = SWEEP / natural
    zt = 500 / (1 - x ** 2 + 1j * np.sqrt(2) * x)
    _, corner = bandwidth(SWEEP, zt)
    assert corner == pytest.approx(natural * (1 + 2 * (F100 / natural) ** 4) ** 0.25, rel=2e-3)


def test_peaking_response():
    natural, quality = 5e9, 1.2
    x = SWEEP / natural
    zt = 800 / (1 - x ** 2 + 1j * x / quality)
    at_100m = (1 - (F100 / natural) ** 2) ** 2 + (F100 / natural / quality) ** 2
    b = 2 - 1 / quality ** 2
    expected = natural * np.sqrt((b + np.sqrt(b ** 2 - 4 * (1 - 2 * at_100m))) / 2)
    _, corner = bandwidth(SWEEP, np.abs(zt))
    assert np.abs(zt).max() > 1.2 * 800
    assert corner == pytest.approx(expected, rel=2e-3)


def response_with_dip(frequency):
    dip = 1 - 0.6 * np.exp(-((np.log10(frequency) - np.log10(2e9)) / 0.12) ** 2)
    return 1000 * dip / np.hypot(1, frequency / 10e9)


def test_first_drop_counts():
    reference = response_with_dip(F100)
    low, high = 1e9, 2e9
    for _ in range(60):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if response_with_dip(middle) > reference / np.sqrt(2) else (low, middle)
    _, corner = bandwidth(SWEEP, response_with_dip(SWEEP))
    assert corner == pytest.approx(low, rel=2e-3)
    assert corner < 2e9


def test_level_interpolated_in_log_frequency():
    sweep = np.logspace(6.05, 10.05, 9)
    zt = 1000 * (sweep / F100) ** 0.5 / (1 + (sweep / 3e9) ** 4)
    reference, _ = bandwidth(sweep, zt)
    assert F100 not in sweep
    assert reference == pytest.approx(60, abs=1e-3)


@pytest.mark.parametrize("sweep", [np.logspace(8.3, 10, 50), np.logspace(6, 7.7, 50)])
def test_sweep_must_hold_100m(sweep):
    with pytest.raises(MeasureError, match="does not hold 100 MHz"):
        bandwidth(sweep, 1000 / (1 + 1j * sweep / 1e9))


def test_no_drop():
    with pytest.raises(MeasureError, match="never drops 3 dB"):
        bandwidth(SWEEP, 1000 / (1 + 1j * SWEEP / 1e12))


def test_frequency_out_of_order():
    with pytest.raises(MeasureError, match="not positive and increasing"):
        bandwidth(SWEEP[::-1], np.ones(len(SWEEP)))


@pytest.mark.parametrize("name", ["ac.txt", "ac_complex.txt"])
def test_real_samples(cases, tmp_path, capsys, name):
    (tmp_path / "ac.txt").write_text((cases / name).read_text())
    bandwidth_module.main(["--dir", str(tmp_path)])
    lines = capsys.readouterr().out.splitlines()
    pole = 1 / (2 * np.pi * 1e3 * 100e-15)
    assert [line.split(" = ")[0] for line in lines] == ["zt_100m_dbohm", "bw_ghz"]
    level, corner = (float(line.split(" = ")[1]) for line in lines)
    assert level == pytest.approx(20 * np.log10(1e3 / np.hypot(1, F100 / pole)), abs=1e-3)
    assert corner == pytest.approx(pole * np.sqrt(1 + 2 * (F100 / pole) ** 2) / 1e9, rel=2e-3)


def test_missing_column(tmp_path, wrdata):
    wrdata(tmp_path / "ac.txt", {"frequency": SWEEP, "v(out)": np.ones(len(SWEEP))})
    with pytest.raises(MeasureError, match="no column zt"):
        bandwidth_module.main(["--dir", str(tmp_path)])


def test_command_line_fails_loudly(tmp_path):
    result = subprocess.run([sys.executable, "-m", "measure.bandwidth", "--dir", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "ac.txt: file not found" in result.stderr
