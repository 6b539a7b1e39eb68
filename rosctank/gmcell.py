import argparse
import math
import sys
from pathlib import Path

from . import ROOT
from .design import read_table
from .errors import InputError, RosctankError, exit_status

TEMPLATES = ROOT / "templates"
CORE_FILE = ROOT / "design" / "dco_core.yaml"
CELL = "gm_cell"
PORTS = ("OUTP", "OUTN", "IBIAS", "VSS")

# KLayout's own Python draws the layout from this loader, and it has neither Jinja2 nor scipy,
# so this module reads the design file itself and loads Jinja2 only to write the schematic.
SECTIONS = {
    "pair": ("w_um", "l_um", "fingers"),
    "tail": ("diode_w_um", "diode_l_um", "copies"),
    "filter": ("resistor_w_um", "resistor_l_um", "resistor_bends", "cap_w_um", "cap_l_um"),
}
COUNTS = ("fingers", "copies", "resistor_bends")


def value_of(entry, key: str, where: str) -> float | int:
    value = entry.get(key) if isinstance(entry, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise InputError(f"{where}.{key} is not a number: {value!r}")
    if key in COUNTS:
        least = 0 if key == "resistor_bends" else 1
        if value != int(value) or value < least:
            raise InputError(f"{where}.{key} must be a whole number of at least {least}, not {value!r}")
        return int(value)
    if value <= 0:
        raise InputError(f"{where}.{key} must be positive, not {value!r}")
    return float(value)


def load_cell(path: Path = CORE_FILE) -> dict:
    """The pair, the tail and the filter of the core's design file."""
    data = read_table(path)
    cell = {}
    for section, keys in SECTIONS.items():
        entry = data.get(section)
        if not isinstance(entry, dict):
            raise InputError(f"design file {path} has no {section} entry")
        cell[section] = {key: value_of(entry, key, section) for key in keys}
    return cell


def render(cell: dict, name: str = CELL) -> str:
    import jinja2

    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    environment.filters["um"] = lambda value: f"{value:g}u"
    return environment.get_template("gm_cell.spice.j2").render(name=name, ports=PORTS, **cell)


def write_schematic(out_dir: Path, path: Path = CORE_FILE) -> Path:
    text = render(load_cell(path))
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    out = out_dir / f"{CELL}.spice"
    out.write_text(text)
    return out


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m rosctank.gmcell")
    parser.add_argument("--out", default=str(ROOT / "build" / "schematic"))
    parser.add_argument("--design", default=str(CORE_FILE))
    args = parser.parse_args(argv)
    try:
        path = write_schematic(Path(args.out), Path(args.design))
    except RosctankError as error:
        return exit_status(error)
    print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
