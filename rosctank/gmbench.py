import argparse
import json
import math
import sys
from pathlib import Path

import jinja2

from . import ROOT
from .core import CORE_FILE, DEVICE, balance_point, load_core, unit_frequency
from .driven import run_ngspice
from .errors import InputError, RosctankError, exit_status
from .flatten import GROUND, flatten, read_subcircuits
from .gmcell import CELL, PORTS
from .loadbench import read_printed
from .oscbench import IBIAS_A
from .unitbench import TEMPLATES, run_setup

SCHEMATIC = ROOT / "build" / "schematic" / f"{CELL}.spice"
# the joint's average in the osc bench on the dco_core schematic at typ (doc/osc_bench.rst)
JOINT_V = 0.952
ROLES = ("pair_p", "pair_n", "tail", "diode")
QUANTITIES = ("ids", "gm", "gds")
# Each figure is held to the hand equations within these shares, which a factor of 2 or a lost
# side of the pair exceeds. The hand equations leave the wiring out, so the extracted cell's
# capacitance is not held to them but printed with its wiring's share.
HAND_LIMITS = {"tail_ma": 0.10, "pair_gm_ms": 0.15, "pair_c_ff": 0.20}
EXTRACTED_HAND_LIMITS = {"tail_ma": 0.10, "pair_gm_ms": 0.15}
# the tail's fingers against the current at the ports, which finds a finger left out of a role
CURRENT_AGREEMENT = 0.01


def roles_of(devices: list) -> dict:
    """The cell's MOS devices by role, read from their terminals: a pair device has its gate on one
    tank node and the other tank node on its drain or source, the diode has its gate on IBIAS, and
    the tail joins the pair's common node to VSS. Fingers whose drain, gate and source share one
    net are dummies and are left out."""
    found = {role: [] for role in ROLES}
    tank = {"outp", "outn"}
    common, rest = set(), []
    for device in devices:
        if device["model"] != DEVICE:
            continue
        drain, gate, source = device["terminals"][:3]
        ends = {drain, source}
        if drain == gate == source:
            continue
        if gate == "ibias" and ends == {"ibias", GROUND}:
            found["diode"].append(device)
        elif gate in tank and (tank - {gate}) & ends:
            found["pair_p" if gate == "outn" else "pair_n"].append(device)
            common |= ends - tank
        else:
            rest.append(device)
    if len(common) != 1:
        raise InputError(f"the pair's sources lie on {len(common)} nets ({', '.join(sorted(common)) or 'none'}), "
                         f"not on one tail node")
    tail_node = common.pop()
    for device in rest:
        drain, gate, source = device["terminals"][:3]
        if {drain, source} == {tail_node, GROUND}:
            found["tail"].append(device)
        else:
            raise InputError(f"{device['name']} ({drain} {gate} {source}) is neither pair, tail, diode nor dummy")
    empty = [role for role in ROLES if not found[role]]
    if empty:
        raise InputError(f"the cell has no {', '.join(empty)} device")
    gates = {device["terminals"][1] for device in found["tail"]}
    if len(gates) != 1:
        raise InputError(f"the tail's fingers have {len(gates)} gate nets, not one")
    return {"devices": {role: [device["name"] for device in found[role]] for role in ROLES},
            "tail_node": tail_node, "tail_gate_node": gates.pop()}


def wiring_capacitance(netlist: Path) -> float:
    """The differential share of the extracted wiring capacitors on OUTP and OUTN, in F. With the two
    nodes driven in antiphase, a capacitor across them counts whole and one to any other net counts
    a quarter, since the other nets stand still in the differential mode."""
    subcircuits = read_subcircuits([netlist])
    if CELL not in subcircuits:
        raise InputError(f"no subcircuit {CELL} in {netlist}")
    tank = {"outp", "outn"}
    across = other = 0.0
    found = False
    for where, tokens in subcircuits[CELL]["elements"]:
        if tokens[0][0].lower() != "c":
            continue
        if len(tokens) < 4:
            raise InputError(f"{where}: capacitor {tokens[0]} has no value")
        nodes = {tokens[1].lower(), tokens[2].lower()}
        if not nodes & tank:
            continue
        try:
            value = float(tokens[3])
        except ValueError:
            raise InputError(f"{where}: capacitor {tokens[0]} has the value {tokens[3]!r}, not a number") from None
        found = True
        if nodes == tank:
            across += value
        elif len(nodes) == 2:
            other += value
    if not found:
        raise InputError(f"{netlist} holds no wiring capacitor on OUTP or OUTN")
    return across + other / 4


