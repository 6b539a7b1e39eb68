import argparse
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2
import numpy as np

from . import ROOT
from .bank import BANKS, BITS, PORTS
from .design import UNITS_FILE, load_units
from .driven import differential_admittance, read_rusage, read_wrdata, run_ngspice, window_start
from .errors import InputError, RosctankError, exit_status
from .spec import load_spec, operating_point
from .unitbench import OPTIONS, POINTS_PER_PERIOD, SETTLE_PERIODS, TEMPLATES, WINDOW_PERIODS, drive_settings, run_setup

FULL = 2 ** BITS - 1
SCHEMATICS = ROOT / "build" / "schematic"
NAMES = ["vp", "vn", "ip", "in", "half"]
HALF_LIMITS = (0.4, 0.6)
HAND_LIMITS = (0.7, 1.4)
UNIT_LIMITS = (0.8, 1.25)
UNIT_CORNERS = ("typ", "slow", "fast")

# Magic's figures for the kit's typical stack (ihp-sg13g2-extract.tech): TopMetal2 over TopMetal1
# in aF/um2, the sidewall of two TopMetal1 edges in aF/um over their spacing plus an offset in um,
# and the sheet resistance of each metal in mOhm.
TOP_METAL2_OVER_TOP_METAL1_AF_UM2 = 12.965
TOP_METAL1_SIDEWALL_AF = 162.172
TOP_METAL1_SIDEWALL_OFFSET_UM = 0.343
TOP_METAL2_EDGE_OVER_TOP_METAL1_AF_UM = 44.735
TOP_METAL1_EDGE_UNDER_TOP_METAL2_AF_UM = 33.071
FACING_UM = 3.0
SHEET_MOHM = {"TopMetal1": 18.0, "TopMetal2": 11.0}
TOP_VIA2_MOHM = 1100.0
TOP_METAL1, TOP_METAL2, TOP_VIA2 = (126, 0), (134, 0), (133, 0)
TOP_METAL2_PIN = (134, 2)


def carry_codes() -> list:
    found = {0, FULL}
    for k in range(BITS):
        found.update({2 ** k - 1, 2 ** k})
    return sorted(found)


def controls(code: int) -> dict:
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= FULL:
        raise InputError(f"a bank code is a whole number from 0 to {FULL}, not {code!r}")
    return {f"B{k}": "vdd" if code >> k & 1 else "0" for k in range(BITS)}


def connections(ports: list) -> list:
    wired = []
    for port in ports:
        key = port.upper()
        if key == "VSS":
            wired.append("0")
        elif key in PORTS:
            wired.append(key)
        else:
            raise InputError(f"port {port} of the bank is neither driven nor grounded by the bench")
    missing = set(PORTS) - {port.upper() for port in ports}
    if missing:
        raise InputError(f"the bank has no port {', '.join(sorted(missing))}")
    return wired


def has_subcircuit(netlist: Path, cell: str) -> bool:
    try:
        subcircuit_ports(netlist, cell)
    except InputError:
        return False
    return True


def subcircuit_ports(netlist: Path, cell: str) -> list:
    netlist = Path(netlist)
    if not netlist.is_file():
        raise InputError(f"netlist {netlist} is missing")
    for line in netlist.read_text().splitlines():
        tokens = line.split()
        if len(tokens) > 1 and tokens[0].lower() == ".subckt" and tokens[1].lower() == cell:
            return [token for token in tokens[2:] if "=" not in token]
    raise InputError(f"netlist {netlist} has no subcircuit {cell}")


def render_deck(settings: dict) -> str:
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return environment.get_template("bench_bank.j2").render(**settings)


def run_code(cell: str, code: int, setup: dict) -> dict:
    drive, folder = setup["drive"], setup["folder"]
    period = 1.0 / drive["frequency"]
    deck, data, log = (folder / f"{cell}_code{code}.{suffix}" for suffix in ("spice", "dat", "log"))
    deck.write_text(render_deck({
        "cell": cell,
        "code": code,
        "frequency": f"{drive['frequency']:.6g}",
        "header": setup["header"],
        "netlists": setup["netlists"],
        "common_mode": f"{drive['common_mode']:g}",
        "amplitude": drive["amplitude"],
        "controls": controls(code),
        "connections": setup["connections"],
        "options": OPTIONS,
        "step": f"{period / POINTS_PER_PERIOD:.6g}",
        "stop": f"{period * (SETTLE_PERIODS + WINDOW_PERIODS):.6g}",
        "data": data.name,
    }))
    for stale in (data, log):
        stale.unlink(missing_ok=True)

    run_ngspice(deck, log, setup["environment"])
    waves = read_wrdata(data, NAMES)
    usage = read_rusage(log)
    admittance = differential_admittance(waves["time"], waves["vp"], waves["vn"], waves["ip"], waves["in"],
                                         drive["frequency"], WINDOW_PERIODS)
    start = window_start(waves["time"], drive["frequency"], WINDOW_PERIODS)
    half = float(np.mean(waves["half"][waves["time"] >= start]))
    return {"capacitance": admittance["capacitance"], "conductance": admittance["conductance"],
            "half_v": half, "usage": usage}


