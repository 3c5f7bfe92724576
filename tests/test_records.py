import numpy as np
import pytest

from measure.prbs import prbs7
from model.fit import Parameters
from model.records import (RecordError, eye, levels, photocurrent, prbs, q_factor, read_figures, sampled_noise,
                           white_density)


def test_prbs_generator_matches_prbs7_and_has_the_full_period():
    assert (prbs(7, 6, 127) == prbs7()).all()
    bits = prbs(15, 14, 2 * 32767)
    assert (bits[:32767] == bits[32767:]).all()
    assert bits[:32767].sum() == 16384
    assert not (bits[:200] == bits[16383:16583]).all()


def test_q_factor():
    assert q_factor(1e-12) == pytest.approx(7.0345, abs=1e-3)
    assert q_factor(1e-3) == pytest.approx(3.0902, abs=1e-3)


def test_photocurrent_levels_and_edges():
    time, current = photocurrent(np.array([0, 1, 1, 0]), 10e-6, 50e-6, step_ps=5)
    at = lambda ps: current[int(round(ps / 5))]
    assert at(50) == pytest.approx(10e-6)
    assert at(115) == pytest.approx(30e-6)
    assert at(250) == pytest.approx(50e-6)
    assert at(350) == pytest.approx(10e-6)
    assert time[1] == pytest.approx(5e-12)


def test_sampled_noise_has_the_density_asked_for():
    step_ps, density = 5, 3e-11
    samples = sampled_noise(2 ** 18, density, step_ps, seed=3)
    segments = samples.reshape(64, -1)
    spectrum = np.abs(np.fft.rfft(segments, axis=1)) ** 2
    one_sided = 2 * spectrum.mean(axis=0) * step_ps * 1e-12 / segments.shape[1]
    assert np.sqrt(one_sided[1:200].mean()) == pytest.approx(density, rel=0.05)


def flat(**changes):
    values = dict(transimpedance=1000.0, coupling_corner=1.0, input_pole=1e15, load_time_constant=1e-18,
                  peaking_ratio=0.0, la1_gain=1.0, la1_swing=1.0, la1_natural_frequency=1e12, la1_quality=0.002,
                  la1_zero=1e18, la2_gain=1.0, la2_swing=1.0, la2_natural_frequency=1e15, la2_quality=0.7,
                  la2_zero=1e18, buffer_gain=1.0, buffer_swing=1.0, buffer_natural_frequency=1e15,
                  buffer_quality=0.7, buffer_zero=1e18, input_noise_density=0.0, tia_noise_density=0.0,
                  output_common_mode=0.9)
    values.update(changes)
    return Parameters(**values)


def test_white_density_over_a_single_pole():
    # la1 alone rolls off, with its low pole at natural frequency times quality, 2 GHz
    pole = 2e9
    bandwidth = pole * np.arctan(1e10 / pole)
    assert white_density(flat(), 2e-6) == pytest.approx(2e-6 / np.sqrt(bandwidth), rel=0.01)


def square(bits, delay_ps, edge_ps=20, high=0.2):
    time = np.arange(0, (len(bits) + 12) * 100) * 1e-12
    levels_at = np.where(np.repeat(bits, 100) == 1, high, -high)
    shifted = np.concatenate([np.full(delay_ps, -high), levels_at, np.full(len(time), -high)])[:len(time)]
    kernel = np.ones(edge_ps) / edge_ps
    return time, np.convolve(shifted, kernel, mode="full")[:len(time)]


def test_eye_of_a_clean_record():
    bits = prbs(7, 6, 600)
    time, vd = square(bits, 123)
    height, errors, delay, judged = eye(time, vd, bits, settle_bits=20, search_ps=400)
    assert height == pytest.approx(0.4, rel=1e-6)
    assert errors == 0
    assert 143 <= delay <= 223
    assert judged > 500


def test_eye_counts_a_wrong_bit_and_an_inverted_record():
    bits = prbs(7, 6, 600)
    sent = bits.copy()
    sent[300] ^= 1
    time, vd = square(sent, 123)
    height, errors, _, _ = eye(time, vd, bits, settle_bits=20, search_ps=400)
    assert errors == 1 and height < 0
    time, vd = square(bits, 123)
    _, errors, _, judged = eye(time, -vd, bits, settle_bits=20, search_ps=400)
    assert errors == judged


def test_levels_of_a_clean_record():
    bits = prbs(7, 6, 600)
    time, vd = square(bits, 123, high=0.05)
    result = levels(time, vd, bits, 180, settle_bits=20)
    assert result["one_mv"] == pytest.approx(50, rel=1e-6)
    assert result["zero_mv"] == pytest.approx(-50, rel=1e-6)
    assert result["settled_mv"] == pytest.approx(50, rel=1e-6)
    assert result["isolated_mv"] == pytest.approx(50, rel=1e-6)
    assert result["one_sigma_mv"] == pytest.approx(0, abs=1e-9)


def test_a_short_record_fails():
    bits = prbs(7, 6, 600)
    time, vd = square(bits[:100], 123)
    with pytest.raises(RecordError):
        eye(time, vd, bits, settle_bits=20, search_ps=400)


def test_missing_bench_output_fails(tmp_path):
    with pytest.raises(RecordError):
        read_figures(tmp_path)
