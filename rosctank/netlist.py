import argparse
from pathlib import Path

import jinja2

from . import ROOT
from .clockbuffer import BUFFER_FILE
from .core import CORE_FILE
from .clockbuffer import write_schematic as write_clock_buffer
from .dcocore import write_schematic as write_core
from .design import UNITS_FILE, load_units
from .errors import InputError
from .tank import TANK_FILE, load_tank

TEMPLATES = ROOT / "templates"

CELL_TEMPLATES = {
    "msb_unit": "switched_unit.spice.j2",
    "lsb_unit": "switched_unit.spice.j2",
    "fine_unit": "fine_unit.spice.j2",
}


def environment() -> jinja2.Environment:
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(TEMPLATES)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


def render_cell(cell: str, units: dict) -> str:
    template = environment().get_template(CELL_TEMPLATES[cell])
    return template.render(name=cell, u=units[cell])


def render_tank(tank: dict) -> str:
    return environment().get_template("tank.spice.j2").render(name="tank", inductor=tank["inductor"])


def write_cells(out_dir: Path, design_file: Path = UNITS_FILE) -> list[Path]:
    units = load_units(design_file)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in CELL_TEMPLATES:
        path = out_dir / f"{cell}.spice"
        path.write_text(render_cell(cell, units))
        written.append(path)
    return written


def write_tank(out_dir: Path, design_file: Path = TANK_FILE) -> Path:
    tank = load_tank(design_file)
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / "tank.spice"
    path.write_text(render_tank(tank))
    return path


def main(argv=None) -> None:
    parser = argparse.ArgumentParser(prog="python3 -m rosctank.netlist")
    parser.add_argument("cell", nargs="?", choices=["units", "tank", "clock_buffer", "dco_core"], default="units",
                        help="the three bank units (default), the tank, the clock buffer or the core")
    parser.add_argument("--out", default=str(ROOT / "build" / "schematic"))
    parser.add_argument("--design", help=f"design file (default {UNITS_FILE.name} or {TANK_FILE.name} in design/)")
    args = parser.parse_args(argv)
    try:
        if args.cell == "tank":
            written = [write_tank(Path(args.out), Path(args.design or TANK_FILE))]
        elif args.cell == "clock_buffer":
            written = [write_clock_buffer(Path(args.out), Path(args.design or BUFFER_FILE))]
        elif args.cell == "dco_core":
            written = [write_core(Path(args.out), Path(args.design or CORE_FILE))]
        else:
            written = write_cells(Path(args.out), Path(args.design or UNITS_FILE))
    except InputError as error:
        parser.exit(1, f"rosctank.netlist: {error}\n")
    for path in written:
        print(path)


if __name__ == "__main__":
    main()
