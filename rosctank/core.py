import argparse
import math
import sys
from pathlib import Path

import numpy as np
import yaml
from scipy.optimize import brentq

from . import ROOT
from .design import UNITS_FILE, load_units, read_table
from .equations import leeson, resonance_frequency, startup_margin
from .errors import InputError, RosctankError, exit_status
from .joint import JOINT_FIGURES_FILE, joint_at, joint_voltage, joints_from_runs, load_joints
from .inductor import figures as spiral_figures
from .inductor import load_design, spiral
from .drawn import CELLS as DRAWN_CELLS
from .drawn import DRAWN_FILE, load_drawn
from . import line as rails_line
from .spec import load_spec, operating_point
from .tank import TANK_FILE
from .unitreport import read_runs

CORE_FILE = ROOT / "design" / "dco_core.yaml"
UNIT_FIGURES_FILE = ROOT / "design" / "unit_figures.yaml"
DEVICE = "sg13_lv_nmos"

STRESS_LIMIT_V = 1.65
STRESS_MARGIN_V = 0.08
SWING_LIMIT_VPP = 0.6
SWING_MARGIN = 0.10
CURRENT_LIMIT_A = 2.0e-3
HEADROOM_V = 0.05
STARTUP_MARGIN = 2.0
BAND_HZ = (4.7e9, 5.1e9)
Q_DERATING = 0.8
INDUCTANCE_SPREAD = 0.05
LINE_SPREAD = 0.30
COVERAGE_MARGIN_HZ = 50e6
OFFSET_HZ = 1e6

HEADROOM_POINTS = ("slow", "slow_cold")
CODES = ("all_on", "all_off")
UNIT_NAMES = ("msb", "lsb", "fine")
UNIT_FIGURES = tuple(f"{unit}_{state}_{kind}" for unit in UNIT_NAMES for state in ("on", "off")
                     for kind in ("ff", "us"))
CAP_CORNERS = ("typ", "wcs", "bcs")
BISECTIONS = 60
# points over a quarter cycle of the large-signal response, and the least peak it is solved from
PHASES = 32
SMALLEST_PEAK_V = 1e-3
# the top of the gm/ID tables' voltage axes
TABLE_TOP_V = 1.32
JOINT_ITERATIONS = 20


