import argparse
from pathlib import Path

from . import ROOT
from .design import UNITS_FILE, load_units
from .errors import InputError
from .finebank import CORE_FILE, length, read_table

TEMPLATES = ROOT / "templates"
BANKS = {"msb_bank": "msb_unit", "lsb_bank": "lsb_unit"}
BITS = 5
DUMMY = "D"
PORTS = ("P", "N", *(f"B{k}" for k in range(BITS)), "VDD", "VSS")
COLUMNS = 2 ** BITS // 2


def load_drivers(path: Path = CORE_FILE) -> dict:
    data = read_table(path)
    found = {}
    for table, keys in (("drivers", ("nmos_w_um", "pmos_w_um", "l_um")),
                        ("half", ("pmos_w_um", "pmos_l_um", "cap_w_um", "cap_l_um"))):
        entry = data.get(table)
        if not isinstance(entry, dict):
            raise InputError(f"design file {path} has no table {table}")
        found[table] = {key: length(entry, key, table) for key in keys}
    return found


def trailing_ones(value: int) -> int:
    count = 0
    while value & 1:
        value >>= 1
        count += 1
    return count


def row_map() -> list[list]:
    # Bit 4 takes every other column of each row, bit 3 every fourth, and so on down to bit 0,
    # so each bit is spread along the rails. The upper row is the lower one with neighbours
    # swapped, and its bit 0 place holds the dummy.
    lower = [BITS - 1 - trailing_ones(column) for column in range(COLUMNS)]
    upper = [BITS - 1 - trailing_ones(column ^ 1) for column in range(COLUMNS)]
    upper = [DUMMY if bit == 0 else bit for bit in upper]
    return [lower, upper]


def unit_of(cell: str) -> str:
    if cell not in BANKS:
        raise InputError(f"unknown bank '{cell}'; the banks are {', '.join(BANKS)}")
    return BANKS[cell]


def render(cell: str, core_path: Path = CORE_FILE, units_path: Path = UNITS_FILE) -> str:
    # KLayout's own Python, which imports this module for the layout, has no jinja2
    import jinja2

    unit = unit_of(cell)
    load_units(units_path)
    sizes = load_drivers(core_path)
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return environment.get_template("bank.spice.j2").render(name=cell, unit=unit, bits=BITS, ports=PORTS,
                                                            drivers=sizes["drivers"], half=sizes["half"])


def write_schematics(out_dir: Path, cells=tuple(BANKS), core_path: Path = CORE_FILE,
                     units_path: Path = UNITS_FILE) -> list[Path]:
    texts = {cell: render(cell, core_path, units_path) for cell in cells}
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for cell, text in texts.items():
        path = out_dir / f"{cell}.spice"
        path.write_text(text)
        written.append(path)
    return written


def map_text() -> str:
    lower, upper = row_map()
    lines = [f"MSB and LSB bank placement, written by python3 -m rosctank.bank map; "
             f"upper row above the rails, '{DUMMY}' the dummy"]
    for row in (upper, lower):
        lines.append(" ".join(str(cell) for cell in row))
    return "\n".join(lines) + "\n"


def main(argv=None) -> None:
    parser = argparse.ArgumentParser(prog="python3 -m rosctank.bank")
    parser.add_argument("action", nargs="?", choices=["schematic", "map"], default="schematic",
                        help="write the schematics (default) or print the placement")
    parser.add_argument("cells", nargs="*", help=f"banks to write (default: {' '.join(BANKS)})")
    parser.add_argument("--out", default=str(ROOT / "build" / "schematic"))
    parser.add_argument("--core", default=str(CORE_FILE), help="design file with the inverter and half-rail sizes")
    parser.add_argument("--units", default=str(UNITS_FILE), help="design file with the unit sizes")
    args = parser.parse_args(argv)
    try:
        if args.action == "map":
            print(map_text(), end="")
            return
        for cell in args.cells:
            unit_of(cell)
        written = write_schematics(Path(args.out), tuple(args.cells) or tuple(BANKS), Path(args.core),
                                   Path(args.units))
    except InputError as error:
        parser.exit(1, f"rosctank.bank: {error}\n")
    for path in written:
        print(path)


if __name__ == "__main__":
    main()
