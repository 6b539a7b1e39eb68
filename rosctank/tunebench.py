import argparse
import json
import math
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2
import numpy as np

from . import ROOT
from .dcocore import CELL
from .driven import RUSAGE_FIELDS, checked_waveform, differential_admittance, phasor, read_wrdata, run_ngspice
from .errors import InputError, RosctankError, SimulationError, exit_status
from .flatten import read_subcircuits
from .inductor import load_design, wheeler_inductance
from .oscbench import (FINE_BITS, IBIAS_A, INDUCTOR_MODEL, LOAD, LSB_BITS, MSB_BITS, SETTLE_DRIFT_LIMIT,
                       connections, envelope_figures, holds_inductor_model, netlist_files, problems_of,
                       window_average)
from .spec import load_spec
from .tank import TANK_FILE
from .unitbench import TEMPLATES, run_setup

OPTIONS = "reltol=1e-4"

ALL_ON = (31, 31, 0)
ALL_OFF = (0, 0, 255)
ZERO = (0, 0, 0)
MID = (16, 0, 0)
CARRIES = (0, 1, 3, 7, 15)
LSB_FULL = 31
FINE_SPAN = (3, 251)
FINE_FULL = 255
END_CODES = {"all_on": ALL_ON, "all_off": ALL_OFF}

# free-running runs
# Each charge is near the settled differential amplitude times the tank's capacitance at its code,
# 0.5 pC for 0.5 to 0.95 V on 620 fF with every unit on and 0.3 pC for 0.9 to 0.98 V on 330 fF with
# every unit off. The envelope settles more slowly from below than from above.
KICK_A = {"all_on": 10e-3, "all_off": 6e-3, "mid": 7e-3}
KICK_AT_S = 20e-12
KICK_EDGE_S = 10e-12
KICK_WIDTH_S = 40e-12
SETTLE_S = 3e-9
WINDOW_S = 2e-9
# The trapezoidal rule reads an oscillator's frequency low by (2 pi f h)^2 / 12 at a step h. At 10 ps
# the all-on code read 14 MHz low, and 2 ps keeps the error below one LSB step at f_low.
MAX_STEP_S = 2e-12
FREQUENCY_DRIFT_LIMIT = 1e-4
MIN_PERIODS = 6

# driven run
SETTLE_PERIODS = 1
WINDOW_PERIODS = 2
POINTS_PER_PERIOD = 40
DRIVE_SETTLE_SHARE = 0.02

INDUCTANCE_TOLERANCE = 0.10
FIGURES = ("f_low_ghz", "f_high_ghz", "lsb_cover", "fine_cover", "fine_lsb_khz")
DRIVEN_NAMES = ["outp", "outn", "ip", "in"]
TOTAL_TIME = re.compile(r"^\s*Total analysis time \(seconds\)\s*=\s*(\S+)", re.MULTILINE)


# codes

def checked_code(code) -> tuple:
    try:
        msb, lsb, fine = (int(value) for value in code)
    except (TypeError, ValueError):
        raise InputError(f"a code is three whole numbers (MSB, LSB, FINE), not {code!r}") from None
    for value, bits, bank in ((msb, MSB_BITS, "MSB"), (lsb, LSB_BITS, "LSB"), (fine, FINE_BITS, "FINE")):
        if not 0 <= value < 2 ** bits:
            raise InputError(f"{bank} {value} lies outside 0 to {2 ** bits - 1}")
    return msb, lsb, fine


def code_name(code) -> str:
    msb, lsb, fine = checked_code(code)
    return f"m{msb}_l{lsb}_f{fine}"


def bit_levels(code) -> list:
    msb, lsb, fine = checked_code(code)
    return ([(f"MSB{k}", msb >> k & 1) for k in range(MSB_BITS)]
            + [(f"LSB{k}", lsb >> k & 1) for k in range(LSB_BITS)]
            + [(f"FINE{k}", fine >> k & 1) for k in range(FINE_BITS)])


