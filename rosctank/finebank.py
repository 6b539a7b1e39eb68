import argparse
import math
from pathlib import Path

from . import ROOT
from .design import read_table
from .errors import InputError

TEMPLATES = ROOT / "templates"
BANK_FILE = ROOT / "design" / "fine_bank.yaml"
CORE_FILE = ROOT / "design" / "dco_core.yaml"
MAP_FILE = ROOT / "design" / "fine_bank_map.txt"
CELL = "fine_bank"
BITS = 8
DUMMY = "D"
PORTS = ("P", "N", *(f"FINE{k}" for k in range(BITS)), "VDD", "VSS")
ORDERS = ("bayer",)


def whole(entry, key, where, least=1):
    value = entry.get(key) if isinstance(entry, dict) else None
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise InputError(f"{where}.{key} must be a whole number of at least {least}, not {value!r}")
    return value


def length(entry, key, where):
    value = entry.get(key) if isinstance(entry, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise InputError(f"{where}.{key} must be a positive length in um, not {value!r}")
    return float(value)


def load_bank(path: Path = BANK_FILE) -> dict:
    data = read_table(path)
    for section in ("array", "pitch", "ring", "bit_map"):
        if not isinstance(data.get(section), dict):
            raise InputError(f"design file {path} has no table {section}")
        if not str(data[section].get("reason", "")).strip():
            raise InputError(f"{section} in {path} gives no reason")

    rows = whole(data["array"], "rows", "array", 2)
    columns = whole(data["array"], "columns", "array", 2)
    if rows * columns != 2 ** BITS:
        raise InputError(f"array of {rows} by {columns} holds {rows * columns} cells, not the {2 ** BITS} "
                         f"of {2 ** BITS - 1} switched units and one dummy")

    order = data["bit_map"].get("order")
    if order not in ORDERS:
        raise InputError(f"bit_map.order must be one of {', '.join(ORDERS)}, not {order!r}")

    return {
        "rows": rows,
        "columns": columns,
        "column_um": length(data["pitch"], "column_um", "pitch"),
        "row_um": length(data["pitch"], "row_um", "pitch"),
        "ring": whole(data["ring"], "width", "ring"),
        "order": order,
    }


def bayer_rank(x: int, y: int, x_bits: int, y_bits: int) -> int:
    # ordered-dither rank: the bits of x^y and y interleaved, then reversed
    mixed = x ^ y
    sequence = []
    for index in range(max(x_bits, y_bits)):
        if index < x_bits:
            sequence.append((mixed >> index) & 1)
        if index < y_bits:
            sequence.append((y >> index) & 1)
    return sum(bit << (len(sequence) - 1 - position) for position, bit in enumerate(sequence))


def bit_of_rank(rank: int, pairs: int) -> int | None:
    # bit 7 takes the lowest half of the pairs, bit 6 the next quarter, and so on
    bound = 0
    for bit in range(BITS - 1, 0, -1):
        bound += pairs >> (BITS - bit)
        if rank < bound:
            return bit
    return None


def bit_map(bank: dict) -> list[list]:
    rows, columns = bank["rows"], bank["columns"]
    half = rows // 2
    pairs = half * columns
    grid = [[None] * columns for _ in range(rows)]

    # upper half by rank, its point image the same bit
    ranked = {}
    for row in range(half):
        for column in range(columns):
            rank = bayer_rank(column, row, columns.bit_length() - 1, half.bit_length() - 1)
            ranked[rank] = (row, column)
    # The centre pair is taken off the checkerboard of bit 7, so the swap below leaves it whole.
    centre = (half - 1, columns // 2)
    last = ranked[pairs - 1]
    for rank, (row, column) in ranked.items():
        if (row, column) == centre:
            row, column = last
        elif (row, column) == last:
            row, column = centre
        bit = bit_of_rank(rank, pairs)
        if bit is None:
            continue
        grid[row][column] = bit
        grid[rows - 1 - row][columns - 1 - column] = bit

    # bit 0 and the dummy on the pair that touches the centre
    grid[centre[0]][centre[1]] = 0
    grid[rows - 1 - centre[0]][columns - 1 - centre[1]] = DUMMY
    return grid


def counts(grid) -> dict:
    found = {}
    for line in grid:
        for cell in line:
            found[cell] = found.get(cell, 0) + 1
    return found


def centroids(grid) -> dict:
    sums = {}
    for row, line in enumerate(grid):
        for column, cell in enumerate(line):
            total = sums.setdefault(cell, [0.0, 0.0, 0])
            total[0] += column
            total[1] += row
            total[2] += 1
    return {cell: (x / count, y / count) for cell, (x, y, count) in sums.items()}


def map_text(grid, ring: int) -> str:
    columns = len(grid[0])
    lines = [f"fine bank bit map, written by python3 -m rosctank.finebank map; row 0 at the bottom, "
             f"'{DUMMY}' the dummy with BITN at VDD, '.' a ring dummy on VSS"]
    edge = "." * (columns + 2 * ring)
    lines += [edge] * ring
    for line in reversed(grid):
        lines.append("." * ring + "".join(str(cell) for cell in line) + "." * ring)
    lines += [edge] * ring
    return "\n".join(lines) + "\n"


def load_drivers(path: Path = CORE_FILE) -> dict:
    drivers = read_table(path).get("fine_drivers")
    if not isinstance(drivers, dict):
        raise InputError(f"design file {path} has no table fine_drivers")
    sizes = {key: length(drivers, key, "fine_drivers") for key in ("nmos_w_um", "pmos_w_um", "l_um")}
    fingers = drivers.get("fingers")
    if not isinstance(fingers, list) or len(fingers) != BITS:
        raise InputError(f"fine_drivers.fingers must list {BITS} finger counts, bit 0 first, not {fingers!r}")
    sizes["fingers"] = [whole({"fingers": count}, "fingers", f"fine_drivers bit {k}") for k, count in enumerate(fingers)]
    return sizes


def render(core_path: Path = CORE_FILE) -> str:
    # KLayout's own Python, which imports this module for the layout, has no jinja2
    import jinja2

    drivers = load_drivers(core_path)
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return environment.get_template("fine_bank.spice.j2").render(name=CELL, bits=BITS, ports=PORTS,
                                                                 drivers=drivers)


def write_schematic(out_dir: Path, core_path: Path = CORE_FILE) -> Path:
    text = render(core_path)
    out_dir.mkdir(parents=True, exist_ok=True)
    out = out_dir / f"{CELL}.spice"
    out.write_text(text)
    return out


def main(argv=None) -> None:
    parser = argparse.ArgumentParser(prog="python3 -m rosctank.finebank")
    parser.add_argument("action", nargs="?", choices=["schematic", "map"], default="schematic",
                        help="write the schematic (default) or print the bit map")
    parser.add_argument("--out", default=str(ROOT / "build" / "schematic"))
    parser.add_argument("--core", default=str(CORE_FILE), help="design file with the inverter sizes")
    parser.add_argument("--design", default=str(BANK_FILE), help="placement design file")
    args = parser.parse_args(argv)
    try:
        if args.action == "map":
            bank = load_bank(Path(args.design))
            print(map_text(bit_map(bank), bank["ring"]), end="")
            return
        path = write_schematic(Path(args.out), Path(args.core))
    except InputError as error:
        parser.exit(1, f"rosctank.finebank: {error}\n")
    print(path)


if __name__ == "__main__":
    main()
