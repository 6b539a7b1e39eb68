import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from . import ROOT
from .driven import checked_waveform, read_rusage, read_wrdata, run_ngspice
from .errors import InputError, RosctankError, exit_status
from .flatten import GROUND, read_subcircuits
from .oscbench import problems_of
from .spec import load_spec
from .tunebench import children_cpu, fresh, render, segment_admittance
from .unitbench import corner_header, run_setup

CELL = "fine_bank"
UNIT = "fine_unit"
BITS = 8
FULL = 2 ** BITS - 1
PORTS = ("P", "N", *(f"FINE{k}" for k in range(BITS)), "VDD", "VSS")
SCHEMATICS = ROOT / "build" / "schematic"
FIGURES = ("step_min_lsb", "step_max_lsb")
WAVE_NAMES = ["outp", "outn", "ip", "in"]

# The drive is the oscillator at the long form's mid code (MSB 16, LSB 16, FINE 128) at typ on the
# dco_core schematic, 1.669 Vpp of OUTP minus OUTN at 5.579 GHz (make osc-mid), on the joint that the
# short form measured at typ, 0.952 V (signoff sim signoff/dco.toml osc --schematic).
DRIVE_SWING_VPP = 1.669
DRIVE_FREQUENCY_HZ = 5.579e9
DRIVE_COMMON_MODE_V = 0.952

WINDOW_CYCLES = 2
# Cycles of the drive before each code's window, by the highest bit that the step to the code changes,
# and before the first code. They leave every code within 0.01 mean steps of its settled capacitance
# at typ on the extracted bank (python3 -m rosctank.finebench --corner typ --hold 20 --netlist with
# the bank that signoff extracts, doc/fine_bench.rst). Bits 1 and 5 take one cycle more than that
# study gave, because under mismatch codes 2 and 32 came within 0.004 mean steps of SETTLE_LIMIT_LSB.
START_CYCLES = 2
SETTLE_CYCLES = (1, 2, 2, 2, 2, 3, 2, 2)
RESIDUAL_LIMIT_LSB = 0.01
POINTS_PER_CYCLE = 32
EDGE_S = 20e-12
# The bits step a quarter cycle after the previous window ends, so that the steps that ngspice cuts
# short before an edge's breakpoint fall outside every window.
EDGE_DELAY_CYCLES = 0.25
OPTIONS = "reltol=1e-4"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SETTLE_LIMIT_LSB = 0.02


def drive(offset_v: float = 0.0) -> dict:
    return {"frequency": DRIVE_FREQUENCY_HZ, "amplitude": DRIVE_SWING_VPP / 4,
            "common_mode": DRIVE_COMMON_MODE_V + offset_v}


# codes and their schedule

def short_codes() -> list:
    found = {0, FULL}
    for bit in range(BITS):
        found |= {2 ** bit - 1, 2 ** bit}
    return sorted(found)


def sweep_codes() -> list:
    return list(range(FULL + 1))


def checked_codes(codes) -> list:
    codes = list(codes)
    if not codes:
        raise InputError("no code to run")
    for code in codes:
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= FULL:
            raise InputError(f"a fine code is a whole number from 0 to {FULL}, not {code!r}")
    if len(set(codes)) != len(codes):
        raise InputError(f"a code is run twice in {codes}")
    return codes


def highest_change(before: int, after: int) -> int:
    if before == after:
        raise InputError(f"code {after} follows itself")
    return (before ^ after).bit_length() - 1


def schedule(codes, frequency: float, hold: int | None = None) -> list:
    """Start and window end of each code, in time, in the order given; hold gives every code the same
    settling time."""
    codes = checked_codes(codes)
    if not frequency > 0:
        raise InputError(f"the drive's frequency must be positive, not {frequency!r}")
    if hold is not None and (isinstance(hold, bool) or not isinstance(hold, int) or hold < 1):
        raise InputError(f"a hold is a whole number of cycles, at least 1, not {hold!r}")
    period = 1.0 / frequency
    plan, cycles = [], 0
    for index, code in enumerate(codes):
        if hold is not None:
            settle = hold
        elif index == 0:
            settle = START_CYCLES
        else:
            settle = SETTLE_CYCLES[highest_change(codes[index - 1], code)]
        start = cycles
        cycles += settle + WINDOW_CYCLES
        plan.append({"code": code, "start": start * period, "settle_cycles": settle,
                     "edge": (start + EDGE_DELAY_CYCLES) * period if index else 0.0, "end": cycles * period})
    return plan


