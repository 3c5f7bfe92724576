"""Rewrites PNGs in place as palette images, for doc/plots/eye_*.png: python3 -m plots.compact PNG..."""
import sys
from pathlib import Path

from measure.spice import MeasureError
from plots import compact, run


def main():
    paths = [Path(path) for path in sys.argv[1:]]
    if not paths:
        raise MeasureError("usage: python3 -m plots.compact PNG...")
    for path in paths:
        if not path.is_file():
            raise MeasureError(f"{path}: file not found")
        try:
            compact(path, path)
        except OSError as error:
            raise MeasureError(f"{path}: not an image ({error})") from None


if __name__ == "__main__":
    run(main, "compact")
