import argparse
import json
import math
import os
import sys
from pathlib import Path

import jinja2

from . import ROOT
from .design import UNITS_FILE, load_units
from .driven import (cell_stress, differential_admittance, read_rusage, read_wrdata,
                     run_ngspice, subcircuit)
from .errors import InputError, RosctankError, exit_status
from .joint import JOINT_FIGURES_FILE, joint_at, joint_voltage, load_joints
from .spec import SPEC_FILE, load_spec, operating_point

TEMPLATES = ROOT / "templates"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
KIT_SPICEINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"

CELLS = ("msb_unit", "lsb_unit", "fine_unit")
STATES = ("on", "off")

SETTLE_PERIODS = 10
WINDOW_PERIODS = 4
POINTS_PER_PERIOD = 400
OPTIONS = "reltol=1e-4"

STRESS_LIMIT_V = 1.65
HAND_RATIO_LIMITS = (0.8, 1.25)
CAP_AREA_SCALE = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}


def controls(cell: str, state: str, drive: dict) -> dict:
    if cell == "fine_unit":
        return {"BITN": "0" if state == "on" else "vdd"}
    if state == "on":
        return {"BIT": "vdd", "BIAS": "0"}
    return {"BIT": "0", "BIAS": f"vdd*{drive['off_bias_fraction_of_vdd']}"}


def positive(entry: dict, key: str, where: str) -> float:
    # YAML 1.1 reads an exponent without a sign, such as 4.9e9, as a string
    value = entry.get(key)
    if isinstance(value, bool):
        value = None
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise InputError(f"{where}.{key} in the design file is not a number: {value!r}") from None
    if not math.isfinite(number) or number <= 0:
        raise InputError(f"{where}.{key} in the design file must be positive, not {value!r}")
    return number


def drive_settings(units: dict, point: str, joints_file: Path = JOINT_FIGURES_FILE) -> dict:
    drive = units.get("drive")
    basis = units.get("basis")
    if not isinstance(drive, dict) or not isinstance(basis, dict):
        raise InputError("the design file has no drive or basis entry")
    frequency = positive(basis, "frequency_hz", "basis")
    inductance = positive(basis, "inductance_h", "basis")
    load = positive(drive, "joint_load_ma", "drive") * 1e-3
    source = drive.get("common_mode", "joint")
    if source == "joint":
        common_mode = joint_voltage(joint_at(load_joints(joints_file), point, joints_file), load)
    elif source == "vdd":
        common_mode = float(operating_point(load_spec(), point)["vdd"])
    else:
        raise InputError(f"drive.common_mode in the design file must be joint or vdd, not {source!r}")
    return {
        "frequency": frequency,
        "tank_capacitance": 1.0 / ((2 * math.pi * frequency) ** 2 * inductance),
        "common_mode": common_mode,
        "amplitude": positive(drive, "amplitude_v", "drive"),
        "off_bias_fraction_of_vdd": positive(drive, "off_bias_fraction_of_vdd", "drive"),
    }


def bounds_of(cell: str, unit: dict, cap_corner: str) -> dict:
    bands = unit.get("step_band_ff")
    if not isinstance(bands, dict) or cap_corner not in bands:
        raise InputError(f"{cell}.step_band_ff in the design file has no band for cap corner {cap_corner!r}")
    band = bands[cap_corner]
    where = f"{cell}.step_band_ff.{cap_corner}"
    if not isinstance(band, list) or len(band) != 2:
        raise InputError(f"{where} in the design file must be a pair [low, high], not {band!r}")
    if any(isinstance(value, bool) or not isinstance(value, (int, float))
           or not (math.isfinite(value) and value > 0) for value in band):
        raise InputError(f"{where} in the design file must hold two positive numbers, not {band!r}")
    low, high = band
    if not low < high:
        raise InputError(f"{where} in the design file is {band!r}; its low bound must lie below its high one")
    return {"step_ff": (low, high), "g_off_us": positive(unit, "off_conductance_max_us", cell)}


def hand_on_capacitance(unit: dict, basis: dict, cap_corner: str) -> float:
    if cap_corner not in CAP_AREA_SCALE:
        raise InputError(f"no cap_cmim scale is known for corner {cap_corner!r}")
    width, length = unit["cmim_w_um"], unit["cmim_l_um"]
    area = positive(basis, "cmim_area_f_per_um2", "basis")
    fringe = positive(basis, "cmim_fringe_f_per_um", "basis")
    one = area * CAP_AREA_SCALE[cap_corner] * width * length + fringe * 2 * (width + length)
    return one / 2


def corner_header(name: str, spec_file: Path = SPEC_FILE) -> str:
    corner = operating_point(load_spec(spec_file), name)
    return "\n".join([
        f"* {name}",
        f".lib {KIT_MODELS}/cornerMOSlv.lib mos_{corner['process']}",
        f".lib {KIT_MODELS}/cornerRES.lib res_{corner['res']}",
        f".lib {KIT_MODELS}/cornerCAP.lib cap_{corner['cap']}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        "",
    ])


