"""Block and macro figures at the crossings of the specification's ranges, as an RST page."""
import argparse
import csv
import math
import textwrap
import tomllib
from pathlib import Path

from measure.opmargin import margins, read_show
from measure.spice import MeasureError, is_number, run

HEADER = ["row", "where", "value", "unit", "netlist"]
SPECIFICATION_ROWS = {"transimpedance": "transimpedance", "bandwidth": "bandwidth",
                      "pd_current": "power-down current"}

# The op bench's post script ranks the same devices, so the worst device named here carries its figure.
MACRO_PREFIX = "n.xdut"
SWITCH_LEAVES = ("xs", "xi")

# as the op bench's post: switches that are off and drawn dummies carry less
LEAST_CURRENT = 1e-6
LA_TAILS = {"la1_tail": "n.xdut.xla1.xt.", "la2_tail": "n.xdut.xla2.xt."}

# columns: heading, figure, decimals
GAIN_COLUMNS = [
    ("TIA gain, ohm", "tia_gain", 0),
    ("TIA bandwidth, GHz", "tia_bandwidth", 2),
    ("LA1 gain", "la1_gain", 2),
    ("LA1 bandwidth, GHz", "la1_bandwidth", 2),
    ("LA1 peaking, dB", "la1_peaking", 2),
    ("LA2 gain", "la2_gain", 2),
    ("LA2 bandwidth, GHz", "la2_bandwidth", 2),
    ("LA2 peaking, dB", "la2_peaking", 2),
    ("Buffer gain", "buffer_gain", 2),
    ("Buffer bandwidth, GHz", "buffer_bandwidth", 2),
    ("Buffer peaking, dB", "buffer_peaking", 2),
]
BIAS_COLUMNS = [
    ("TIA current, mA", "tia_current", 2),
    ("TIA output, V", "tia_output_cm", 3),
    ("LA1 current, mA", "la1_current", 2),
    ("LA1 output, V", "la1_output_cm", 3),
    ("LA2 current, mA", "la2_current", 2),
    ("LA2 output, V", "la2_output_cm", 3),
    ("Buffer current, mA", "buffer_current", 2),
    ("Buffer output, V", "buffer_output_cm", 3),
    ("Bias current, mA", "bias_current", 2),
]
MACRO_COLUMNS = [
    ("Worst margin, mV", "saturation_margin", 0),
    ("TIA worst margin, mV", "saturation_margin_tia", 0),
    ("LA1 tail, mA", "la1_tail", 2),
    ("LA2 tail, mA", "la2_tail", 2),
    ("Transimpedance, dBohm", "transimpedance", 1),
    ("Bandwidth, GHz", "bandwidth", 2),
    ("Power-down current, uA", "pd_current", 2),
]
FROM_VALUES = [figure for columns in (GAIN_COLUMNS, BIAS_COLUMNS, MACRO_COLUMNS)
               for _, figure, _ in columns if figure not in LA_TAILS]


def read_configuration(path, root, own_corners=True):
    """(the file's own corners in order, every corner, every [[spec]] row, the drawn cells), includes followed"""
    corners, rows, drawn = {}, {}, []

    def visit(file):
        if not file.is_file():
            raise MeasureError(f"{file}: configuration not found")
        try:
            data = tomllib.loads(file.read_text())
        except tomllib.TOMLDecodeError as error:
            raise MeasureError(f"{file}: {error}") from None
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            visit(root / name)
        own = []
        for corner in data.get("corner", []):
            corners[corner["name"]] = corner
            own.append(corner["name"])
        for row in data.get("spec", []):
            rows[row["name"]] = row
        drawn.extend(cell["name"] for cell in data.get("cell", []) if cell.get("layout"))
        return own

    crossings = visit(Path(path))
    if own_corners and not crossings:
        raise MeasureError(f"{path} defines no corner of its own")
    return crossings, corners, rows, drawn