def probe(name: str, quantity: str) -> str:
    return f"@n.{name}.n{DEVICE}[{quantity}]"


def read_cell(netlist: Path) -> dict:
    subcircuits = read_subcircuits([netlist])
    if CELL not in subcircuits:
        raise InputError(f"no subcircuit {CELL} in {netlist}")
    ports = subcircuits[CELL]["ports"]
    if sorted(port.upper() for port in ports) != sorted(PORTS):
        raise InputError(f"{CELL} in {netlist} has ports {' '.join(ports)}, not {' '.join(PORTS)}")
    connections = [GROUND if port.upper() == "VSS" else port.upper() for port in ports]
    devices = flatten(subcircuits, CELL, connections, leaves=(DEVICE, "rppd", "cap_cmim"))
    return {"connections": connections, **roles_of(devices)}


def render(cell: dict, header: Path, netlist: Path, joint: float, frequency: float) -> str:
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    sums = [(f"{role}_{quantity}", [probe(name, quantity) for name in cell["devices"][role]])
            for role in ROLES for quantity in QUANTITIES]
    return environment.get_template("bench_gm.j2").render(
        header=header, netlist=Path(netlist).resolve(), ibias=f"{IBIAS_A:g}", joint=f"{joint:.6g}",
        connections=cell["connections"], cell=CELL, tail_node=cell["tail_node"],
        tail_gate_node=cell["tail_gate_node"], vdsat=probe(cell["devices"]["tail"][0], "vdss"), sums=sums,
        frequency=f"{frequency:.6g}", pi=f"{math.pi:.12g}")


def figures_of(printed: dict) -> dict:
    pair_gm = (printed["pair_p_gm"] + printed["pair_n_gm"]) / 2
    pair_gds = (printed["pair_p_gds"] + printed["pair_n_gds"]) / 2
    return {
        "tail_ma": printed["supply_a"] * 1e3,
        "tail_fingers_ma": printed["tail_ids"] * 1e3,
        "diode_ua": printed["diode_ids"] * 1e6,
        "pair_p_ma": printed["pair_p_ids"] * 1e3,
        "pair_n_ma": printed["pair_n_ids"] * 1e3,
        "pair_gm_ms": pair_gm * 1e3,
        "pair_gds_ms": pair_gds * 1e3,
        "pair_g_diff_ms": printed["g_diff_s"] * 1e3,
        "pair_c_ff": printed["c_diff_f"] * 1e15,
        "tail_v": printed["tail_v"],
        "tail_gate_v": printed["tail_gate_v"],
        "tail_headroom_mv": (printed["tail_v"] - printed["tail_vdsat_v"]) * 1e3,
    }


def run(netlist: Path, folder: Path, header: Path, environment: dict | None, joint: float,
        frequency: float, stem: str) -> dict:
    cell = read_cell(netlist)
    deck, log = folder / f"{stem}.spice", folder / f"{stem}.log"
    deck.write_text(render(cell, header, netlist, joint, frequency))
    log.unlink(missing_ok=True)
    run_ngspice(deck, log, environment)
    names = ["supply_a", "tail_v", "tail_gate_v", "tail_vdsat_v", "g_diff_s", "c_diff_f",
             *(f"{role}_{quantity}" for role in ROLES for quantity in QUANTITIES)]
    figures = figures_of(read_printed(log, names))
    figures["fingers"] = {role: len(names) for role, names in cell["devices"].items()}
    return figures