def driven_codes() -> list:
    codes = [ALL_ON, ALL_OFF, ZERO]
    for carry in CARRIES:
        codes += [(carry, 0, 0), (carry + 1, 0, 0)]
    for carry in CARRIES:
        codes += [(0, carry, 0), (0, carry + 1, 0)]
    codes += [(0, LSB_FULL, 0), (0, 0, FINE_SPAN[0]), (0, 0, FINE_SPAN[1])]
    return list(dict.fromkeys(codes))


# free-running runs

def rising_crossings(time, signal, start: float) -> np.ndarray:
    time, signal = checked_waveform(time, signal)
    index = np.flatnonzero((signal[:-1] < 0) & (signal[1:] >= 0) & (time[:-1] >= start))
    share = -signal[index] / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def frequency_and_drift(crossings) -> tuple:
    """Mean frequency over the crossings, and the change of frequency from their first half to their last."""
    periods = np.diff(np.asarray(crossings, dtype=float))
    if periods.size < MIN_PERIODS:
        raise InputError(f"the window holds {periods.size} whole periods, fewer than {MIN_PERIODS}")
    if not np.all(periods > 0):
        raise InputError("the crossings do not increase")
    half = periods.size // 2
    drift = float(np.mean(periods[:half]) / np.mean(periods[-half:]) - 1)
    return float(periods.size / (crossings[-1] - crossings[0])), drift


def free_figures(time, outp, outn, window_s: float = WINDOW_S, kick_at: float = KICK_AT_S) -> dict:
    time, outp = checked_waveform(time, outp)
    _, outn = checked_waveform(time, outn)
    differential = outp - outn
    window_start = time[-1] - window_s
    envelope = envelope_figures(time, differential, kick_at, window_start)
    figures = {"f0_ghz": 0.0, "amplitude_v": 0.0, "common_mode_v": 0.0, "envelope_drift": envelope["drift"],
               "frequency_drift": math.inf, "oscillates": envelope["oscillates"]}
    if not envelope["oscillates"]:
        return figures
    frequency, drift = frequency_and_drift(rising_crossings(time, differential, window_start))
    periods = int(math.floor(window_s * frequency))
    figures.update({
        "f0_ghz": 1e-9 * frequency,
        "amplitude_v": abs(phasor(time, differential, frequency, periods)),
        "common_mode_v": window_average(time, (outp + outn) / 2, window_start),
        "frequency_drift": drift,
    })
    return figures


def free_problems(label: str, figures: dict) -> list:
    if not figures["oscillates"]:
        return [f"{label}: the tank does not oscillate in the window"]
    found = []
    if not abs(figures["envelope_drift"]) <= SETTLE_DRIFT_LIMIT:
        found.append(f"{label}: the envelope moves by {100 * figures['envelope_drift']:.3g} % over the window, "
                     f"more than {100 * SETTLE_DRIFT_LIMIT:g} %, so the run has not settled")
    if not abs(figures["frequency_drift"]) <= FREQUENCY_DRIFT_LIMIT:
        found.append(f"{label}: the frequency moves by {figures['frequency_drift']:.3g} of itself over the "
                     f"window, more than {FREQUENCY_DRIFT_LIMIT:g}, so f0 has not settled")
    return found


# logs and decks

def read_usages(log: Path, count: int) -> list:
    """Timepoints and CPU time (operating point and transient) of each of count analyses in one log,
    which ngspice gives as running totals."""
    log = Path(log)
    if not log.is_file():
        raise SimulationError(f"ngspice log {log} is missing")
    text = log.read_text(errors="replace")
    series = {}
    for key, pattern in (("timepoints", RUSAGE_FIELDS["timepoints"]), ("cpu_s", TOTAL_TIME)):
        try:
            totals = [float(match.group(1)) for match in pattern.finditer(text)]
        except ValueError as error:
            raise InputError(f"log {log} gives {key} that is not a number: {error}") from None
        if len(totals) != count:
            raise InputError(f"log {log} has {len(totals)} lines for {key} where {count} analyses ran")
        steps = np.diff([0.0, *totals])
        if not (np.all(np.isfinite(steps)) and np.all(steps >= 0)):
            raise InputError(f"log {log} gives running totals of {key} that do not grow: {totals}")
        series[key] = steps
    if not np.all(series["timepoints"] >= 1):
        raise InputError(f"log {log} counts an analysis without timepoints")
    return [{"timepoints": int(points), "cpu_s": float(seconds)}
            for points, seconds in zip(series["timepoints"], series["cpu_s"])]


