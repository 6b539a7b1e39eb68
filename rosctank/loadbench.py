import argparse
import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2
import numpy as np

from . import ROOT
from .dcocore import CELL, SUBCELLS
from .driven import differential_admittance, read_rusage, read_wrdata, run_ngspice
from .errors import InputError, RosctankError, SimulationError, exit_status
from .flatten import logical_lines, read_subcircuits
from .inductor import figures as spiral_figures
from .inductor import load_design
from .oscbench import CODES, IBIAS_A, INDUCTOR_MODEL, LOAD, SCHEMATICS, code_levels, connections
from .spec import load_spec, operating_point
from .tank import TANK_FILE
from .unitbench import TEMPLATES, run_setup

OPTIONS = "reltol=1e-4"
SETTLE_PERIODS = 10
WINDOW_PERIODS = 4
POINTS_PER_PERIOD = 400

# The core's instances by part. The joint holds the spirals and the regulator, whose share is the
# joint less the spirals. The half rail biases both coarse banks' off units, so each bank draws it.
PARTS = {
    "spirals": ("XTANK",),
    "joint": ("XTANK", "XREGULATOR"),
    "pair": ("XDIODE", "XFILTER_", "XTAIL", "XPAIR_"),
    "msb": ("XHALF_", "XMSB"),
    "lsb": ("XHALF_", "XLSB"),
    "fine": ("XFINE",),
    "buffers": ("XBUFFER_",),
}
WHOLE = "core"
DIFFERENCES = {"regulator": ("joint", "spirals")}
SUMMED = ("spirals", "regulator", "pair", "msb", "lsb", "fine", "buffers")

AC_POINTS = 3001
AC_SPAN = (3e9, 9e9)
# the pair's devices and the tail as the kit's subcircuit names its PSP instance
OPERATING = (
    ("tail_a", "@n.xdut.xtail.nsg13_lv_nmos[ids]"),
    ("tail_vdsat_v", "@n.xdut.xtail.nsg13_lv_nmos[vdss]"),
    ("pair_p_a", "@n.xdut.xpair_p.nsg13_lv_nmos[ids]"),
    ("pair_n_a", "@n.xdut.xpair_n.nsg13_lv_nmos[ids]"),
    ("pair_p_gm_s", "@n.xdut.xpair_p.nsg13_lv_nmos[gm]"),
    ("pair_n_gm_s", "@n.xdut.xpair_n.nsg13_lv_nmos[gm]"),
    ("pair_p_gds_s", "@n.xdut.xpair_p.nsg13_lv_nmos[gds]"),
    ("tail_v", "v(xdut.tail)"),
    ("tail_gate_v", "v(xdut.tail_gate)"),
    ("joint_v", "v(xdut.tap)"),
    ("outp_v", "v(OUTP)"),
)
PRINTED = re.compile(r"^\s*([a-z_]+)\s*=\s*(\S+)\s*$", re.MULTILINE)


def environment() -> jinja2.Environment:
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


# netlist of the parts

def part_of(instance: str) -> list:
    name = instance.upper()
    return [part for part, prefixes in PARTS.items() if any(name.startswith(prefix) for prefix in prefixes)]


def part_netlist(schematic: Path, part: str) -> str:
    """dco_core with only the instances of one part, under the cell's own name and ports."""
    if part != WHOLE and part not in PARTS:
        raise InputError(f"no part {part!r}; the parts are {WHOLE}, {', '.join(PARTS)}")
    lines = logical_lines(schematic)
    header = [tokens for _, tokens in lines if tokens[0].lower() == ".subckt" and len(tokens) > 1
              and tokens[1].lower() == CELL]
    if len(header) != 1:
        raise InputError(f"{schematic} does not define {CELL} once")
    body, inside, unplaced = [], False, []
    for number, tokens in lines:
        head = tokens[0].lower()
        if head == ".subckt":
            inside = tokens[1].lower() == CELL
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside:
            continue
        parts = part_of(tokens[0])
        if not parts:
            unplaced.append(tokens[0])
        if part == WHOLE or part in parts:
            body.append(" ".join(tokens))
    if unplaced:
        raise InputError(f"{CELL} instances {', '.join(unplaced)} belong to no part")
    if not body:
        raise InputError(f"{CELL} in {schematic} holds no instance of part {part}")
    return "\n".join([f"* {CELL}, part {part} only", " ".join(header[0]), *body, f".ends {CELL}", ""])


