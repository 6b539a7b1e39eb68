import argparse
import json
import math
import sys
from pathlib import Path

import jinja2
import numpy as np

from . import ROOT
from .clockbuffer import BUFFER_FILE, CELL, load_design
from .driven import (SAMPLES_PER_PERIOD, cell_stress, checked_waveform, phasor, read_rusage, read_wrdata,
                     run_ngspice, subcircuit, window_start)
from .errors import InputError, RosctankError, exit_status
from .unitbench import probes, run_setup

TEMPLATES = ROOT / "templates"
OPTIONS = "reltol=1e-4"

LOW_FRACTION = 0.1
HIGH_FRACTION = 0.9
QUIET_FRACTION = 0.1
STRESS_LIMIT_V = 1.65
MIN_POINTS_PER_CYCLE = 16
MIN_DRIVE_V = 1e-6

BENCH_NAMES = ["ck", "vddb", "vin", "idd", "iin"]
BENCH_VECTORS = ["v(ck)", "v(vddb)", "v(in)", "idd", "iin"]


def cycle_extremes(time, signal, frequency: float, periods: int,
                   min_points: int = MIN_POINTS_PER_CYCLE) -> tuple[np.ndarray, np.ndarray]:
    time, signal = checked_waveform(time, signal)
    start = window_start(time, frequency, periods)
    period = 1.0 / frequency
    lows, highs = [], []
    for cycle in range(periods):
        begin = start + cycle * period
        end = begin + period
        inside = (time >= begin) & ((time < end) if cycle < periods - 1 else (time <= end))
        count = int(np.count_nonzero(inside))
        if count < min_points:
            raise InputError(f"cycle {cycle} of the window holds {count} points, fewer than {min_points}")
        lows.append(float(signal[inside].min()))
        highs.append(float(signal[inside].max()))
    return np.array(lows), np.array(highs)


def toggle_check(lows, highs, vdd: float) -> dict:
    lows = np.asarray(lows, dtype=float)
    highs = np.asarray(highs, dtype=float)
    if lows.size == 0 or lows.shape != highs.shape:
        raise InputError("the toggle check needs one low and one high for every cycle")
    if not (math.isfinite(vdd) and vdd > 0):
        raise InputError(f"VDDB of {vdd!r} V gives no toggle thresholds")
    if not (np.all(np.isfinite(lows)) and np.all(np.isfinite(highs))):
        raise InputError("a cycle's low or high is not finite")
    low_limit = LOW_FRACTION * vdd
    high_limit = HIGH_FRACTION * vdd
    missed = [int(cycle) for cycle in np.flatnonzero(~((lows < low_limit) & (highs > high_limit)))]
    return {"toggle": not missed, "missed": missed, "low": float(lows.max()), "high": float(highs.min()),
            "low_limit": low_limit, "high_limit": high_limit}


def window_mean(time, signal, frequency: float, periods: int) -> float:
    # the fundamental's phasor checks the window, and the same uniform grid gives the mean
    phasor(time, signal, frequency, periods)
    time = np.asarray(time, dtype=float)
    keep = np.concatenate(([True], np.diff(time) > 0))
    count = SAMPLES_PER_PERIOD * periods
    grid = time[-1] - periods / frequency + (periods / frequency) * np.arange(count) / count
    return float(np.mean(np.interp(grid, time[keep], np.asarray(signal, dtype=float)[keep])))


def input_admittance(time, voltage, current, frequency: float, periods: int) -> dict:
    drive = phasor(time, voltage, frequency, periods)
    if not abs(drive) > MIN_DRIVE_V:
        raise InputError("the input drive has no fundamental")
    admittance = phasor(time, current, frequency, periods) / drive
    return {"capacitance": admittance.imag / (2.0 * math.pi * frequency), "conductance": admittance.real,
            "amplitude": abs(drive)}


def worst_of(cases: dict) -> dict:
    if not cases:
        raise InputError("no case to take the worst of")
    for name, case in cases.items():
        for key in ("toggle", "ck_low_v", "ck_high_v", "idd_vddb_ua", "idd_quiescent_ua", "cin_ff", "gin_us"):
            if key not in case:
                raise InputError(f"case {name} has no {key}")
    pick = {
        "ck_low_v": max, "ck_high_v": min, "idd_vddb_ua": max, "idd_quiescent_ua": max,
        "cin_ff": max, "gin_us": max,
    }
    worst = {"toggle": int(all(case["toggle"] for case in cases.values()))}
    where = {}
    for key, choose in pick.items():
        name = choose(cases, key=lambda item: cases[item][key])
        worst[key] = cases[name][key]
        where[key] = name
    return {"figures": worst, "cases": where}


