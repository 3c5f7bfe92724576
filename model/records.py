"""Long PRBS records on the Verilog-A model, and the BER-limited sensitivity estimated from .noise"""
import argparse
import json
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
from scipy.special import erfc, erfcinv

from measure.eye import eye as prbs7_eye
from measure.prbs import EDGE_PS, ONE_UA, UI_PS, ZERO_UA, prbs, prbs7, pwl_points
from model.bench import OSDI, BenchError
from model.bench import simulate as run_deck
from model.fit import Parameters, model_response

COMMAND = "make records"

STEP_PS = 5
SETTLE_BITS = 200
SEARCH_PS = 1000
TARGET_BER = 1e-12
CHECK_BER = 1e-3
SEED = 1

# .noise integrates from 1 MHz to 10 GHz, and the equivalent white source is sized over the same band
NOISE_BAND_HZ = (1e6, 1e10)

RECORDS = {
    "prbs15": dict(order=15, tap=14, bits=32767, about="PRBS15, one period"),
    "prbs31": dict(order=31, tap=28, bits=100000, about="PRBS31, the first 100,000 bits"),
    "check": dict(order=31, tap=28, bits=100000, about="PRBS31 at the 1e-3 Q-factor amplitude"),
}


class RecordError(Exception):
    pass


def q_factor(ber):
    return float(np.sqrt(2) * erfcinv(2 * ber))


def photocurrent(bits, zero, one, step_ps=STEP_PS):
    """(time s, current A) on a grid of step_ps, with the eye bench's 30 ps edges"""
    corners = np.array(pwl_points(bits), dtype=float)
    grid = np.arange(0, len(bits) * UI_PS + step_ps, step_ps, dtype=float)
    share = (np.interp(grid, corners[:, 0], corners[:, 1]) - ZERO_UA) / (ONE_UA - ZERO_UA)
    return grid * 1e-12, zero + share * (one - zero)


def white_density(parameters, in_rms):
    """input current density (A/sqrt(Hz)) that gives in_rms through the model's response over the .noise band"""
    frequency = np.logspace(np.log10(NOISE_BAND_HZ[0]), np.log10(NOISE_BAND_HZ[1]), 2001)
    total, _ = model_response(frequency, parameters)
    reference = abs(model_response(np.array([1e8]), parameters)[0][0])
    bandwidth = np.trapezoid(np.abs(total) ** 2, frequency) / reference ** 2
    return in_rms / np.sqrt(bandwidth)


def sampled_noise(count, density, step_ps, seed):
    """white samples whose linear interpolation has a one-sided density of density at low frequencies"""
    sigma = density / np.sqrt(2 * step_ps * 1e-12)
    return np.random.default_rng(seed).normal(0, sigma, count)


def eye(time, vd, bits, settle_bits=SETTLE_BITS, search_ps=SEARCH_PS):
    """(height V, bit errors, delay ps, bits judged) at the delay with the highest Q factor

    The inner eye of a long noisy record is an extreme of the noise, so the sampling delay is
    chosen by the separation of the mean one and zero over the sum of their spreads. Its size is
    taken, so that a record of the wrong polarity shows as errors on every bit.
    """
    ui = UI_PS * 1e-12
    judged = np.arange(settle_bits, len(bits))
    last = time[-1] - search_ps * 1e-12
    judged = judged[judged * ui <= last]
    if len(judged) < len(bits) // 2:
        raise RecordError(f"the record holds only {len(judged)} of {len(bits)} bits to judge")
    ones = bits[judged] == 1
    best = None
    for delay in range(search_ps + 1):
        sample = np.interp(judged * ui + delay * 1e-12, time, vd)
        spread = sample[ones].std() + sample[~ones].std() + 1e-12
        quality = abs(sample[ones].mean() - sample[~ones].mean()) / spread
        if best is None or quality > best[0]:
            best = (quality, delay, sample)
    _, delay, sample = best
    height = 2 * min(sample[ones].min(), -sample[~ones].max())
    errors = int(np.sum(ones & (sample <= 0)) + np.sum(~ones & (sample >= 0)))
    return height, errors, delay, len(judged)


def levels(time, vd, bits, delay_ps, settle_bits=SETTLE_BITS):
    """mean and spread of the samples of ones and of zeros, and the means of the settled and isolated bits"""
    ui = UI_PS * 1e-12
    judged = np.arange(max(settle_bits, 1), len(bits) - 1)
    judged = judged[judged * ui + delay_ps * 1e-12 <= time[-1]]
    sample = np.interp(judged * ui + delay_ps * 1e-12, time, vd)
    before, bit, after = bits[judged - 1], bits[judged], bits[judged + 1]

    def mean(first, middle, last):
        chosen = (before == first) & (bit == middle) & (after == last)
        if not chosen.any():
            raise RecordError(f"no {first}{middle}{last} pattern in the record")
        return float(sample[chosen].mean())

    ones = bit == 1
    return dict(one_mv=1e3 * sample[ones].mean(), zero_mv=1e3 * sample[~ones].mean(),
                one_sigma_mv=1e3 * sample[ones].std(), zero_sigma_mv=1e3 * sample[~ones].std(),
                settled_mv=1e3 * (mean(1, 1, 1) - mean(0, 0, 0)) / 2,
                isolated_mv=1e3 * (mean(0, 1, 0) - mean(1, 0, 1)) / 2)


