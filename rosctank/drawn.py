import argparse
import math
import sys
from pathlib import Path

import yaml

from . import ROOT
from .bankbench import net_of
from .design import read_table
from .errors import InputError, RosctankError, exit_status
from .extract import number

NETLISTS = ROOT / "build" / "signoff" / "dco" / "netlists"
TANK_NETLIST = ROOT / "build" / "extracted_own" / "tank.spice"
CORE_FILE = ROOT / "design" / "dco_core.yaml"
DRAWN_FILE = ROOT / "design" / "drawn_figures.yaml"

# cell: the nets that carry P and N, and the unit cell whose measured figures already hold part of it
CELLS = {
    "tank": (("P", "N"), None),
    "msb_bank": (("P", "N"), "msb"),
    "lsb_bank": (("P", "N"), "lsb"),
    "fine_bank": (("P", "N"), "fine"),
    "gm_cell": (("OUTP", "OUTN"), None),
}
FIGURES = ("pn_ff", "p_ff", "n_ff", "differential_ff", "conductance_us")


def parse_value(text: str, where: str) -> float:
    try:
        value = number(text)
    except ValueError:
        raise InputError(f"{where} gives no value: {text!r}") from None
    if not math.isfinite(value) or value < 0:
        raise InputError(f"{where} holds {text!r}")
    return value


def elements(netlist: Path) -> dict:
    netlist = Path(netlist)
    if not netlist.is_file():
        raise InputError(f"extracted netlist {netlist} is missing; run signoff run signoff/dco.toml --only pex")
    found = {"C": [], "R": []}
    for number, line in enumerate(netlist.read_text().splitlines(), start=1):
        tokens = line.split("$")[0].split()
        if not tokens or tokens[0][0].upper() not in found:
            continue
        if len(tokens) < 4:
            raise InputError(f"{netlist} line {number} is not a two-terminal element: {line!r}")
        value = parse_value(tokens[3], f"{netlist} line {number}")
        found[tokens[0][0].upper()].append((net_of(tokens[1]), net_of(tokens[2]), value))
    if not found["C"]:
        raise InputError(f"{netlist} holds no capacitor, so it is no extraction of a drawn cell")
    return found


def wiring(netlist: Path, ports: tuple) -> dict:
    """Parasitic capacitance of a cell's P and N nets. Any net but P and N is an AC ground for the
    differential mode, and the tank's common mode is held at the centre tap, so a capacitance from one
    node to ground counts a quarter across P and N."""
    p, n = (port.lower() for port in ports)
    found = elements(netlist)
    figures = {"pn_ff": 0.0, "p_ff": 0.0, "n_ff": 0.0, "conductance_us": 0.0}
    nets = set()
    for first, second, value in found["C"]:
        nets.update((first, second))
        pair = {first, second}
        if pair == {p, n}:
            figures["pn_ff"] += value * 1e15
        elif p in pair and n not in pair and first != second:
            figures["p_ff"] += value * 1e15
        elif n in pair and p not in pair and first != second:
            figures["n_ff"] += value * 1e15
    for port in (p, n):
        if port not in nets:
            raise InputError(f"{netlist} holds no capacitance on {port.upper()}")

    # a resistor within one net is wire, and one from P or N to another net is a shunt
    for first, second, value in found["R"]:
        if first != second and ({first, second} & {p, n}) and value > 0:
            figures["conductance_us"] += 1e6 / value if {first, second} == {p, n} else 0.25e6 / value
    figures["differential_ff"] = figures["pn_ff"] + (figures["p_ff"] + figures["n_ff"]) / 4
    return figures


def unit_counts(core_file: Path = CORE_FILE) -> dict:
    banks = read_table(core_file).get("banks")
    if not isinstance(banks, dict):
        raise InputError(f"{core_file} has no banks entry")
    counts = {}
    for unit in ("msb", "lsb", "fine"):
        entry = banks.get(unit)
        if not isinstance(entry, dict) or not all(isinstance(entry.get(key), int) and entry[key] >= 0
                                                  for key in ("switched", "dummies")):
            raise InputError(f"banks.{unit} in {core_file} must hold whole counts of switched and dummy units")
        counts[unit] = entry["switched"] + entry["dummies"]
    return counts


def drawn_figures(netlists: Path = NETLISTS, tank: Path = TANK_NETLIST, core_file: Path = CORE_FILE) -> dict:
    counts = unit_counts(core_file)
    figures = {}
    for cell, (ports, unit) in CELLS.items():
        netlist = Path(tank) if cell == "tank" else Path(netlists) / f"{cell}.spice"
        found = wiring(netlist, ports)
        if unit is not None:
            # the units' own parasitics are in their measured figures, so only the bank's excess is kept
            each = wiring(Path(netlists) / f"{unit}_unit.spice", ("P", "N"))
            for key in FIGURES:
                found[key] -= counts[unit] * each[key]
            found["units"] = counts[unit]
        figures[cell] = found
    return figures


def total(figures: dict) -> dict:
    missing = [cell for cell in CELLS if cell not in figures]
    if missing:
        raise InputError(f"the drawn figures hold no {', '.join(missing)}")
    summed = {}
    for key in ("differential_ff", "conductance_us"):
        values = []
        for cell in CELLS:
            value = figures[cell].get(key) if isinstance(figures[cell], dict) else None
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise InputError(f"{cell}.{key} of the drawn figures is not a number: {value!r}")
            values.append(value)
        summed[key] = sum(values)
    return summed


def load_drawn(path: Path = DRAWN_FILE) -> dict:
    data = read_table(path)
    return {"cells": {cell: data.get(cell) for cell in CELLS}, **total(data)}


def write_drawn(out: Path, figures: dict, command: str) -> Path:
    lines = [f"# Generated by {command} (make drawn) from signoff's extractions and the tank's own.",
             "# Parasitic capacitance (fF) of each drawn cell on P and N: across them, from each to every other",
             "# net, the differential sum pn + (p + n) / 4, and the conductance (uS) of any shunt resistor. A bank",
             "# keeps what it adds to its units, whose own figures are measured. Do not edit; rerun the command.",
             ""]
    rounded = {cell: {key: round(value, 4) if isinstance(value, float) else value for key, value in entry.items()}
               for cell, entry in figures.items()}
    Path(out).write_text("\n".join(lines) + yaml.safe_dump(rounded, sort_keys=False))
    return Path(out)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m rosctank.drawn")
    parser.add_argument("--netlists", default=str(NETLISTS), help="folder of signoff's extracted netlists")
    parser.add_argument("--tank", default=str(TANK_NETLIST), help="the tank's own extraction")
    parser.add_argument("--out", default=str(DRAWN_FILE))
    args = parser.parse_args(argv)
    try:
        figures = drawn_figures(Path(args.netlists), Path(args.tank))
        write_drawn(Path(args.out), figures, "python3 -m rosctank.drawn")
    except RosctankError as error:
        return exit_status(error)
    for cell, entry in figures.items():
        for key in FIGURES:
            print(f"{cell}.{key} = {entry[key]:.6g}")
    summed = total(figures)
    print(f"drawn.differential_ff = {summed['differential_ff']:.6g}")
    print(f"drawn.conductance_us = {summed['conductance_us']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
