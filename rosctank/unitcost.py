import argparse
import sys
from pathlib import Path

import jinja2

from . import ROOT
from .design import load_units
from .driven import read_rusage, run_ngspice
from .errors import InputError, RosctankError, exit_status
from .unitbench import (OPTIONS, POINTS_PER_PERIOD, SETTLE_PERIODS, TEMPLATES, WINDOW_PERIODS,
                        controls, corner_header, drive_settings, own_spiceinit)

CELLS = ("msb_unit", "lsb_unit", "fine_unit")
SWITCHED_UNITS = 32
CORE = {"psp": 600, "cmim": 130, "rppd": 130, "parasitic": 1000}
REVIEW_MS_PER_POINT = 9.4

KINDS = {"sg13_lv_nmos": "psp", "sg13_lv_pmos": "psp", "cap_cmim": "cmim", "rppd": "rppd"}


def census(netlist: Path, cell: str) -> dict:
    netlist = Path(netlist)
    if not netlist.is_file():
        raise InputError(f"netlist {netlist} is missing")
    counts = {"psp": 0, "cmim": 0, "rppd": 0, "parasitic": 0}
    inside = False
    found = False
    for line in netlist.read_text().splitlines():
        tokens = line.split()
        if not tokens or tokens[0].startswith(("*", "+")):
            continue
        head = tokens[0].lower()
        if head == ".subckt":
            inside = len(tokens) > 1 and tokens[1].lower() == cell.lower()
            found = found or inside
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if head[0] == "x":
            kinds = [KINDS[token.lower()] for token in tokens if token.lower() in KINDS]
            if len(kinds) != 1:
                raise InputError(f"{netlist}: instance {tokens[0]} is of no known device")
            counts[kinds[0]] += 1
        elif head[0] in "cr":
            counts["parasitic"] += 1
        else:
            raise InputError(f"{netlist}: element {tokens[0]} of {cell} is neither a device nor a parasitic")
    if not found:
        raise InputError(f"netlist {netlist} has no subcircuit {cell}")
    return counts


def unit_counts(cells: dict) -> dict:
    fixed = SWITCHED_UNITS * (cells["msb_unit"]["psp"] + cells["lsb_unit"]["psp"])
    if cells["fine_unit"]["psp"] < 1:
        raise InputError("the fine unit holds no PSP device")
    fine = max(0, round((CORE["psp"] - fixed) / cells["fine_unit"]["psp"]))
    return {"msb_unit": SWITCHED_UNITS, "lsb_unit": SWITCHED_UNITS, "fine_unit": fine}


def array_census(cells: dict, counts: dict) -> dict:
    total = {kind: 0 for kind in CORE}
    for cell, count in counts.items():
        for kind in CORE:
            total[kind] += count * cells[cell][kind]
    return total


def instances(counts: dict) -> list:
    lines = []
    for cell, count in counts.items():
        for index in range(count):
            state = "ON" if index < (count + 1) // 2 else "OFF"
            if cell == "fine_unit":
                lines.append(f"X{cell}{index} P N BITN_{state} 0 {cell}")
            else:
                kind = cell.split("_")[0].upper()
                lines.append(f"X{cell}{index} P N BIT_{kind}_{state} BIAS_{kind}_{state} 0 {cell}")
    return lines


def array_controls(drive: dict) -> dict:
    nets = {}
    for state in ("on", "off"):
        label = state.upper()
        for kind, cell in (("MSB", "msb_unit"), ("LSB", "lsb_unit")):
            values = controls(cell, state, drive)
            nets[f"BIT_{kind}_{label}"] = values["BIT"]
            nets[f"BIAS_{kind}_{label}"] = values["BIAS"]
        nets[f"BITN_{label}"] = controls("fine_unit", state, drive)["BITN"]
    return nets


def run_array(name: str, counts: dict, netlists: dict, drive: dict, folder: Path,
              options: str) -> dict:
    period = 1.0 / drive["frequency"]
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    deck = folder / f"{name}.spice"
    log = folder / f"{name}.log"
    deck.write_text(environment.get_template("bench_array.j2").render(
        counts={cell: count for cell, count in counts.items() if count},
        frequency=f"{drive['frequency']:.6g}",
        header=(folder / "header.spice").resolve(),
        netlists=[Path(netlists[cell]).resolve() for cell in CELLS],
        common_mode=f"{drive['common_mode']:g}",
        amplitude=drive["amplitude"],
        controls=array_controls(drive),
        instances=instances(counts),
        options=options,
        step=f"{period / POINTS_PER_PERIOD:.6g}",
        stop=f"{period * (SETTLE_PERIODS + WINDOW_PERIODS):.6g}",
    ))
    log.unlink(missing_ok=True)
    run_ngspice(deck, log, {"SPICE_USERINIT_DIR": str(folder.resolve())})
    return read_rusage(log)


def measure(netlists: dict, corner: str, folder: Path, options: str = OPTIONS) -> dict:
    cells = {cell: census(netlists[cell], cell) for cell in CELLS}
    counts = unit_counts(cells)
    drive = drive_settings(load_units(), corner)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(corner_header(corner))
    own_spiceinit(folder)

    # each unit alone
    figures = {}
    for cell in CELLS:
        single = {other: int(other == cell) for other in CELLS}
        usage = run_array(cell, single, netlists, drive, folder, options)
        figures[f"{cell}_ms_per_point"] = usage["ms_per_point"]
        figures[f"{cell}_core_ms_per_point"] = (usage["ms_per_point"] * CORE["psp"]
                                                / cells[cell]["psp"])

    # array of the core's devices
    usage = run_array("unit_array", counts, netlists, drive, folder, options)
    total = array_census(cells, counts)
    scaled = usage["ms_per_point"] * CORE["psp"] / total["psp"]
    figures.update({
        "array_psp": total["psp"],
        "array_cmim": total["cmim"],
        "array_rppd": total["rppd"],
        "array_parasitic": total["parasitic"],
        "array_timepoints": usage["timepoints"],
        "array_cpu_s": usage["cpu_s"],
        "array_ms_per_point": usage["ms_per_point"],
        "core_ms_per_point": scaled,
        "review_ratio": scaled / REVIEW_MS_PER_POINT,
    })
    return {"counts": counts, "census": total, "figures": figures}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m rosctank.unitcost")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--netlists", default=str(ROOT / "build" / "extracted"),
                        help="folder of CELL.spice for the three units")
    parser.add_argument("--dir", default=str(ROOT / "build" / "units" / "cost"))
    parser.add_argument("--options", default=OPTIONS, help="the decks' .options line")
    args = parser.parse_args(argv)
    try:
        netlists = {cell: Path(args.netlists) / f"{cell}.spice" for cell in CELLS}
        result = measure(netlists, args.corner, Path(args.dir), args.options)
    except RosctankError as error:
        return exit_status(error)
    for cell, count in result["counts"].items():
        print(f"{cell}_count = {count}")
    for name, value in result["figures"].items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
