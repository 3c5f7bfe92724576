"""Generates doc/plots/transimpedance.png: python3 -m plots.transimpedance build/plots/ac/spec/ac/CORNER... doc/plots/transimpedance.png"""
import numpy as np

from measure.bandwidth import bandwidth
from measure.spice import read_columns
from plots import COLORS, arguments, axes, run, save

USAGE = "python3 -m plots.transimpedance AC_RUN_FOLDER... OUT_PNG"


def read_corner(folder):
    """(frequency Hz, |Zt| dBohm, 100 MHz level dBohm, -3 dB frequency Hz) from a run's ac.txt"""
    frequency, zt = read_columns(folder / "ac.txt", "frequency", "zt")
    frequency = np.real(frequency)
    reference, corner = bandwidth(frequency, zt)
    return frequency, 20 * np.log10(np.abs(zt)), reference, corner


def main():
    folders, output = arguments(USAGE)
    figure, plot = axes()
    references, peaks = [], []
    for folder, color in zip(folders, COLORS):
        frequency, level, reference, corner = read_corner(folder)
        references.append(reference)
        peaks.append(level.max())
        print(f"{folder.name}: {reference:.2f} dBohm at 100 MHz, -3 dB at {corner / 1e9:.3f} GHz")
        plot.semilogx(frequency, level, color=color, linewidth=1,
                      label=f"{folder.name}, {corner / 1e9:.2f} GHz")
        plot.plot(corner, reference - 10 * np.log10(2), "o", color=color, markersize=4)

    # 20 dB below the lowest corner keeps the knees readable
    plot.set_xlim(1e6, 3e10)
    plot.set_ylim(min(references) - 20, max(peaks) + 3)
    plot.set_xlabel("frequency (Hz)")
    plot.set_ylabel("|Zt| (dBohm)")
    plot.set_title("Transimpedance, -3 dB points marked", fontsize=9)
    plot.grid(True, which="major", linewidth=0.3)
    plot.legend(fontsize=7, loc="lower left")
    save(figure, output)


if __name__ == "__main__":
    run(main, "transimpedance")
