import argparse
import json
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import ROOT
from .errors import InputError, RosctankError, exit_status
from .regulator import CELL, REGULATOR_FILE, load_regulator
from .regulatorbench import pairings

CORNERS = ("typ", "slow", "fast")
CROSSINGS = ("slow_cold", "fast_hot_low", "slow_mos_fast_passives", "fast_mos_slow_passives")
RUNS = ROOT / "build" / CELL
TRIAL_RUNS = ROOT / "build" / f"{CELL}_trials"
TRIAL_FILES = ROOT / "design" / "trials"
OUT = ROOT / "doc" / "tap_regulator_figures.rst"

TRIALS = {
    "halved_copies": ("typ", "fast"),
    "two_stacked_sinks": ("typ", "fast", "slow_cold", "ss_wcs_m40", "fs_wcs_125"),
    "long_replica": ("typ", "slow_cold", "ss_bcs_125"),
    "compensation_0p20pf": ("typ", "fast", "slow_cold"),
    "compensation_0p27pf": ("typ", "fast", "slow_cold"),
    "ratio_2_output": ("typ", "fast"),
    "tail_10ua_ratio_4": ("typ", "fast"),
    "long_mirrors": ("typ", "fast"),
    "short_output_mirrors": ("typ", "fast", "slow_cold", "fs_wcs_125"),
}
TRIAL_COLUMNS = ("vtap_v", "vtap_min_v", "vtap_max_v", "dropout_v", "vreplica_v", "phase_margin_deg",
                 "overshoot_mv", "settle_ns", "noise_1mhz_nv", "idd_reg_ua")

COLUMNS = (
    ("vtap_v", "Joint at 1.5 mA (V)", 3),
    ("vtap_min_v", "Least (V)", 3),
    ("vtap_max_v", "Greatest (V)", 3),
    ("dropout_v", "VDD less joint at 2 mA (V)", 3),
    ("in_dropout", "Dropout", 0),
    ("vgate_v", "Pass gate (V)", 3),
    ("vreplica_v", "Replica (V)", 3),
    ("phase_margin_deg", "Phase margin (deg)", 1),
    ("unity_gain_mhz", "Unity gain (MHz)", 1),
    ("ripple_mv", "Ripple (mV)", 2),
    ("overshoot_mv", "Overshoot (mV)", 1),
    ("settle_ns", "Settling (ns)", 1),
    ("noise_1mhz_nv", "Noise (nV/rtHz)", 1),
    ("noise_bias_1mhz_nv", "From NBIAS (nV/rtHz)", 1),
    ("idd_reg_ua", "Own current (uA)", 0),
    ("hand_error_mv", "Joint less hand (mV)", 1),
)


def points() -> list:
    return list(CORNERS) + list(CROSSINGS) + pairings()


def run_point(name: str, folder: Path, trial: Path | None = None) -> dict:
    command = [sys.executable, "-m", "rosctank.regulatorbench", "--corner", name, "--dir", str(folder / name)]
    if trial is not None:
        command += ["--trial", str(trial)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return {"name": name if trial is None else f"{trial.stem} {name}", "status": result.returncode,
            "stderr": result.stderr.strip()}


def run_all(jobs: list, workers: int) -> list:
    if workers < 1:
        raise InputError(f"jobs must be at least 1, not {workers}")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: run_point(*job), jobs))


def read_point(folder: Path, name: str, trial: bool = False) -> dict:
    path = Path(folder) / name / "figures.json"
    if not path.is_file():
        raise InputError(f"no figures for {name}: {path} is missing")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise InputError(f"{path} does not parse: {error}") from None
    figures = record.get("figures") if isinstance(record, dict) else None
    if not isinstance(figures, dict):
        raise InputError(f"{path} holds no figures")
    if record.get("settings") and not trial:
        raise InputError(f"{path} was run with changed sizes {record['settings']}, not the design file's")
    if trial and not record.get("settings"):
        raise InputError(f"{path} is a trial run without changed sizes")
    return {"figures": figures, "problems": record.get("problems", [])}


def judge_windows(windows: list, runs: dict) -> list:
    if not isinstance(windows, list) or not windows:
        raise InputError("the design file has no windows for the joint")
    rows = []
    for window in windows:
        name = window.get("name")
        figure = window.get("figure")
        bounds = {key: window.get(key) for key in ("min", "max") if window.get(key) is not None}
        if not name or not figure or len(bounds) != 1 or not window.get("points"):
            raise InputError(f"window {window!r} needs a name, a figure, points and one of min or max")
        kind, bound = next(iter(bounds.items()))
        for point in window["points"]:
            if point not in runs:
                raise InputError(f"window {name} names {point}, which has no run")
            value = runs[point]["figures"].get(figure)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise InputError(f"{point} has no figure {figure} for window {name}")
            met = value >= bound if kind == "min" else value <= bound
            margin = value - bound if kind == "min" else bound - value
            rows.append({"window": name, "point": point, "figure": figure, "value": value,
                         "bound": f"{'>=' if kind == 'min' else '<='} {bound:g}", "margin_mv": 1e3 * margin,
                         "met": met})
    return rows