def render(template: str, settings: dict) -> str:
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return environment.get_template(template).render(**settings)


def fresh(paths: list) -> None:
    for path in paths:
        Path(path).unlink(missing_ok=True)


def run_free(label: str, code, setup: dict) -> dict:
    folder = setup["folder"]
    deck, data, log = folder / f"{label}.spice", folder / f"{label}.dat", folder / f"{label}.log"
    deck.write_text(render("bench_tune_osc.j2", {
        "label": label,
        "code": checked_code(code),
        "header": setup["header"],
        "netlists": setup["includes"],
        "ibias": f"{IBIAS_A:g}",
        "levels": bit_levels(code),
        "kick": f"{KICK_A[label]:g}",
        "kick_at": f"{KICK_AT_S:g}",
        "edge": f"{KICK_EDGE_S:g}",
        "width": f"{KICK_WIDTH_S:g}",
        "connections": setup["connections"],
        "load": LOAD,
        "options": OPTIONS,
        "step": f"{MAX_STEP_S:g}",
        "stop": f"{KICK_AT_S + SETTLE_S + WINDOW_S:g}",
        "data": data.name,
    }))
    fresh([data, log])
    run_ngspice(deck, log, setup["environment"])
    waves = read_wrdata(data, ["outp", "outn"])
    usage = read_usages(log, 1)[0]
    return {"code": checked_code(code), **free_figures(waves["time"], waves["outp"], waves["outn"]), **usage}


# driven run

def drive_of(on: dict, off: dict) -> dict:
    for label, run in (("all_on", on), ("all_off", off)):
        if not (run["oscillates"] and run["f0_ghz"] > 0 and run["amplitude_v"] > 0):
            raise InputError(f"the {label} run gives no oscillation to drive the banks with")
    return {"frequency": 1e9 * math.sqrt(on["f0_ghz"] * off["f0_ghz"]),
            "amplitude": (on["amplitude_v"] + off["amplitude_v"]) / 4,
            "common_mode": (on["common_mode_v"] + off["common_mode_v"]) / 2}


def ending_at(waves: dict, end: float) -> dict:
    """The waveforms cut at end, with a point interpolated there."""
    time = waves["time"]
    if not time[0] < end <= time[-1]:
        raise InputError(f"a window ending at {end:g} s lies outside the run from {time[0]:g} to {time[-1]:g} s")
    keep = time < end
    cut = {"time": np.append(time[keep], end)}
    for name in DRIVEN_NAMES:
        cut[name] = np.append(waves[name][keep], np.interp(end, time, waves[name]))
    return cut


def segment_admittance(waves: dict, frequency: float, end: float, periods: int) -> dict:
    cut = ending_at(waves, end)
    return differential_admittance(cut["time"], cut["outp"], cut["outn"], cut["ip"], cut["in"],
                                   frequency, periods)


def code_admittance(waves: dict, frequency: float) -> dict:
    missing = [name for name in ["time", *DRIVEN_NAMES] if name not in waves]
    if missing:
        raise InputError(f"the driven run saved no {', '.join(missing)}")
    for name in DRIVEN_NAMES:
        checked_waveform(waves["time"], waves[name])
    period = 1.0 / frequency
    end = waves["time"][-1]
    whole = segment_admittance(waves, frequency, end, WINDOW_PERIODS)
    return {"capacitance": whole["capacitance"], "conductance": whole["conductance"],
            "amplitude": whole["amplitude"],
            "last": segment_admittance(waves, frequency, end, 1)["capacitance"],
            "previous": segment_admittance(waves, frequency, end - period, 1)["capacitance"]}


