import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.spice import MeasureError
from plots import noise_density, transimpedance, wake

ROOT = Path(__file__).resolve().parent.parent
SWEEP = np.logspace(6, 10, 161)
POLE = 5e9
ONE_POLE = 1000 / (1 + 1j * SWEEP / POLE)


def corner_folder(tmp_path, name="tt"):
    folder = tmp_path / name
    folder.mkdir()
    return folder


def generate(module, *arguments):
    return subprocess.run([sys.executable, "-m", f"plots.{module}", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


# Transimpedance

def test_transimpedance_one_pole(tmp_path, wrdata):
    folder = corner_folder(tmp_path)
    wrdata(folder / "ac.txt", {"frequency": SWEEP, "zt": np.abs(ONE_POLE)})
    frequency, level, reference, corner = transimpedance.read_corner(folder)
    assert level[0] == pytest.approx(60, abs=1e-6)
    assert reference == pytest.approx(60 - 10 * np.log10(1 + (1e8 / POLE) ** 2), abs=1e-3)
    assert corner == pytest.approx(POLE * np.sqrt(1 + 2 * (1e8 / POLE) ** 2), rel=2e-3)


def test_transimpedance_plot(tmp_path, wrdata):
    for name, pole in (("tt", POLE), ("ss_hot", POLE / 2)):
        folder = corner_folder(tmp_path, name)
        wrdata(folder / "ac.txt", {"frequency": SWEEP, "zt": np.abs(1000 / (1 + 1j * SWEEP / pole))})
    output = tmp_path / "zt.png"
    result = generate("transimpedance", tmp_path / "tt", tmp_path / "ss_hot", output)
    assert result.returncode == 0, result.stderr
    assert "tt: 60.00 dBohm at 100 MHz, -3 dB at 5.00" in result.stdout
    assert "ss_hot: 59.99 dBohm at 100 MHz, -3 dB at 2.50" in result.stdout
    assert 0 < output.stat().st_size < 60000


def test_transimpedance_missing_and_garbled(tmp_path, wrdata):
    folder = corner_folder(tmp_path)
    with pytest.raises(MeasureError, match="ac.txt: file not found"):
        transimpedance.read_corner(folder)
    (folder / "ac.txt").write_text(" frequency zt\n 1e6 1000\n 2e6 garbage\n")
    with pytest.raises(MeasureError, match="not a number"):
        transimpedance.read_corner(folder)
    result = generate("transimpedance", folder, tmp_path / "zt.png")
    assert result.returncode == 1
    assert result.stderr.startswith("plots.transimpedance:")
    assert not (tmp_path / "zt.png").exists()


def test_transimpedance_missing_folder(tmp_path):
    result = generate("transimpedance", tmp_path / "nowhere", tmp_path / "zt.png")
    assert result.returncode == 1
    assert "does not exist" in result.stderr


# Noise density

def write_noise(folder, wrdata, onoise, zt, zt_sweep=SWEEP):
    wrdata(folder / "onoise.txt", {"frequency": SWEEP, "onoise_spectrum": onoise})
    wrdata(folder / "zt.txt", {"frequency": zt_sweep, "zt": np.abs(zt)})


def test_noise_density_divides_by_zt(tmp_path, wrdata):
    # 10 nV/sqrt(Hz) flat at the output over a one-pole 1 kohm
    folder = corner_folder(tmp_path)
    write_noise(folder, wrdata, np.full(len(SWEEP), 1e-8), ONE_POLE)
    frequency, density = noise_density.read_corner(folder)
    assert density[0] == pytest.approx(1e-11, rel=1e-6)
    assert noise_density.density_at(frequency, density, 1e9) == pytest.approx(1e-11 * np.hypot(1, 0.2), rel=1e-3)
    assert density[-1] == pytest.approx(1e-11 * np.hypot(1, 2), rel=1e-6)


def test_noise_density_plot(tmp_path, wrdata):
    folder = corner_folder(tmp_path, "ff_hot")
    write_noise(folder, wrdata, np.full(len(SWEEP), 2e-8), ONE_POLE)
    output = tmp_path / "noise.png"
    result = generate("noise_density", folder, output)
    assert result.returncode == 0, result.stderr
    assert "ff_hot: 20.40 pA/sqrt(Hz) at 1 GHz" in result.stdout
    assert 0 < output.stat().st_size < 60000


def test_noise_density_grids_must_agree(tmp_path, wrdata):
    folder = corner_folder(tmp_path)
    write_noise(folder, wrdata, np.full(len(SWEEP), 1e-8), ONE_POLE, SWEEP * 1.01)
    with pytest.raises(MeasureError, match="not on the same frequency grid"):
        noise_density.read_corner(folder)


def test_noise_density_missing_and_garbled(tmp_path, wrdata):
    folder = corner_folder(tmp_path)
    wrdata(folder / "onoise.txt", {"frequency": SWEEP, "onoise_spectrum": np.full(len(SWEEP), 1e-8)})
    with pytest.raises(MeasureError, match="zt.txt: file not found"):
        noise_density.read_corner(folder)
    wrdata(folder / "zt.txt", {"frequency": SWEEP, "zt": np.zeros(len(SWEEP))})
    with pytest.raises(MeasureError, match="zero"):
        noise_density.read_corner(folder)
    (folder / "onoise.txt").write_text("1e6 1e-8\n2e6 1e-8\n")
    with pytest.raises(MeasureError, match="no header line"):
        noise_density.read_corner(folder)
    result = generate("noise_density", folder, tmp_path / "noise.png")
    assert result.returncode == 1
    assert result.stderr.startswith("plots.noise_density:")


# Wake-up

TIME_PS = np.arange(20001)
AMPLITUDE = 0.2


def square():
    """1010 at 200 ps with 30 ps edges, rising at 40 ps and falling at 140 ps of each period"""
    corners, values = [], []
    for start in range(-200, 20200, 200):
        corners += [start + 25, start + 55, start + 125, start + 155]
        values += [-AMPLITUDE, AMPLITUDE, AMPLITUDE, -AMPLITUDE]
    return np.interp(TIME_PS, corners, values)


def write_wake(folder, wrdata, on_ps):
    wrdata(folder / "wake_ref.txt", {"time": TIME_PS * 1e-12, "vd": square()})
    wrdata(folder / "wake.txt", {"time": TIME_PS * 1e-12, "vd": np.where(TIME_PS < on_ps, 0.0, square())})


@pytest.mark.parametrize("on_ps, expected_ns", [(5300, 0.340), (7100, 2.140)])
def test_wake_known_start(tmp_path, wrdata, on_ps, expected_ns):
    folder = corner_folder(tmp_path)
    write_wake(folder, wrdata, on_ps)
    time, vd, seconds, amplitude = wake.read_run(folder)
    assert seconds * 1e9 == pytest.approx(expected_ns, abs=1e-6)
    assert amplitude == pytest.approx(AMPLITUDE, rel=1e-6)
    assert len(time) == len(vd) == len(TIME_PS)


def test_wake_plot(tmp_path, wrdata):
    folder = corner_folder(tmp_path)
    write_wake(folder, wrdata, 5300)
    output = tmp_path / "wake.png"
    result = generate("wake", folder, output)
    assert result.returncode == 0, result.stderr
    assert "tt: wake-up 0.340 ns, settled half-period peak 200.0 mV" in result.stdout
    assert 0 < output.stat().st_size < 60000


def test_wake_missing_and_garbled(tmp_path, wrdata):
    folder = corner_folder(tmp_path)
    wrdata(folder / "wake.txt", {"time": TIME_PS * 1e-12, "vd": square()})
    with pytest.raises(MeasureError, match="wake_ref.txt: file not found"):
        wake.read_run(folder)
    write_wake(folder, wrdata, 5300)
    with pytest.raises(MeasureError, match="outside the wake record"):
        wake.read_run(folder, release=30e-9)
    (folder / "wake.txt").write_text(" time vd\n 0 0.1\n 1e-12 nan\n")
    result = generate("wake", folder, tmp_path / "wake.png")
    assert result.returncode == 1
    assert result.stderr.startswith("plots.wake:")
    assert not (tmp_path / "wake.png").exists()


# Palette PNGs

def test_compact_keeps_the_picture(tmp_path):
    from PIL import Image

    picture = np.zeros((32, 48, 4), dtype=np.uint8)
    picture[..., 3] = 255
    picture[:, 24:, 2] = 200
    path = tmp_path / "two.png"
    Image.fromarray(picture).save(path)
    result = generate("compact", path)
    assert result.returncode == 0, result.stderr
    with Image.open(path) as written:
        assert written.mode == "P"
        assert written.size == (48, 32)
        pixels = np.asarray(written.convert("RGB"))
    assert (pixels[:, :24] == 0).all()
    assert (pixels[:, 24:] == [0, 0, 200]).all()


def test_compact_missing_and_garbled(tmp_path):
    result = generate("compact", tmp_path / "none.png")
    assert result.returncode == 1
    assert "file not found" in result.stderr
    (tmp_path / "text.png").write_text("not a picture\n")
    result = generate("compact", tmp_path / "text.png")
    assert result.returncode == 1
    assert "not an image" in result.stderr