def netlists_of(part_file: Path) -> list:
    cells = [(SCHEMATICS / f"{cell}.spice").resolve() for cell in SUBCELLS]
    return [INDUCTOR_MODEL.resolve(), *cells, Path(part_file).resolve()]


def ports_of(schematic: Path) -> list:
    subcircuits = read_subcircuits([schematic])
    if CELL not in subcircuits:
        raise InputError(f"no subcircuit {CELL} in {schematic}")
    return connections(subcircuits[CELL]["ports"])


# driven method

def drive_of(record: dict, code: str) -> dict:
    """The drive of one code from the osc run: its f0, half its peak-to-peak differential swing as the
    differential peak, and the joint's average as the common mode."""
    try:
        figures = record["codes"][code]
        frequency = float(figures["f0_ghz"]) * 1e9
        peak = float(figures["swing_vpp"]) / 2
        common = float(figures["vtap_v"])
    except (KeyError, TypeError, ValueError) as error:
        raise InputError(f"the osc record has no drive for {code}: {error}") from None
    if not all(math.isfinite(value) and value > 0 for value in (frequency, peak, common)):
        raise InputError(f"the osc record gives {code} no oscillation to drive at "
                         f"(f0 {frequency:g} Hz, peak {peak:g} V, joint {common:g} V)")
    return {"frequency": frequency, "peak": peak, "common_mode": common}


def run_part(part: str, code: str, drive: dict, header: Path, folder: Path, ports: list,
             environment_variables: dict | None) -> dict:
    stem = f"{code}_{part}"
    part_file = folder / f"{stem}_netlist.spice"
    part_file.write_text(part_netlist(SCHEMATICS / f"{CELL}.spice", part))
    period = 1.0 / drive["frequency"]
    deck, data, log = folder / f"{stem}.spice", folder / f"{stem}.dat", folder / f"{stem}.log"
    deck.write_text(environment().get_template("bench_load.j2").render(
        part=part, code=code, header=header, netlists=netlists_of(part_file), ibias=f"{IBIAS_A:g}",
        enable="0", code_levels=code_levels(code), common_mode=f"{drive['common_mode']:.6g}",
        amplitude=f"{drive['peak'] / 2:.6g}", frequency=f"{drive['frequency']:.6g}", connections=ports,
        load=LOAD, options=OPTIONS, step=f"{period / POINTS_PER_PERIOD:.6g}",
        stop=f"{period * (SETTLE_PERIODS + WINDOW_PERIODS):.6g}", data=data.name))
    for stale in (data, log):
        stale.unlink(missing_ok=True)
    run_ngspice(deck, log, environment_variables)
    waves = read_wrdata(data, ["vp", "vn", "ip", "in"])
    admittance = differential_admittance(waves["time"], waves["vp"], waves["vn"], waves["ip"], waves["in"],
                                         drive["frequency"], WINDOW_PERIODS)
    usage = read_rusage(log)

    return {"c_ff": admittance["capacitance"] * 1e15, "g_us": admittance["conductance"] * 1e6,
            "dc_ma": drawn_current(waves, WINDOW_PERIODS * period) * 1e3, "cpu_s": usage["cpu_s"]}