def bit_lines(plan: list, bit: int, edge: float = EDGE_S, per_line: int = 8) -> list:
    level = lambda code: "{vdd}" if code >> bit & 1 else "0"
    points = [f"0 {level(plan[0]['code'])}"]
    for before, after in zip(plan[:-1], plan[1:]):
        if (before["code"] ^ after["code"]) >> bit & 1:
            points += [f"{after['edge']:.9g} {level(before['code'])}",
                       f"{after['edge'] + edge:.9g} {level(after['code'])}"]
    return [" ".join(points[index:index + per_line]) for index in range(0, len(points), per_line)]


def code_text(codes: list) -> str:
    if codes == sweep_codes():
        return f"0 to {FULL} in order"
    return " ".join(str(code) for code in codes)


# the bank

def connections(ports: list) -> list:
    if [port.upper() for port in ports] != list(PORTS):
        raise InputError(f"{CELL} has ports {' '.join(ports)}, not {' '.join(PORTS)}")
    wired = {"P": "OUTP", "N": "OUTN", "VSS": GROUND}
    return [wired.get(port.upper(), port.upper()) for port in ports]


def netlist_files(signoff_netlist: Path | None, given: str | None) -> list:
    if given:
        return [Path(given).resolve()]
    if signoff_netlist is not None:
        return [Path(signoff_netlist).resolve()]
    return [(SCHEMATICS / f"{cell}.spice").resolve() for cell in (UNIT, CELL)]


def bank_connections(netlists: list) -> list:
    subcircuits = read_subcircuits(list(netlists))
    if CELL not in subcircuits:
        raise InputError(f"no subcircuit {CELL} in {', '.join(str(path) for path in netlists)}")
    return connections(subcircuits[CELL]["ports"])


# measurement

def code_admittances(waves: dict, frequency: float, plan: list) -> dict:
    missing = [name for name in ["time", *WAVE_NAMES] if name not in waves]
    if missing:
        raise InputError(f"the run saved no {', '.join(missing)}")
    for name in WAVE_NAMES:
        checked_waveform(waves["time"], waves[name])
    period = 1.0 / frequency
    found = {}
    for entry in plan:
        whole = segment_admittance(waves, frequency, entry["end"], WINDOW_CYCLES)
        found[entry["code"]] = {
            "capacitance": whole["capacitance"], "conductance": whole["conductance"],
            "amplitude": whole["amplitude"],
            "last": segment_admittance(waves, frequency, entry["end"], 1)["capacitance"],
            "previous": segment_admittance(waves, frequency, entry["end"] - period, 1)["capacitance"],
        }
    return found


def settling(waves: dict, frequency: float, plan: list, mean: float) -> dict:
    """For each code, the window's distance from the window that ends its hold, in mean steps, after
    each whole number of settling cycles, and the fewest cycles after which every later window lies
    within RESIDUAL_LIMIT_LSB of it."""
    if not mean > 0:
        raise InputError("the settling of a bank without a positive span cannot be counted in mean steps")
    period = 1.0 / frequency
    found = {}
    for entry in plan:
        last = segment_admittance(waves, frequency, entry["end"], WINDOW_CYCLES)["capacitance"]
        residuals = [(segment_admittance(waves, frequency, entry["start"] + (cycles + WINDOW_CYCLES) * period,
                                         WINDOW_CYCLES)["capacitance"] - last) / mean
                     for cycles in range(1, entry["settle_cycles"])]
        needed = entry["settle_cycles"]
        while needed > 1 and abs(residuals[needed - 2]) <= RESIDUAL_LIMIT_LSB:
            needed -= 1
        found[entry["code"]] = {"residuals": residuals, "needed": needed}
    return found


def mean_step(capacitances: dict) -> float:
    for code in (0, FULL):
        if code not in capacitances:
            raise InputError(f"no capacitance at code {code}")
    return (capacitances[FULL] - capacitances[0]) / FULL


def carry_steps(capacitances: dict) -> list:
    steps = []
    for bit in range(BITS):
        low, high = 2 ** bit - 1, 2 ** bit
        for code in (low, high):
            if code not in capacitances:
                raise InputError(f"no capacitance at code {code} for the step of bit {bit}")
        steps.append(capacitances[high] - capacitances[low])
    return steps


