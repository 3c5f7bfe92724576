"""Generators of the datasheet's plots in doc/plots."""
import io
import sys
from pathlib import Path

from measure.spice import MeasureError

SIZE = (4.5, 3.2)
DPI = 100
COLORS = ["tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple", "tab:brown", "tab:pink", "tab:gray"]


def arguments(usage):
    """(run folders, output PNG) from the command line"""
    argv = sys.argv[1:]
    if len(argv) < 2 or not argv[-1].endswith(".png"):
        raise MeasureError(f"usage: {usage}")
    if len(argv) - 1 > len(COLORS):
        raise MeasureError(f"at most {len(COLORS)} run folders on one plot")
    folders = [Path(folder) for folder in argv[:-1]]
    missing = [str(folder) for folder in folders if not folder.is_dir()]
    if missing:
        raise MeasureError(f"run folder {', '.join(missing)} does not exist")
    return folders, Path(argv[-1])


def axes():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    return figure, axes


def compact(image, path):
    """Write an image as a 256-colour palette PNG, about a third of matplotlib's RGBA size"""
    from PIL import Image

    with Image.open(image) as picture:
        palette = picture.convert("RGB").quantize(colors=256, method=Image.Quantize.MEDIANCUT)
    palette.save(path, optimize=True)


def save(figure, path):
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    buffer.seek(0)
    compact(buffer, path)


def run(main, name):
    try:
        main()
    except MeasureError as error:
        print(f"plots.{name}: {error}", file=sys.stderr)
        sys.exit(1)