def figures_of(results: dict, vdd: float) -> dict:
    for code in carry_codes():
        if code not in results:
            raise InputError(f"no run of code {code}")
    figures = {}
    for code in carry_codes():
        figures[f"c{code}_ff"] = results[code]["capacitance"] * 1e15
        figures[f"g{code}_us"] = results[code]["conductance"] * 1e6
    for k in range(BITS):
        figures[f"step{k}_ff"] = figures[f"c{2 ** k}_ff"] - figures[f"c{2 ** k - 1}_ff"]
    figures["span_ff"] = figures[f"c{FULL}_ff"] - figures["c0_ff"]
    fractions = [results[code]["half_v"] / vdd for code in carry_codes()]
    figures["half_low"] = min(fractions)
    figures["half_high"] = max(fractions)
    points = sum(results[code]["usage"]["timepoints"] for code in carry_codes())
    cpu = sum(results[code]["usage"]["cpu_s"] for code in carry_codes())
    figures["ms_per_point"] = 1e3 * cpu / points
    return figures


def problems_of(cell: str, figures: dict) -> list:
    found = []
    for k in range(BITS):
        step = figures[f"step{k}_ff"]
        if not step > 0:
            found.append(f"{cell} carry to code {2 ** k} changes the capacitance by {step:.4g} fF; "
                         f"every carry must add capacitance")
    low, high = HALF_LIMITS
    for key in ("half_low", "half_high"):
        if not low <= figures[key] <= high:
            found.append(f"{cell} half rail sits at {figures[key]:.3g} of VDD, outside {low} to {high}")
    return found


def measure(cell: str, point: str, header: Path, netlists: list, folder: Path, jobs: int = 1,
            environment: dict | None = None, units_file: Path = UNITS_FILE) -> dict:
    if cell not in BANKS:
        raise InputError(f"no bank bench for {cell}; the banks are {', '.join(BANKS)}")
    header = Path(header).resolve()
    if not header.is_file():
        raise InputError(f"corner header {header} is missing")
    netlists = [Path(path).resolve() for path in netlists]
    for path in netlists:
        if not path.is_file():
            raise InputError(f"netlist {path} is missing")
    ports = next((subcircuit_ports(path, cell) for path in netlists if has_subcircuit(path, cell)), None)
    if ports is None:
        raise InputError(f"no netlist of {', '.join(map(str, netlists))} holds the subcircuit {cell}")
    setup = {"drive": drive_settings(load_units(units_file), point), "folder": Path(folder), "header": header,
             "netlists": netlists, "connections": connections(ports), "environment": environment}
    vdd = float(operating_point(load_spec(), point)["vdd"])
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        done = dict(zip(carry_codes(), pool.map(lambda code: run_code(cell, code, setup), carry_codes())))
    figures = figures_of(done, vdd)
    return {"figures": figures, "problems": problems_of(cell, figures)}


# extracted against schematic

