import argparse
import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2
import numpy as np
import yaml

from . import ROOT
from .bufferbench import cycle_extremes, toggle_check
from .dcocore import CELL, PORTS, SUBCELLS
from .driven import MOS_MODELS, checked_waveform, largest_stress, read_rusage, read_wrdata, run_ngspice
from .errors import InputError, RosctankError, exit_status
from .flatten import GROUND, flatten, read_subcircuits, vector_names
from .spec import load_spec
from .unitbench import TEMPLATES, run_setup

# Against reltol 1e-4, 1e-3 moved swing, current and t90 by under 0.5 % in a probe at typ and
# let the 10 ps maximum step set the timepoints.
OPTIONS = "reltol=1e-3"
INDUCTOR_MODEL = ROOT / "models" / "inductor2.spice"
SCHEMATICS = ROOT / "build" / "schematic"

IBIAS_A = 50e-6
ENABLE_AT_S = 2e-9
EDGE_S = 100e-12
# The schematic at slow with every unit on reached 90 % 34 ns after EN, behind the regulator's
# soft start, so the window starts 40 ns after EN. A run whose envelope has not settled by then
# is run again until the startup row's limit has passed.
STARTUP_S = 40e-9
WINDOW_S = 10e-9
PRINT_STEP_S = 5e-12
MAX_STEP_S = 10e-12
# the probe's noise level, until the pn bench sizes the tank's sources. Every new value is a
# breakpoint, and a step of 10 ps doubled the timepoints of a run.
NOISE_STEP_S = 100e-12
NOISE_SIGMA_A = 1e-6
LOAD = {"nmos_w_um": 2, "pmos_w_um": 4, "l_um": 0.13}
NODES_PER_FILE = 50

CODES = ("all_on", "all_off")
# the long form's mid code, MSB 16, LSB 16 and FINE 128
MID_CODE = "mid"
MSB_BITS, LSB_BITS, FINE_BITS = 5, 5, 8

SETTLED_FRACTION = 0.9
SETTLE_DRIFT_LIMIT = 0.05
MIN_HALF_CYCLES = 16
# fifty times the start-up noise, whose half-cycle peaks were 0.2 mV in the slow probe
MIN_ENVELOPE_V = 0.01
MIN_CROSSINGS = 4
# At the 10 ps maximum step a 7 GHz cycle holds 14 points, and each rail of a clock still holds
# several, so the toggle check asks for 8 points a cycle where the buffer bench asks for 16.
MIN_POINTS_PER_CYCLE = 8
FILTER_OFFSET_LIMIT_MV = 5.0
TOGGLE_LIMIT = 1

BENCH_NAMES = ["outp", "outn", "ckp", "ckn", "vddb", "en", "idd", "iddb"]
BENCH_VECTORS = ["v(OUTP)", "v(OUTN)", "v(CKP)", "v(CKN)", "v(VDDB)", "v(EN)", "idd", "iddb"]
TAP_NODE = "xdut.tap"
GATE_NODE = "xdut.xregulator.gate"
HALF_NODE = "xdut.half"
FILTER_NODES = ("xdut.tail_gate", "ibias")

# The worst of each figure over codes, and over corners in a table. The highest joint sets the
# stress and the lowest pass gate the dropout.
PICKS = {
    "idd_ma": max,
    "iddb_ma": max,
    "swing_vpp": min,
    "t90_ns": max,
    "vstress_v": max,
    "toggle": min,
    "vtap_v": max,
    "vgate_v": min,
}


def worst_of(results: dict) -> dict:
    if not results:
        raise InputError("no code or corner to take the worst of")
    for name, figures in results.items():
        for key in PICKS:
            value = figures.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
                raise InputError(f"{name} has no number for {key}: {value!r}")
    return {key: pick(figures[key] for figures in results.values()) for key, pick in PICKS.items()}


# waveforms

def window_average(time, signal, start: float) -> float:
    time, signal = checked_waveform(time, signal)
    inside = time >= start
    if np.count_nonzero(inside) < 2 or time[-1] <= start:
        raise InputError(f"the window from {start:g} s holds fewer than two points")
    span = time[inside][-1] - time[inside][0]
    if span <= 0:
        raise InputError(f"the window from {start:g} s has no length")
    return float(np.trapezoid(signal[inside], time[inside]) / span)


