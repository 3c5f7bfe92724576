"""Estimated macro area: the drawn core, the schematic blocks scaled by the core's density, and the spirals"""
import argparse
import math
import re
from pathlib import Path

from measure.spice import MeasureError, run

ROOT = Path(__file__).resolve().parent.parent
MU0 = 4e-7 * math.pi

# Footprint allowances in um, for contacts, end caps and plate overlap
MOS_SIDE = 0.6
RESISTOR_WIDTH, RESISTOR_LENGTH = 0.8, 1.0
CAPACITOR_SIDE = 1.2

# Octagonal spiral on TopMetal2, with the kit's minimum space, and a keep-out ring of 25 um
SPIRAL_TURNS, SPIRAL_WIDTH, SPIRAL_SPACE, SPIRAL_KEEPOUT = 4, 6.0, 2.1, 25.0

INSTANCE = re.compile(r"^x\S+\s+.*?\b(sg13_lv_nmos|sg13_lv_pmos|rppd|cap_cmim)\b(.*)$", re.IGNORECASE)


def size(text, name):
    match = re.search(rf"\b{name}=([0-9.]+)u\b", text)
    if not match:
        raise MeasureError(f"no {name}= in '{text.strip()}'")
    return float(match.group(1))


def footprint(line):
    """device area in um2, or None for a line that is not a device"""
    match = INSTANCE.match(line.strip())
    if not match:
        return None
    kind, rest = match.group(1).lower(), match.group(2)
    width, length = size(rest, "w"), size(rest, "l")
    if kind.startswith("sg13"):
        fingers = int(re.search(r"\bng=(\d+)", rest).group(1)) if re.search(r"\bng=(\d+)", rest) else 1
        return (width / fingers + MOS_SIDE) * fingers * (length + MOS_SIDE)
    if kind == "rppd":
        return (width + RESISTOR_WIDTH) * (length + RESISTOR_LENGTH)
    return (width + CAPACITOR_SIDE) * (length + CAPACITOR_SIDE)


def device_area(path):
    total, count = 0.0, 0
    for line in Path(path).read_text().splitlines():
        area = footprint(line)
        if area is not None:
            total += area
            count += 1
    if count == 0:
        raise MeasureError(f"{path}: no devices")
    return total


def spiral_inductance(turns, width, space, outer):
    """modified Wheeler expression for an octagonal spiral, lengths in um, result in H"""
    inner = outer - 2 * turns * width - 2 * (turns - 1) * space
    if inner <= 0:
        return 0.0
    average, fill = (outer + inner) / 2, (outer - inner) / (outer + inner)
    return 2.25 * MU0 * turns ** 2 * average * 1e-6 / (1 + 3.55 * fill)


def spiral_outer(inductance, turns=SPIRAL_TURNS, width=SPIRAL_WIDTH, space=SPIRAL_SPACE):
    outer = 2 * turns * width + 2 * (turns - 1) * space
    while spiral_inductance(turns, width, space, outer) < inductance:
        outer += 0.5
        if outer > 2000:
            raise MeasureError(f"no spiral of {turns} turns reaches {inductance:g} H")
    return outer


def estimate(core_um2, inductance):
    core_devices = device_area(ROOT / "cells" / "tia_core.spice")
    density = core_um2 / core_devices
    blocks = {"la_stage": 2, "cml_buf": 1, "bias": 1}
    rows = [("tia_core (drawn)", core_um2)]
    for cell, copies in blocks.items():
        rows.append((f"{cell} x{copies}" if copies > 1 else cell,
                     copies * density * device_area(ROOT / "cells" / f"{cell}.spice")))
    outer = spiral_outer(inductance)
    rows.append((f"2 spirals, {outer:.0f} um across", 2 * (outer + 2 * SPIRAL_KEEPOUT) ** 2))
    return density, rows


def drawn_area(gds):
    import klayout.db as db
    if not Path(gds).is_file():
        raise MeasureError(f"{gds}: no layout (make layout draws it)")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cells()
    if len(top) != 1:
        raise MeasureError(f"{gds}: {len(top)} top cells")
    box = top[0].dbbox()
    return box.width() * box.height()


def peaking_inductance(path):
    values = re.findall(r"^l\S*\s+\S+\s+\S+\s+([0-9.]+)n\b", Path(path).read_text(), re.MULTILINE | re.IGNORECASE)
    if len(values) != 2 or values[0] != values[1]:
        raise MeasureError(f"{path}: expected two equal peaking inductors, found {values}")
    return float(values[0]) * 1e-9


def main():
    arguments = argparse.ArgumentParser(description="estimated macro area")
    arguments.add_argument("--gds", default=str(ROOT / "build" / "gds" / "tia_core.gds"))
    options = arguments.parse_args()
    density, rows = estimate(drawn_area(options.gds), peaking_inductance(ROOT / "cells" / "tia.spice"))
    print(f"layout over device area in the drawn core: {density:.2f}")
    for name, area in rows:
        print(f"{name:32s} {area:10.0f} um2")
    print(f"{'macro':32s} {sum(area for _, area in rows):10.0f} um2")


if __name__ == "__main__":
    run(main)