def number(entry: dict, key: str, where: str, positive: bool = True) -> float:
    value = entry.get(key) if isinstance(entry, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise InputError(f"{where}.{key} is not a number: {value!r}")
    if positive and value <= 0:
        raise InputError(f"{where}.{key} must be positive, not {value!r}")
    return float(value)


def load_core(path: Path = CORE_FILE, drawn_file: Path = DRAWN_FILE) -> dict:
    data = read_table(path)
    core = {
        "pair": {key: number(data.get("pair"), key, "pair") for key in ("w_um", "l_um", "fingers")},
        "tail": {key: number(data.get("tail"), key, "tail") for key in ("diode_w_um", "diode_l_um", "copies")},
        "ibias": number(data, "ibias_a", "core"),
        "noise_factor": number(data, "noise_factor", "core"),
        "buffer": {key: number(data.get("buffer"), key, "buffer") for key in ("input_ff", "input_us")},
        "wiring": {key: number(data.get("wiring"), key, "wiring")
                   for key in ("rail_loop_ph", "rail_length_um", "rail_width_um")},
        "line": load_line(data.get("line"), path),
    }
    for name in ("fingers",):
        if core["pair"][name] != int(core["pair"][name]):
            raise InputError(f"pair.{name} must be a whole number, not {core['pair'][name]!r}")
    if core["tail"]["copies"] != int(core["tail"]["copies"]):
        raise InputError(f"tail.copies must be a whole number, not {core['tail']['copies']!r}")
    banks = data.get("banks")
    if not isinstance(banks, dict):
        raise InputError(f"design file {path} has no banks entry")
    core["banks"] = {}
    for unit in UNIT_NAMES:
        entry = banks.get(unit)
        counts = {key: number(entry, key, f"banks.{unit}", positive=False) for key in ("switched", "dummies")}
        if any(value < 0 or value != int(value) for value in counts.values()):
            raise InputError(f"banks.{unit} must hold whole, non-negative counts, not {entry!r}")
        core["banks"][unit] = {key: int(value) for key, value in counts.items()}
    core["drawn"] = load_drawn(drawn_file)
    return core


def load_line(entry, path: Path) -> dict:
    if not isinstance(entry, dict):
        raise InputError(f"design file {path} has no line entry")
    arrangement = entry.get("arrangement")
    if arrangement not in ("stacked", "side_by_side"):
        raise InputError(f"line.arrangement in {path} is neither stacked nor side_by_side: {arrangement!r}")
    found = {"arrangement": arrangement, "width_um": number(entry, "width_um", "line")}
    found["gap_um"] = number(entry, "gap_um", "line") if arrangement == "side_by_side" else None
    if not isinstance(entry.get("drawn"), bool):
        raise InputError(f"line.drawn in {path} must say whether the drawn cells hold the line's capacitance")
    found["drawn"] = entry["drawn"]
    sections = entry.get("sections")
    if not isinstance(sections, list) or not sections:
        raise InputError(f"line.sections in {path} must list the cells along the line")
    found["sections"] = []
    for index, section in enumerate(sections):
        cell = section.get("cell") if isinstance(section, dict) else None
        if cell not in DRAWN_CELLS or cell == "tank":
            raise InputError(f"line.sections[{index}] in {path} names no cell on the line: {cell!r}")
        found["sections"].append({"cell": cell, "length_um": number(section, "length_um", f"line.sections[{index}]")})
    cells = [section["cell"] for section in found["sections"]]
    if len(set(cells)) != len(cells) or set(cells) != set(DRAWN_CELLS) - {"tank"}:
        raise InputError(f"line.sections in {path} must name each of {', '.join(sorted(set(DRAWN_CELLS) - {'tank'}))} "
                         f"once, not {', '.join(cells)}")
    return found


def load_unit_figures(path: Path = UNIT_FIGURES_FILE) -> dict:
    data = read_table(path)
    figures = {}
    for corner in CAP_CORNERS:
        entry = data.get(corner)
        if not isinstance(entry, dict):
            raise InputError(f"{path} has no unit figures at cap corner {corner}; "
                             "run python3 -m rosctank.core units")
        figures[corner] = {name: number(entry, name, f"{corner}") for name in UNIT_FIGURES}
    return figures


def unit_figures_from_runs(folder: Path, spec_file: Path | None = None, units: tuple = UNIT_NAMES) -> dict:
    spec = load_spec(spec_file) if spec_file else load_spec()
    runs = read_runs(folder, ("typ", "slow", "fast"), tuple(f"{unit}_unit" for unit in units))
    found = {}
    for corner in ("typ", "slow", "fast"):
        cap = operating_point(spec, corner)["cap"]
        entry = {}
        for unit in units:
            figures = runs[(f"{unit}_unit", corner)]
            for state in ("on", "off"):
                entry[f"{unit}_{state}_ff"] = float(figures[f"c_{state}_ff"])
                entry[f"{unit}_{state}_us"] = float(figures[f"g_{state}_us"])
        found[cap] = entry
    return found


def write_unit_figures(folder: Path, out: Path, units: tuple = UNIT_NAMES) -> Path:
    unknown = sorted(set(units) - set(UNIT_NAMES))
    if unknown or not units:
        raise InputError(f"the units are {', '.join(UNIT_NAMES)}, not {', '.join(unknown) or 'none'}")
    units = tuple(unit for unit in UNIT_NAMES if unit in units)
    figures = unit_figures_from_runs(folder, units=units)
    command = f"python3 -m rosctank.core units {folder}"
    if units != UNIT_NAMES:
        command += " --unit " + " ".join(units) + f" --out {out}"
    lines = [f"# Generated by {command} from the unit benches' figures.json.",
             "# Differential capacitance (fF) and conductance (uS) of one unit in each state, keyed by",
             "# the cap_cmim corner of the run. Do not edit; rerun the command.", ""]
    text = "\n".join(lines) + yaml.safe_dump({corner: {name: round(value, 6) for name, value in entry.items()}
                                              for corner, entry in figures.items()}, sort_keys=False)
    out.write_text(text)
    return out


def write_joint_figures(folder: Path, out: Path) -> Path:
    spec = load_spec()
    joints = joints_from_runs(folder, points_of(spec, None))
    lines = [f"# Generated by python3 -m rosctank.core joints {folder} from the regulator bench's figures.json.",
             "# DC voltage of the joint at each of the bench's tail loads (mA), and the regulator's own",
             "# current, at each corner and crossing.",
             "# Do not edit; rerun the command.", ""]
    text = "\n".join(lines) + yaml.safe_dump(joints, sort_keys=False, default_flow_style=None)
    out.write_text(text)
    return out


def solve(function, low: float, high: float, what: str) -> float:
    at_low, at_high = function(low), function(high)
    if not (math.isfinite(at_low) and math.isfinite(at_high)) or (at_low > 0) == (at_high > 0):
        raise InputError(f"no {what} between {low:.4g} and {high:.4g} V")
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        at_middle = function(middle)
        if (at_middle > 0) == (at_low > 0):
            low, at_low = middle, at_middle
        else:
            high = middle
    return (low + high) / 2


def diode_voltage(table, width_um: float, length_um: float, current: float) -> float:
    def excess(voltage):
        return width_um * table.at_vgs(length_um, voltage, voltage)["id_a_per_um"] - current

    return solve(excess, 0.05, 1.3, f"diode voltage for {current:.4g} A")


def pair_capacitance(device: dict, width_um: float) -> float:
    """Differential capacitance of the cross pair. Each node holds one device's drain and the other's
    gate, which swing in antiphase, so it carries (Cgg + Cdd + Cgd + Cdg) / 2 of one device across P and N.
    In saturation the intrinsic Cgd almost vanishes while Cdg does not, so the two are not taken equal."""
    return width_um * (device["cgg_f_per_um"] + device["cdd_f_per_um"] + device["cgd_f_per_um"]
                       + device["cdg_f_per_um"]) / 2


def balance_point(table, core: dict, joint: float, spiral_rdc: float) -> dict:
    """DC point where the pair's current equals the tail's, with the pair's gate and drain at
    the joint less half the current through one spiral's DC resistance."""
    pair, tail = core["pair"], core["tail"]
    gate = diode_voltage(table, tail["diode_w_um"], tail["diode_l_um"], core["ibias"])
    tail_width = tail["copies"] * tail["diode_w_um"]

    def tail_current(source):
        return tail_width * table.at_vgs(tail["diode_l_um"], gate, source)["id_a_per_um"]

    def excess(source):
        drain = joint - tail_current(source) / 2 * spiral_rdc
        overdrive = drain - source
        return 2 * pair["w_um"] * table.at_vgs(pair["l_um"], overdrive, overdrive)["id_a_per_um"] - tail_current(source)

    source = solve(excess, 0.01, joint - 0.1, "balance point of the pair and the tail")
    current = tail_current(source)
    drain = joint - current / 2 * spiral_rdc
    device = table.at_vgs(pair["l_um"], drain - source, drain - source)
    mirror = table.at_vgs(tail["diode_l_um"], gate, source)

    # square-law saturation voltage, 2 ID / gm, which reads about 2 n kT/q in weak inversion
    saturation = 2 * mirror["id_a_per_um"] / mirror["gm_s_per_um"]
    width = pair["w_um"]
    return {
        "current": current,
        "mirror_ratio_current": tail["copies"] * core["ibias"],
        "gate": gate,
        "source": source,
        "drain": drain,
        "tail_vdsat": saturation,
        "tail_headroom": source - saturation,
        "gm": width * device["gm_s_per_um"],
        "gds": width * device["gds_s_per_um"],
        "gm_id": device["gm_id"],
        "pair_capacitance": pair_capacitance(device, width),
    }


def bank_counts(core: dict, code: str) -> dict:
    banks = core["banks"]
    if code not in CODES:
        raise InputError(f"no code {code!r}; the codes are {', '.join(CODES)}")
    coarse_on = code == "all_on"
    counts = {}
    for unit in ("msb", "lsb"):
        switched, dummies = banks[unit]["switched"], banks[unit]["dummies"]
        counts[unit] = {"on": switched if coarse_on else 0, "off": dummies + (0 if coarse_on else switched)}
    switched, dummies = banks["fine"]["switched"], banks["fine"]["dummies"]
    counts["fine"] = {"on": 0 if coarse_on else switched, "off": dummies + (switched if coarse_on else 0)}
    return counts


def tank_load(core: dict, units: dict, point: dict, code: str, port_capacitance: float) -> dict:
    counts = bank_counts(core, code)
    banks_c = sum(counts[unit][state] * units[f"{unit}_{state}_ff"] for unit in UNIT_NAMES for state in ("on", "off"))
    banks_g = sum(counts[unit][state] * units[f"{unit}_{state}_us"] for unit in UNIT_NAMES for state in ("on", "off"))
    on_g = sum(counts[unit]["on"] * units[f"{unit}_on_us"] for unit in UNIT_NAMES)

    # a buffer or a spiral port on one node to ground counts half across P and N
    drawn = core["drawn"]
    line_c = 0.0 if core["line"]["drawn"] else line_capacitance(core) * 1e15
    capacitance = (point["pair_capacitance"] + banks_c * 1e-15 + core["buffer"]["input_ff"] * 0.5e-15
                   + port_capacitance / 2 + (drawn["differential_ff"] + line_c) * 1e-15)

    # what hangs on the line at this code, each bank spread along its section
    hanging = {unit: sum(counts[unit][state] * units[f"{unit}_{state}_ff"] for state in ("on", "off"))
               for unit in UNIT_NAMES}
    cells = {"msb_bank": hanging["msb"], "lsb_bank": hanging["lsb"], "fine_bank": hanging["fine"],
             "gm_cell": point["pair_capacitance"] * 1e15}
    sections = []
    for section in core["line"]["sections"]:
        cell, length = section["cell"], section["length_um"]
        held = cells[cell] + drawn["cells"][cell]["differential_ff"]
        spread = line_c / line_length(core) if line_c else 0.0
        if cell.endswith("_bank") and cell != "fine_bank":
            sections.append(rails_line.Section(length, 0.0, held / length + spread))
        else:
            sections.append(rails_line.Section(length, held, spread))
    return {"capacitance": capacitance, "banks_capacitance": banks_c * 1e-15,
            "off_conductance": (banks_g - on_g) * 1e-6 + core["buffer"]["input_us"] * 0.5e-6
            + drawn["conductance_us"] * 1e-6,
            "on_conductance": on_g * 1e-6, "pair_conductance": point["gds"] / 2, "line_sections": sections}


def line_pair(core: dict):
    line = core["line"]
    return rails_line.pair(line["arrangement"], line["width_um"], line["gap_um"])


def line_length(core: dict) -> float:
    return sum(section["length_um"] for section in core["line"]["sections"])


def line_capacitance(core: dict) -> float:
    return rails_line.capacitance_per_um(line_pair(core)) * line_length(core)


def tank_rails(core: dict):
    return rails_line.pair("stacked", core["wiring"]["rail_width_um"])


def line_effects(core: dict, load: dict, frequency: float, temperature: float) -> dict:
    """The line's effective inductance, and the conductance that the tank's rails and the line put across
    the tank at FREQUENCY. The tank's rails carry the whole tank current."""
    line = line_pair(core)
    sections = load["line_sections"]
    effective = rails_line.effective_inductance(sections, rails_line.inductance_per_um(line, line_length(core)),
                                                load["capacitance"] * 1e15)
    line_g = rails_line.loss_conductance(sections, rails_line.resistance_per_um(line, frequency, temperature),
                                         frequency)
    rails = core["wiring"]
    rails_r = rails_line.resistance_per_um(tank_rails(core), frequency, temperature) * rails["rail_length_um"]
    rails_g = rails_r * (2 * math.pi * frequency * load["capacitance"]) ** 2
    return {"effective_inductance": effective, "line_conductance": line_g, "rails_conductance": rails_g}


def pair_response(table, core: dict, point: dict, peak: float) -> dict:
    """The pair and the tail driven by a differential sine of PEAK about the balance point's drains,
    taken quasi-statically from the tables. At each phase the tail node settles where the two pair
    devices carry the tail's current at its own VDS. Returns the fundamental of the differential
    current, (I_on - I_off) / 2, and the tail's average current."""
    pair, tail = core["pair"], core["tail"]
    phase = (np.arange(PHASES) + 0.5) * math.pi / (2 * PHASES)
    swing = peak / 2 * np.sin(phase)
    high, low = point["drain"] + swing, point["drain"] - swing
    gate = np.full(PHASES, point["gate"])
    tail_width = tail["copies"] * tail["diode_w_um"]

    def currents(source):
        on = pair["w_um"] * table.currents(pair["l_um"], high - source, low - source)
        off = pair["w_um"] * table.currents(pair["l_um"], low - source, high - source)
        return on, off, tail_width * table.currents(tail["diode_l_um"], gate, source)

    # the pair carries more than the tail with its source at VSS and nothing with it at the high gate
    bottom, top = np.zeros(PHASES), high.copy()
    for _ in range(BISECTIONS):
        middle = (bottom + top) / 2
        on, off, tail_current = currents(middle)
        above = on + off > tail_current
        bottom = np.where(above, middle, bottom)
        top = np.where(above, top, middle)
    source = (bottom + top) / 2
    on, off, tail_current = currents(source)

    # over a quarter cycle, the sine coefficient of a waveform with quarter-wave symmetry
    return {"fundamental": float(2 / PHASES * np.sum((on - off) / 2 * np.sin(phase))),
            "average": float(np.mean(tail_current)),
            "greatest_vgs": float(np.max(high - source))}


def large_signal_peak(response, conductance: float, drain: float, top: float = TABLE_TOP_V) -> float:
    """Differential peak at which the pair's fundamental current balances the tank's loss, 0 when the
    pair's small-signal gain does not reach it."""
    def excess(peak):
        return response(peak)["fundamental"] - peak * conductance

    least = SMALLEST_PEAK_V
    # the low drain stays above VSS
    greatest = 2 * drain * (1 - 1e-6)
    if not greatest > least:
        raise InputError(f"the drains at {drain:.4g} V leave no room for a swing above VSS")
    if excess(least) <= 0:
        return 0.0
    if excess(greatest) > 0:
        raise InputError(f"the pair still gains at a differential peak of {greatest:.4g} V, "
                         f"where the low drain reaches VSS")
    peak = brentq(excess, least, greatest, xtol=1e-6)

    # trial peaks beyond the solution may read the tables at their top, the solution must not
    if response(peak)["greatest_vgs"] > top:
        raise InputError(f"at a differential peak of {peak:.4g} V a pair device's VGS reaches "
                         f"{response(peak)['greatest_vgs']:.4g} V, above the tables' {top:g} V")
    return peak


def oscillator(point: dict, load: dict, inductance: float, series_resistance: float, vdd: float,
               joint: float, response, unit_frequency: float) -> dict:
    """f0 from the tank's capacitance, Rp at f0, the start-up margin at the balance point and the
    amplitude of the pair's large-signal current.

    The on-state units lose through their switch's series resistance, so their conductance, measured
    at the unit benches' frequency, rises with the square of f0. The pair's gds loads the tank only at
    the balance point: once the pair switches, the tail sets its current and the large-signal
    response holds what is left of gds."""
    frequency = resonance_frequency(inductance, load["capacitance"])
    reactance = 2 * math.pi * frequency * inductance
    inductor_g = series_resistance / (reactance ** 2 + series_resistance ** 2)
    tank_g = inductor_g + load["off_conductance"] + load["on_conductance"] * (frequency / unit_frequency) ** 2
    rp = 1.0 / (tank_g + load["pair_conductance"])
    rp_large = 1.0 / tank_g
    peak = large_signal_peak(response, tank_g, point["drain"])
    return {
        "f0": frequency,
        "rp": rp,
        "rp_large": rp_large,
        "q": rp / reactance,
        "startup": startup_margin(point["gm"], rp),
        "peak": peak,
        "swing_vpp": 2 * peak,
        "tail_average": response(peak)["average"] if peak > 0 else point["current"],
        # pair drain and on fine gates to the grounded bulk, pair gate to drain, supply
        "stress": max(joint + peak / 2, peak, vdd),
    }


def evaluate(core: dict, units: dict, table, corner: dict, geometry, design_frequency: float,
             joint: dict, unit_frequency: float, coverage_only: bool = False) -> dict:
    """The joint is the regulator's at the core's own current. The stress takes the joint's greatest
    voltage over the regulator's loads. COVERAGE_ONLY leaves out the oscillator, for scans of the window."""
    high = max(joint["volts"])
    temperature = corner["temp"]
    model = spiral_figures(geometry, design_frequency, temperature)
    inductance = 2 * model["l_nh"] * 1e-9
    series = 2 * model["r_ohm"]
    # the joint sags with the load, so the balance point and the joint are found together
    voltage = joint_voltage(joint, (joint["loads"][0] + joint["loads"][-1]) / 2)
    for _ in range(JOINT_ITERATIONS):
        point = balance_point(table, core, voltage, model["rdc_ohm"])
        settled = joint_voltage(joint, point["current"])
        if abs(settled - voltage) < 1e-6:
            break
        voltage = settled
    else:
        raise InputError(f"the joint and the balance point did not settle in {JOINT_ITERATIONS} steps")
    point["joint"] = voltage
    point["supply_current"] = point["current"] + joint["own_current"]
    port = model["c_port_ff"] * 1e-15

    responses = {}

    def response(peak):
        if peak not in responses:
            responses[peak] = pair_response(table, core, point, peak)
        return responses[peak]

    codes = {}
    rails = 0.0 if core.get("schematic") else core["wiring"]["rail_loop_ph"] * 1e-12
    for code in CODES:
        load = tank_load(core, units, point, code, port)

        # the line's figures at the code's own f0, and its loss beside the banks' off-state loss
        if core.get("schematic"):
            line = {"effective_inductance": 0.0, "line_conductance": 0.0, "rails_conductance": 0.0}
        else:
            guess = resonance_frequency(inductance + rails, load["capacitance"])
            line = line_effects(core, load, guess, temperature)
            line = line_effects(core, load, resonance_frequency(inductance + rails + line["effective_inductance"],
                                                                load["capacitance"]), temperature)
        effective = line["effective_inductance"]
        load["off_conductance"] += line["line_conductance"] + line["rails_conductance"]

        total = inductance + rails + effective
        short = inductance * (1 - INDUCTANCE_SPREAD) + rails + effective * (1 - LINE_SPREAD)
        long = inductance * (1 + INDUCTANCE_SPREAD) + rails + effective * (1 + LINE_SPREAD)
        codes[code] = {
            "f0": resonance_frequency(total, load["capacitance"]),
            "capacitance": load["capacitance"],
            "f0_short": resonance_frequency(short, load["capacitance"]),
            "f0_long": resonance_frequency(long, load["capacitance"]),
            "line_inductance": effective,
            "line_conductance": line["line_conductance"],
            "rails_conductance": line["rails_conductance"],
        }
        if coverage_only:
            continue

        settings = (corner["vdd"], high, response, unit_frequency)
        nominal = oscillator(point, load, total, series, *settings)
        derated = oscillator(point, load, total, series / Q_DERATING, *settings)
        # a tank that does not start has no swing, and its phase noise no meaning
        power = nominal["peak"] ** 2 / (2 * nominal["rp_large"])
        codes[code].update({
            **nominal,
            "startup_derated": derated["startup"],
            "swing_derated_vpp": derated["swing_vpp"],
            "pn_dbc": leeson(OFFSET_HZ, nominal["f0"], nominal["q"], power, core["noise_factor"], temperature)
            if power > 0 else math.inf,
        })

    return {"point": point, "codes": codes, "inductance": inductance,
            "low_margin": BAND_HZ[0] - codes["all_on"]["f0_short"],
            "high_margin": codes["all_off"]["f0_long"] - BAND_HZ[1]}


def problems_of(name: str, result: dict) -> list:
    found = []
    point, codes = result["point"], result["codes"]
    if not point["supply_current"] <= CURRENT_LIMIT_A:
        found.append(f"{name}: core current {point['supply_current'] * 1e3:.4g} mA, the tail's and the "
                     f"regulator's, is above {CURRENT_LIMIT_A * 1e3:g} mA")
    if name in HEADROOM_POINTS and not point["tail_headroom"] >= HEADROOM_V:
        found.append(f"{name}: tail Vds exceeds Vdsat by {point['tail_headroom'] * 1e3:.4g} mV, "
                     f"under {HEADROOM_V * 1e3:g} mV")

    swing = min(codes[code]["swing_vpp"] for code in CODES)
    if not swing >= SWING_LIMIT_VPP:
        found.append(f"{name}: swing {swing:.4g} Vpp is under {SWING_LIMIT_VPP:g} Vpp")
    if name in HEADROOM_POINTS:
        derated = min(codes[code]["swing_derated_vpp"] for code in CODES)
        if not derated >= SWING_LIMIT_VPP * (1 + SWING_MARGIN):
            found.append(f"{name}: swing {derated:.4g} Vpp with Q {100 * (1 - Q_DERATING):g} % low is under "
                         f"{SWING_LIMIT_VPP * (1 + SWING_MARGIN):.3g} Vpp")
        startup = min(codes[code]["startup_derated"] for code in CODES)
        if not startup >= STARTUP_MARGIN:
            found.append(f"{name}: start-up margin {startup:.5g} with Q {100 * (1 - Q_DERATING):g} % low "
                         f"is under {STARTUP_MARGIN:g}")

    stress = max(codes[code]["stress"] for code in CODES)
    if not stress <= round(STRESS_LIMIT_V - STRESS_MARGIN_V, 9):
        found.append(f"{name}: largest device voltage {stress:.5g} V leaves less than "
                     f"{STRESS_MARGIN_V * 1e3:g} mV below {STRESS_LIMIT_V:g} V")

    for side, margin in (("low", result["low_margin"]), ("high", result["high_margin"])):
        if not margin >= COVERAGE_MARGIN_HZ:
            found.append(f"{name}: {side} coverage margin {margin * 1e-6:.4g} MHz with L "
                         f"{100 * INDUCTANCE_SPREAD:g} % and the line's {100 * LINE_SPREAD:g} % off is under "
                         f"{COVERAGE_MARGIN_HZ * 1e-6:g} MHz")
    return found


def figure_lines(name: str, result: dict) -> list:
    point = result["point"]
    lines = [
        (f"{name}.joint_v", point["joint"]),
        (f"{name}.idd_ma", point["supply_current"] * 1e3),
        (f"{name}.tail_ma", point["current"] * 1e3),
        (f"{name}.mirror_ma", point["mirror_ratio_current"] * 1e3),
        (f"{name}.tail_vds_v", point["source"]),
        (f"{name}.tail_headroom_mv", point["tail_headroom"] * 1e3),
        (f"{name}.pair_gm_ms", point["gm"] * 1e3),
        (f"{name}.pair_gm_id", point["gm_id"]),
        (f"{name}.pair_c_ff", point["pair_capacitance"] * 1e15),
    ]
    for code, figures in result["codes"].items():
        lines += [
            (f"{name}.{code}.c_total_ff", figures["capacitance"] * 1e15),
            (f"{name}.{code}.f0_ghz", figures["f0"] * 1e-9),
            (f"{name}.{code}.rp_ohm", figures["rp"]),
            (f"{name}.{code}.q", figures["q"]),
            (f"{name}.{code}.startup", figures["startup"]),
            (f"{name}.{code}.startup_derated", figures["startup_derated"]),
            (f"{name}.{code}.rp_large_ohm", figures["rp_large"]),
            (f"{name}.{code}.tail_average_ma", figures["tail_average"] * 1e3),
            (f"{name}.{code}.swing_vpp", figures["swing_vpp"]),
            (f"{name}.{code}.swing_derated_vpp", figures["swing_derated_vpp"]),
            (f"{name}.{code}.vstress_v", figures["stress"]),
            (f"{name}.{code}.pn_dbc", figures["pn_dbc"]),
            (f"{name}.{code}.line_ph", figures["line_inductance"] * 1e12),
            (f"{name}.{code}.line_us", figures["line_conductance"] * 1e6),
            (f"{name}.{code}.rails_us", figures["rails_conductance"] * 1e6),
        ]
    lines += [
        (f"{name}.low_margin_mhz", result["low_margin"] * 1e-6),
        (f"{name}.high_margin_mhz", result["high_margin"] * 1e-6),
    ]
    return lines


REPORT_COLUMNS = (
    ("Point", None),
    ("Joint (V)", lambda result: result["point"]["joint"]),
    ("Tail (mA)", lambda result: result["point"]["current"] * 1e3),
    ("VDD current (mA)", lambda result: result["point"]["supply_current"] * 1e3),
    ("Tail headroom (mV)", lambda result: result["point"]["tail_headroom"] * 1e3),
    ("f0 all on (GHz)", lambda result: result["codes"]["all_on"]["f0"] * 1e-9),
    ("f0 all off (GHz)", lambda result: result["codes"]["all_off"]["f0"] * 1e-9),
    ("Rp all on (Ohm)", lambda result: result["codes"]["all_on"]["rp"]),
    ("Start-up, Q -20 %", lambda result: min(result["codes"][code]["startup_derated"] for code in CODES)),
    ("Swing, Q -20 % (Vpp)", lambda result: min(result["codes"][code]["swing_derated_vpp"] for code in CODES)),
    ("Stress (V)", lambda result: max(result["codes"][code]["stress"] for code in CODES)),
    ("Coverage margin (MHz)", lambda result: min(result["low_margin"], result["high_margin"]) * 1e-6),
    ("Line L all on (pH)", lambda result: result["codes"]["all_on"]["line_inductance"] * 1e12),
    ("Rails and line loss all on (uS)", lambda result: (result["codes"]["all_on"]["line_conductance"]
                                                        + result["codes"]["all_on"]["rails_conductance"]) * 1e6),
    ("L(1 MHz) all on (dBc/Hz)", lambda result: result["codes"]["all_on"]["pn_dbc"]),
)


def report_table(results: dict, command: str) -> str:
    lines = [f".. This file is generated by {command}. Edit the generator, not this file.", "",
             ".. list-table:: Hand equations of the core at every corner and crossing", "   :header-rows: 1", ""]
    rows = [[title for title, _ in REPORT_COLUMNS]]
    for name, result in results.items():
        rows.append([name] + [f"{figure(result):.4g}" for _, figure in REPORT_COLUMNS[1:]])
    for row in rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def points_of(spec: dict, names: list | None) -> list:
    every = list(spec["corners"]) + list(spec.get("crossings", {}))
    if not names:
        return every
    unknown = [name for name in names if name not in every]
    if unknown:
        raise InputError(f"{', '.join(unknown)} is neither a corner nor a crossing of spec.yaml")
    return names


def unit_frequency(path: Path = UNITS_FILE) -> float:
    basis = load_units(path).get("basis")
    return number(basis, "frequency_hz", f"{path} basis")


def core_of(core_file: Path, wiring_ff: float | None = None) -> dict:
    """The design file's core with the drawn cells' figures, or with WIRING_FF in place of their sum when
    given. The schematic has no wiring, so its comparison with a simulation of the schematic sets it to
    zero, and then the line and the tank's rails count neither."""
    core = load_core(core_file)
    if wiring_ff is not None:
        if isinstance(wiring_ff, bool) or not isinstance(wiring_ff, (int, float)) or not math.isfinite(wiring_ff) \
                or wiring_ff < 0:
            raise InputError(f"the wiring must be a capacitance of zero or more, not {wiring_ff!r} fF")
        core["drawn"] = {"differential_ff": float(wiring_ff), "conductance_us": 0.0,
                         "cells": {cell: {"differential_ff": 0.0} for cell in DRAWN_CELLS}}
        core["line"] = {**core["line"], "drawn": True}
        core["schematic"] = True
    return core


def results_of(names, core_file: Path, units_file: Path, tank_file: Path, tables: Path | None,
               joints_file: Path = JOINT_FIGURES_FILE, wiring_ff: float | None = None) -> dict:
    from .gmid import load_table

    spec = load_spec()
    core = core_of(core_file, wiring_ff)
    design = load_design(tank_file)
    joints = load_joints(joints_file)
    frequency = unit_frequency()
    results = {}
    for name in points_of(spec, names):
        corner = operating_point(spec, name)
        units = load_unit_figures(units_file)[corner["cap"]]
        table = load_table(DEVICE, name, tables) if tables else load_table(DEVICE, name)
        results[name] = evaluate(core, units, table, corner, design["spiral"], design["frequency"],
                                 joint_at(joints, name, joints_file), frequency)
    return results


def run(names, core_file: Path, units_file: Path, tank_file: Path, tables: Path | None,
        joints_file: Path = JOINT_FIGURES_FILE) -> tuple[list, list]:
    results = results_of(names, core_file, units_file, tank_file, tables, joints_file)
    figures, problems = [], []
    for name, result in results.items():
        figures += figure_lines(name, result)
        problems += problems_of(name, result)
    return figures, problems


def window(names, core_file: Path, units_file: Path, tank_file: Path, tables: Path | None,
           diameters: list, joints_file: Path = JOINT_FIGURES_FILE) -> list:
    from .gmid import load_table

    spec = load_spec()
    core = load_core(core_file)
    design = load_design(tank_file)
    joints = load_joints(joints_file)
    frequency = unit_frequency()
    base = design["spiral"]
    found = []
    for diameter in diameters:
        geometry = spiral(base.width_um, base.space_um, diameter, base.turns)
        worst = math.inf
        for name in points_of(spec, names):
            corner = operating_point(spec, name)
            units = load_unit_figures(units_file)[corner["cap"]]
            table = load_table(DEVICE, name, tables) if tables else load_table(DEVICE, name)
            result = evaluate(core, units, table, corner, geometry, design["frequency"],
                              joint_at(joints, name, joints_file), frequency, coverage_only=True)
            worst = min(worst, result["low_margin"] - COVERAGE_MARGIN_HZ, result["high_margin"] - COVERAGE_MARGIN_HZ)
        found.append((diameter, 2 * spiral_figures(geometry, design["frequency"], 27)["l_nh"], worst))
    return found


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m rosctank.core")
    commands = parser.add_subparsers(dest="command", required=True)
    hand = commands.add_parser("hand", help="balance point, tank, amplitude and stress at corners and crossings")
    hand.add_argument("points", nargs="*", help="corners or crossings of spec.yaml (default: all)")
    hand.add_argument("--rst", help="also write the figures as a reStructuredText table to this file")
    hand.add_argument("--wiring-ff", type=float,
                      help="differential wiring capacitance in place of the design file's (0 for the schematic)")
    scan = commands.add_parser("window", help="coverage margin against the spiral's inner diameter")
    scan.add_argument("--from-um", type=float, default=80.0)
    scan.add_argument("--to-um", type=float, default=130.0)
    scan.add_argument("--step-um", type=float, default=2.0)
    scan.add_argument("--points", nargs="*", default=["typ", "slow", "fast"])
    joints = commands.add_parser("joints", help="collect the regulator bench's joint voltages into "
                                                 "design/joint_figures.yaml")
    joints.add_argument("runs", nargs="?", default="build/tap_regulator",
                        help="folder of the regulator runs, one folder a point (default build/tap_regulator)")
    joints.add_argument("--out", default=str(JOINT_FIGURES_FILE))
    units = commands.add_parser("units", help="collect the unit benches' figures into design/unit_figures.yaml")
    units.add_argument("runs", help="folder of the extracted unit runs at typ, slow and fast")
    units.add_argument("--out", default=str(UNIT_FIGURES_FILE))
    units.add_argument("--unit", nargs="+", choices=UNIT_NAMES, default=list(UNIT_NAMES),
                       help="collect only these units, for a folder of trial runs (default all three)")
    for command in (hand, scan):
        command.add_argument("--core", default=str(CORE_FILE))
        command.add_argument("--units", default=str(UNIT_FIGURES_FILE))
        command.add_argument("--tank", default=str(TANK_FILE))
        command.add_argument("--tables", help="folder of the gm/ID tables (default build/gmid)")
        command.add_argument("--joints", default=str(JOINT_FIGURES_FILE))
    args = parser.parse_args(argv)

    try:
        if args.command == "units":
            print(write_unit_figures(Path(args.runs), Path(args.out), tuple(args.unit)))
            return 0
        if args.command == "joints":
            print(write_joint_figures(Path(args.runs), Path(args.out)))
            return 0
        tables = Path(args.tables) if args.tables else None
        if args.command == "window":
            count = int(round((args.to_um - args.from_um) / args.step_um))
            if count < 0:
                raise InputError("--to-um lies below --from-um")
            diameters = [args.from_um + index * args.step_um for index in range(count + 1)]
            for diameter, inductance, worst in window(args.points, Path(args.core), Path(args.units),
                                                      Path(args.tank), tables, diameters, Path(args.joints)):
                print(f"d_um = {diameter:g}  l_tank_nh = {inductance:.4g}  worst_margin_mhz = {worst * 1e-6:.4g}")
            return 0
        results = results_of(args.points, Path(args.core), Path(args.units), Path(args.tank), tables,
                             Path(args.joints), args.wiring_ff)
        figures = [line for name, result in results.items() for line in figure_lines(name, result)]
        problems = [problem for name, result in results.items() for problem in problems_of(name, result)]
        if args.rst:
            Path(args.rst).write_text(report_table(results, f"python3 -m rosctank.core hand --rst {args.rst}"))
    except RosctankError as error:
        return exit_status(error)

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    for problem in problems:
        print(f"error: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