def half_cycle_peaks(time, signal) -> tuple:
    """The largest magnitude of each whole half cycle between two sign changes, and its time."""
    time, signal = checked_waveform(time, signal)
    changes = np.flatnonzero(np.signbit(signal[:-1]) != np.signbit(signal[1:])) + 1
    if changes.size < 2:
        return np.array([]), np.array([])
    magnitude = np.abs(signal)
    times, peaks = [], []
    for begin, end in zip(changes[:-1], changes[1:]):
        index = begin + int(np.argmax(magnitude[begin:end]))
        times.append(time[index])
        peaks.append(magnitude[index])
    return np.array(times), np.array(peaks)


def envelope_figures(time, differential, enable_at: float, window_start: float) -> dict:
    """Swing over the window, the settled envelope and t90 from EN rising."""
    time, differential = checked_waveform(time, differential)
    if not time[0] <= enable_at < window_start < time[-1]:
        raise InputError(f"EN at {enable_at:g} s and the window from {window_start:g} s do not lie "
                         f"inside the run from {time[0]:g} to {time[-1]:g} s")
    inside = time >= window_start
    swing = float(differential[inside].max() - differential[inside].min())
    times, peaks = half_cycle_peaks(time, differential)
    late = times >= window_start
    if np.count_nonzero(late) < MIN_HALF_CYCLES or np.mean(peaks[late]) < MIN_ENVELOPE_V:
        return {"swing_vpp": swing, "t90_ns": math.inf, "envelope_v": 0.0, "drift": math.inf,
                "oscillates": False}

    settled = float(np.mean(peaks[late]))
    quarter = (time[-1] - window_start) / 4
    first = peaks[late & (times < window_start + quarter)]
    last = peaks[times >= time[-1] - quarter]
    drift = float((np.mean(last) - np.mean(first)) / settled) if first.size and last.size else math.inf

    target = SETTLED_FRACTION * settled
    after = np.flatnonzero((times >= enable_at) & (peaks >= target))
    if after.size == 0:
        return {"swing_vpp": swing, "t90_ns": math.inf, "envelope_v": settled, "drift": drift,
                "oscillates": True}
    index = after[0]
    crossing = times[index]
    if index > 0 and times[index - 1] >= enable_at:
        low_time, low_peak = times[index - 1], peaks[index - 1]
        share = (target - low_peak) / (peaks[index] - low_peak)
        crossing = low_time + share * (times[index] - low_time)
    return {"swing_vpp": swing, "t90_ns": 1e9 * (crossing - enable_at), "envelope_v": settled,
            "drift": drift, "oscillates": True}


def frequency_of(time, signal, start: float) -> float:
    time, signal = checked_waveform(time, signal)
    index = np.flatnonzero((signal[:-1] < 0) & (signal[1:] >= 0) & (time[:-1] >= start))
    if index.size < MIN_CROSSINGS:
        raise InputError(f"the window from {start:g} s holds {index.size} rising crossings, "
                         f"fewer than {MIN_CROSSINGS}")
    share = -signal[index] / (signal[index + 1] - signal[index])
    crossings = time[index] + share * (time[index + 1] - time[index])
    return float((crossings.size - 1) / (crossings[-1] - crossings[0]))


def toggle_of(time, clocks: dict, vddb: float, frequency: float, window_s: float) -> dict:
    periods = int(math.floor(window_s * frequency)) - 1
    if periods < 1:
        raise InputError(f"a window of {window_s:g} s holds no whole period at {frequency:g} Hz")
    found = {}
    for name, signal in clocks.items():
        lows, highs = cycle_extremes(time, signal, frequency, periods, MIN_POINTS_PER_CYCLE)
        found[name] = toggle_check(lows, highs, vddb)
    return {"toggle": int(all(check["toggle"] for check in found.values())),
            "missed": {name: check["missed"] for name, check in found.items()},
            "low_v": max(check["low"] for check in found.values()),
            "high_v": min(check["high"] for check in found.values())}


def stress_of(voltages: dict, devices: list) -> dict:
    per_device = largest_stress(voltages, devices)
    if not per_device:
        raise InputError("no device to take the stress of")
    name = max(per_device, key=per_device.get)
    return {"vstress_v": per_device[name], "device": name}


# decks

def code_levels(code: str) -> list:
    if code == MID_CODE:
        return ([(f"MSB{k}", "{vdd}" if k == MSB_BITS - 1 else "0") for k in range(MSB_BITS)]
                + [(f"LSB{k}", "{vdd}" if k == LSB_BITS - 1 else "0") for k in range(LSB_BITS)]
                + [(f"FINE{k}", "{vdd}" if k == FINE_BITS - 1 else "0") for k in range(FINE_BITS)])
    if code not in CODES:
        raise InputError(f"no code {code!r}; the codes are {', '.join(CODES + (MID_CODE,))}")
    bank = "{vdd}" if code == "all_on" else "0"
    fine = "0" if code == "all_on" else "{vdd}"
    return ([(f"MSB{k}", bank) for k in range(MSB_BITS)] + [(f"LSB{k}", bank) for k in range(LSB_BITS)]
            + [(f"FINE{k}", fine) for k in range(FINE_BITS)])