def read_values(path):
    """({(row, corner): value}, the netlist kinds) of signoff's spec/values.csv"""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found (signoff sim did not write it)")
    with path.open(newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != HEADER:
        raise MeasureError(f"{path}: the header is not {','.join(HEADER)}")

    values, netlists = {}, set()
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(HEADER) or not is_number(fields[2]) or not math.isfinite(float(fields[2])):
            raise MeasureError(f"{path}:{number}: unparsed line '{','.join(fields)}'")
        row, corner, value, _, netlist = fields
        value = float(value)

        # A deck that prints a figure by .meas and again by echo gives it twice, rounded differently.
        known = values.get((row, corner))
        if known is not None and not math.isclose(known, value, rel_tol=1e-4, abs_tol=1e-9):
            raise MeasureError(f"{path}:{number}: {row} at {corner} is both {known:g} and {value:g}")
        values[(row, corner)] = value
        netlists.add(netlist)
    return values, netlists


def macro_operating_point(path, margin_mv):
    """{la1_tail, la2_tail in mA, worst: device} from the op bench's show.txt"""
    devices = read_show(Path(path))
    result = {}
    for figure, prefix in LA_TAILS.items():
        tails = [values for name, values in devices.items() if name.startswith(prefix)]
        if len(tails) != 1:
            raise MeasureError(f"{path}: {len(tails)} devices under {prefix} where one tail was expected")
        result[figure] = tails[0]["ids"] * 1e3

    name, values = margins(devices, MACRO_PREFIX, SWITCH_LEAVES, LEAST_CURRENT)[0]
    if abs(values["vsat"] * 1e3 - margin_mv) > 0.01:
        raise MeasureError(f"{path}: the worst margin is {values['vsat'] * 1e3:.3f} mV in {name}, "
                           f"but values.csv has {margin_mv:g} mV (another run?)")
    result["worst"] = ".".join(name.split(".")[len(MACRO_PREFIX.split(".")):-1])
    return result


def limits(rows):
    """{row: (min, max, unit)} of the specification's rows that the table compares"""
    found = {}
    for name in SPECIFICATION_ROWS:
        row = rows.get(name)
        if row is None or ("min" not in row and "max" not in row):
            raise MeasureError(f"the configuration has no bounded [[spec]] row {name}")
        found[name] = (row.get("min"), row.get("max"), row.get("unit", ""))
    return found


def miss(value, bound):
    """'missed' or 'negative' where value fails its bound (min, max, unit), else None"""
    low, high, _ = bound
    if low is not None and value < low:
        return "missed"
    if high is not None and value > high:
        return "missed"
    if low is None and value < 0:
        return "negative"
    return None


def collect(configuration, build, root):
    crossings, corners, rows, drawn = read_configuration(configuration, root)
    values, netlists = read_values(Path(build) / "spec" / "values.csv")

    strays = sorted({corner for _, corner in values} - set(crossings))
    if strays:
        raise MeasureError(f"values.csv has {', '.join(strays)}, which {configuration} does not define")

    figures = {}
    for corner in crossings:
        found = {}
        for figure in FROM_VALUES:
            if (figure, corner) not in values:
                raise MeasureError(f"values.csv has no {figure} at {corner}")
            found[figure] = values[(figure, corner)]
        show = Path(build) / "spec" / "op" / corner / "show.txt"
        found.update(macro_operating_point(show, found["saturation_margin"]))
        figures[corner] = found
    return crossings, corners, limits(rows), figures, netlists, drawn


def list_table(headings, lines):
    text = [".. list-table::", "   :header-rows: 1", ""]
    for line in [headings] + lines:
        text.append(f"   * - {line[0]}")
        text += [f"     - {cell}" for cell in line[1:]]
    return text + [""]


def paragraph(*sentences):
    return textwrap.fill(" ".join(sentences), width=100, break_on_hyphens=False).splitlines() + [""]


def section(title):
    return [title, "-" * len(title), ""]


def bound_text(bound, with_unit=True):
    low, high, unit = bound
    unit = f" {unit}" if with_unit else ""
    parts = []
    if low is not None:
        parts.append(f"at least {low:g}{unit}")
    if high is not None:
        parts.append(f"at most {high:g}{unit}")
    return " and ".join(parts)


def page(crossings, corners, bounds, figures, netlists, drawn):
    # signoff labels a run "schematic" while any block is one, so the drawn cells come from the configuration
    if netlists == {"schematic"} and drawn:
        source = (f"The figures are from the extracted layout of {', '.join(drawn)} "
                  f"and the schematics of the other blocks")
    elif netlists == {"schematic"}:
        source = "All figures are from the schematic"
    else:
        source = f"The figures are from these netlists: {', '.join(sorted(netlists))}"

    def headings(columns):
        names = []
        for heading, figure, _ in columns:
            names.append(f"{heading} ({bound_text(bounds[figure], False)})" if figure in bounds else heading)
        return names

    def rows_of(columns):
        lines = []
        for name in crossings:
            line = [name]
            for _, figure, decimals in columns:
                value = figures[name][figure]
                cell = f"{value:.{decimals}f}"
                reason = miss(value, bounds[figure]) if figure in bounds else None
                if reason:
                    cell += f" (**{reason}**)"
                line.append(cell)
            lines.append(line)
        return lines

    title = "Block figures at the crossings of the ranges"
    text = [title, "=" * len(title), ""]
    text += paragraph(
        "The receiver's blocks and the whole macro are simulated here at the crossings of the",
        "specification's supply, temperature, process and passive ranges, beyond the sign-off corners.",
        "Each block is loaded by its next stage as in its block bench. The operating point, transimpedance,",
        "bandwidth and power-down current are those of the macro.",
        f"{source}, simulated with ngspice by ``make crossings`` (benches block_tia, block_la, block_buf,",
        "op, ac and pd once at each crossing), which writes this page.")

    text += section("Crossings")
    text += paragraph("The passive corners are the kit's. For rppd, bcs is the low sheet resistance and wcs",
                      "the high one.")
    described = [[name, corners[name]["process"], f"{corners[name]['vdd']:g}", f"{corners[name]['temp']:g}",
                  corners[name].get("res", "typical"), corners[name].get("cap", "typical")]
                 for name in crossings]
    text += list_table(["Crossing", "Devices", "Supply, V", "Temperature, C", "rppd", "cap_cmim"], described)

    text += section("Gain and bandwidth")
    text += paragraph("Gains are differential at 100 MHz, the TIA's from the photodiode current. Peaking is",
                      "the highest gain over the 100 MHz gain.")
    text += list_table(["Crossing"] + headings(GAIN_COLUMNS), rows_of(GAIN_COLUMNS))

    text += section("Currents and common modes")
    text += paragraph(
        "Each current is the block's own supply in its block bench, which for LA1, LA2 and the buffer is",
        "the tail current. The voltages are the output common modes. The bias current carries the IBIAS",
        "branch and the masters.")
    text += list_table(["Crossing"] + headings(BIAS_COLUMNS), rows_of(BIAS_COLUMNS))

    text += section("Macro")
    limits_text = [f"{SPECIFICATION_ROWS[name]} {bound_text(bound)}" for name, bound in bounds.items()]
    limits_text = ", ".join(limits_text[:-1]) + " and " + limits_text[-1]
    text += paragraph(
        "The margin is Vds - Vdsat at the macro's operating point, over every transistor but the power-down",
        "switches and the pd_n gates, and the worst device is named by its instance in the macro. The LA",
        "tail currents are taken at the same operating point, with LA1 driven by the TIA.",
        f"The specification's rows are {limits_text}. A figure that misses its row is marked.")
    macro = [line[:1] + [figures[line[0]]["worst"]] + line[1:] for line in rows_of(MACRO_COLUMNS)]
    text += list_table(["Crossing", "Worst device"] + headings(MACRO_COLUMNS), macro)

    text += section("Misses")
    sentences = []
    for row, bound in bounds.items():
        missed = [name for name in crossings if miss(figures[name][row], bound)]
        where = "every crossing" if len(missed) == len(crossings) else ", ".join(missed)
        if missed:
            sentences.append(f"The {SPECIFICATION_ROWS[row]} row ({bound_text(bound)}) is missed at {where}.")
    text += paragraph(*(sentences or ["No crossing misses a row of the specification."]))
    return "\n".join(text)


def main(argv=None):
    arguments = argparse.ArgumentParser(description="doc/crossings.rst from a signoff sim at the crossings")
    arguments.add_argument("configuration", help="the configuration whose own corners are the crossings")
    arguments.add_argument("build", help="signoff sim's --out folder")
    arguments.add_argument("output", help="RST page to write")
    arguments.add_argument("--root", default=".", help="project root, for the includes")
    options = arguments.parse_args(argv)
    text = page(*collect(options.configuration, options.build, Path(options.root)))
    Path(options.output).write_text(text)


if __name__ == "__main__":
    run(main)
