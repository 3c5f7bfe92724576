"""Transimpedance at 100 MHz and the -3 dB bandwidth against it."""
import numpy as np

from measure.spice import MeasureError, figure, parser, read_columns, run, run_folder

REFERENCE_HZ = 1e8


def bandwidth(frequency, zt):
    """(|Zt| at 100 MHz in dBohm, -3 dB frequency in Hz)"""
    frequency = np.real(frequency)
    magnitude = np.abs(zt)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("the frequency sweep is not positive and increasing")
    if np.any(magnitude <= 0):
        raise MeasureError("|Zt| is zero somewhere in the sweep")
    if not frequency[0] <= REFERENCE_HZ <= frequency[-1]:
        raise MeasureError(
            f"the sweep from {frequency[0]:g} to {frequency[-1]:g} Hz does not hold 100 MHz")
    log_frequency = np.log10(frequency)
    level = 20 * np.log10(magnitude)
    reference = np.interp(np.log10(REFERENCE_HZ), log_frequency, level)

    # First point 3 dB down
    above = frequency > REFERENCE_HZ
    log_frequency = np.concatenate(([np.log10(REFERENCE_HZ)], log_frequency[above]))
    level = np.concatenate(([reference], level[above]))
    threshold = reference - 10 * np.log10(2)
    below = np.nonzero(level < threshold)[0]
    if len(below) == 0:
        raise MeasureError(
            f"|Zt| never drops 3 dB below its 100 MHz value up to {frequency[-1]:g} Hz")
    after = below[0]
    share = (threshold - level[after - 1]) / (level[after] - level[after - 1])
    corner = log_frequency[after - 1] + share * (log_frequency[after] - log_frequency[after - 1])
    return reference, 10 ** corner


def main(argv=None):
    arguments = parser("transimpedance and bandwidth of ac.txt (frequency, zt)")
    options = arguments.parse_args(argv)
    frequency, zt = read_columns(run_folder(options.dir) / "ac.txt", "frequency", "zt")
    reference, corner = bandwidth(frequency, zt)
    figure("zt_100m_dbohm", reference)
    figure("bw_ghz", corner / 1e9)


if __name__ == "__main__":
    run(main)