def step_figures(capacitances: dict) -> dict:
    """The eight carry steps, the mean step, and the least and greatest step in mean steps; a span
    that is not positive leaves no mean step to count in."""
    for code, value in capacitances.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise InputError(f"the capacitance at code {code} is not a number: {value!r}")
    steps = carry_steps(capacitances)
    mean = mean_step(capacitances)
    found = {"steps": steps, "mean": mean, "problems": [], "errors": []}
    if not mean > 0:
        found["problems"].append(f"C({FULL}) - C(0) is {1e15 * (capacitances[FULL] - capacitances[0]):.4g} fF; "
                                 f"a high bit adds capacitance, so the span must be positive")
        return found
    in_lsb = [step / mean for step in steps]
    found.update(lsb=in_lsb, step_min_lsb=min(in_lsb), step_max_lsb=max(in_lsb),
                 least_bit=int(np.argmin(in_lsb)), greatest_bit=int(np.argmax(in_lsb)))
    found["errors"] = [f"the step of bit {bit}, C({2 ** bit}) - C({2 ** bit - 1}), is {1e18 * step:.4g} aF "
                       f"({value:.4g} mean steps); a high bit adds capacitance, so every step must be positive"
                       for bit, (step, value) in enumerate(zip(steps, in_lsb)) if not step > 0]
    return found


def settle_of(results: dict, mean: float) -> tuple:
    """The largest change of any code's capacitance between the two cycles of its window, in mean
    steps, and the problems of the codes that change by more than SETTLE_LIMIT_LSB."""
    if not mean > 0:
        return math.inf, []
    changes = {code: abs(run["last"] - run["previous"]) / mean for code, run in results.items()}
    found = [f"code {code} changes by {value:.3g} mean steps between the two cycles of its window, more than "
             f"{SETTLE_LIMIT_LSB:g}, so its bits have not settled"
             for code, value in changes.items() if not value <= SETTLE_LIMIT_LSB]
    return max(changes.values()), found


def sweep_figures(capacitances: dict) -> dict:
    """Every step of the full sweep against its superposed value, the carry step of the lowest bit
    that the step sets, all in mean steps of the sweep."""
    missing = [code for code in sweep_codes() if code not in capacitances]
    if missing:
        raise InputError(f"the sweep holds no capacitance at {len(missing)} codes, first {missing[0]}")
    mean = mean_step(capacitances)
    if not mean > 0:
        raise InputError(f"the sweep's span C({FULL}) - C(0) is not positive")
    carries = carry_steps(capacitances)
    worst, worst_code, steps = 0.0, None, []
    for code in range(FULL):
        step = capacitances[code + 1] - capacitances[code]
        lowest_clear = ((code + 1) & ~code).bit_length() - 1
        steps.append(step / mean)
        error = abs(step - carries[lowest_clear]) / mean
        if worst_code is None or error > worst:
            worst, worst_code = error, code
    bits = [capacitances[2 ** bit] - capacitances[0] for bit in range(BITS)]
    sums = [abs(capacitances[code] - capacitances[0]
                - sum(bits[bit] for bit in range(BITS) if code >> bit & 1)) / mean for code in sweep_codes()]
    return {"sweep_step_min_lsb": min(steps), "sweep_step_max_lsb": max(steps),
            "superposition_step_lsb": worst, "superposition_step_code": worst_code,
            "superposition_code_lsb": max(sums), "superposition_code": int(np.argmax(sums))}


# limits

def limits_of(spec: dict) -> dict:
    limits, samples = {}, set()
    for name, row in spec["rows"].items():
        bench, _, figure = row["figure"].partition(".")
        if bench != "fine" or row.get("stretch"):
            continue
        if figure not in FIGURES:
            raise InputError(f"row {name} names fine.{figure}, which the fine bench does not give")
        limits[figure] = {"row": name, "min": row.get("min"), "max": row.get("max")}
        samples.add(row.get("samples"))
    missing = [figure for figure in FIGURES if figure not in limits]
    if missing:
        raise InputError(f"the specification has no row for fine.{', fine.'.join(missing)}")
    if len(samples) != 1:
        raise InputError(f"the fine rows do not share one sample count: {sorted(map(str, samples))}")
    count = samples.pop()
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise InputError(f"the fine rows' sample count is not a whole number: {count!r}")
    return {"figures": limits, "samples": count}


# runs