def run_driven(codes: list, drive: dict, setup: dict) -> dict:
    folder = setup["folder"]
    period = 1.0 / drive["frequency"]
    runs = [{"code": checked_code(code), "name": code_name(code), "levels": bit_levels(code),
             "data": f"driven_{code_name(code)}.dat"} for code in codes]
    deck, log = folder / "driven.spice", folder / "driven.log"
    deck.write_text(render("bench_tune_driven.j2", {
        "runs": runs,
        "header": setup["header"],
        "netlists": setup["includes"],
        "ibias": f"{IBIAS_A:g}",
        "common_mode": f"{drive['common_mode']:.6g}",
        "amplitude": f"{drive['amplitude']:.6g}",
        "frequency": f"{drive['frequency']:.6g}",
        "connections": setup["connections"],
        "load": LOAD,
        "options": OPTIONS,
        "step": f"{period / POINTS_PER_PERIOD:.6g}",
        "stop": f"{period * (SETTLE_PERIODS + WINDOW_PERIODS):.6g}",
    }))
    fresh([log] + [folder / run["data"] for run in runs])
    run_ngspice(deck, log, setup["environment"])
    usages = read_usages(log, len(runs))
    # the drive's frequency as ngspice read it from the deck
    frequency = float(f"{drive['frequency']:.6g}")
    results = {}
    for run, usage in zip(runs, usages):
        waves = read_wrdata(folder / run["data"], DRIVEN_NAMES)
        results[run["code"]] = {**code_admittance(waves, frequency), **usage}
    return results


def settle_problems(results: dict) -> tuple:
    """The largest change, in its own share, of any measured step of capacitance between the last two
    periods of the drive, and the problems of the steps that change by more than DRIVE_SETTLE_SHARE."""
    moves = {}
    for low, high in [*step_pairs(), (ALL_OFF, ALL_ON)]:
        for code in (low, high):
            if code not in results:
                raise InputError(f"the driven run holds no code {code_name(code)}")
        step = results[high]["capacitance"] - results[low]["capacitance"]
        move = ((results[high]["last"] - results[low]["last"])
                - (results[high]["previous"] - results[low]["previous"]))
        moves[(low, high)] = abs(move / step) if step else math.inf
    found = [f"the step from {code_name(low)} to {code_name(high)} changes by {100 * share:.3g} % of itself "
             f"between the last two periods of the drive, more than {100 * DRIVE_SETTLE_SHARE:g} %"
             for (low, high), share in moves.items() if not share <= DRIVE_SETTLE_SHARE]
    return max(moves.values()), found


# calibration and figures

def tank_inductance(path: Path = TANK_FILE) -> float:
    return 2 * wheeler_inductance(load_design(path)["spiral"])