def read_figures(folder):
    log = folder / "command.log"
    if not log.is_file():
        raise RecordError(f"{log} is missing: the model bench did not run there")
    return {key: float(value) for key, value in re.findall(r"^(\w+) = (\S+)\s*$", log.read_text(), re.MULTILINE)}


def simulate(folder, parameters, time, current):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model_parameters.inc").write_text(parameters.model_card(about=f"Generated by {COMMAND}"))
    np.savetxt(folder / "photocurrent.txt", np.column_stack([time, current]), fmt="%.7e")
    # ngspice folds a control line to lower case before it looks a variable up in the environment
    environment = dict(os.environ, MODEL_OSDI=str(OSDI), record_step=f"{STEP_PS}p", record_stop=f"{time[-1]:.6e}")
    run_deck("record", folder, environment)
    output = folder / "record.txt"
    if not output.is_file():
        raise RecordError(f"{output} was not written")
    data = np.loadtxt(output, skiprows=1)
    if data.ndim != 2 or data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise RecordError(f"{output} is not a finite two-column record")
    if data[-1, 0] < 0.999 * time[-1]:
        raise RecordError(f"{output} stops at {data[-1, 0]:g} s of {time[-1]:g} s")
    return data[:, 0], data[:, 1]


def run_corner(corner, fit_folder, work_folder):
    fitted = json.loads((fit_folder / "model_parameters.json").read_text())
    parameters = Parameters(**fitted["parameters"])
    figures = read_figures(fit_folder)
    if "transistor_in_rms_ua" not in figures:
        raise RecordError(f"no transistor_in_rms_ua in {fit_folder / 'command.log'}")
    in_rms = figures["transistor_in_rms_ua"] * 1e-6
    density = white_density(parameters, in_rms)
    sensitivity = 2 * q_factor(TARGET_BER) * in_rms
    check_pp = 2 * q_factor(CHECK_BER) * in_rms
    middle = (ZERO_UA + ONE_UA) / 2 * 1e-6

    results = dict(corner=corner, in_rms_ua=in_rms * 1e6, density_pa=density * 1e12,
                   sensitivity_ua=sensitivity * 1e6, check_pp_ua=check_pp * 1e6, records={})
    for index, (name, record) in enumerate(RECORDS.items()):
        bits = prbs(record["order"], record["tap"], record["bits"])
        if name == "check":
            zero, one = middle - check_pp / 2, middle + check_pp / 2
        else:
            zero, one = ZERO_UA * 1e-6, ONE_UA * 1e-6
        time, current = photocurrent(bits, zero, one)
        current = current + sampled_noise(len(time), density, STEP_PS, SEED + index)
        out_time, vd = simulate(work_folder / corner / name, parameters, time, current)
        height, errors, delay, judged = eye(out_time, vd, bits)
        results["records"][name] = dict(bits=judged, height_mv=height * 1e3, errors=errors, delay_ps=delay,
                                        pp_ua=(one - zero) * 1e6, **levels(out_time, vd, bits, delay))

    # the eye bench's PRBS7, without noise, measured as the eye bench measures it
    bits = np.tile(prbs7(), 3)
    time, current = photocurrent(bits, ZERO_UA * 1e-6, ONE_UA * 1e-6)
    out_time, vd = simulate(work_folder / corner / "prbs7", parameters, time, current)
    height, errors, _, _ = prbs7_eye(out_time, vd)
    results["prbs7"] = dict(height_mv=height * 1e3, errors=errors)

    # Q and bit error ratio from the check record's own sample statistics
    check = results["records"]["check"]
    measured_q = (check["one_mv"] - check["zero_mv"]) / (check["one_sigma_mv"] + check["zero_sigma_mv"])
    check["measured_q"] = measured_q
    check["predicted_errors"] = float(0.5 * erfc(measured_q / np.sqrt(2)) * check["bits"])
    results["isi_sensitivity_ua"] = sensitivity * 1e6 * check["settled_mv"] / check["isolated_mv"]
    return results