def noise_line(sigma: float = NOISE_SIGMA_A, step: float = NOISE_STEP_S) -> str:
    # trrandom, not trnoise: ngspice repeats trrandom under rndseed but not trnoise
    return f"INOISE OUTP OUTN dc 0 trrandom(2 {step:g} 0 {sigma:g} 0)"


def seed_line(seed: int) -> str:
    # set rndseed in .control does not repeat trrandom, the option read with the circuit does
    return f".options seed={seed}"


def seed_of(signoff: bool, spec_file: Path | None = None) -> int:
    text = None
    if signoff:
        text = os.environ.get("SIGNOFF_SEED")
        if text is None:
            raise InputError("signoff set SIGNOFF_DIR but not SIGNOFF_SEED")
    # signoff leaves the seed empty in a run without mismatch samples
    if not text:
        text = str((load_spec(spec_file) if spec_file else load_spec())["seeds"]["signoff"])
    try:
        seed = int(text)
    except ValueError:
        raise InputError(f"the seed {text!r} is not a whole number") from None
    if seed < 0:
        raise InputError(f"the seed {seed} is negative")
    return seed


def connections(ports: list) -> list:
    if [port.upper() for port in ports] != list(PORTS):
        raise InputError(f"{CELL} has ports {' '.join(ports)}, not {' '.join(PORTS)}")
    return [GROUND if port.upper() == "VSS" else port.upper() for port in ports]


def render_deck(settings: dict) -> str:
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return environment.get_template("bench_osc.j2").render(**settings)


def chunks(node_vectors: dict, code: str) -> list:
    keys = list(node_vectors)
    return [{"file": f"{code}_nodes{index // NODES_PER_FILE}.dat", "keys": keys[index:index + NODES_PER_FILE],
             "vectors": [node_vectors[key] for key in keys[index:index + NODES_PER_FILE]]}
            for index in range(0, len(keys), NODES_PER_FILE)]


def read_nodes(folder: Path, parts: list, time) -> dict:
    voltages = {}
    for part in parts:
        waves = read_wrdata(folder / part["file"], part["keys"])
        if waves["time"].shape != time.shape or not np.array_equal(waves["time"], time):
            raise InputError(f"{part['file']} holds other timepoints than the bench's own data file")
        voltages.update({key: waves[key] for key in part["keys"]})
    voltages[GROUND] = np.zeros_like(time)
    return voltages


def stop_time(startup: float = STARTUP_S) -> float:
    return ENABLE_AT_S + startup + WINDOW_S


def run_code(code: str, header: Path, netlists: list, folder: Path, design: dict, seed: int,
             environment: dict | None, startup: float = STARTUP_S) -> dict:
    name = code if startup == STARTUP_S else f"{code}_long"
    parts = chunks(design["node_vectors"], name)
    deck = folder / f"{name}.spice"
    data = folder / f"{name}.dat"
    log = folder / f"{name}.log"
    deck.write_text(render_deck({
        "code": code,
        "header": header,
        "netlists": netlists,
        "ibias": f"{IBIAS_A:g}",
        "enable_at": f"{ENABLE_AT_S:g}",
        "edge": f"{EDGE_S:g}",
        "code_levels": code_levels(code),
        "noise_line": noise_line(),
        "seed_line": seed_line(seed),
        "connections": design["connections"],
        "load": LOAD,
        "options": OPTIONS,
        "step": f"{PRINT_STEP_S:g}",
        "stop": f"{stop_time(startup):g}",
        "max_step": f"{MAX_STEP_S:g}",
        "data": data.name,
        "vectors": BENCH_VECTORS,
        "node_chunks": parts,
    }))
    for stale in [data, log] + [folder / part["file"] for part in parts]:
        stale.unlink(missing_ok=True)

    run_ngspice(deck, log, environment)
    waves = read_wrdata(data, BENCH_NAMES)
    voltages = read_nodes(folder, parts, waves["time"])
    usage = read_rusage(log)
    return code_figures(waves, voltages, design["devices"], usage)