def connections(ports: list) -> list:
    wired = []
    for port in ports:
        key = port.upper()
        if key == "VSS":
            wired.append("0")
        elif key in ("IN", "CK", "VDDB"):
            wired.append(key)
        else:
            raise InputError(f"port {port} of {CELL} is neither driven nor loaded by the bench")
    missing = {"IN", "CK", "VDDB", "VSS"} - {port.upper() for port in ports}
    if missing:
        raise InputError(f"{CELL} has no port {', '.join(sorted(missing))}")
    return wired


def render_deck(settings: dict) -> str:
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return environment.get_template("bench_clock_buffer.j2").render(**settings)


def simulate(case: str, drive: dict, points_per_period: int, stop: float, header: Path, netlist: Path,
             folder: Path, design: dict, layout: dict, environment: dict | None) -> dict:
    node_vectors = probes(layout["ports"], layout["devices"])
    extra = [key for key in node_vectors if key not in BENCH_NAMES]

    # deck
    deck = folder / f"{case}.spice"
    data = folder / f"{case}.dat"
    log = folder / f"{case}.log"
    step = 1.0 / (drive["frequency"] * points_per_period)
    deck.write_text(render_deck({
        "cell": CELL,
        "case": case,
        "header": header,
        "netlist": netlist,
        "frequency": f"{drive['frequency']:.6g}",
        "amplitude": f"{drive['amplitude']:.6g}",
        "dc_level": f"{drive['dc_level']:.6g}",
        "damping": f"{drive.get('damping', 0.0):.6g}",
        "connections": connections(layout["ports"]),
        "load": design["load"],
        "options": OPTIONS,
        "step": f"{step:.6g}",
        "stop": f"{stop:.6g}",
        "data": data.name,
        "vectors": BENCH_VECTORS + [node_vectors[key] for key in extra],
    }))
    for stale in (data, log):
        stale.unlink(missing_ok=True)

    # run and read
    run_ngspice(deck, log, environment)
    waves = read_wrdata(data, BENCH_NAMES + extra)
    usage = read_rusage(log)

    return {"waves": waves, "usage": usage, "stress": cell_stress(waves, node_vectors, layout)}


def driven_case(case: str, drive: dict, header: Path, netlist: Path, folder: Path, design: dict,
                layout: dict, environment: dict | None) -> dict:
    bench = design["bench"]
    periods = bench["settle_periods"] + bench["window_periods"]
    result = simulate(case, drive, bench["points_per_period"], periods / drive["frequency"], header,
                      netlist, folder, design, layout, environment)
    waves = result["waves"]
    window = bench["window_periods"]
    vdd = window_mean(waves["time"], waves["vddb"], drive["frequency"], window)
    lows, highs = cycle_extremes(waves["time"], waves["ck"], drive["frequency"], window)
    check = toggle_check(lows, highs, vdd)
    admittance = input_admittance(waves["time"], waves["vin"], waves["iin"], drive["frequency"], window)
    return {
        "toggle": check["toggle"],
        "missed_cycles": check["missed"],
        "vddb_v": vdd,
        "ck_low_v": check["low"],
        "ck_high_v": check["high"],
        "idd_vddb_ua": 1e6 * window_mean(waves["time"], waves["idd"], drive["frequency"], window),
        "idd_quiescent_ua": 1e6 * float(waves["idd"][0]),
        "cin_ff": 1e15 * admittance["capacitance"],
        "gin_us": 1e6 * admittance["conductance"],
        "vstress_v": max(result["stress"].values()),
        "usage": result["usage"],
    }


def quiet_case(header: Path, netlist: Path, folder: Path, design: dict, layout: dict,
               environment: dict | None) -> dict:
    bench = design["bench"]
    drive = {"frequency": bench["quiet_frequency_hz"], "amplitude": bench["quiet_amplitude_v"],
             "dc_level": bench["dc_levels_v"][0], "damping": bench["quiet_damping_per_s"]}
    result = simulate("quiet", drive, bench["quiet_points_per_period"], bench["quiet_stop_s"], header,
                      netlist, folder, design, layout, environment)
    waves = result["waves"]
    time = waves["time"]
    late = time >= time[-1] - bench["quiet_window_s"]
    if np.count_nonzero(late) < MIN_POINTS_PER_CYCLE:
        raise InputError(f"the quiet window holds {np.count_nonzero(late)} points")
    return {
        "quiet_vpp_v": float(waves["ck"][late].max() - waves["ck"][late].min()),
        "vddb_v": float(np.mean(waves["vddb"][late])),
        "vstress_v": max(result["stress"].values()),
        "usage": result["usage"],
    }


def case_name(frequency: float, amplitude: float, dc_level: float) -> str:
    return f"f{frequency * 1e-9:g}ghz_a{amplitude:g}v_dc{dc_level:g}v"