def own_spiceinit(folder: Path) -> None:
    if not KIT_SPICEINIT.is_file():
        raise InputError(f"the kit's {KIT_SPICEINIT} is missing")
    # the kit's file names its folder through $PDK, which may name another kit in this shell
    kit = str(PDK_ROOT / "ihp-sg13g2")
    text = KIT_SPICEINIT.read_text().replace("$PDK_ROOT/$PDK", kit).replace("$PDK_ROOT/ihp-sg13g2", kit)
    (folder / ".spiceinit").write_text(text + "\nset num_threads=1\nset norefvalue\n")


def run_setup(corner: str | None, folder: str | None, default_folder: Path, needs=(),
              header_text=corner_header) -> dict:
    """Run folder, corner header, ngspice environment and the record's corner and seed of a
    command bench, under signoff (SIGNOFF_DIR set and no --corner) or at a corner of its own."""
    if "SIGNOFF_DIR" in os.environ and corner is None:
        for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", *needs):
            if not os.environ.get(key):
                raise InputError(f"signoff set SIGNOFF_DIR but not {key}")
        return {"folder": Path(os.environ["SIGNOFF_DIR"]), "header": Path(os.environ["SIGNOFF_HEADER"]),
                "netlist": Path(os.environ["SIGNOFF_NETLIST"]), "environment": None,
                "where": {"corner": os.environ.get("SIGNOFF_CORNER"), "seed": os.environ.get("SIGNOFF_SEED")}}

    if corner is None:
        raise InputError("outside signoff, give --corner")
    folder = Path(folder or default_folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(header_text(corner))
    own_spiceinit(folder)
    return {"folder": folder, "header": header, "netlist": None,
            "environment": {"SPICE_USERINIT_DIR": str(folder.resolve())},
            "where": {"corner": corner, "seed": None}}


def connections(ports: list, cell: str, state_controls: dict) -> list:
    wired = []
    for port in ports:
        key = port.upper()
        if key in ("P", "N"):
            wired.append(key)
        elif key == "VSS":
            wired.append("0")
        elif key in state_controls:
            wired.append(key)
        else:
            raise InputError(f"port {port} of {cell} is neither driven nor grounded by the bench")
    missing = set(state_controls) - {port.upper() for port in ports}
    if missing:
        raise InputError(f"{cell} has no port {', '.join(sorted(missing))}")
    return wired


def probes(ports: list, devices: list) -> dict:
    ground = {port.lower() for port in ports if port.upper() == "VSS"}
    outside = {port.lower() for port in ports} - ground
    vectors = {}
    for device in devices:
        for node in device["terminals"]:
            key = node.lower()
            if key in ground or key == "0" or key in vectors:
                continue
            vectors[key] = f"v({key})" if key in outside else f"v(xdut.{key})"
    return vectors


def render_deck(settings: dict) -> str:
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return environment.get_template("bench_unit.j2").render(**settings)


def run_state(cell: str, state: str, header: Path, netlist: Path, folder: Path,
              drive: dict, layout: dict, environment: dict | None) -> dict:
    state_controls = controls(cell, state, drive)
    node_vectors = probes(layout["ports"], layout["devices"])
    names = ["vp", "vn", "ip", "in"] + list(node_vectors)
    period = 1.0 / drive["frequency"]

    # deck
    deck = folder / f"{cell}_{state}.spice"
    data = folder / f"{cell}_{state}.dat"
    log = folder / f"{cell}_{state}.log"
    deck.write_text(render_deck({
        "cell": cell,
        "state": state,
        "frequency": f"{drive['frequency']:.6g}",
        "header": header,
        "netlist": netlist,
        "common_mode": f"{drive['common_mode']:g}",
        "amplitude": drive["amplitude"],
        "controls": state_controls,
        "connections": connections(layout["ports"], cell, state_controls),
        "options": OPTIONS,
        "step": f"{period / POINTS_PER_PERIOD:.6g}",
        "stop": f"{period * (SETTLE_PERIODS + WINDOW_PERIODS):.6g}",
        "data": data.name,
        "vectors": ["v(p)", "v(n)", "ip", "in"] + list(node_vectors.values()),
    }))
    for stale in (data, log):
        stale.unlink(missing_ok=True)

    # run and read
    run_ngspice(deck, log, environment)
    waves = read_wrdata(data, names)
    usage = read_rusage(log)
    admittance = differential_admittance(waves["time"], waves["vp"], waves["vn"],
                                         waves["ip"], waves["in"],
                                         drive["frequency"], WINDOW_PERIODS)

    stress = cell_stress(waves, node_vectors, layout)
    return {"admittance": admittance, "stress": stress, "usage": usage}


def figures_of(cell: str, results: dict, drive: dict, hand: float | None) -> dict:
    on, off = results["on"], results["off"]
    c_on = on["admittance"]["capacitance"]
    c_off = off["admittance"]["capacitance"]
    step = c_on - c_off
    points = on["usage"]["timepoints"] + off["usage"]["timepoints"]
    cpu = on["usage"]["cpu_s"] + off["usage"]["cpu_s"]
    figures = {
        "c_on_ff": c_on * 1e15,
        "c_off_ff": c_off * 1e15,
        "step_ff": step * 1e15,
        "step_mhz": drive["frequency"] * step / (2 * drive["tank_capacitance"]) * 1e-6,
        "g_on_us": on["admittance"]["conductance"] * 1e6,
        "g_off_us": off["admittance"]["conductance"] * 1e6,
        "vstress_on_v": max(on["stress"].values()),
        "vstress_off_v": max(off["stress"].values()),
        "ms_per_point": 1e3 * cpu / points,
    }
    figures["vstress_v"] = max(figures["vstress_on_v"], figures["vstress_off_v"])
    if hand is not None:
        figures["c_hand_ff"] = hand * 1e15
        figures["hand_ratio"] = c_on / hand
    return figures


def problems_of(cell: str, figures: dict, bounds: dict) -> list:
    found = []
    if not figures["step_ff"] > 0:
        found.append(f"{cell} step is {figures['step_ff']:.4g} fF (on {figures['c_on_ff']:.4g} fF, "
                     f"off {figures['c_off_ff']:.4g} fF); on minus off must be positive, "
                     f"so the states are swapped or a state does not switch")
    else:
        low, high = bounds["step_ff"]
        if not low <= figures["step_ff"] <= high:
            found.append(f"{cell} step is {figures['step_ff']:.4g} fF, outside the design file's "
                         f"band of {low:g} to {high:g} fF")
    if not figures["g_off_us"] <= bounds["g_off_us"]:
        found.append(f"{cell} off state conducts {figures['g_off_us']:.4g} uS, above the design file's "
                     f"bound of {bounds['g_off_us']:g} uS")
    if "hand_ratio" in figures:
        low, high = HAND_RATIO_LIMITS
        if not low <= figures["hand_ratio"] <= high:
            found.append(f"{cell} on-state capacitance {figures['c_on_ff']:.4g} fF is "
                         f"{figures['hand_ratio']:.3g} times the cap_cmim hand value "
                         f"{figures['c_hand_ff']:.4g} fF, outside {low} to {high}")
    for state in STATES:
        value = figures[f"vstress_{state}_v"]
        if not value <= STRESS_LIMIT_V:
            found.append(f"{cell} {state} state puts {value:.4g} V across a device, "
                         f"above the {STRESS_LIMIT_V} V stress limit")
    return found


def measure(cell: str, header: Path, netlist: Path, folder: Path, cap_corner: str, point: str,
            design_file: Path = UNITS_FILE, environment: dict | None = None) -> dict:
    if cell not in CELLS:
        raise InputError(f"no unit bench for {cell}; the cells are {', '.join(CELLS)}")
    header, netlist, folder = Path(header).resolve(), Path(netlist).resolve(), Path(folder)
    if not header.is_file():
        raise InputError(f"corner header {header} is missing")
    units = load_units(design_file)
    drive = drive_settings(units, point)
    layout = subcircuit(netlist, cell)
    folder.mkdir(parents=True, exist_ok=True)

    bounds = bounds_of(cell, units[cell], cap_corner)

    results = {state: run_state(cell, state, header, netlist, folder, drive, layout, environment)
               for state in STATES}
    hand = None
    if cell == "msb_unit":
        hand = hand_on_capacitance(units[cell], units["basis"], cap_corner)
    figures = figures_of(cell, results, drive, hand)
    return {
        "figures": figures,
        "problems": problems_of(cell, figures, bounds),
        "stress": {state: results[state]["stress"] for state in STATES},
        "usage": {state: results[state]["usage"] for state in STATES},
    }


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m rosctank.unitbench")
    parser.add_argument("cell", choices=CELLS)
    parser.add_argument("--corner", help="run outside signoff at this corner or crossing of spec.yaml")
    parser.add_argument("--netlist", help="netlist holding the cell (default: the schematic)")
    parser.add_argument("--dir", help="run folder (default: build/units/CELL/CORNER)")
    parser.add_argument("--design", default=str(UNITS_FILE))
    args = parser.parse_args(argv)

    try:
        run = run_setup(args.corner, args.dir, ROOT / "build" / "units" / args.cell / str(args.corner),
                        needs=("SIGNOFF_CAP",))
        folder, header, environment, where = run["folder"], run["header"], run["environment"], run["where"]
        netlist = Path(args.netlist or run["netlist"] or ROOT / "build" / "schematic" / f"{args.cell}.spice")
        if run["netlist"] is not None:
            cap_corner = os.environ["SIGNOFF_CAP"]
        else:
            cap_corner = operating_point(load_spec(), args.corner)["cap"]

        result = measure(args.cell, header, netlist, folder, cap_corner, where["corner"], Path(args.design),
                         environment)
    except RosctankError as error:
        return exit_status(error)

    for name, value in result["figures"].items():
        print(f"{name} = {value:.6g}")
    record = {"cell": args.cell, "netlist": str(netlist), **where, **result}
    (folder / "figures.json").write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
    for problem in result["problems"]:
        print(f"error: {problem}", file=sys.stderr)
    return 1 if result["problems"] else 0


if __name__ == "__main__":
    sys.exit(main())