def checked_form(form: dict | None) -> dict:
    """The short form, or a long form's hold, drive offset and points a cycle."""
    form = {"sweep": False, "offset_v": 0.0, "hold": None, "points": POINTS_PER_CYCLE, **(form or {})}
    unknown = set(form) - {"sweep", "offset_v", "hold", "points"}
    if unknown:
        raise InputError(f"no setting {', '.join(sorted(unknown))} in the fine bench")
    points = form["points"]
    if isinstance(points, bool) or not isinstance(points, int) or points < 32:
        raise InputError(f"the points a cycle must be a whole number of at least 32, not {points!r}")
    offset = form["offset_v"]
    if isinstance(offset, bool) or not isinstance(offset, (int, float)) or not math.isfinite(offset):
        raise InputError(f"the common mode's offset must be a number of volts, not {offset!r}")
    return form


def run_bank(codes: list, header: Path, netlists: list, folder: Path, environment: dict | None,
             form: dict | None = None) -> dict:
    form = checked_form(form)
    header, folder = Path(header).resolve(), Path(folder)
    if not header.is_file():
        raise InputError(f"corner header {header} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    wiring = bank_connections(netlists)
    settings = drive(form["offset_v"])
    # the frequency as ngspice reads it from the deck
    frequency = float(f"{settings['frequency']:.6g}")
    plan = schedule(codes, frequency, form["hold"])
    period = 1.0 / frequency
    name = "sweep" if form["sweep"] else "fine"

    deck, data, log = folder / f"{name}.spice", folder / f"{name}.dat", folder / f"{name}.log"
    deck.write_text(render("bench_fine.j2", {
        "count": len(plan),
        "code_text": code_text([entry["code"] for entry in plan]),
        "header": header,
        "netlists": netlists,
        "common_mode": f"{settings['common_mode']:.6g}",
        "amplitude": f"{settings['amplitude']:.6g}",
        "frequency": f"{frequency:.6g}",
        "bits": [{"index": bit, "lines": bit_lines(plan, bit)} for bit in range(BITS)],
        "connections": wiring,
        "cell": CELL,
        "options": OPTIONS,
        "step": f"{period / form['points']:.6g}",
        # one step past the last window, which ngspice may otherwise end a rounding short of
        "stop": f"{plan[-1]['end'] + period / form['points']:.9g}",
        "data": data.name,
    }))
    fresh([data, log])
    run_ngspice(deck, log, environment)
    waves = read_wrdata(data, WAVE_NAMES)
    usage = read_rusage(log)
    return {"drive": settings, "plan": plan, "frequency": frequency, "waves": waves,
            "codes": code_admittances(waves, frequency, plan), "usage": usage}


def measure(header: Path, netlists: list, folder: Path, environment: dict | None = None, form: dict | None = None,
            spec_file: Path | None = None) -> dict:
    limits = limits_of(load_spec(spec_file) if spec_file else load_spec())
    form = checked_form(form)
    codes = sweep_codes() if form["sweep"] else short_codes()
    run = run_bank(codes, header, netlists, folder, environment, form)
    waves = run.pop("waves")
    capacitances = {code: entry["capacitance"] for code, entry in run["codes"].items()}
    steps = step_figures(capacitances)
    settle, unsettled = settle_of(run["codes"], steps["mean"])
    result = {**run, "steps": steps, "settle": settle, "problems": steps["problems"] + unsettled,
              "errors": steps["errors"], "misses": []}
    if "lsb" in steps:
        result["misses"] = problems_of({figure: steps[figure] for figure in FIGURES}, limits["figures"])
        if form["sweep"]:
            result["sweep"] = sweep_figures(capacitances)
        if form["hold"] is not None:
            result["settling"] = settling(waves, run["frequency"], run["plan"], steps["mean"])
    return result


def figure_lines(result: dict) -> list:
    steps = result["steps"]
    lines = [(name, steps[name]) for name in FIGURES if name in steps]
    lines += [(f"step{bit}_af", 1e18 * step) for bit, step in enumerate(steps["steps"])]
    if "lsb" in steps:
        lines += [(f"step{bit}_lsb", value) for bit, value in enumerate(steps["lsb"])]
    lines += [("mean_step_af", 1e18 * steps["mean"]),
              ("span_ff", 1e15 * FULL * steps["mean"]),
              ("c0_ff", 1e15 * result["codes"][0]["capacitance"])]
    lines += list(result.get("sweep", {}).items())
    lines += [(f"settle_{code}_cycles", entry["needed"]) for code, entry in result.get("settling", {}).items()]
    drive = result["drive"]
    lines += [("drive_ghz", 1e-9 * drive["frequency"]), ("drive_amplitude_v", drive["amplitude"]),
              ("drive_common_mode_v", drive["common_mode"]), ("settle_lsb", result["settle"]),
              ("cycles", round(result["plan"][-1]["end"] * drive["frequency"])),
              ("timepoints", result["usage"]["timepoints"]), ("cpu_s", result["usage"]["cpu_s"]),
              ("ms_per_point", result["usage"]["ms_per_point"])]
    return lines


def record_of(result: dict) -> dict:
    steps = result["steps"]
    return {"drive": result["drive"], "plan": result["plan"], "usage": result["usage"],
            "codes": {str(code): entry for code, entry in result["codes"].items()},
            "figures": {name: steps[name] for name in FIGURES if name in steps},
            "steps_af": [1e18 * step for step in steps["steps"]], "steps_lsb": steps.get("lsb"),
            "mean_step_af": 1e18 * steps["mean"], "settle_lsb": result["settle"],
            "sweep": result.get("sweep"),
            "settling": {str(code): entry for code, entry in result.get("settling", {}).items()},
            "problems": result["problems"], "errors": result["errors"],
            "misses": result["misses"]}


def process_header(process: str):
    """Header of a corner or crossing with its MOS process replaced, for the skewed corners."""
    if process not in PROCESSES:
        raise InputError(f"the MOS process is one of {', '.join(PROCESSES)}, not {process!r}")

    def header(name: str) -> str:
        lines = corner_header(name).splitlines()
        found = [index for index, line in enumerate(lines) if line.endswith(tuple(f" mos_{each}" for each in PROCESSES))]
        if len(found) != 1:
            raise InputError(f"the header of {name} has {len(found)} MOS process lines, not one")
        lines[found[0]] = lines[found[0]].rsplit(" ", 1)[0] + f" mos_{process}"
        lines[0] = f"{lines[0]}, MOS process {process}"
        return "\n".join(lines) + "\n"
    return header


def messages(result: dict, under_signoff: bool) -> list:
    lines = [f"error: {problem}" for problem in result["problems"]]
    return lines + [f"{'note' if under_signoff else 'error'}: {miss}" for miss in result["errors"] + result["misses"]]


def exit_code(result: dict, under_signoff: bool) -> int:
    if result["problems"]:
        return 1
    if under_signoff:
        return 0
    return 1 if result["errors"] or result["misses"] else 0


def main(argv=None) -> int:
    arguments = list(sys.argv[1:] if argv is None else argv)
    if arguments[:1] == ["samples"]:
        return samples_main(arguments[1:])

    parser = argparse.ArgumentParser(prog="python3 -m rosctank.finebench")
    parser.add_argument("--corner", help="run outside signoff at this corner or crossing of spec.yaml")
    parser.add_argument("--netlist", help="netlist holding fine_bank and fine_unit (default: the schematics)")
    parser.add_argument("--dir", help="run folder (default: build/fine/CORNER)")
    parser.add_argument("--sweep", action="store_true", help="run all 256 codes in one transient (long form)")
    parser.add_argument("--offset-mv", type=float, default=0.0, help="move the drive's common mode (long form)")
    parser.add_argument("--hold", type=int, help="settle every code this many cycles and print the cycles each "
                                                 "needs (long form)")
    parser.add_argument("--points", type=int, default=POINTS_PER_CYCLE,
                        help=f"maximum steps a cycle (default {POINTS_PER_CYCLE}; long form)")
    parser.add_argument("--process", choices=PROCESSES,
                        help="MOS process in place of the corner's own, for the sf and fs corners (long form)")
    args = parser.parse_args(arguments)
    if args.process and not args.corner:
        parser.error("--process needs --corner")

    try:
        form = checked_form({"sweep": args.sweep, "offset_v": 1e-3 * args.offset_mv, "hold": args.hold,
                             "points": args.points})
        label = "_".join([str(args.corner)] + ([Path(args.netlist).stem] if args.netlist else [])
                         + (["sweep"] if args.sweep else [])
                         + ([f"{args.offset_mv:+g}mv"] if args.offset_mv else [])
                         + ([f"hold{args.hold}"] if args.hold else [])
                         + ([f"points{args.points}"] if args.points != POINTS_PER_CYCLE else [])
                         + ([f"mos_{args.process}"] if args.process else []))
        header = process_header(args.process) if args.process else corner_header
        run = run_setup(args.corner, args.dir, ROOT / "build" / "fine" / label, header_text=header)
        netlists = netlist_files(run["netlist"], args.netlist)
        before = children_cpu()
        result = measure(run["header"], netlists, run["folder"], run["environment"], form)
        spent = children_cpu() - before
    except RosctankError as error:
        return exit_status(error)

    for name, value in figure_lines(result) + [("process_cpu_s", spent)]:
        print(f"{name} = {value:.6g}")
    record = {"cell": CELL, "netlists": [str(path) for path in netlists], **run["where"], **record_of(result),
              "process_cpu_s": spent}
    (Path(run["folder"]) / "figures.json").write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")

    # Under signoff a missed limit is signoff's to judge, and a non-zero exit or a line that starts with
    # "error:" would void the sample. A step that is not positive is printed as a figure too, and row
    # fine_step_min fails on it there, so both go out as notes.
    under_signoff = run["netlist"] is not None and args.netlist is None
    for line in messages(result, under_signoff):
        print(line, file=sys.stderr)
    return exit_code(result, under_signoff)


# samples of a signoff run

def sample_records(folder: Path) -> list:
    folder = Path(folder)
    if not folder.is_dir():
        raise InputError(f"sample folder {folder} is missing")
    records = []
    for path in sorted(folder.rglob("figures.json")):
        try:
            record = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise InputError(f"{path} does not parse: {error}") from None
        if not isinstance(record, dict) or record.get("cell") != CELL:
            continue
        figures, steps = record.get("figures"), record.get("steps_lsb")
        seed = record.get("seed")
        if seed in (None, ""):
            raise InputError(f"{path} was run without a mismatch seed")
        if (not isinstance(figures, dict) or any(not isinstance(figures.get(name), (int, float)) for name in FIGURES)
                or not isinstance(steps, list) or len(steps) != BITS):
            raise InputError(f"{path} holds no step figures")
        records.append({"seed": int(seed), "path": str(path), "steps_lsb": [float(value) for value in steps],
                        **{name: float(figures[name]) for name in FIGURES},
                        "timepoints": record["usage"]["timepoints"], "cpu_s": record["usage"]["cpu_s"]})
    if not records:
        raise InputError(f"{folder} holds no fine bench record")
    seeds = [record["seed"] for record in records]
    if len(set(seeds)) != len(seeds):
        raise InputError(f"{folder} holds a seed twice: {sorted(seeds)}")
    return sorted(records, key=lambda record: record["seed"])


def sample_summary(records: list, limits: dict) -> dict:
    low = limits["figures"]["step_min_lsb"]["min"]
    high = limits["figures"]["step_max_lsb"]["max"]
    if len(records) != limits["samples"]:
        raise InputError(f"{len(records)} samples where the rows ask for {limits['samples']}")
    held = [record for record in records if record["step_min_lsb"] >= low and record["step_max_lsb"] <= high]
    steps = np.array([record["steps_lsb"] for record in records])
    return {"samples": len(records), "held": len(held), "low": low, "high": high,
            "step_min_lsb": min(record["step_min_lsb"] for record in records),
            "step_max_lsb": max(record["step_max_lsb"] for record in records),
            "step_mean_lsb": steps.mean(axis=0).tolist(),
            "step_sigma_lsb": steps.std(axis=0, ddof=1).tolist() if len(records) > 1 else [math.nan] * BITS,
            "timepoints": max(record["timepoints"] for record in records),
            "cpu_s": max(record["cpu_s"] for record in records)}


def samples_main(argv) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m rosctank.finebench samples")
    parser.add_argument("folder", help="signoff's output folder of the fine bench's samples")
    args = parser.parse_args(argv)
    try:
        records = sample_records(Path(args.folder))
        summary = sample_summary(records, limits_of(load_spec()))
    except RosctankError as error:
        return exit_status(error)
    print("seed step_min_lsb step_max_lsb " + " ".join(f"step{bit}_lsb" for bit in range(BITS)))
    for record in records:
        print(f"{record['seed']} {record['step_min_lsb']:.4f} {record['step_max_lsb']:.4f} "
              + " ".join(f"{value:.4f}" for value in record["steps_lsb"]))
    print("mean - - " + " ".join(f"{value:.4f}" for value in summary["step_mean_lsb"]))
    print("sigma - - " + " ".join(f"{value:.4f}" for value in summary["step_sigma_lsb"]))
    for name in ("samples", "held", "step_min_lsb", "step_max_lsb", "timepoints", "cpu_s"):
        print(f"{name} = {summary[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