def drawn_current(waves: dict, window: float) -> float:
    """The DC a part draws from both drives over the last WINDOW, for the pair the tail's average
    current in the swing."""
    time = np.asarray(waves["time"], dtype=float)
    inside = time >= time[-1] - window * (1 + 1e-9)
    if np.count_nonzero(inside) < 2 or not time[inside][-1] > time[inside][0]:
        raise InputError(f"the run holds no window of {window:g} s")
    total = np.asarray(waves["ip"], dtype=float) + np.asarray(waves["in"], dtype=float)
    return float(np.trapezoid(total[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def spiral_admittance(geometry, design_frequency: float, temperature: float, frequency: float) -> dict:
    """The two spirals in series as the model holds them: the series inductance and resistance, and
    each outer port's oxide to ground, which counts half across P and N."""
    model = spiral_figures(geometry, design_frequency, temperature)
    series = complex(2 * model["r_ohm"], 2 * math.pi * frequency * 2 * model["l_nh"] * 1e-9)
    return {"series": 1 / series, "port_ff": model["c_port_ff"] / 2,
            "inductance": 2 * model["l_nh"] * 1e-9, "resistance": 2 * model["r_ohm"]}


def code_breakdown(parts: dict, drive: dict, spirals: dict) -> dict:
    """Tank capacitance and conductance of each part, the whole core less the spirals' series branch,
    and how far the sum of the parts lies from the whole."""
    omega = 2 * math.pi * drive["frequency"]
    found = {name: dict(parts[name]) for name in parts}
    for name, (whole, less) in DIFFERENCES.items():
        found[name] = {"c_ff": parts[whole]["c_ff"] - parts[less]["c_ff"],
                       "g_us": parts[whole]["g_us"] - parts[less]["g_us"]}
    series = spirals["series"]
    # the spirals' series branch is the model's, so take it out of each run that holds the spirals
    for name in ("spirals", "joint", WHOLE):
        found[name]["c_ff"] -= series.imag / omega * 1e15
        found[name]["g_us"] -= series.real * 1e6
    total = {"c_ff": sum(found[name]["c_ff"] for name in SUMMED),
             "g_us": sum(found[name]["g_us"] for name in SUMMED)}
    return {"parts": found, "sum": total,
            "closure_ff": total["c_ff"] - found[WHOLE]["c_ff"],
            "closure_us": total["g_us"] - found[WHOLE]["g_us"],
            "resonance_ghz": 1e-9 / (2 * math.pi * math.sqrt(spirals["inductance"] * found[WHOLE]["c_ff"] * 1e-15))
            if found[WHOLE]["c_ff"] > 0 else math.nan}


# balance point and small-signal tank

def read_printed(log: Path, names: list) -> dict:
    log = Path(log)
    if not log.is_file():
        raise SimulationError(f"ngspice log {log} is missing")
    found = {}
    for name, value in PRINTED.findall(log.read_text(errors="replace")):
        if name in names:
            try:
                found[name] = float(value)
            except ValueError:
                raise InputError(f"log {log} gives {name} as {value!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise InputError(f"log {log} has no line for {', '.join(missing)}")
    return found


def small_signal_resonance(frequency, resistance, reactance, near: float) -> dict:
    """Where the tank's differential admittance turns from inductive to capacitive, the crossing nearest
    NEAR, with its conductance."""
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(resistance, dtype=float) + 1j * np.asarray(reactance, dtype=float)
    if frequency.ndim != 1 or frequency.size < 3 or frequency.shape != impedance.shape:
        raise InputError("the small-signal sweep holds fewer than three points")
    if not np.all(np.isfinite(impedance)) or np.any(impedance == 0):
        raise InputError("the small-signal sweep holds an impedance that is zero or not finite")
    admittance = 1 / impedance
    rising = np.flatnonzero((admittance.imag[:-1] < 0) & (admittance.imag[1:] >= 0))
    if rising.size == 0:
        raise InputError(f"the tank has no resonance between {frequency[0]:.4g} and {frequency[-1]:.4g} Hz")
    index = rising[np.argmin(np.abs(frequency[rising] - near))]
    share = -admittance.imag[index] / (admittance.imag[index + 1] - admittance.imag[index])
    return {"f0_hz": float(frequency[index] + share * (frequency[index + 1] - frequency[index])),
            "g_s": float(admittance.real[index] + share * (admittance.real[index + 1] - admittance.real[index]))}


def run_balance(code: str, header: Path, folder: Path, ports: list, near: float,
                environment_variables: dict | None) -> dict:
    deck, data, log = folder / f"{code}_balance.spice", folder / f"{code}_balance.dat", folder / f"{code}_balance.log"
    deck.write_text(environment().get_template("bench_balance.j2").render(
        code=code, header=header, netlists=netlists_of(SCHEMATICS / f"{CELL}.spice"), ibias=f"{IBIAS_A:g}",
        code_levels=code_levels(code), connections=ports, load=LOAD, options=OPTIONS,
        operating=OPERATING, points=AC_POINTS, start=f"{AC_SPAN[0]:g}", stop=f"{AC_SPAN[1]:g}",
        data=data.name))
    for stale in (data, log):
        stale.unlink(missing_ok=True)
    run_ngspice(deck, log, environment_variables)
    point = read_printed(log, ["idd_a"] + [name for name, _ in OPERATING])
    waves = read_wrdata(data, ["zr", "zi"])
    resonance = small_signal_resonance(waves["time"], waves["zr"], waves["zi"], near)
    return balance_figures(point, resonance)


def balance_figures(point: dict, resonance: dict) -> dict:
    gm = (point["pair_p_gm_s"] + point["pair_n_gm_s"]) / 2
    # the pair's differential conductance is -gm/2, so the tank without it holds g + gm/2
    tank = resonance["g_s"] + gm / 2
    if not tank > 0:
        raise InputError(f"the tank without the pair's gm conducts {tank * 1e6:.4g} uS, so it holds no loss")
    return {
        "idd_ma": point["idd_a"] * 1e3,
        "tail_ma": point["tail_a"] * 1e3,
        "tail_v": point["tail_v"],
        "tail_headroom_mv": (point["tail_v"] - point["tail_vdsat_v"]) * 1e3,
        "joint_v": point["joint_v"],
        "tail_gate_v": point["tail_gate_v"],
        "pair_gm_ms": gm * 1e3,
        "pair_gds_ms": point["pair_p_gds_s"] * 1e3,
        "small_f0_ghz": resonance["f0_hz"] * 1e-9,
        "rp_ohm": 1 / tank,
        "startup": gm / 2 / tank,
    }


# runs

def osc_record(folder: Path) -> dict:
    path = Path(folder) / "figures.json"
    if not path.is_file():
        raise InputError(f"no osc run: {path} is missing; run python3 -m rosctank.oscbench")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise InputError(f"{path} is not an osc record: {error}") from None


def measure(corner: str, header: Path, folder: Path, osc: dict, environment_variables: dict | None,
            jobs: int = 1, codes: tuple = CODES, parts: tuple = (WHOLE, *PARTS), driven: bool = True) -> dict:
    if jobs < 1:
        raise InputError(f"--jobs must be at least 1, not {jobs}")
    schematic = SCHEMATICS / f"{CELL}.spice"
    ports = ports_of(schematic)
    drives = {code: drive_of(osc, code) for code in codes}
    design = load_design(TANK_FILE)
    temperature = operating_point(load_spec(), corner)["temp"]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        balances = {code: pool.submit(run_balance, code, header, folder, ports, drives[code]["frequency"],
                                      environment_variables) for code in codes}
        runs = {(code, part): pool.submit(run_part, part, code, drives[code], header, folder, ports,
                                          environment_variables)
                for code in codes for part in (parts if driven else ())}
        balance = {code: job.result() for code, job in balances.items()}
        results = {key: job.result() for key, job in runs.items()}
    found = {}
    for code in codes:
        entry = {"drive": drives[code], "balance": balance[code]}
        if driven:
            spirals = spiral_admittance(design["spiral"], design["frequency"], temperature,
                                        drives[code]["frequency"])
            entry["spiral_model"] = {"port_ff": spirals["port_ff"], "inductance_nh": spirals["inductance"] * 1e9,
                                     "resistance_ohm": spirals["resistance"]}
            entry["load"] = code_breakdown({part: results[(code, part)] for part in parts}, drives[code], spirals)
        found[code] = entry
    return found


def figure_lines(measured: dict) -> list:
    lines = []
    for code, entry in measured.items():
        lines += [(f"{code}.{name}", value) for name, value in entry["balance"].items()]
        if "load" not in entry:
            continue
        load = entry["load"]
        for part, figures in load["parts"].items():
            lines += [(f"{code}.{part}_c_ff", figures["c_ff"]), (f"{code}.{part}_g_us", figures["g_us"])]
        lines += [(f"{code}.pair_dc_ma", load["parts"]["pair"]["dc_ma"]),
                  (f"{code}.sum_c_ff", load["sum"]["c_ff"]), (f"{code}.sum_g_us", load["sum"]["g_us"]),
                  (f"{code}.closure_ff", load["closure_ff"]), (f"{code}.closure_us", load["closure_us"]),
                  (f"{code}.driven_f0_ghz", load["resonance_ghz"])]
    return lines


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m rosctank.loadbench")
    parser.add_argument("--corner", required=True, help="corner or crossing of spec.yaml")
    parser.add_argument("--osc", help="osc run folder of the corner (default build/osc/CORNER)")
    parser.add_argument("--dir", help="run folder (default build/load/CORNER)")
    parser.add_argument("--balance-only", action="store_true", help="only the .op and .ac, no driven runs")
    parser.add_argument("-j", "--jobs", type=int, default=1, help="ngspice runs at once, one thread each")
    args = parser.parse_args(argv)
    try:
        run = run_setup(args.corner, args.dir, ROOT / "build" / "load" / args.corner)
        osc = osc_record(Path(args.osc or ROOT / "build" / "osc" / args.corner))
        measured = measure(args.corner, run["header"], run["folder"], osc, run["environment"], args.jobs,
                           driven=not args.balance_only)
    except RosctankError as error:
        return exit_status(error)
    for name, value in figure_lines(measured):
        print(f"{name} = {value:.6g}")
    record = {"cell": CELL, "corner": args.corner, "codes": measured}
    (run["folder"] / "figures.json").write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
