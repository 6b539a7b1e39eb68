import argparse
from pathlib import Path

import jinja2

from . import ROOT
from .design import UNITS_FILE, load_units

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


def write_cells(out_dir: Path, design_file: Path = UNITS_FILE) -> list[Path]:
    units = load_units(design_file)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in CELL_TEMPLATES:
        path = out_dir / f"{cell}.spice"
        path.write_text(render_cell(cell, units))
        written.append(path)
    return written


def main(argv=None) -> None:
    parser = argparse.ArgumentParser(prog="python3 -m rosctank.netlist")
    parser.add_argument("--out", default=str(ROOT / "build" / "schematic"))
    parser.add_argument("--design", default=str(UNITS_FILE))
    args = parser.parse_args(argv)
    for path in write_cells(Path(args.out), Path(args.design)):
        print(path)


if __name__ == "__main__":
    main()
