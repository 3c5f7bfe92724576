import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.bandwidth import bandwidth
from measure.spice import read_columns
from model.fit import (FitError, Parameters, fit_noise, fit_stage, fit_swing, fit_tia, model_response,
                       signed_gain, stage_response, tia_response)

ROOT = Path(__file__).resolve().parent.parent
SWEEP = np.logspace(6, np.log10(3e10), 180)

TIA = dict(transimpedance=210.0, coupling_corner=3.5e6, input_pole=6e9, load_time_constant=30e-12,
           peaking_ratio=0.6)
STAGE = dict(gain=2.8, natural_frequency=5e9, quality=0.7, zero=6e9)
PARAMETERS = Parameters(**TIA,
                        **{f"la1_{key}": value for key, value in STAGE.items()}, la1_swing=0.9,
                        **{f"la2_{key}": value for key, value in STAGE.items()}, la2_swing=0.9,
                        buffer_gain=2.9, buffer_natural_frequency=15e9, buffer_quality=0.35, buffer_zero=30e9,
                        buffer_swing=0.9, input_noise_density=3e-11, tia_noise_density=5e-9,
                        output_common_mode=0.9)


# responses

def test_shunt_peaking_at_the_flat_point_extends_the_bandwidth_by_172_percent():
    tau = 30e-12
    zt = tia_response(SWEEP, 500, 1e3, 1e13, tau, 0.41)
    _, corner = bandwidth(SWEEP, zt)
    assert corner == pytest.approx(1.72 / (2 * np.pi * tau), rel=0.02)
    assert abs(zt[np.argmin(abs(SWEEP - 1e8))]) == pytest.approx(500, rel=1e-3)


def test_butterworth_stage_is_3_db_down_at_its_natural_frequency():
    value = stage_response([4e9], -3.0, 4e9, 1 / np.sqrt(2), 1e15)[0]
    assert abs(value) == pytest.approx(3 / np.sqrt(2), rel=1e-6)
    assert stage_response([1e3], -3.0, 4e9, 0.7, 1e12)[0].real == pytest.approx(-3.0, rel=1e-6)


def test_model_response_is_the_product_of_its_blocks():
    total, after = model_response(SWEEP, PARAMETERS)
    low = np.argmin(abs(SWEEP - 1e8))
    assert abs(total[low]) == pytest.approx(210 * 2.8 * 2.8 * 2.9, rel=0.01)
    assert abs(total[low] / after[low]) == pytest.approx(210, rel=0.01)


# fits

@pytest.mark.parametrize("sign", [1, -1])
def test_tia_fit_returns_its_parameters(sign):
    truth = dict(TIA, transimpedance=sign * TIA["transimpedance"])
    values, error = fit_tia(SWEEP, tia_response(SWEEP, **truth))
    assert error < 1e-3
    for key, value in truth.items():
        assert values[key] == pytest.approx(value, rel=0.01), key


@pytest.mark.parametrize("gain", [2.8, -2.8])
def test_stage_fit_returns_its_parameters(gain):
    truth = dict(STAGE, gain=gain)
    values, error = fit_stage(SWEEP, stage_response(SWEEP, **truth))
    assert error < 1e-3
    for key, value in truth.items():
        assert values[key] == pytest.approx(value, rel=0.01), key


def test_a_block_at_90_degrees_has_no_sign():
    with pytest.raises(FitError):
        signed_gain(SWEEP, 1j * np.ones(len(SWEEP)))


@pytest.mark.parametrize("gain", [3.0, -3.0])
def test_swing_fit_returns_the_amplitude(gain):
    stage_input = np.linspace(-0.5, 0.5, 101)
    swing, error = fit_swing(stage_input, 0.42 * np.tanh(gain * stage_input / 0.42), gain)
    assert swing == pytest.approx(0.42, rel=1e-3)
    assert error < 1e-3


def test_a_sweep_that_never_limits_fails():
    stage_input = np.linspace(-0.01, 0.01, 101)
    with pytest.raises(FitError):
        fit_swing(stage_input, 0.42 * np.tanh(3 * stage_input / 0.42), 3)


def test_noise_fit_returns_both_densities():
    frequency = np.logspace(6, 10, 161)
    total, after = model_response(frequency, PARAMETERS)
    tia = total / after
    output = np.sqrt((3e-11 * np.abs(total)) ** 2 + (5e-9 * np.abs(after)) ** 2)
    current, voltage, spread = fit_noise(frequency, output, total, tia, total)
    assert current == pytest.approx(3e-11, rel=0.01)
    assert voltage == pytest.approx(5e-9, rel=0.02)
    assert spread < 0.01


def test_noise_fit_rejects_a_zero_density():
    frequency = np.logspace(6, 10, 161)
    total, after = model_response(frequency, PARAMETERS)
    with pytest.raises(FitError):
        fit_noise(frequency, np.zeros(len(frequency)), total, total / after, total)


# the compiled model against its equations

@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    built = ROOT / "build" / "model" / "sitlume_rx.osdi"
    if built.is_file() and built.stat().st_mtime >= (ROOT / "model" / "sitlume_rx.va").stat().st_mtime:
        return built
    target = tmp_path_factory.mktemp("osdi") / "sitlume_rx.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "sitlume_rx.va"), "-o", str(target)], check=True,
                   capture_output=True)
    return target


def test_compiled_model_follows_its_equations(osdi, tmp_path):
    (tmp_path / "card.inc").write_text(PARAMETERS.model_card())
    (tmp_path / "run.sp").write_text(f"""* model against its equations
.include card.inc
nrx inp inn outp outn sitlume
iphoto 0 inp dc 0 ac 1
.control
pre_osdi {osdi}
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1e6 3e10
let macro = v(outp) - v(outn)
wrdata ac.txt macro
noise v(outp, outn) iphoto dec 10 1e8 1e10
setplot noise1
let output_noise = onoise_spectrum
wrdata noise.txt output_noise
.endc
.end
""")
    subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, check=True, capture_output=True)
    frequency, simulated = read_columns(tmp_path / "ac.txt", "frequency", "macro")
    expected, after = model_response(frequency, PARAMETERS)
    assert np.allclose(simulated, expected, rtol=1e-3, atol=1e-6 * abs(expected).max())

    frequency, noise = read_columns(tmp_path / "noise.txt", "frequency", "output_noise")
    total, after = model_response(frequency, PARAMETERS)
    wanted = np.sqrt((3e-11 * np.abs(total)) ** 2 + (5e-9 * np.abs(after)) ** 2)
    assert np.allclose(noise, wanted, rtol=1e-3)


def test_bench_without_a_run_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "missing.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "missing.spice"))
    result = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "model.bench" in result.stderr
