"""Responses of the Verilog-A model and their fits to block simulations"""
from dataclasses import asdict, dataclass

import numpy as np
from scipy.optimize import least_squares, nnls

# the model's default output resistance, small against every load the records put on it
OUTPUT_RESISTANCE = 1.0
NOISE_FROM_HZ = 1e8


class FitError(Exception):
    pass


@dataclass
class Parameters:
    """The sitlume_rx parameters, by their Verilog-A names"""
    transimpedance: float
    coupling_corner: float
    input_pole: float
    load_time_constant: float
    peaking_ratio: float
    la1_gain: float
    la1_swing: float
    la1_natural_frequency: float
    la1_quality: float
    la1_zero: float
    la2_gain: float
    la2_swing: float
    la2_natural_frequency: float
    la2_quality: float
    la2_zero: float
    buffer_gain: float
    buffer_swing: float
    buffer_natural_frequency: float
    buffer_quality: float
    buffer_zero: float
    input_noise_density: float
    tia_noise_density: float
    output_common_mode: float
    output_resistance: float = OUTPUT_RESISTANCE

    def as_dict(self):
        return asdict(self)

    def model_card(self, name="sitlume", about=""):
        lines = [f"* {about}"] if about else []
        lines.append(f".model {name} sitlume_rx")
        lines += [f"+ {key}={value:.8g}" for key, value in self.as_dict().items()]
        return "\n".join(lines) + "\n"


def laplace(frequency):
    return 2j * np.pi * np.asarray(frequency, dtype=float)


def tia_response(frequency, transimpedance, coupling_corner, input_pole, load_time_constant, peaking_ratio):
    s = laplace(frequency)
    tau_coupling = 1 / (2 * np.pi * coupling_corner)
    highpass = s * tau_coupling / (1 + s * tau_coupling)
    pole = 1 / (1 + s / (2 * np.pi * input_pole))
    tau, m = load_time_constant, peaking_ratio
    load = (1 + s * m * tau) / (1 + s * tau + s ** 2 * m * tau ** 2)
    return transimpedance * highpass * pole * load


def stage_response(frequency, gain, natural_frequency, quality, zero):
    s = laplace(frequency)
    x = s / (2 * np.pi * natural_frequency)
    return gain * (1 + s / (2 * np.pi * zero)) / (1 + x / quality + x ** 2)


def model_response(frequency, parameters):
    """(photocurrent to output in ohm, TIA output to output)"""
    p = parameters
    tia = tia_response(frequency, p.transimpedance, p.coupling_corner, p.input_pole, p.load_time_constant,
                       p.peaking_ratio)
    after = (stage_response(frequency, p.la1_gain, p.la1_natural_frequency, p.la1_quality, p.la1_zero)
             * stage_response(frequency, p.la2_gain, p.la2_natural_frequency, p.la2_quality, p.la2_zero)
             * stage_response(frequency, p.buffer_gain, p.buffer_natural_frequency, p.buffer_quality, p.buffer_zero))
    return tia * after, after


def value_at(frequency, response, at):
    """complex response at other frequencies (one or many), linear in log frequency"""
    frequency, at = np.real(frequency), np.real(at)
    if not frequency[0] <= np.min(at) <= np.max(at) <= frequency[-1]:
        raise FitError(f"the sweep from {frequency[0]:g} to {frequency[-1]:g} Hz does not hold "
                       f"{np.min(at):g} to {np.max(at):g} Hz")
    log, wanted = np.log10(frequency), np.log10(at)
    return np.interp(wanted, log, response.real) + 1j * np.interp(wanted, log, response.imag)


def signed_gain(frequency, response, at=1e8):
    """magnitude at a low frequency, negative for an inverting block"""
    value = value_at(frequency, response, at)
    if abs(value) == 0:
        raise FitError("the response is zero at the reference frequency")
    if abs(np.angle(value, deg=True)) > 30 and abs(np.angle(-value, deg=True)) > 30:
        raise FitError(f"phase {np.angle(value, deg=True):.0f} deg at {at:g} Hz: neither in phase nor inverting")
    return abs(value) if value.real > 0 else -abs(value)


def first_fall(frequency, response, drop_db):
    """index of the first point above 100 MHz that lies drop_db below the 100 MHz value, or None"""
    frequency = np.real(frequency)
    level = 20 * np.log10(np.abs(response) / abs(value_at(frequency, response, 1e8)))
    fallen = np.nonzero((frequency > 1e8) & (level < -drop_db))[0]
    return fallen[0] if len(fallen) else None


def band(frequency, response, low, drop_db):
    """frequencies from low up to where the magnitude has fallen drop_db below its 100 MHz value"""
    frequency = np.real(frequency)
    inside = frequency >= low
    fallen = first_fall(frequency, response, drop_db)
    if fallen is not None:
        inside &= frequency <= frequency[fallen]
    if inside.sum() < 10:
        raise FitError(f"only {inside.sum()} points to fit between {low:g} Hz and the {drop_db} dB point")
    return inside


def corner_frequency(frequency, response, level_db):
    """first frequency above 100 MHz where the magnitude falls level_db below its 100 MHz value"""
    frequency = np.real(frequency)
    fallen = first_fall(frequency, response, level_db)
    return frequency[-1] if fallen is None else frequency[fallen]


def solve(residual, start, lower, upper, what):
    result = least_squares(residual, start, bounds=(lower, upper), x_scale="jac", max_nfev=2000)
    if not result.success:
        raise FitError(f"{what} fit did not converge: {result.message}")
    return result