def code_figures(waves: dict, voltages: dict, devices: list, usage: dict) -> dict:
    time = waves["time"]
    window_start = time[-1] - WINDOW_S
    enable_at = ENABLE_AT_S + EDGE_S / 2
    for node in (TAP_NODE, GATE_NODE, HALF_NODE, *FILTER_NODES):
        if node not in voltages:
            raise InputError(f"the run saved no voltage of {node}")

    differential = waves["outp"] - waves["outn"]
    envelope = envelope_figures(time, differential, enable_at, window_start)
    settled = envelope["oscillates"] and abs(envelope["drift"]) <= SETTLE_DRIFT_LIMIT
    figures = {
        "idd_ma": 1e3 * window_average(time, waves["idd"], window_start),
        "iddb_ma": 1e3 * window_average(time, waves["iddb"], window_start),
        "swing_vpp": envelope["swing_vpp"],
        # an envelope that has not settled by the end of the run gives t90 as a lower bound
        "t90_ns": envelope["t90_ns"] if settled else 1e9 * (time[-1] - enable_at),
        "t90_bound": 0 if settled else 1,
        "run_ns": 1e9 * time[-1],
        "vtap_v": window_average(time, voltages[TAP_NODE], window_start),
        "vgate_v": window_average(time, voltages[GATE_NODE], window_start),
        # the banks' off-state bias rail, at EN low and over the window
        "half_start_v": float(voltages[HALF_NODE][0]),
        "half_v": window_average(time, voltages[HALF_NODE], window_start),
        "filter_mv": 1e3 * abs(float(voltages[FILTER_NODES[0]][0] - voltages[FILTER_NODES[1]][0])),
        "envelope_drift": envelope["drift"],
        "timepoints": usage["timepoints"],
        "cpu_s": usage["cpu_s"],
    }
    if not np.all(waves["en"][time < ENABLE_AT_S] < 0.1 * waves["vddb"][0]):
        raise InputError("EN is not low before it rises")
    stress = stress_of(voltages, devices)
    figures["vstress_v"] = stress["vstress_v"]

    vddb = window_average(time, waves["vddb"], window_start)
    if envelope["oscillates"]:
        frequency = frequency_of(time, differential, window_start)
        figures["f0_ghz"] = 1e-9 * frequency
        toggle = toggle_of(time, {"ckp": waves["ckp"], "ckn": waves["ckn"]}, vddb, frequency, WINDOW_S)
        figures["toggle"] = toggle["toggle"]
        missed = toggle["missed"]
    else:
        figures["f0_ghz"] = 0.0
        figures["toggle"] = 0
        missed = {"ckp": "no oscillation", "ckn": "no oscillation"}
    return {"figures": figures, "stress_device": stress["device"], "missed": missed,
            "oscillates": envelope["oscillates"], "settled": settled}


# The plan's design margins: 80 mV under the stress limit everywhere, and 10 % over the swing
# limit at slow.
STRESS_MARGIN_V = 0.08
SWING_MARGIN = 0.10
SWING_MARGIN_POINTS = ("slow",)


