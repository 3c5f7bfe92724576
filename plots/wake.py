"""Generates doc/plots/wake.png: python3 -m plots.wake build/plots/wake/spec/wake/tt doc/plots/wake.png"""
import argparse
from pathlib import Path

from measure.spice import MeasureError, read_waveform
from measure.wake import final_values, wake_time
from plots import axes, run, save


def read_run(folder, release=5e-9, period=200e-12, tolerance=5e-12, tolerance_share=0.05):
    """(time, vd, wake-up time s, settled half-period peak V) from a run's wake.txt and wake_ref.txt"""
    reference = read_waveform(folder / "wake_ref.txt", "vd")
    time, vd = read_waveform(folder / "wake.txt", "vd")
    if not time[0] < release < time[-1]:
        raise MeasureError(f"{folder}: the release at {release * 1e9:g} ns is outside the wake record")
    seconds, _ = wake_time(reference, (time, vd), release, period, tolerance, tolerance_share)
    _, _, amplitude = final_values(*reference, period, tolerance, tolerance_share)
    return time, vd, seconds, amplitude


def main():
    arguments = argparse.ArgumentParser(description="wake-up waveform of one wake run folder, as a PNG")
    arguments.add_argument("folder")
    arguments.add_argument("output")
    arguments.add_argument("--release-ns", type=float, default=5.0)
    arguments.add_argument("--tol-ps", type=float, default=5.0)
    arguments.add_argument("--tol-pct", type=float, default=5.0)
    arguments.add_argument("--span-ns", type=float, default=20.0)
    options = arguments.parse_args()
    folder, output = Path(options.folder), Path(options.output)
    if not folder.is_dir():
        raise MeasureError(f"run folder {folder} does not exist")
    release = options.release_ns * 1e-9
    time, vd, seconds, amplitude = read_run(folder, release, 200e-12, options.tol_ps * 1e-12, options.tol_pct / 100)

    # from 2 ns before release, and on past the wake-up time
    start = release - 2e-9
    stop = min(time[-1], release + max(options.span_ns * 1e-9, 1.5 * seconds))
    shown = (time >= start) & (time <= stop)
    figure, plot = axes()
    plot.plot((time[shown] - release) * 1e9, vd[shown] * 1e3, color="tab:blue", linewidth=0.4)
    for level in (amplitude, -amplitude):
        plot.axhline(level * 1e3, color="black", linewidth=0.6, linestyle=":", zorder=3)
    plot.axvline(0, color="black", linewidth=0.8)
    plot.axvline(seconds * 1e9, color="tab:red", linewidth=0.8, linestyle="--")
    top = plot.get_ylim()[1]
    plot.text(0, top, " release", fontsize=7, va="top")
    plot.text(seconds * 1e9, top, f" awake, {seconds * 1e9:.2f} ns", fontsize=7, va="top", color="tab:red")
    plot.set_xlim((start - release) * 1e9, (stop - release) * 1e9)
    plot.set_xlabel("time after pd_n release (ns)")
    plot.set_ylabel("outp - outn (mV)")
    plot.set_title(f"Wake-up on 1010 at {folder.name}, settled peaks dotted", fontsize=9)
    save(figure, output)
    print(f"{folder.name}: wake-up {seconds * 1e9:.3f} ns, settled half-period peak {amplitude * 1e3:.1f} mV")


if __name__ == "__main__":
    run(main, "wake")
