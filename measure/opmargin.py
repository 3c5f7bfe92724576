"""Worst saturation margin (vds - vdss) of the macro's MOSFETs at the operating point."""
import math
import re
import sys

from measure.spice import MeasureError, figure, is_number, parser, run, run_folder

NEEDED = ("vsat", "vds", "vdss", "ids")
DEVICE = re.compile(r"^(\S+):\s*$")
PARAMETER = re.compile(r"^\s+(\S+)\s*=\s*(.*?)\s*$")
COLUMNS = re.compile(r"^\s*device\s+\S")


def read_show(path):
    """{name: {parameter: value}} of the MOSFETs in a 'show all' written under 'set altshow'"""
    if not path.is_file():
        raise MeasureError(f"{path}: file not found (the deck did not write it)")
    lines = path.read_text().splitlines()
    if any(COLUMNS.match(line) for line in lines):
        raise MeasureError(
            f"{path}: show's column layout cuts device names at 21 characters; "
            f"put 'set altshow' before 'show all' in the deck")
    devices = {}
    name = None
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        device = DEVICE.match(line)
        parameter = PARAMETER.match(line)
        if device:
            name = device.group(1).lower()
            if name in devices:
                raise MeasureError(f"{path}:{number}: device {name} listed twice")
            devices[name] = {}
        elif parameter and name is not None:
            key, value = parameter.group(1).lower(), parameter.group(2)
            if key in NEEDED:
                if key in devices[name] or not is_number(value) or not math.isfinite(float(value)):
                    raise MeasureError(f"{path}:{number}: unreadable {key} of {name}: '{value}'")
                devices[name][key] = float(value)
        else:
            raise MeasureError(f"{path}:{number}: unparsed line '{line.strip()}'")
    return {name: values for name, values in devices.items() if "vsat" in values}


def innermost(name):
    """xm3 for n.xdut.xtia.xm3.nsg13_lv_nmos"""
    instances = [segment for segment in name.split(".")[:-1] if segment.startswith("x")]
    return instances[-1] if instances else ""


def margins(devices, prefix, exclude, least_current=0.0):
    prefix = prefix.lower()
    chosen = {}
    for name, values in devices.items():
        if not (name == prefix or name.startswith(prefix + ".")):
            continue
        if any(innermost(name).startswith(leaf) for leaf in exclude):
            continue
        missing = [key for key in NEEDED if key not in values]
        if missing:
            raise MeasureError(f"device {name} has no {', '.join(missing)}")
        if abs(values["ids"]) < least_current:
            continue
        chosen[name] = values
    if not chosen:
        quiet = f", with devices under {least_current * 1e6:g} uA," if least_current else ""
        raise MeasureError(f"no MOSFET under {prefix} once {', '.join(exclude) or 'nothing'}{quiet} is left out")
    return sorted(chosen.items(), key=lambda item: item[1]["vsat"])


def main(argv=None):
    arguments = parser("worst saturation margin in show.txt ('show all' after op, under 'set altshow')")
    arguments.add_argument("--prefix", default="n.xdut")
    arguments.add_argument("--exclude-leaf", default="xs,xi",
                           help="skip devices whose innermost instance starts so (switches, gates)")
    arguments.add_argument("--least-current-ua", type=float, default=0.0,
                           help="skip devices that carry less: switches that are off, and the dummies "
                                "of an extracted layout, whose instance names say nothing")
    arguments.add_argument("--name", default="vsat_min_mv", help="figure name to print")
    options = arguments.parse_args(argv)
    if not options.least_current_ua >= 0:
        raise MeasureError(f"--least-current-ua must be 0 or more, not {options.least_current_ua:g}")
    exclude = [leaf.strip().lower() for leaf in options.exclude_leaf.split(",") if leaf.strip()]
    devices = read_show(run_folder(options.dir) / "show.txt")
    ranked = margins(devices, options.prefix, exclude, options.least_current_ua * 1e-6)
    print(f"opmargin: five worst of {len(ranked)} devices", file=sys.stderr)
    print(f"  {'device':<44} {'vsat mV':>9} {'vds V':>8} {'vdss V':>8} {'ids uA':>9}", file=sys.stderr)
    for name, values in ranked[:5]:
        print(f"  {name:<44} {values['vsat'] * 1000:9.1f} {values['vds']:8.3f} {values['vdss']:8.3f} "
              f"{values['ids'] * 1e6:9.2f}", file=sys.stderr)
    figure(options.name, ranked[0][1]["vsat"] * 1000)


if __name__ == "__main__":
    run(main)