def margin_problems(name: str, corner: str, worst: dict, limits: dict) -> list:
    found = []
    stress, swing = worst.get("vstress_v"), worst.get("swing_vpp")
    for figure, value in (("vstress_v", stress), ("swing_vpp", swing)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise InputError(f"{name} has no finite {figure}: {value!r}")
    ceiling = limits["vstress_v"]["max"] - STRESS_MARGIN_V
    if not stress <= ceiling + 1e-9:
        found.append(f"{name}: stress {stress:.4g} V is within {STRESS_MARGIN_V * 1e3:g} mV of "
                     f"{limits['vstress_v']['max']:g} V")
    floor = limits["swing_vpp"]["min"] * (1 + SWING_MARGIN)
    if corner in SWING_MARGIN_POINTS and not swing >= floor - 1e-9:
        found.append(f"{name}: swing {swing:.4g} Vpp is under {floor:.3g} Vpp")
    return found


def records_problems(records: dict, limits: dict) -> list:
    problems = []
    for name, record in records.items():
        codes = record.get("codes") if isinstance(record, dict) else None
        if not codes or not isinstance(codes, dict):
            raise InputError(f"{name} holds no code")
        values = {"vstress_v": [], "swing_vpp": []}
        for code, figures in codes.items():
            for figure, found in values.items():
                value = figures.get(figure) if isinstance(figures, dict) else None
                if value is None:
                    raise InputError(f"{name} lacks {figure} at {code}")
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise InputError(f"{name} has no finite {figure} at {code}: {value!r}")
                found.append(float(value))
        worst = {"vstress_v": max(values["vstress_v"]), "swing_vpp": min(values["swing_vpp"])}
        problems += margin_problems(name, record.get("corner"), worst, limits)
    return problems


def run_record(folder: Path) -> dict:
    path = Path(folder) / "figures.json"
    if not path.is_file():
        raise InputError(f"no osc run in {folder}: {path} is missing")
    try:
        record = json.loads(path.read_text())
        entry = {"corner": record["corner"], "seed": record["seed"],
                 "codes": {code: {key: record["codes"][code][key] for key in ("vstress_v", "swing_vpp", "t90_ns",
                                                                            "idd_ma")}
                           for code in record["codes"]},
                 "stress_device": record["stress_device"]}
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise InputError(f"{path} does not hold an osc record: {error}") from None
    return entry


def margins_main(argv) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m rosctank.oscbench margins")
    parser.add_argument("runs", nargs="+", help="run folders holding figures.json")
    parser.add_argument("--out", help="write the runs' figures to this YAML file")
    args = parser.parse_args(argv)
    try:
        records = {Path(folder).name: run_record(Path(folder)) for folder in args.runs}
        problems = records_problems(records, limits_of(load_spec()))
    except RosctankError as error:
        return exit_status(error)
    if args.out:
        header = (f"# Generated by python3 -m rosctank.oscbench margins {' '.join(args.runs)} --out {args.out}.\n"
                  "# The worst figures of each osc run, for the design-margin case. Do not edit; rerun.\n")
        Path(args.out).write_text(header + yaml.safe_dump(records, sort_keys=True))
    for problem in problems:
        print(problem)
    return 1 if problems else 0


# limits

def limits_of(spec: dict) -> dict:
    limits = {}
    for name, row in spec["rows"].items():
        bench, _, figure = row["figure"].partition(".")
        if bench != "osc" or row.get("stretch"):
            continue
        if figure not in PICKS:
            raise InputError(f"row {name} names osc.{figure}, which the osc bench does not give")
        limits[figure] = {"row": name, "min": row.get("min"), "max": row.get("max")}
    limits["toggle"] = {"row": "clock toggle (own)", "min": TOGGLE_LIMIT, "max": None}
    return limits


def problems_of(worst: dict, limits: dict) -> list:
    found = []
    for figure, limit in limits.items():
        if figure not in worst:
            raise InputError(f"no figure {figure} to judge against row {limit['row']}")
        value = worst[figure]
        if limit["min"] is not None and not value >= limit["min"]:
            found.append(f"{figure} is {value:.4g}, below {limit['min']:g} (row {limit['row']})")
        if limit["max"] is not None and not value <= limit["max"]:
            found.append(f"{figure} is {value:.4g}, above {limit['max']:g} (row {limit['row']})")
    return found


def run_problems(results: dict) -> list:
    found = []
    for code, result in results.items():
        figures = result["figures"]
        if not result["oscillates"]:
            found.append(f"{code}: the tank does not oscillate by the end of the {figures['run_ns']:.4g} ns run")
        elif not abs(figures["envelope_drift"]) <= SETTLE_DRIFT_LIMIT:
            found.append(f"{code}: the envelope moves by {100 * figures['envelope_drift']:.3g} % over the "
                         f"window, more than {100 * SETTLE_DRIFT_LIMIT:g} %, so it has not settled by the end of "
                         f"the {figures['run_ns']:.4g} ns run")
        elif not figures["toggle"]:
            found.append(f"{code}: CKP or CKN misses 10 % or 90 % of VDDB in cycles {result['missed']}")
    return found


def setup_problems(results: dict) -> list:
    """Faults of the run itself, which leave no figure to judge."""
    found = []
    for code, result in results.items():
        figures = result["figures"]
        if not figures["filter_mv"] <= FILTER_OFFSET_LIMIT_MV:
            found.append(f"{code}: with EN low the tail filter sits {figures['filter_mv']:.3g} mV from the "
                         f"diode, more than {FILTER_OFFSET_LIMIT_MV:g} mV, so it is not charged")
    return found


# runs

def netlist_files(signoff_netlist: Path | None, given: str | None) -> list:
    if given:
        return [Path(given).resolve()]
    if signoff_netlist is not None:
        return [Path(signoff_netlist).resolve()]
    return [(SCHEMATICS / f"{cell}.spice").resolve() for cell in SUBCELLS] + [
        (SCHEMATICS / f"{CELL}.spice").resolve()]


def holds_inductor_model(paths: list) -> bool:
    # signoff's [spice] include may already bring the model in, and a second copy would redefine it
    for path in paths:
        text = Path(path).read_text(errors="replace").lower()
        if INDUCTOR_MODEL.name in text or ".subckt inductor2" in text:
            return True
    return False


def core_design(netlists: list) -> dict:
    subcircuits = read_subcircuits(list(netlists))
    if CELL not in subcircuits:
        raise InputError(f"no subcircuit {CELL} in {', '.join(str(path) for path in netlists)}")
    wiring = connections(subcircuits[CELL]["ports"])
    devices = [device for device in flatten(subcircuits, CELL, wiring) if device["model"] in MOS_MODELS]
    return {"connections": wiring, "devices": devices, "node_vectors": vector_names(devices, MOS_MODELS)}


def longest_startup(limits: dict) -> float:
    limit = limits.get("t90_ns", {}).get("max")
    if isinstance(limit, bool) or not isinstance(limit, (int, float)) or not 1e-9 * limit > STARTUP_S:
        raise InputError(f"the startup row gives no t90_ns limit beyond the bench's start-up allowance of "
                         f"{STARTUP_S * 1e9:g} ns: {limit!r}")
    return 1e-9 * limit


def run_until_settled(code: str, header: Path, netlists: list, folder: Path, design: dict, seed: int,
                      environment: dict | None, longest: float) -> dict:
    """The short run, and when its envelope has not settled, one run whose window follows the
    startup row's limit."""
    short = run_code(code, header, netlists, folder, design, seed, environment)
    if short["settled"]:
        return short
    long = run_code(code, header, netlists, folder, design, seed, environment, startup=longest)
    for key in ("timepoints", "cpu_s"):
        long["figures"][key] += short["figures"][key]
    long["figures"]["rerun"] = 1
    return long


def measure(header: Path, netlists: list, folder: Path, seed: int, environment: dict | None = None,
            codes: tuple = CODES, spec_file: Path | None = None, jobs: int = 1) -> dict:
    header, folder = Path(header).resolve(), Path(folder)
    if not header.is_file():
        raise InputError(f"corner header {header} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    design = core_design(netlists)
    includes = list(netlists)
    if not INDUCTOR_MODEL.is_file():
        raise InputError(f"the inductor model {INDUCTOR_MODEL} is missing")
    if not holds_inductor_model([header, *netlists]):
        includes = [INDUCTOR_MODEL.resolve()] + includes

    limits = limits_of(load_spec(spec_file) if spec_file else load_spec())
    longest = longest_startup(limits)

    # each code is its own ngspice run on one thread, with files of its own in the folder
    if jobs < 1:
        raise InputError(f"--jobs must be at least 1, not {jobs}")
    with ThreadPoolExecutor(max_workers=min(jobs, len(codes))) as pool:
        runs = {code: pool.submit(run_until_settled, code, header, includes, folder, design, seed, environment,
                                  longest)
                for code in codes}
        results = {code: run.result() for code, run in runs.items()}
    for result in results.values():
        result["figures"].setdefault("rerun", 0)
    worst = worst_of({code: results[code]["figures"] for code in codes})
    return {"results": results, "worst": worst, "problems": run_problems(results) + problems_of(worst, limits),
            "setup_problems": setup_problems(results),
            "devices": len(design["devices"]), "nodes": len(design["node_vectors"])}


def figure_lines(measured: dict) -> list:
    lines = []
    for code, result in measured["results"].items():
        lines += [(f"{code}_{name}", value) for name, value in result["figures"].items()]
    lines += list(measured["worst"].items())
    results = measured["results"].values()
    lines += [("timepoints", sum(result["figures"]["timepoints"] for result in results)),
              ("cpu_s", sum(result["figures"]["cpu_s"] for result in results))]
    return lines


# table over corners

def corner_table(names: list, runs: Path) -> dict:
    corners = {}
    for name in names:
        path = Path(runs) / name / "figures.json"
        if not path.is_file():
            raise InputError(f"no osc run at {name}: {path} is missing")
        try:
            record = json.loads(path.read_text())
            corners[name] = record["worst"]
            corners[name]["codes"] = record["codes"]
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise InputError(f"{path} does not hold an osc record: {error}") from None
    return {"corners": corners, "worst": worst_of(corners)}


BETWEEN_FIGURES = ("idd_ma", "iddb_ma", "swing_vpp", "t90_ns", "vstress_v", "f0_ghz")


def mid_between(ends: dict, mid: dict) -> list:
    """Each figure of the mid code against the span of the two end codes' figures."""
    rows = []
    for figure in BETWEEN_FIGURES:
        values = []
        for name, figures in (*ends.items(), (MID_CODE, mid)):
            value = figures.get(figure) if isinstance(figures, dict) else None
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise InputError(f"{name} has no finite {figure}: {value!r}")
            values.append(float(value))
        low, high = min(values[:-1]), max(values[:-1])
        rows.append((figure, low, high, values[-1], low <= values[-1] <= high))
    return rows


# The plan's tolerances of the hand equations against ngspice. f0 and swing are the osc bench's, the
# balance point's current and the start-up margin the load bench's .op and small-signal tank.
HAND_TOLERANCES = {"f0_ghz": 0.03, "idd_ma": 0.10, "startup": 0.10, "swing_vpp": 0.15}
SCHEMATIC_UNIT_FIGURES = ROOT / "build" / "unit_figures_schematic.yaml"
LOAD_RUNS = ROOT / "build" / "load"


def load_records(names: list, runs: Path) -> dict:
    found = {}
    for name in names:
        path = Path(runs) / name / "figures.json"
        if not path.is_file():
            raise InputError(f"no load run at {name}: {path} is missing; run python3 -m rosctank.loadbench "
                             f"--corner {name}")
        try:
            record = json.loads(path.read_text())
            found[name] = {code: {key: float(record["codes"][code]["balance"][key]) for key in ("idd_ma", "startup")}
                           for code in CODES}
        except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
            raise InputError(f"{path} does not hold a load record: {error}") from None
    return found


def comparison_rows(corners: dict, loads: dict, hand: dict) -> list:
    """Each figure of each corner and code against the hand equations: (corner, code, figure, simulated,
    by hand, error over the hand value, within its tolerance)."""
    rows = []
    for name, record in corners.items():
        if name not in loads or name not in hand:
            raise InputError(f"{name} has no load run or no hand figures to compare with")
        for code in CODES:
            try:
                measured, balance, expected = record["codes"][code], loads[name][code], hand[name]["codes"][code]
                pairs = (("f0_ghz", measured["f0_ghz"], expected["f0"] * 1e-9),
                         ("idd_ma", balance["idd_ma"], hand[name]["point"]["supply_current"] * 1e3),
                         ("startup", balance["startup"], expected["startup"]),
                         ("swing_vpp", measured["swing_vpp"], expected["swing_vpp"]))
            except (KeyError, TypeError) as error:
                raise InputError(f"{name} {code} lacks a figure to compare: {error}") from None
            for figure, simulated, by_hand in pairs:
                for value in (simulated, by_hand):
                    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                        raise InputError(f"{name} {code} {figure} is not a number: {value!r}")
                if not by_hand > 0:
                    raise InputError(f"{name} {code} {figure} is {by_hand:g} by hand, against which no error "
                                     f"is defined")
                error = simulated / by_hand - 1
                rows.append((name, code, figure, simulated, by_hand, error, abs(error) <= HAND_TOLERANCES[figure]))
    return rows


def hand_comparison(corners: dict, units_file: Path = SCHEMATIC_UNIT_FIGURES, wiring_ff: float = 0.0,
                    load_runs: Path = LOAD_RUNS) -> list:
    """The hand equations on the schematic's basis: the unit figures measured on the schematic units and
    no wiring, since the osc and load benches run the schematic."""
    from .core import CORE_FILE, TANK_FILE, results_of

    if not Path(units_file).is_file():
        raise InputError(f"unit figures {units_file} are missing; run signoff sim signoff/dco.toml msb_unit "
                         f"lsb_unit fine_unit --schematic and python3 -m rosctank.core units")
    loads = load_records(list(corners), load_runs)
    hand = results_of(list(corners), CORE_FILE, Path(units_file), TANK_FILE, None, wiring_ff=wiring_ff)
    return comparison_rows(corners, loads, hand)


def main(argv=None) -> int:
    arguments = list(sys.argv[1:] if argv is None else argv)
    if arguments[:1] == ["table"]:
        return table_main(arguments[1:])
    if arguments[:1] == ["margins"]:
        return margins_main(arguments[1:])

    parser = argparse.ArgumentParser(prog="python3 -m rosctank.oscbench")
    parser.add_argument("--corner", help="run outside signoff at this corner or crossing of spec.yaml")
    parser.add_argument("--netlist", help="netlist holding dco_core and its cells (default: the schematics)")
    parser.add_argument("--dir", help="run folder (default: build/osc/CORNER)")
    parser.add_argument("--code", choices=CODES + (MID_CODE,), action="append",
                        help="run this code (default: both end codes; mid is the long form's)")
    parser.add_argument("-j", "--jobs", type=int, default=1, help="codes run at once, one ngspice each")
    parser.add_argument("--seed", type=int, help="start-up noise seed outside signoff (default: spec.yaml's)")
    args = parser.parse_args(arguments)

    try:
        run = run_setup(args.corner, args.dir, ROOT / "build" / "osc" / str(args.corner))
        folder, header, environment, where = run["folder"], run["header"], run["environment"], run["where"]
        netlists = netlist_files(run["netlist"], args.netlist)
        if args.seed is not None and run["netlist"] is not None:
            raise InputError("--seed is for runs outside signoff, which sets SIGNOFF_SEED")
        if args.seed is not None and args.seed < 0:
            raise InputError(f"the seed {args.seed} is negative")
        seed = args.seed if args.seed is not None else seed_of(run["netlist"] is not None)
        measured = measure(header, netlists, folder, seed, environment, tuple(args.code or CODES),
                           jobs=args.jobs)
    except RosctankError as error:
        return exit_status(error)

    for name, value in figure_lines(measured):
        print(f"{name} = {value:.6g}")
    record = {"cell": CELL, "netlists": [str(path) for path in netlists], **where, "seed": seed,
              "worst": measured["worst"],
              "codes": {code: result["figures"] for code, result in measured["results"].items()},
              "stress_device": {code: result["stress_device"] for code, result in measured["results"].items()},
              "missed": {code: result["missed"] for code, result in measured["results"].items()},
              "devices": measured["devices"], "nodes": measured["nodes"], "problems": measured["problems"],
              "setup_problems": measured["setup_problems"]}
    (folder / "figures.json").write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")

    # Under signoff a missed limit is signoff's to judge, and a non-zero exit would void the run.
    under_signoff = run["netlist"] is not None and args.netlist is None
    for problem in measured["setup_problems"]:
        print(f"error: {problem}", file=sys.stderr)
    for problem in measured["problems"]:
        print(f"{'note' if under_signoff else 'error'}: {problem}", file=sys.stderr)
    return exit_code(measured, under_signoff)


def exit_code(measured: dict, under_signoff: bool) -> int:
    if measured["setup_problems"]:
        return 1
    return 0 if under_signoff or not measured["problems"] else 1


def table_main(argv) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m rosctank.oscbench table")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--runs", default=str(ROOT / "build" / "osc"))
    parser.add_argument("--hand", action="store_true",
                        help="also compare f0, idd, the start-up margin and swing with rosctank.core")
    parser.add_argument("--units", default=str(SCHEMATIC_UNIT_FIGURES),
                        help="unit figures of the hand equations (default: those of the schematic units)")
    parser.add_argument("--wiring-ff", type=float, default=0.0,
                        help="differential wiring of the hand equations (default 0, as in the schematic)")
    parser.add_argument("--load", default=str(LOAD_RUNS), help="folder of the load bench's runs")
    parser.add_argument("--mid", help="folder of the mid code's runs, set against the end codes")
    args = parser.parse_args(argv)
    try:
        table = corner_table(args.corners, Path(args.runs))
        rows = (hand_comparison(table["corners"], Path(args.units), args.wiring_ff, Path(args.load))
                if args.hand else [])
        between = {}
        if args.mid:
            mids = corner_table(args.corners, Path(args.mid))["corners"]
            for name in args.corners:
                if MID_CODE not in mids[name]["codes"]:
                    raise InputError(f"the run at {name} in {args.mid} holds no mid code")
                ends = {code: table["corners"][name]["codes"].get(code) for code in CODES}
                between[name] = mid_between(ends, mids[name]["codes"][MID_CODE])
    except RosctankError as error:
        return exit_status(error)

    names = list(PICKS)
    print("corner " + " ".join(names))
    for name, figures in table["corners"].items():
        print(name + " " + " ".join(f"{figures[key]:.4g}" for key in names))
    print("worst " + " ".join(f"{table['worst'][key]:.4g}" for key in names))
    for name, code, figure, simulated, by_hand, error, held in rows:
        print(f"{name} {code} {figure} sim {simulated:.4g} hand {by_hand:.4g} {100 * error:+.1f} % "
              f"{'within' if held else 'OUTSIDE'} {100 * HAND_TOLERANCES[figure]:g} %")
    for name, found in between.items():
        for figure, low, high, value, inside in found:
            print(f"{name} mid {figure} {value:.4g} ends {low:.4g} to {high:.4g} {'between' if inside else 'OUTSIDE'}")
    missed = [row for row in rows if not row[-1]]
    for name, code, figure, _, _, error, _ in missed:
        print(f"error: {name} {code} {figure} differs from the hand equations by {100 * error:+.1f} %, beyond "
              f"{100 * HAND_TOLERANCES[figure]:g} %", file=sys.stderr)
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
