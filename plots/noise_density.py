"""Generates doc/plots/noise_density.png: python3 -m plots.noise_density build/plots/noise_density/spec/noise_density/CORNER... doc/plots/noise_density.png"""
import numpy as np
from matplotlib.ticker import NullFormatter

from measure.spice import MeasureError, read_columns
from plots import COLORS, arguments, axes, run, save

USAGE = "python3 -m plots.noise_density NOISE_DENSITY_RUN_FOLDER... OUT_PNG"


def read_corner(folder):
    """(frequency Hz, input-referred noise A/sqrt(Hz)) from a run's onoise.txt and zt.txt"""
    noise_frequency, onoise = read_columns(folder / "onoise.txt", "frequency", "onoise_spectrum")
    zt_frequency, zt = read_columns(folder / "zt.txt", "frequency", "zt")
    noise_frequency, zt_frequency = np.real(noise_frequency), np.real(zt_frequency)
    if len(noise_frequency) != len(zt_frequency) or not np.allclose(noise_frequency, zt_frequency, rtol=1e-9):
        raise MeasureError(f"{folder}: onoise.txt and zt.txt are not on the same frequency grid")
    magnitude = np.abs(zt)
    if np.any(magnitude <= 0):
        raise MeasureError(f"{folder}: |Zt| is zero somewhere in zt.txt")
    if np.iscomplexobj(onoise) or np.any(onoise < 0):
        raise MeasureError(f"{folder}: onoise_spectrum is not a real, non-negative density")
    return noise_frequency, onoise / magnitude


def density_at(frequency, density, point):
    if not frequency[0] <= point <= frequency[-1]:
        raise MeasureError(f"the sweep from {frequency[0]:g} to {frequency[-1]:g} Hz does not hold {point:g} Hz")
    return 10 ** np.interp(np.log10(point), np.log10(frequency), np.log10(density))


def main():
    folders, output = arguments(USAGE)
    figure, plot = axes()
    lowest, highest = np.inf, 0
    for folder, color in zip(folders, COLORS):
        frequency, density = read_corner(folder)
        lowest, highest = min(lowest, density.min() * 1e12), max(highest, density.max() * 1e12)
        at_1g = density_at(frequency, density, 1e9) * 1e12
        print(f"{folder.name}: {at_1g:.2f} pA/sqrt(Hz) at 1 GHz")
        plot.loglog(frequency, density * 1e12, color=color, linewidth=1,
                    label=f"{folder.name}, {at_1g:.1f}")

    plot.set_xlabel("frequency (Hz)")
    plot.set_ylabel("input noise (pA/sqrt(Hz))")
    plot.set_title("Input-referred noise current density", fontsize=9)
    plot.grid(True, which="major", linewidth=0.3)
    ticks = [value for value in (10, 20, 30, 50, 100, 200, 300, 500, 1000, 2000, 3000, 5000) if lowest <= value <= highest]
    plot.set_yticks(ticks, [f"{value:g}" for value in ticks])
    plot.yaxis.set_minor_formatter(NullFormatter())
    plot.legend(fontsize=7, title="at 1 GHz (pA/sqrt(Hz))", title_fontsize=7)
    save(figure, output)


if __name__ == "__main__":
    run(main, "noise_density")