def number(value, digits: int) -> str:
    if value is None:
        return "--"
    return f"{value:.{digits}f}"


def table(title: str, header: list, rows: list) -> list:
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return lines + [""]


def figure_rows(names: list, runs: dict, columns: tuple) -> list:
    return [[name] + [number(runs[name]["figures"].get(key), digits) for key, _, digits in columns]
            for name in names]


def trial_rows(runs: dict, trials: dict) -> list:
    titles = {key: (title, digits) for key, title, digits in COLUMNS}
    rows = []
    for trial, points_of in trials.items():
        for point in TRIALS[trial]:
            for name, figures in (("design file", runs[point]["figures"]), (trial, points_of[point]["figures"])):
                rows.append([name, point] + [number(figures.get(key), titles[key][1]) for key in TRIAL_COLUMNS])
    return rows


def render(runs: dict, windows: list, command: str, trials: dict | None = None) -> str:
    short = tuple(column for column in COLUMNS if column[0] in (
        "vtap_v", "vtap_min_v", "vtap_max_v", "in_dropout", "phase_margin_deg", "overshoot_mv", "settle_ns",
        "noise_1mhz_nv", "idd_reg_ua"))
    lines = [f".. This file is generated by {command}. Edit the generator, not this file.", ""]
    lines += table("Corners and crossings of the specification", ["Point"] + [title for _, title, _ in COLUMNS],
                   figure_rows(list(CORNERS) + list(CROSSINGS), runs, COLUMNS))
    lines += table("MOS and RES pairings at 1.2 V (CAP with RES)", ["Point"] + [title for _, title, _ in short],
                   figure_rows(pairings(), runs, short))
    lines += table("Windows of the joint", ["Window", "Point", "Figure", "Value (V)", "Bound (V)", "Margin (mV)",
                                            "Met"],
                   [[row["window"], row["point"], row["figure"], number(row["value"], 3), row["bound"],
                     number(row["margin_mv"], 0), "yes" if row["met"] else "no"] for row in windows])
    if trials:
        titles = {key: title for key, title, _ in COLUMNS}
        lines += table("Trials beside the design file at the same points",
                       ["Sizes", "Point"] + [titles[key] for key in TRIAL_COLUMNS], trial_rows(runs, trials))
    problems = [[name, problem] for name in runs for problem in runs[name]["problems"]]
    if problems:
        lines += table("Problems the bench reported", ["Point", "Problem"], problems)
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m rosctank.regulatorreport")
    parser.add_argument("--run", action="store_true", help="run the bench at every point first")
    parser.add_argument("-j", "--jobs", type=int, default=1)
    parser.add_argument("--trials", action="store_true",
                        help="add the trials of design/trials beside the design file at their points")
    parser.add_argument("--runs", default=str(RUNS), help="folder of the runs, one folder a point")
    parser.add_argument("--trial-runs", default=str(TRIAL_RUNS), help="folder of the trial runs")
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)

    try:
        folder, trial_folder = Path(args.runs), Path(args.trial_runs)
        names = points()
        if args.run:
            jobs = [(name, folder) for name in names]
            if args.trials:
                jobs += [(point, trial_folder / trial, TRIAL_FILES / f"{trial}.yaml")
                         for trial, trial_points in TRIALS.items() for point in trial_points]
            failed = [result for result in run_all(jobs, args.jobs) if result["status"] not in (0, 1)]
            for result in failed:
                print(f"error: {result['name']}: {result['stderr']}", file=sys.stderr)
            if failed:
                return 3
        runs = {name: read_point(folder, name) for name in names}
        trials = None
        if args.trials:
            trials = {trial: {point: read_point(trial_folder / trial, point, trial=True) for point in trial_points}
                      for trial, trial_points in TRIALS.items()}
        windows = judge_windows(load_regulator(REGULATOR_FILE).get("windows"), runs)
        command = "python3 -m rosctank.regulatorreport" + (" --trials" if args.trials else "")
        command += f" --runs {args.runs}" if args.runs != str(RUNS) else ""
        command += f" --trial-runs {args.trial_runs}" if args.trials and args.trial_runs != str(TRIAL_RUNS) else ""
        Path(args.out).write_text(render(runs, windows, command, trials))
    except RosctankError as error:
        return exit_status(error)
    missed = [row for row in windows if not row["met"]]
    for row in missed:
        print(f"window {row['window']} missed at {row['point']}: {row['figure']} = {row['value']:.4g} V, "
              f"bound {row['bound']} V", file=sys.stderr)
    print(args.out)
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