def load_record(path: Path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise InputError(f"bank bench record {path} is missing")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise InputError(f"bank bench record {path} does not parse: {error}") from error
    figures = record.get("figures") if isinstance(record, dict) else None
    if not isinstance(figures, dict):
        raise InputError(f"bank bench record {path} holds no figures")
    for code in carry_codes():
        for key in (f"c{code}_ff", f"g{code}_us"):
            value = figures.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise InputError(f"bank bench record {path} gives {key} as {value!r}")
    return record


def ratios(schematic: dict, extracted: dict) -> dict:
    found = {}
    for code in carry_codes():
        for kind in ("c", "g"):
            key = f"{kind}{code}_{'ff' if kind == 'c' else 'us'}"
            if not schematic[key] > 0:
                raise InputError(f"the schematic's {key} is {schematic[key]:.4g}, so no ratio can be taken")
            found[key] = extracted[key] / schematic[key]
    return found


def farthest_ratio(table: dict) -> tuple:
    """The ratio that lies farthest from 1, by its logarithm, and the key and corner that hold it."""
    best = None
    for corner, values in table.items():
        for key, value in values.items():
            if not value > 0:
                raise InputError(f"ratio {key} at {corner} is {value!r}, not positive")
            if best is None or abs(math.log(value)) > abs(math.log(best[0])):
                best = (value, key, corner)
    if best is None:
        raise InputError("no ratios to compare")
    return best


# extracted bank against its extracted units

def against_units(cell: str, figures: dict, units: dict) -> dict:
    """The bank's figures against 32 of its unit as the unit bench measured it: the capacitance in
    excess of the units at both end codes, and the span and the conductances as ratios."""
    unit = BANKS[cell].split("_")[0]
    on, off = units[f"{unit}_on_ff"], units[f"{unit}_off_ff"]
    g_on, g_off = units[f"{unit}_on_us"], units[f"{unit}_off_us"]
    if not on > off > 0 or not (g_on > 0 and g_off > 0):
        raise InputError(f"the unit figures of {BANKS[cell]} give no positive step: on {on!r} fF, off {off!r} fF, "
                         f"{g_on!r} and {g_off!r} uS")
    found = {
        "excess0_ff": figures["c0_ff"] - (FULL + 1) * off,
        f"excess{FULL}_ff": figures[f"c{FULL}_ff"] - FULL * on - off,
        "span_ratio": figures["span_ff"] / (FULL * (on - off)),
        "g0_ratio": figures["g0_us"] / ((FULL + 1) * g_off),
        f"g{FULL}_ratio": figures[f"g{FULL}_us"] / (FULL * g_on + g_off),
    }
    low, high = UNIT_LIMITS
    problems = [f"{cell} {key} is {found[key]:.4g}, outside {low} to {high} of its units"
                for key in ("span_ratio", "g0_ratio", f"g{FULL}_ratio") if not low <= found[key] <= high]
    return {"figures": found, "problems": problems}


# wiring of the extracted bank

def net_of(node: str) -> str:
    # Magic names the pieces of a net NET__label..., and a subcircuit port keeps its own name.
    return node.split("__")[0].lower()


def read_elements(netlist: Path, kind: str) -> list:
    netlist = Path(netlist)
    if not netlist.is_file():
        raise InputError(f"extracted netlist {netlist} is missing")
    found = []
    for number, line in enumerate(netlist.read_text().splitlines(), start=1):
        tokens = line.split()
        if not tokens or tokens[0][0].upper() != kind:
            continue
        if len(tokens) < 4:
            raise InputError(f"{netlist} line {number} is not a two-terminal element: {line!r}")
        try:
            value = float(tokens[3])
        except ValueError:
            raise InputError(f"{netlist} line {number} gives no value: {line!r}") from None
        if not math.isfinite(value) or value < 0:
            raise InputError(f"{netlist} line {number} holds {value!r}")
        found.append((tokens[1].lower(), tokens[2].lower(), value))
    return found


def coupling(netlist: Path, first: str, second: str) -> float:
    pair = {first.lower(), second.lower()}
    total = 0.0
    for node_a, node_b, value in read_elements(netlist, "C"):
        if {net_of(node_a), net_of(node_b)} == pair:
            total += value
    return total


def terminals(netlist: Path, net: str, model: str = "cap_cmim") -> list:
    # top plate of every capacitor on the net
    found = []
    for line in Path(netlist).read_text().splitlines():
        tokens = line.split()
        if len(tokens) > 3 and tokens[0].upper().startswith("X") and tokens[3] == model \
                and net_of(tokens[1]) == net.lower():
            found.append(tokens[1].lower())
    return found


def effective_resistance(resistors: list, source: str, sinks: list) -> dict:
    """Resistance from one node to each of several through a resistor network, by a nodal solve."""
    nodes = sorted({node for a, b, _ in resistors for node in (a, b)})
    if source not in nodes:
        raise InputError(f"no resistor reaches {source}")
    index = {node: position for position, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    for a, b, value in resistors:
        if a == b:
            continue
        if not value > 0:
            raise InputError(f"a resistor of {value!r} Ohm joins {a} and {b}")
        conductance = 1.0 / value
        for x, y in ((a, b), (b, a)):
            matrix[index[x], index[x]] += conductance
            matrix[index[x], index[y]] -= conductance
    keep = [position for node, position in index.items() if node != source]
    reduced = matrix[np.ix_(keep, keep)]
    found = {}
    for sink in sinks:
        if sink == source:
            found[sink] = 0.0
            continue
        if sink not in index:
            raise InputError(f"no resistor reaches {sink}")
        current = np.zeros(len(keep))
        current[keep.index(index[sink])] = 1.0
        try:
            voltage = np.linalg.solve(reduced, current)
        except np.linalg.LinAlgError:
            raise InputError(f"{sink} has no resistive path to {source}") from None
        found[sink] = float(voltage[keep.index(index[sink])])
    return found


def rail_resistance(netlist: Path, net: str) -> dict:
    resistors = [(a, b, value) for a, b, value in read_elements(netlist, "R")
                 if net_of(a) == net.lower() and net_of(b) == net.lower()]
    if not resistors:
        raise InputError(f"{netlist} holds no resistor on net {net}; extract it with parasitics = \"rc\"")
    sinks = terminals(netlist, net)
    if not sinks:
        raise InputError(f"{netlist} holds no capacitor on net {net}")
    found = effective_resistance(resistors, net.lower(), sinks)
    return {"largest_ohm": max(found.values()), "mean_ohm": sum(found.values()) / len(found), "count": len(found)}


def drawn_rails(gds: Path, cell: str) -> dict:
    """Rail length and width, the reach from port P to the farthest tooth of its rail, the widths of the
    P teeth and N strips where they leave the rails, and every pair of TopMetal1 edges that face each
    other closer than FACING_UM (a P plate or pad beside an N strip)."""
    import klayout.db as db

    gds = Path(gds)
    if not gds.is_file():
        raise InputError(f"layout {gds} is missing")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise InputError(f"{gds} has no cell {cell}")
    own = []
    for spec in (TOP_METAL1, TOP_METAL2):
        index = layout.find_layer(*spec)
        own.append(db.Region(top.shapes(index)) if index is not None else db.Region())
    overlap = (own[0] & own[1]).merged()
    if overlap.is_empty():
        raise InputError(f"{cell} in {gds} has no TopMetal2 rail over a TopMetal1 rail")
    rail = max(overlap.each(), key=lambda polygon: polygon.area()).bbox()
    pin_index = layout.find_layer(*TOP_METAL2_PIN)
    pins = [shape.bbox() for shape in top.shapes(pin_index).each()] if pin_index is not None else []
    if len(pins) != 1:
        raise InputError(f"{cell} in {gds} has {len(pins)} TopMetal2 pins, not the one of port P")
    teeth = (db.Region(top.begin_shapes_rec(layout.find_layer(*TOP_METAL2))) - db.Region(rail)).merged()
    if teeth.is_empty():
        raise InputError(f"no TopMetal2 tooth leaves the P rail of {cell} in {gds}")
    dbu = layout.dbu
    farthest = max(abs(polygon.bbox().center().x - pins[0].center().x) for polygon in teeth.each())
    metal = db.Region(top.begin_shapes_rec(layout.find_layer(*TOP_METAL1))).merged()
    strips = (metal - db.Region(rail)).merged().interacting(db.Region(rail.enlarged(1, 1)))
    facing = [((pair.first.length() + pair.second.length()) / 2 * dbu, pair.distance() * dbu)
              for pair in metal.space_check(round(FACING_UM / dbu), False, db.Region.Projection).each()]
    index = layout.find_layer(*TOP_VIA2)
    cuts = db.Region(top.begin_shapes_rec(index)).count() if index is not None else 0
    if cuts % teeth.count() or not cuts:
        raise InputError(f"{cuts} TopVia2 cuts do not share evenly among the {teeth.count()} teeth of {cell}")
    return {"length_um": rail.width() * dbu, "width_um": rail.height() * dbu, "teeth": teeth.count(),
            "cuts_per_tooth": cuts // teeth.count(), "port_to_farthest_um": farthest * dbu, "facing": facing,
            "teeth_um": sum(polygon.bbox().width() for polygon in teeth.each()) * dbu,
            "strips_um": sum(polygon.bbox().width() for polygon in strips.each()) * dbu}


def hand_wiring(rails: dict) -> dict:
    area = rails["length_um"] * rails["width_um"]
    squares = rails["port_to_farthest_um"] / rails["width_um"]
    sides = sum(TOP_METAL1_SIDEWALL_AF * length / (space + TOP_METAL1_SIDEWALL_OFFSET_UM)
                for length, space in rails["facing"])
    # The P rail's edge reaches over each N strip that leaves it, and each P tooth over the N rail's edge.
    edges = (rails["strips_um"] * TOP_METAL2_EDGE_OVER_TOP_METAL1_AF_UM
             + rails["teeth_um"] * TOP_METAL1_EDGE_UNDER_TOP_METAL2_AF_UM)
    return {"rail_pn_ff": area * TOP_METAL2_OVER_TOP_METAL1_AF_UM2 * 1e-3,
            "sides_pn_ff": sides * 1e-3,
            "edges_pn_ff": edges * 1e-3,
            "rail_p_ohm": (squares * SHEET_MOHM["TopMetal2"] + TOP_VIA2_MOHM / rails["cuts_per_tooth"]) * 1e-3,
            "rail_n_ohm": squares * SHEET_MOHM["TopMetal1"] * 1e-3}


def against_hand(name: str, extracted: float, hand: float) -> list:
    low, high = HAND_LIMITS
    if not hand > 0:
        raise InputError(f"the hand estimate of {name} is {hand!r}")
    ratio = extracted / hand
    if low < ratio < high:
        return []
    return [f"{name}: the extraction gives {extracted:.4g}, {ratio:.3g} times the hand estimate {hand:.4g}, "
            f"outside {low} to {high}"]


def wiring(cell: str, pex: Path, gds: Path, rc: Path | None) -> dict:
    rails = drawn_rails(gds, cell)
    hand = hand_wiring(rails)
    pn = coupling(pex, "p", "n") * 1e15
    figures = {"rail_length_um": rails["length_um"], "rail_width_um": rails["width_um"],
               "port_to_farthest_um": rails["port_to_farthest_um"], "pn_ff": pn,
               "pn_rail_hand_ff": hand["rail_pn_ff"], "pn_sides_hand_ff": hand["sides_pn_ff"],
               "pn_edges_hand_ff": hand["edges_pn_ff"],
               "pn_hand_ff": hand["rail_pn_ff"] + hand["sides_pn_ff"] + hand["edges_pn_ff"],
               "p_vss_ff": coupling(pex, "p", "vss") * 1e15, "n_vss_ff": coupling(pex, "n", "vss") * 1e15}
    grounded = figures["p_vss_ff"] + figures["n_vss_ff"]
    figures["differential_ff"] = pn + (figures["p_vss_ff"] * figures["n_vss_ff"] / grounded if grounded > 0 else 0.0)
    problems = against_hand("P to N wiring capacitance (fF)", pn, figures["pn_hand_ff"])
    if rc is not None:
        for net in ("p", "n"):
            found = rail_resistance(rc, net)
            figures[f"rail_{net}_ohm"] = found["largest_ohm"]
            figures[f"rail_{net}_mean_ohm"] = found["mean_ohm"]
            figures[f"rail_{net}_hand_ohm"] = hand[f"rail_{net}_ohm"]
            problems += against_hand(f"rail resistance of {net.upper()} to its farthest unit (Ohm)",
                                     found["largest_ohm"], hand[f"rail_{net}_ohm"])
    return {"figures": figures, "problems": problems}


def report(figures: dict, problems: list, record: dict | None = None, folder: Path | None = None) -> int:
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if record is not None and folder is not None:
        (Path(folder) / "figures.json").write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
    for problem in problems:
        print(f"error: {problem}", file=sys.stderr)
    return 1 if problems else 0


def run_main(arguments: list) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m rosctank.bankbench")
    parser.add_argument("cell", choices=list(BANKS))
    parser.add_argument("--corner", help="run outside signoff at this corner or crossing of spec.yaml")
    parser.add_argument("--netlist", action="append",
                        help="netlist to include, once for each file (default: the schematics of bank and unit)")
    parser.add_argument("--dir", help="run folder (default: build/banks/CELL/CORNER)")
    parser.add_argument("-j", "--jobs", type=int, default=1, help="ngspice runs at a time")
    args = parser.parse_args(arguments)
    try:
        run = run_setup(args.corner, args.dir, ROOT / "build" / "banks" / args.cell / str(args.corner))
        if args.netlist:
            netlists = [Path(path) for path in args.netlist]
        elif run["netlist"]:
            netlists = [Path(run["netlist"])]
        else:
            netlists = [SCHEMATICS / f"{args.cell}.spice", SCHEMATICS / f"{BANKS[args.cell]}.spice"]
        result = measure(args.cell, run["where"]["corner"], run["header"], netlists, run["folder"], args.jobs,
                         run["environment"])
    except RosctankError as error:
        return exit_status(error)
    record = {"cell": args.cell, "netlists": [str(path) for path in netlists], **run["where"], **result}
    return report(result["figures"], result["problems"], record, run["folder"])


def table_main(arguments: list) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m rosctank.bankbench table")
    parser.add_argument("cell", choices=list(BANKS))
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--schematic", default=str(ROOT / "build" / "banks"),
                        help="folder holding CELL/CORNER/figures.json of the schematic runs")
    parser.add_argument("--extracted", default=str(ROOT / "build" / "banks_extracted"),
                        help="folder holding CELL/CORNER/figures.json of the extracted runs")
    args = parser.parse_args(arguments)
    try:
        table = {}
        rows = []
        for corner in args.corners:
            schematic = load_record(Path(args.schematic) / args.cell / corner / "figures.json")["figures"]
            extracted = load_record(Path(args.extracted) / args.cell / corner / "figures.json")["figures"]
            table[corner] = ratios(schematic, extracted)
            for code in carry_codes():
                rows.append((corner, code, schematic[f"c{code}_ff"], extracted[f"c{code}_ff"],
                             schematic[f"g{code}_us"], extracted[f"g{code}_us"]))
        value, key, corner = farthest_ratio({corner: {key: ratio for key, ratio in values.items()
                                                      if key.startswith("c")}
                                             for corner, values in table.items()})
    except RosctankError as error:
        return exit_status(error)
    print("corner code c_schematic_ff c_extracted_ff g_schematic_us g_extracted_us")
    for corner, code, *values in rows:
        print(f"{corner} {code} " + " ".join(f"{item:.4g}" for item in values))
    print(f"c_ratio = {value:.6g}")
    print(f"c_ratio_at = {key} {corner}")
    return 0


def units_main(arguments: list) -> int:
    from .core import UNIT_FIGURES_FILE, load_unit_figures

    parser = argparse.ArgumentParser(prog="python3 -m rosctank.bankbench units")
    parser.add_argument("cell", choices=list(BANKS))
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--runs", default=str(ROOT / "build" / "banks_extracted"),
                        help="folder holding CELL/CORNER/figures.json of the extracted runs")
    parser.add_argument("--figures", default=str(UNIT_FIGURES_FILE), help="the extracted units' figures")
    args = parser.parse_args(arguments)
    problems = []
    try:
        # The unit figures come from runs at the three corners, whose MOS corner and temperature
        # a crossing does not share, so a crossing's switches are not those units.
        for corner in args.corners:
            if corner not in UNIT_CORNERS:
                raise InputError(f"the unit figures hold {', '.join(UNIT_CORNERS)} only, not {corner}")
        units = load_unit_figures(Path(args.figures))
        spec = load_spec()
        rows = []
        for corner in args.corners:
            cap = operating_point(spec, corner)["cap"]
            figures = load_record(Path(args.runs) / args.cell / corner / "figures.json")["figures"]
            result = against_units(args.cell, figures, units[cap])
            rows.append((corner, result["figures"]))
            problems += result["problems"]
    except RosctankError as error:
        return exit_status(error)
    for corner, figures in rows:
        for name, value in figures.items():
            print(f"{corner}.{name} = {value:.6g}")
    for problem in problems:
        print(f"error: {problem}", file=sys.stderr)
    return 1 if problems else 0


def wiring_main(arguments: list) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m rosctank.bankbench wiring")
    parser.add_argument("cell", choices=list(BANKS))
    parser.add_argument("--pex", required=True, help="signoff's extracted netlist of the bank")
    parser.add_argument("--gds", required=True, help="the bank's layout")
    parser.add_argument("--rc", help="the bank extracted with parasitics = \"rc\"")
    args = parser.parse_args(arguments)
    try:
        result = wiring(args.cell, Path(args.pex), Path(args.gds), Path(args.rc) if args.rc else None)
    except RosctankError as error:
        return exit_status(error)
    return report(result["figures"], result["problems"])


def main(argv=None) -> int:
    arguments = list(sys.argv[1:] if argv is None else argv)
    if arguments[:1] == ["table"]:
        return table_main(arguments[1:])
    if arguments[:1] == ["wiring"]:
        return wiring_main(arguments[1:])
    if arguments[:1] == ["units"]:
        return units_main(arguments[1:])
    return run_main(arguments)


if __name__ == "__main__":
    sys.exit(main())
