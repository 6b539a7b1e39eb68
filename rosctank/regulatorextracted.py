import argparse
import json
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import ROOT
from .errors import InputError, RosctankError, exit_status
from .regulator import CELL, REGULATOR_FILE, load_regulator
from .regulatorbench import PHASE_MARGIN_MIN_DEG, worst
from .regulatorreport import judge_windows, number, read_point, table

CORNERS = ("typ", "slow", "fast")
VIEWS = ("schematic", "extracted")
NETLIST = ROOT / "build" / "signoff" / "dco" / "netlists" / f"{CELL}.spice"
RUNS = ROOT / "build" / f"{CELL}_extracted"
OUT = ROOT / "doc" / "tap_regulator_extracted.rst"

FIGURES = (
    ("vtap_v", "Joint at 1.5 mA (V)", 3),
    ("vtap_min_v", "Least joint (V)", 3),
    ("vtap_max_v", "Greatest joint (V)", 3),
    ("dropout_v", "VDD less joint at 2 mA (V)", 3),
    ("vgate_v", "Pass gate at 2 mA (V)", 3),
    ("loop_gain_db", "Least loop gain (dB)", 1),
    ("phase_margin_deg", "Phase margin (deg)", 1),
    ("unity_gain_mhz", "Unity gain (MHz)", 1),
    ("overshoot_mv", "Overshoot after EN (mV)", 1),
    ("settle_ns", "Settling after EN (ns)", 1),
    ("ripple_mv", "Ripple (mV)", 2),
    ("noise_1mhz_nv", "Noise at 1 MHz (nV/rtHz)", 1),
    ("idd_reg_ua", "Own current (uA)", 0),
)


def run_view(view: str, corner: str, folder: Path, netlist: Path) -> dict:
    command = [sys.executable, "-m", "rosctank.regulatorbench", "--corner", corner,
               "--dir", str(folder / view / corner)]
    if view == "extracted":
        command += ["--netlist", str(netlist)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return {"name": f"{view} {corner}", "status": result.returncode, "stderr": result.stderr.strip()}


def run_all(folder: Path, netlist: Path, workers: int) -> list:
    if not Path(netlist).is_file():
        raise InputError(f"extracted netlist {netlist} is missing; run signoff's pex on {CELL} first")
    if workers < 1:
        raise InputError(f"jobs must be at least 1, not {workers}")
    jobs = [(view, corner) for view in VIEWS for corner in CORNERS]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: run_view(*job, folder, Path(netlist)), jobs))


def read_runs(folder: Path) -> dict:
    runs = {view: {corner: read_point(Path(folder) / view, corner) for corner in CORNERS} for view in VIEWS}

    # The bench writes the schematic into its run folder, so the netlist's folder tells the two views apart.
    for view in VIEWS:
        for corner in CORNERS:
            run = (Path(folder) / view / corner).resolve()
            netlist = json.loads((run / "figures.json").read_text()).get("netlist")
            if not isinstance(netlist, str):
                raise InputError(f"{run / 'figures.json'} does not name its netlist")
            written = Path(netlist).resolve().parent == run
            if written != (view == "schematic"):
                raise InputError(f"the {view} run at {corner} simulated {netlist}, which is not the {view} netlist")
    return runs


def least_margin(points: dict) -> tuple:
    margins = {corner: point["figures"].get("phase_margin_deg") for corner, point in points.items()}
    closed = {corner: margin for corner, margin in margins.items() if margin is not None}
    if not closed:
        raise InputError("the loop crosses 0 dB at none of the corners, so there is no phase margin to judge")
    return worst(closed, min)


def restrict(windows: list, corners: tuple) -> list:
    if not isinstance(windows, list) or not windows:
        raise InputError("the design file has no windows for the joint")
    kept = []
    for window in windows:
        if not isinstance(window, dict) or not isinstance(window.get("points"), list):
            raise InputError(f"window {window!r} has no list of points")
        points = [point for point in window["points"] if point in corners]
        if points:
            kept.append({**window, "points": points})
    return kept


def judge(runs: dict, windows: list) -> dict:
    extracted = runs["extracted"]
    rows = judge_windows(restrict(windows, CORNERS), extracted)
    corner, margin = least_margin(extracted)
    problems = [f"extracted {name}: {problem}" for name, point in extracted.items() for problem in point["problems"]]
    problems += [f"window {row['window']} missed on the extracted netlist at {row['point']}: {row['figure']} = "
                 f"{row['value']:.4g} V, bound {row['bound']} V" for row in rows if not row["met"]]
    if not margin >= PHASE_MARGIN_MIN_DEG:
        problems.append(f"the extracted loop's phase margin is {margin:.3g} deg at {corner}, "
                        f"below {PHASE_MARGIN_MIN_DEG:g} deg")
    return {"windows": rows, "least_margin": (corner, margin), "problems": problems}


def render(runs: dict, verdict: dict, command: str) -> str:
    header = ["Figure"] + [f"{corner} {view}" for corner in CORNERS for view in VIEWS]
    rows = [[title] + [number(runs[view][corner]["figures"].get(key), digits) for corner in CORNERS for view in VIEWS]
            for key, title, digits in FIGURES]
    lines = [f".. This file is generated by {command}. Edit the generator, not this file.", ""]
    lines += table("Schematic against extracted netlist", header, rows)
    lines += table("Windows of the joint on the extracted netlist",
                   ["Window", "Point", "Figure", "Value (V)", "Bound (V)", "Margin (mV)", "Met"],
                   [[row["window"], row["point"], row["figure"], number(row["value"], 3), row["bound"],
                     number(row["margin_mv"], 0), "yes" if row["met"] else "no"] for row in verdict["windows"]])
    corner, margin = verdict["least_margin"]
    lines.append(f"The least phase margin of the extracted netlist is {margin:.1f} deg, at {corner}.")
    for problem in verdict["problems"]:
        lines.append("")
        lines.append(f"Problem: {problem}.")
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m rosctank.regulatorextracted")
    parser.add_argument("--run", action="store_true", help="run the bench on both netlists at each corner first")
    parser.add_argument("--netlist", default=str(NETLIST), help="extracted netlist holding the cell")
    parser.add_argument("-j", "--jobs", type=int, default=1)
    parser.add_argument("--runs", default=str(RUNS), help="folder of the runs, one folder a view")
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)

    try:
        folder = Path(args.runs)
        if args.run:
            failed = [result for result in run_all(folder, Path(args.netlist), args.jobs)
                      if result["status"] not in (0, 1)]
            for result in failed:
                print(f"error: {result['name']}: {result['stderr']}", file=sys.stderr)
            if failed:
                return 3
        runs = read_runs(folder)
        verdict = judge(runs, load_regulator(REGULATOR_FILE).get("windows"))
        command = "python3 -m rosctank.regulatorextracted"
        command += f" --netlist {args.netlist}" if args.run and args.netlist != str(NETLIST) else ""
        command += f" --runs {args.runs}" if args.runs != str(RUNS) else ""
        Path(args.out).write_text(render(runs, verdict, command))
    except RosctankError as error:
        return exit_status(error)
    for problem in verdict["problems"]:
        print(f"error: {problem}", file=sys.stderr)
    print(args.out)
    return 1 if verdict["problems"] else 0


if __name__ == "__main__":
    sys.exit(main())