def calibrate(f_low: float, f_high: float, c_on: float, c_off: float) -> dict:
    """L and C0 from 1/(2 pi f)^2 = L (C0 + C) at the two end codes."""
    for name, value in (("f_low", f_low), ("f_high", f_high), ("C(all on)", c_on), ("C(all off)", c_off)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise InputError(f"{name} is not a number: {value!r}")
    if not (f_low > 0 and f_high > 0):
        raise InputError(f"the end frequencies {f_low:g} and {f_high:g} Hz must be positive")
    if c_on == c_off:
        raise InputError("the two end codes hold the same capacitance, which gives no inductance")
    low = 1 / (2 * math.pi * f_low) ** 2
    high = 1 / (2 * math.pi * f_high) ** 2
    inductance = (low - high) / (c_on - c_off)
    return {"inductance": inductance, "fixed": low / inductance - c_on}


def calibration_problems(calibration: dict, tank: float) -> list:
    found = []
    if not calibration["inductance"] > 0:
        found.append(f"the calibration gives L = {1e9 * calibration['inductance']:.4g} nH, not positive")
    if not calibration["fixed"] > 0:
        found.append(f"the calibration gives C0 = {1e15 * calibration['fixed']:.4g} fF, not positive")
    ratio = calibration["inductance"] / tank
    if not abs(ratio - 1) <= INDUCTANCE_TOLERANCE:
        found.append(f"the calibration gives L = {1e9 * calibration['inductance']:.4g} nH, {ratio:.3g} times the "
                     f"tank's {1e9 * tank:.4g} nH, outside {100 * INDUCTANCE_TOLERANCE:g} %")
    return found


def frequency_of(capacitance: float, calibration: dict) -> float:
    total = calibration["fixed"] + capacitance
    if not (calibration["inductance"] > 0 and total > 0):
        raise InputError(f"L = {calibration['inductance']:.4g} H and C0 + C = {total:.4g} F give no frequency")
    return 1 / (2 * math.pi * math.sqrt(calibration["inductance"] * total))


def step_pairs() -> list:
    """Every step against code that the bench measures, from the lower code to the higher."""
    pairs = [((carry, 0, 0), (carry + 1, 0, 0)) for carry in CARRIES]
    pairs += [((0, carry, 0), (0, carry + 1, 0)) for carry in CARRIES]
    pairs += [(ZERO, (0, 0, FINE_SPAN[0])), ((0, 0, FINE_SPAN[0]), (0, 0, FINE_SPAN[1])),
              ((0, 0, FINE_SPAN[1]), (0, 0, FINE_FULL)), (ZERO, (0, LSB_FULL, 0))]
    return pairs


def steps_of(frequencies: dict) -> dict:
    steps = {}
    for low, high in step_pairs():
        for code in (low, high):
            if code not in frequencies:
                raise InputError(f"no frequency at {code_name(code)}")
        steps[(low, high)] = frequencies[high] - frequencies[low]
    return steps


def step_problems(steps: dict) -> list:
    return [f"the step from {code_name(low)} to {code_name(high)} is {1e-6 * step:+.4g} MHz; a high bit adds "
            f"capacitance, so every step must lower the frequency"
            for (low, high), step in steps.items() if not step < 0]


def lsb_covers(capacitances: dict, calibration: dict) -> dict:
    """Span of the LSB bank against the MSB step that it bridges, at each MSB carry. The LSB bank's
    capacitance is measured at MSB 0 and added at MSB m."""
    span = capacitances[(0, LSB_FULL, 0)] - capacitances[ZERO]
    covers = {}
    for carry in CARRIES:
        below, above = capacitances[(carry, 0, 0)], capacitances[(carry + 1, 0, 0)]
        start = frequency_of(below, calibration)
        span_hz = frequency_of(below + span, calibration) - start
        step_hz = frequency_of(above, calibration) - start
        if not (span_hz < 0 and step_hz < 0):
            raise InputError(f"at MSB {carry} the LSB span ({1e-6 * span_hz:+.4g} MHz) or the MSB step "
                             f"({1e-6 * step_hz:+.4g} MHz) does not lower the frequency")
        covers[carry] = {"span_hz": span_hz, "step_hz": step_hz, "cover": span_hz / step_hz}
    return covers


def smallest_cover(covers: dict) -> float:
    if not covers:
        raise InputError("no MSB carry to take the smallest cover of")
    return min(entry["cover"] for entry in covers.values())


def largest_lsb_step(steps: dict) -> float:
    """The largest LSB step at the carries, as a positive number of hertz."""
    found = [-steps[((0, carry, 0), (0, carry + 1, 0))] for carry in CARRIES
             if ((0, carry, 0), (0, carry + 1, 0)) in steps]
    if not found:
        raise InputError("no LSB step to take the largest of")
    return max(found)


def tune_figures(f_low: float, f_high: float, capacitances: dict, calibration: dict) -> dict:
    frequencies = {code: frequency_of(value, calibration) for code, value in capacitances.items()}
    steps = steps_of(frequencies)
    found = step_problems(steps)
    figures = {"f_low_ghz": 1e-9 * f_low, "f_high_ghz": 1e-9 * f_high}
    covers = {}
    if not found:
        covers = lsb_covers(capacitances, calibration)
        fine_span = frequencies[(0, 0, FINE_SPAN[0])] - frequencies[(0, 0, FINE_SPAN[1])]
        figures.update({
            "lsb_cover": smallest_cover(covers),
            "fine_cover": fine_span / largest_lsb_step(steps),
            "fine_lsb_khz": 1e-3 * (frequencies[ZERO] - frequencies[(0, 0, FINE_FULL)]) / FINE_FULL,
        })
    return {"figures": figures, "frequencies": frequencies, "steps": steps, "covers": covers, "problems": found}


def limits_of(spec: dict) -> dict:
    limits = {}
    for name, row in spec["rows"].items():
        bench, _, figure = row["figure"].partition(".")
        if bench != "tune" or row.get("stretch"):
            continue
        if figure not in FIGURES:
            raise InputError(f"row {name} names tune.{figure}, which the tune bench does not give")
        limits[figure] = {"row": name, "min": row.get("min"), "max": row.get("max")}
    missing = [figure for figure in FIGURES if figure not in limits]
    if missing:
        raise InputError(f"the specification has no row for tune.{', tune.'.join(missing)}")
    return limits


def judged(figures: dict, limits: dict) -> list:
    """Problems of the figures that the bench gives; a figure held back by a step error is already one."""
    return problems_of(figures, {name: limit for name, limit in limits.items() if name in figures})


# mid code

def mid_check(direct: dict, frequencies: dict) -> dict:
    below, code = (MID[0] - 1, 0, 0), MID
    step = frequencies[code] - frequencies[below]
    calibrated = frequencies[code]
    error = (1e9 * direct["f0_ghz"] - calibrated) / abs(step)
    return {"mid_calibrated_ghz": 1e-9 * calibrated,
            "mid_msb_step_mhz": 1e-6 * step, "mid_error_msb_steps": error}


def mid_problems(check: dict) -> list:
    if not abs(check["mid_error_msb_steps"]) <= 0.5:
        return [f"{code_name(MID)} runs {check['mid_error_msb_steps']:+.3g} MSB steps away from the calibration's "
                f"{check['mid_calibrated_ghz']:.5g} GHz, more than 0.5"]
    return []


# runs

def bench_setup(header: Path, netlists: list, folder: Path, environment: dict | None) -> dict:
    header, folder = Path(header).resolve(), Path(folder)
    if not header.is_file():
        raise InputError(f"corner header {header} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    subcircuits = read_subcircuits(list(netlists))
    if CELL not in subcircuits:
        raise InputError(f"no subcircuit {CELL} in {', '.join(str(path) for path in netlists)}")
    includes = list(netlists)
    if not INDUCTOR_MODEL.is_file():
        raise InputError(f"the inductor model {INDUCTOR_MODEL} is missing")
    if not holds_inductor_model([header, *netlists]):
        includes = [INDUCTOR_MODEL.resolve()] + includes
    return {"header": header, "includes": includes, "folder": folder, "environment": environment,
            "connections": connections(subcircuits[CELL]["ports"])}


def measure(header: Path, netlists: list, folder: Path, environment: dict | None = None, mid: bool = False,
            jobs: int = 1, spec_file: Path | None = None) -> dict:
    if jobs < 1:
        raise InputError(f"--jobs must be at least 1, not {jobs}")
    limits = limits_of(load_spec(spec_file) if spec_file else load_spec())
    tank = tank_inductance()
    setup = bench_setup(header, netlists, folder, environment)

    # end codes and the mid code each on one ngspice, then the driven run at the end codes' drive
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        free = {label: pool.submit(run_free, label, code, setup) for label, code in END_CODES.items()}
        if mid:
            free["mid"] = pool.submit(run_free, "mid", MID, setup)
        ends = {label: free[label].result() for label in END_CODES}
        problems = [problem for label, run in ends.items() for problem in free_problems(label, run)]
        result = {"ends": ends, "problems": problems}
        if not problems:
            drive = drive_of(ends["all_on"], ends["all_off"])
            driven = pool.submit(run_driven, driven_codes(), drive, setup).result()
            result.update(drive=drive, driven=driven)
        if mid:
            result["mid"] = free["mid"].result()
            problems += free_problems("mid", result["mid"])
    if "driven" not in result:
        return result

    settle, found = settle_problems(result["driven"])
    problems += found
    capacitances = {code: run["capacitance"] for code, run in result["driven"].items()}
    f_low, f_high = (1e9 * ends[label]["f0_ghz"] for label in END_CODES)
    calibration = calibrate(f_low, f_high, capacitances[ALL_ON], capacitances[ALL_OFF])
    calibration["ratio"] = calibration["inductance"] / tank
    result.update(settle=settle, calibration=calibration)
    found = calibration_problems(calibration, tank)
    problems += found
    if found:
        return result

    tune = tune_figures(f_low, f_high, capacitances, calibration)
    problems += tune["problems"]
    result["tune"] = tune
    result["misses"] = judged(tune["figures"], limits)
    if mid and result["mid"]["oscillates"] and not tune["problems"]:
        result["mid_check"] = mid_check(result["mid"], tune["frequencies"])
        problems += mid_problems(result["mid_check"])
    return result


def figure_lines(result: dict) -> list:
    lines = []
    tune = result.get("tune")
    if tune:
        lines += [(name, tune["figures"][name]) for name in FIGURES if name in tune["figures"]]
    if "calibration" in result:
        calibration = result["calibration"]
        lines += [("inductance_nh", 1e9 * calibration["inductance"]), ("inductance_ratio", calibration["ratio"]),
                  ("fixed_ff", 1e15 * calibration["fixed"])]
    if "drive" in result:
        drive = result["drive"]
        lines += [("drive_ghz", 1e-9 * drive["frequency"]), ("drive_amplitude_v", drive["amplitude"]),
                  ("drive_common_mode_v", drive["common_mode"])]
    runs = dict(result["ends"])
    if "mid" in result:
        runs["mid"] = result["mid"]
    for label, run in runs.items():
        lines += [(f"{label}_{name}", run[name]) for name in
                  ("f0_ghz", "amplitude_v", "common_mode_v", "envelope_drift", "frequency_drift", "timepoints",
                   "cpu_s")]
    driven = result.get("driven", {})
    for code, run in driven.items():
        lines.append((f"c_{code_name(code)}_ff", 1e15 * run["capacitance"]))
        if tune:
            lines.append((f"f_{code_name(code)}_ghz", 1e-9 * tune["frequencies"][code]))
    if tune:
        for (low, high), step in tune["steps"].items():
            lines.append((f"step_{code_name(low)}_to_{code_name(high)}_mhz", 1e-6 * step))
        for carry, cover in tune["covers"].items():
            lines += [(f"lsb_span_at_msb{carry}_mhz", 1e-6 * cover["span_hz"]),
                      (f"lsb_cover_at_msb{carry}", cover["cover"])]
    if driven:
        lines += [("driven_settle", result["settle"]),
                  ("driven_timepoints", sum(run["timepoints"] for run in driven.values())),
                  ("driven_cpu_s", sum(run["cpu_s"] for run in driven.values()))]
    if "mid_check" in result:
        lines += list(result["mid_check"].items())
    every = list(runs.values()) + list(driven.values())
    lines += [("timepoints", sum(run["timepoints"] for run in every)),
              ("cpu_s", sum(run["cpu_s"] for run in every))]
    return lines


def record_of(result: dict) -> dict:
    record = {"ends": result["ends"], "problems": result["problems"], "misses": result.get("misses", [])}
    for key in ("drive", "calibration", "settle", "mid", "mid_check"):
        if key in result:
            record[key] = result[key]
    if "driven" in result:
        record["driven"] = {code_name(code): run for code, run in result["driven"].items()}
    if "tune" in result:
        tune = result["tune"]
        record["figures"] = tune["figures"]
        record["frequencies"] = {code_name(code): value for code, value in tune["frequencies"].items()}
        record["steps"] = {f"{code_name(low)} to {code_name(high)}": step
                           for (low, high), step in tune["steps"].items()}
        record["covers"] = {str(carry): cover for carry, cover in tune["covers"].items()}
    return record


# table over corners

def corner_table(names: list, runs: Path) -> dict:
    rows = {}
    for name in names:
        path = Path(runs) / name / "figures.json"
        if not path.is_file():
            raise InputError(f"no tune run at {name}: {path} is missing")
        try:
            record = json.loads(path.read_text())
            every = [*record["ends"].values(), *record.get("driven", {}).values()]
            if "mid" in record:
                every.append(record["mid"])
            rows[name] = {**{figure: record.get("figures", {}).get(figure) for figure in FIGURES},
                          "inductance_nh": 1e9 * record["calibration"]["inductance"] if "calibration" in record
                          else None,
                          "timepoints": sum(run["timepoints"] for run in every),
                          "cpu_s": sum(run["cpu_s"] for run in every),
                          "problems": len(record["problems"])}
        except (json.JSONDecodeError, KeyError, TypeError, AttributeError) as error:
            raise InputError(f"{path} does not hold a tune record: {error!r}") from None
    return rows


def table_main(argv) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m rosctank.tunebench table")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--runs", default=str(ROOT / "build" / "tune"))
    args = parser.parse_args(argv)
    try:
        rows = corner_table(args.corners, Path(args.runs))
    except RosctankError as error:
        return exit_status(error)
    names = [*FIGURES, "inductance_nh", "timepoints", "cpu_s", "problems"]
    print("corner " + " ".join(names))
    for corner, row in rows.items():
        print(corner + " " + " ".join("none" if row[name] is None else f"{row[name]:.5g}" for name in names))
    return 0


def children_cpu() -> float:
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None) -> int:
    arguments = list(sys.argv[1:] if argv is None else argv)
    if arguments[:1] == ["table"]:
        return table_main(arguments[1:])

    parser = argparse.ArgumentParser(prog="python3 -m rosctank.tunebench")
    parser.add_argument("--corner", help="run outside signoff at this corner or crossing of spec.yaml")
    parser.add_argument("--netlist", help="netlist holding dco_core and its cells (default: the schematics)")
    parser.add_argument("--dir", help="run folder (default: build/tune/CORNER)")
    parser.add_argument("--mid", action="store_true", help="also run MSB 16 directly against the calibration")
    parser.add_argument("-j", "--jobs", type=int, default=1, help="ngspice runs at once")
    args = parser.parse_args(arguments)

    try:
        run = run_setup(args.corner, args.dir, ROOT / "build" / "tune" / str(args.corner))
        netlists = netlist_files(run["netlist"], args.netlist)
        before = children_cpu()
        result = measure(run["header"], netlists, run["folder"], run["environment"], args.mid, args.jobs)
        spent = children_cpu() - before
    except RosctankError as error:
        return exit_status(error)

    for name, value in figure_lines(result) + [("process_cpu_s", spent)]:
        print(f"{name} = {value:.6g}")
    record = {"cell": CELL, "netlists": [str(path) for path in netlists], **run["where"], **record_of(result),
              "process_cpu_s": spent}
    (Path(run["folder"]) / "figures.json").write_text(json.dumps(record, indent=1, sort_keys=True, default=str) + "\n")
    # Under signoff a missed limit is signoff's to judge, and a non-zero exit would void the run.
    under_signoff = run["netlist"] is not None and args.netlist is None
    for problem in result["problems"]:
        print(f"error: {problem}", file=sys.stderr)
    for miss in result.get("misses", []):
        print(f"{'note' if under_signoff else 'error'}: {miss}", file=sys.stderr)
    return exit_code(result, under_signoff)


def exit_code(result: dict, under_signoff: bool) -> int:
    if result["problems"]:
        return 1
    return 0 if under_signoff or not result.get("misses") else 1


if __name__ == "__main__":
    sys.exit(main())