def figures_of(cases: dict, quiet: dict) -> dict:
    worst = worst_of(cases)
    figures = dict(worst["figures"])
    figures["quiet_vpp_v"] = quiet["quiet_vpp_v"]
    figures["quiet_share"] = quiet["quiet_vpp_v"] / quiet["vddb_v"]
    figures["vstress_v"] = max([case["vstress_v"] for case in cases.values()] + [quiet["vstress_v"]])
    usages = [case["usage"] for case in cases.values()] + [quiet["usage"]]
    points = sum(usage["timepoints"] for usage in usages)
    figures["ms_per_point"] = 1e3 * sum(usage["cpu_s"] for usage in usages) / points
    return {"figures": figures, "worst_cases": worst["cases"]}


def problems_of(cases: dict, quiet: dict, figures: dict) -> list:
    found = []
    for name, case in cases.items():
        if not case["toggle"]:
            found.append(f"{name}: CK misses 10 % or 90 % of VDDB in cycles {case['missed_cycles']} "
                         f"of the window (worst low {case['ck_low_v']:.4g} V, worst high "
                         f"{case['ck_high_v']:.4g} V, VDDB {case['vddb_v']:.4g} V)")
    limit = QUIET_FRACTION * quiet["vddb_v"]
    if not quiet["quiet_vpp_v"] < limit:
        found.append(f"CK still swings {quiet['quiet_vpp_v']:.4g} V peak to peak after the drive has "
                     f"decayed, at or above {limit:.4g} V, so the buffer oscillates by itself")
    if not figures["vstress_v"] <= STRESS_LIMIT_V:
        found.append(f"a device sees {figures['vstress_v']:.4g} V, above the {STRESS_LIMIT_V} V stress limit")
    return found


def measure(header: Path, netlist: Path, folder: Path, design_file: Path = BUFFER_FILE,
            environment: dict | None = None) -> dict:
    header, netlist, folder = Path(header).resolve(), Path(netlist).resolve(), Path(folder)
    if not header.is_file():
        raise InputError(f"corner header {header} is missing")
    design = load_design(design_file)
    layout = subcircuit(netlist, CELL)
    folder.mkdir(parents=True, exist_ok=True)

    # every case, then the quiet one
    bench = design["bench"]
    cases = {}
    for frequency in bench["frequencies_hz"]:
        for amplitude in bench["amplitudes_v"]:
            for dc_level in bench["dc_levels_v"]:
                name = case_name(frequency, amplitude, dc_level)
                drive = {"frequency": frequency, "amplitude": amplitude, "dc_level": dc_level}
                cases[name] = driven_case(name, drive, header, netlist, folder, design, layout, environment)
    quiet = quiet_case(header, netlist, folder, design, layout, environment)
    result = figures_of(cases, quiet)
    return {**result, "problems": problems_of(cases, quiet, result["figures"]),
            "cases": cases, "quiet": quiet}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m rosctank.bufferbench")
    parser.add_argument("--corner", help="run outside signoff at this corner or crossing of spec.yaml")
    parser.add_argument("--netlist", help="netlist holding the cell (default: the schematic)")
    parser.add_argument("--dir", help="run folder (default: build/clock_buffer/CORNER)")
    parser.add_argument("--design", default=str(BUFFER_FILE))
    args = parser.parse_args(argv)

    try:
        run = run_setup(args.corner, args.dir, ROOT / "build" / "clock_buffer" / str(args.corner))
        folder, header, environment, where = run["folder"], run["header"], run["environment"], run["where"]
        netlist = Path(args.netlist or run["netlist"] or ROOT / "build" / "schematic" / f"{CELL}.spice")

        result = measure(header, netlist, folder, Path(args.design), environment)
    except RosctankError as error:
        return exit_status(error)

    for name, value in result["figures"].items():
        print(f"{name} = {value:.6g}")
    cases = {name: {key: value for key, value in case.items() if key != "usage"}
             for name, case in result["cases"].items()}
    record = {"cell": CELL, "netlist": str(netlist), **where, "figures": result["figures"],
              "worst_cases": result["worst_cases"], "cases": cases,
              "quiet": {key: value for key, value in result["quiet"].items() if key != "usage"},
              "problems": result["problems"]}
    (folder / "figures.json").write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")

    # Under signoff a missed limit is signoff's to judge, and a non-zero exit would void the run.
    under_signoff = run["netlist"] is not None and args.netlist is None
    for problem in result["problems"]:
        print(f"{'note' if under_signoff else 'error'}: {problem}", file=sys.stderr)
    return exit_code(result, under_signoff)


def exit_code(result: dict, under_signoff: bool) -> int:
    return 0 if under_signoff or not result["problems"] else 1


if __name__ == "__main__":
    sys.exit(main())
