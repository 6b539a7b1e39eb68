import argparse
from pathlib import Path

import jinja2

from . import ROOT
from .core import CORE_FILE, load_core, number
from .design import read_table
from .errors import InputError
from .finebank import load_drivers

TEMPLATES = ROOT / "templates"
CELL = "dco_core"
SUBCELLS = ("msb_unit", "lsb_unit", "fine_unit", "tank", "tap_regulator", "clock_buffer")
PORTS = ("VDD", "VSS", "IBIAS", "EN", *(f"MSB{k}" for k in range(5)), *(f"LSB{k}" for k in range(5)),
         *(f"FINE{k}" for k in range(8)), "OUTP", "OUTN", "VDDB", "CKP", "CKN")
SECTIONS = {
    "filter": ("resistor_w_um", "resistor_l_um", "resistor_bends", "cap_w_um", "cap_l_um"),
    "half": ("pmos_w_um", "pmos_l_um", "cap_w_um", "cap_l_um"),
    "drivers": ("nmos_w_um", "pmos_w_um", "l_um"),
}


def load_layout_sizes(path: Path = CORE_FILE) -> dict:
    data = read_table(path)
    sizes = {}
    for section, keys in SECTIONS.items():
        sizes[section] = {key: number(data.get(section), key, section, positive=key != "resistor_bends")
                          for key in keys}
    bends = sizes["filter"]["resistor_bends"]
    if bends < 0 or bends != int(bends):
        raise InputError(f"filter.resistor_bends must be a whole, non-negative number, not {bends!r}")
    sizes["filter"]["resistor_bends"] = int(bends)
    return sizes


def render(path: Path = CORE_FILE) -> str:
    core = load_core(path)
    sizes = load_layout_sizes(path)
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    tail = {**core["tail"], "copies": int(core["tail"]["copies"])}
    pair = {**core["pair"], "fingers": int(core["pair"]["fingers"])}
    return environment.get_template("dco_core.spice.j2").render(pair=pair, tail=tail, fine_drivers=load_drivers(path),
                                                                **sizes)


def write_schematic(out_dir: Path, path: Path = CORE_FILE) -> Path:
    text = render(path)
    out_dir.mkdir(parents=True, exist_ok=True)
    out = out_dir / f"{CELL}.spice"
    out.write_text(text)
    return out


def main(argv=None) -> None:
    parser = argparse.ArgumentParser(prog="python3 -m rosctank.dcocore")
    parser.add_argument("--out", default=str(ROOT / "build" / "schematic"))
    parser.add_argument("--design", default=str(CORE_FILE))
    args = parser.parse_args(argv)
    try:
        path = write_schematic(Path(args.out), Path(args.design))
    except InputError as error:
        parser.exit(1, f"rosctank.dcocore: {error}\n")
    print(path)


if __name__ == "__main__":
    main()