def page(results, fit_folder):
    lines = [
        ".. Generated by make records (python3 -m model.records); edits are overwritten.",
        "",
        "Long records and sensitivity",
        "============================",
        "",
        "These figures come from the Verilog-A model, fitted at each corner to block simulations of the",
        "extracted TIA core and the schematic limiting stages and buffer (the model bench, run into",
        f"{fit_folder}). Each record carries a seeded white input noise current sized so that the",
        "model's output noise from 1 MHz to 10 GHz equals the transistors' .noise figure at that corner.",
        f"The noise and the photocurrent are one file of samples {STEP_PS} ps apart, which ngspice's",
        "filesource reads and interpolates linearly, as a PWL source would.",
        f"The photocurrent is {ZERO_UA} uA for a 0 and {ONE_UA} uA for a 1 at {1000 // UI_PS} Gb/s with",
        f"{EDGE_PS} ps edges, as in the eye bench. The sampling delay is the one with the highest Q factor",
        "(the distance between the mean one and the mean zero over the sum of their spreads). The eye",
        f"height is the inner eye at the zero threshold at that delay, and the first {SETTLE_BITS} bits",
        "are not judged. With noise, the inner eye of a long record is set by the largest noise",
        "excursions over the record, so it is smaller than the PRBS7 eye without noise below.",
        "",
        "Records",
        "-------",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Record",
        "     - Bits judged",
        "     - Eye height (mV)",
        "     - Bit errors",
    ]
    for result in results:
        for name in ("prbs15", "prbs31"):
            record = result["records"][name]
            lines += [f"   * - {result['corner']}", f"     - {RECORDS[name]['about']}", f"     - {record['bits']}",
                      f"     - {record['height_mv']:.0f}", f"     - {record['errors']}"]
    lines += [
        "",
        "Without noise, the model's eye on the eye bench's PRBS7 (three periods, measured over the last",
        "as the eye bench does) is the figure to hold against the transistors' eye row.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - PRBS7 eye height, model without noise (mV)",
        "     - Bit errors",
    ]
    for result in results:
        lines += [f"   * - {result['corner']}", f"     - {result['prbs7']['height_mv']:.0f}",
                  f"     - {result['prbs7']['errors']}"]
    lines += [
        "",
        "Sensitivity",
        "-----------",
        "",
        f"The BER-limited sensitivity is an estimate from .noise. For a bit error ratio of {TARGET_BER:g} the",
        f"Q factor is {q_factor(TARGET_BER):.3f}, and the photocurrent swing must be 2 Q times the",
        "input-referred rms noise current of the transistors (extracted core). It takes no account of",
        "the untrimmed offset, of intersymbol interference or of the photodiode's own noise.",
        "",
        "As a check on the estimate, a third record of 100,000 bits runs at the swing that the same",
        f"estimate gives for a ratio of {CHECK_BER:g} (Q = {q_factor(CHECK_BER):.3f}), where errors can be",
        "counted. The Q factor measured on that record's samples (the distance between the mean one and",
        "the mean zero over the sum of their spreads) predicts its count. The estimate's Q is higher",
        "because the sampled signal is smaller than the settled swing, by intersymbol interference.",
        "Scaling the estimate by the settled over the isolated-bit opening gives a sensitivity that",
        "takes the model's intersymbol interference into account.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Input noise (uA rms)",
        "     - Sensitivity at 1e-12 (uA pp)",
        "     - With ISI (uA pp)",
        "     - Check swing (uA pp)",
        "     - Check errors",
        "     - Expected from .noise",
        "     - Predicted from the record's Q",
    ]
    for result in results:
        check = result["records"]["check"]
        lines += [f"   * - {result['corner']}", f"     - {result['in_rms_ua']:.2f}",
                  f"     - {result['sensitivity_ua']:.1f}", f"     - {result['isi_sensitivity_ua']:.1f}",
                  f"     - {check['pp_ua']:.1f}", f"     - {check['errors']}",
                  f"     - {CHECK_BER * check['bits']:.0f}",
                  f"     - {check['predicted_errors']:.0f} (Q = {check['measured_q']:.2f})"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    arguments = argparse.ArgumentParser(description="long PRBS records and the sensitivity estimate on the model")
    arguments.add_argument("fit", help="signoff sim output folder of the model bench")
    arguments.add_argument("work", help="folder for the record runs")
    arguments.add_argument("page", help="reStructuredText page to write")
    arguments.add_argument("--corners", default="tt,ss_cold,ss_hot,ss_hot_lowr,ff_hot")
    arguments.add_argument("--jobs", type=int, default=3)
    options = arguments.parse_args(argv)
    if not OSDI.is_file():
        raise RecordError(f"{OSDI} is missing: make model builds it")

    fit = Path(options.fit)
    corners = options.corners.split(",")
    folders = [fit / "spec" / "model" / corner for corner in corners]
    for folder in folders:
        if not (folder / "model_parameters.json").is_file():
            raise RecordError(f"no fitted parameters in {folder}")
    with ProcessPoolExecutor(max_workers=options.jobs) as pool:
        results = list(pool.map(run_corner, corners, folders, [Path(options.work)] * len(corners)))
    Path(options.page).write_text(page(results, fit))
    (Path(options.work) / "records.json").write_text(json.dumps(results, indent=2) + "\n")
    for result in results:
        records = dict(result["records"], prbs7=result["prbs7"])
        summary = ", ".join(f"{name} {r['height_mv']:.0f} mV {r['errors']} errors" for name, r in records.items())
        print(f"{result['corner']}: {summary}; sensitivity {result['sensitivity_ua']:.1f} uA pp")


if __name__ == "__main__":
    try:
        main()
    except (RecordError, BenchError) as error:
        print(f"model.records: {error}", file=sys.stderr)
        sys.exit(1)