def hand_figures(corner: str, joint: float, core_file: Path = CORE_FILE, tables: Path | None = None) -> dict:
    """The core's hand balance point with the tank nodes held at JOINT, so with no drop in the spirals."""
    from .gmid import load_table

    core = load_core(core_file)
    table = load_table(DEVICE, corner, tables) if tables else load_table(DEVICE, corner)
    point = balance_point(table, core, joint, 0.0)
    return {"tail_ma": point["current"] * 1e3, "pair_gm_ms": point["gm"] * 1e3,
            "pair_gds_ms": point["gds"] * 1e3, "pair_c_ff": point["pair_capacitance"] * 1e15,
            "tail_v": point["source"], "tail_headroom_mv": point["tail_headroom"] * 1e3}


def against_hand(measured: dict, hand: dict, name: str, limits: dict = HAND_LIMITS) -> list:
    problems = []
    for figure, share in limits.items():
        for side, values in (("measured", measured), ("hand", hand)):
            value = values.get(figure)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise InputError(f"the {side} {figure} of {name} is not a number: {value!r}")
        if not hand[figure] > 0:
            raise InputError(f"the hand {figure} of {name} is {hand[figure]!r}, not positive")
        deviation = measured[figure] / hand[figure] - 1
        if not abs(deviation) <= share:
            problems.append(f"{name}: {figure} of {measured[figure]:.4g} lies {100 * deviation:+.1f} % from the "
                            f"hand equations' {hand[figure]:.4g}, beyond {100 * share:g} %")
    return problems


def current_agreement(measured: dict, name: str, limit: float = CURRENT_AGREEMENT) -> list:
    ports, fingers = measured.get("tail_ma"), measured.get("tail_fingers_ma")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in (ports, fingers)) \
            or not ports > 0:
        raise InputError(f"{name} gives no tail current to compare: ports {ports!r}, fingers {fingers!r}")
    share = fingers / ports - 1
    if not abs(share) <= limit:
        return [f"{name}: the tail's fingers carry {fingers:.4g} mA against {ports:.4g} mA at the ports, "
                f"{100 * share:+.2f} %, beyond {100 * limit:g} %"]
    return []


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m rosctank.gmbench")
    parser.add_argument("--corner", required=True, help="corner or crossing of spec.yaml")
    parser.add_argument("--joint-v", type=float, default=JOINT_V, help="DC level of OUTP and OUTN (V)")
    parser.add_argument("--schematic", default=str(SCHEMATIC))
    parser.add_argument("--extracted", help="the extracted netlist, measured beside the schematic")
    parser.add_argument("--tables", help="folder of the gm/ID tables (default build/gmid)")
    parser.add_argument("--dir", help="run folder (default build/gm/CORNER)")
    args = parser.parse_args(argv)
    try:
        if not (math.isfinite(args.joint_v) and 0 < args.joint_v):
            raise InputError(f"--joint-v must be a positive voltage, not {args.joint_v!r}")
        setup = run_setup(args.corner, args.dir, ROOT / "build" / "gm" / args.corner)
        frequency = unit_frequency()
        netlists = {"schematic": Path(args.schematic)}
        if args.extracted:
            netlists["extracted"] = Path(args.extracted)
        measured = {name: run(path, setup["folder"], setup["header"], setup["environment"], args.joint_v,
                              frequency, name) for name, path in netlists.items()}
        if "extracted" in measured:
            wiring = wiring_capacitance(netlists["extracted"]) * 1e15
            measured["extracted"]["wiring_c_ff"] = wiring
            measured["extracted"]["device_c_ff"] = measured["extracted"]["pair_c_ff"] - wiring
        hand = hand_figures(args.corner, args.joint_v, tables=Path(args.tables) if args.tables else None)
        problems = []
        for name, figures in measured.items():
            limits = HAND_LIMITS if name == "schematic" else EXTRACTED_HAND_LIMITS
            problems += current_agreement(figures, name) + against_hand(figures, hand, name, limits)
    except RosctankError as error:
        return exit_status(error)

    for name, figures in {**measured, "hand": hand}.items():
        for figure, value in figures.items():
            if figure != "fingers":
                print(f"{name}.{figure} = {value:.6g}")
    record = {"cell": CELL, "corner": args.corner, "joint_v": args.joint_v, "frequency_hz": frequency,
              "netlists": {name: str(path) for name, path in netlists.items()}, "measured": measured, "hand": hand}
    (setup["folder"] / "figures.json").write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
    for problem in problems:
        print(f"error: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