def fit_tia(frequency, response):
    """transimpedance, coupling corner, input pole, load time constant and peaking ratio"""
    frequency = np.real(frequency)
    gain = signed_gain(frequency, response)
    inside = band(frequency, response, frequency[0], 10)
    f, measured = frequency[inside], np.abs(response[inside])

    # the coupling corner is where the low end has fallen 3 dB
    low = np.nonzero((f < 1e8) & (measured < abs(gain) / np.sqrt(2)))[0]
    coupling = f[low[-1]] if len(low) else f[0] / 2
    bandwidth = corner_frequency(frequency, response, 3)

    def residual(x):
        model = tia_response(f, gain, *np.exp(x[:4]))
        return np.log(np.abs(model) / measured)

    start = np.log([coupling, 2 * bandwidth, 1 / (2 * np.pi * bandwidth), 0.41])
    lower = np.log([f[0] / 100, bandwidth / 2, 1e-13, 0.05])
    upper = np.log([1e8, 200e9, 1e-9, 2.0])
    result = solve(residual, start, lower, upper, "TIA")
    coupling, pole, tau, ratio = np.exp(result.x)
    return dict(transimpedance=gain, coupling_corner=coupling, input_pole=pole, load_time_constant=tau,
                peaking_ratio=ratio), float(np.max(np.abs(result.fun)))


def fit_stage(frequency, response):
    """gain, natural frequency, quality and zero of a second-order stage"""
    frequency = np.real(frequency)
    gain = signed_gain(frequency, response)
    inside = band(frequency, response, 1e7, 10)
    f, measured = frequency[inside], np.abs(response[inside])
    bandwidth = corner_frequency(frequency, response, 3)

    def residual(x):
        return np.log(np.abs(stage_response(f, gain, *np.exp(x))) / measured)

    start = np.log([1.5 * bandwidth, 0.7, 3 * bandwidth])
    lower = np.log([bandwidth / 3, 0.2, bandwidth / 2])
    upper = np.log([10 * bandwidth, 5.0, 100 * bandwidth])
    result = solve(residual, start, lower, upper, "stage")
    natural, quality, zero = np.exp(result.x)
    return (dict(gain=gain, natural_frequency=natural, quality=quality, zero=zero),
            float(np.max(np.abs(result.fun))))


def fit_swing(stage_input, stage_output, gain):
    """output amplitude S of out = S tanh(gain in / S), with the small-signal gain held"""
    stage_input = np.asarray(stage_input, dtype=float)
    stage_output = np.asarray(stage_output, dtype=float)
    if len(stage_input) < 10 or len(stage_input) != len(stage_output):
        raise FitError("too few points in the large-signal sweep")
    reach = np.max(np.abs(stage_output))

    # limiting shows as a slope at both ends of the sweep well below the small-signal gain
    order = np.argsort(stage_input)
    x, y = stage_input[order], stage_output[order]
    ends = max(2, len(x) // 20)
    for tail in (slice(0, ends), slice(-ends, None)):
        slope = np.polyfit(x[tail], y[tail], 1)[0]
        if abs(slope) > abs(gain) / 2:
            raise FitError(f"the sweep does not drive the stage into limiting (slope {slope:.3g} at an end)")

    def residual(x):
        swing = np.exp(x[0])
        return swing * np.tanh(gain * stage_input / swing) - stage_output

    result = solve(residual, np.log([reach]), np.log([reach / 4]), np.log([reach * 4]), "swing")
    return float(np.exp(result.x[0])), float(np.max(np.abs(result.fun)) / reach)


def fit_noise(frequency, output_noise, measured, tia, total):
    """input noise current and TIA output noise voltage densities from the output noise density

    output_noise is in V/sqrt(Hz) and measured is the transistors' response from the photocurrent
    at the same frequencies; tia and total are the model's responses from the photocurrent to the
    TIA output and to the macro output.
    """
    frequency = np.real(frequency)
    power = np.asarray(output_noise, dtype=float) ** 2
    if np.any(power <= 0) or np.any(np.abs(measured) == 0):
        raise FitError("the output noise density or the transimpedance is zero somewhere")
    referred = power / np.abs(measured) ** 2

    # Flicker noise and the coupling high-pass shape the density below 100 MHz, where it adds
    # a few percent to the total at most, so the white densities are fitted above.
    inside = frequency >= NOISE_FROM_HZ
    if inside.sum() < 10:
        raise FitError(f"only {inside.sum()} noise points above {NOISE_FROM_HZ:g} Hz")

    # the points are spaced in log frequency, so a weight of sqrt(f) matches each to its share of the total
    weight = np.sqrt(frequency[inside] / NOISE_FROM_HZ)
    rows = np.column_stack([1 / referred[inside], 1 / (np.abs(tia[inside]) ** 2 * referred[inside])])
    densities, _ = nnls(rows * weight[:, None], weight)
    if densities[0] <= 0:
        raise FitError("no input noise current fits the output noise")
    spread = rows @ densities - 1

    # the shape sets the split, the total over each one's own 100 MHz transimpedance the level
    model_power = (densities[0] * np.abs(total) ** 2
                   + densities[1] * np.abs(total / tia) ** 2)
    wanted = np.trapezoid(power, frequency) / abs(value_at(frequency, measured, 1e8)) ** 2
    got = np.trapezoid(model_power, frequency) / abs(value_at(frequency, total, 1e8)) ** 2
    densities *= wanted / got
    return float(np.sqrt(densities[0])), float(np.sqrt(densities[1])), float(np.max(np.abs(spread)))
