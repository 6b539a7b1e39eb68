import argparse
import json
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import ROOT
from .clockbuffer import CELL
from .errors import InputError, RosctankError, exit_status
from .regulatorreport import number, read_point, table

POINTS = ("typ", "slow", "fast", "slow_cold")
VIEWS = ("schematic", "extracted")
SCHEMATIC = ROOT / "build" / "schematic" / f"{CELL}.spice"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
RUNS = ROOT / "build" / f"{CELL}_extracted"
OUT = ROOT / "doc" / "clock_buffer_extracted.rst"

FIGURES = (
    ("toggle", "Toggles in every case", 0),
    ("ck_low_v", "Highest low of CK (V)", 3),
    ("ck_high_v", "Lowest high of CK (V)", 3),
    ("low_margin_mv", "Margin under 10 % of VDDB (mV)", 0),
    ("high_margin_mv", "Margin over 90 % of VDDB (mV)", 0),
    ("cin_ff", "Input capacitance (fF)", 2),
    ("gin_us", "Input conductance (uS)", 0),
    ("idd_vddb_ua", "VDDB current running (uA)", 0),
    ("idd_quiescent_ua", "VDDB current at rest (uA)", 0),
    ("quiet_mv", "CK after the drive decays (mVpp)", 3),
    ("vstress_v", "Largest device voltage (V)", 3),
    ("ms_per_point", "CPU per timepoint (ms)", 2),
)


def run_view(view: str, point: str, folder: Path, netlist: Path) -> dict:
    command = [sys.executable, "-m", "rosctank.bufferbench", "--corner", point, "--dir", str(folder / view / point)]
    if view == "extracted":
        command += ["--netlist", str(netlist)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return {"name": f"{view} {point}", "status": result.returncode, "stderr": result.stderr.strip()}


def run_all(folder: Path, netlist: Path, workers: int) -> list:
    if not Path(netlist).is_file():
        raise InputError(f"extracted netlist {netlist} is missing; run signoff extract signoff/dco.toml {CELL} first")
    if workers < 1:
        raise InputError(f"jobs must be at least 1, not {workers}")
    jobs = [(view, point) for view in VIEWS for point in POINTS]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: run_view(*job, folder, Path(netlist)), jobs))


def with_margins(point: dict) -> dict:
    figures = dict(point["figures"])
    for key in ("ck_low_v", "ck_high_v", "vddb_v"):
        if not isinstance(figures.get(key), (int, float)):
            raise InputError(f"the run holds no figure {key}")
    figures["low_margin_mv"] = 1e3 * (0.1 * figures["vddb_v"] - figures["ck_low_v"])
    figures["high_margin_mv"] = 1e3 * (figures["ck_high_v"] - 0.9 * figures["vddb_v"])
    if isinstance(figures.get("quiet_vpp_v"), (int, float)):
        figures["quiet_mv"] = 1e3 * figures["quiet_vpp_v"]
    return {**point, "figures": figures}


def read_view(folder: Path, view: str, point: str, schematic: Path) -> dict:
    run = (Path(folder) / view / point).resolve()
    found = read_point(Path(folder) / view, point)
    record = json.loads((run / "figures.json").read_text())
    netlist = record.get("netlist")
    if not isinstance(netlist, str):
        raise InputError(f"{run / 'figures.json'} does not name its netlist")
    if (Path(netlist).resolve() == Path(schematic).resolve()) != (view == "schematic"):
        raise InputError(f"the {view} run at {point} simulated {netlist}, which is not the {view} netlist")

    # the toggle thresholds follow the mean VDDB of the worst case
    worst = record.get("worst_cases", {}).get("ck_low_v")
    case = record.get("cases", {}).get(worst)
    if not isinstance(case, dict) or not isinstance(case.get("vddb_v"), (int, float)):
        raise InputError(f"{run / 'figures.json'} holds no VDDB for its worst case")
    found["figures"]["vddb_v"] = case["vddb_v"]
    return with_margins(found)


def read_runs(folder: Path, schematic: Path = SCHEMATIC) -> dict:
    return {view: {point: read_view(folder, view, point, schematic) for point in POINTS} for view in VIEWS}


def largest_ratio(runs: dict, key: str) -> tuple:
    ratios = {}
    for point in POINTS:
        schematic = runs["schematic"][point]["figures"].get(key)
        extracted = runs["extracted"][point]["figures"].get(key)
        if not isinstance(schematic, (int, float)) or not isinstance(extracted, (int, float)) or schematic <= 0:
            raise InputError(f"{key} at {point} is missing or not positive on one of the netlists")
        ratios[point] = extracted / schematic
    point = max(ratios, key=ratios.get)
    return point, ratios[point]


def judge(runs: dict) -> dict:
    problems = []
    for view in VIEWS:
        for point, run in runs[view].items():
            problems += [f"{view} {point}: {problem}" for problem in run["problems"]]
            if run["figures"].get("toggle") != 1:
                problems.append(f"{view} {point}: CK does not toggle in every case")
    least = min(((point, min(run["figures"]["low_margin_mv"], run["figures"]["high_margin_mv"]))
                 for point, run in runs["extracted"].items()), key=lambda item: item[1])
    return {"cin_ratio": largest_ratio(runs, "cin_ff"), "least_margin": least, "problems": problems}


def render(runs: dict, verdict: dict, command: str) -> str:
    header = ["Figure"] + [f"{point} {view}" for point in POINTS for view in VIEWS]
    rows = [[title] + [number(runs[view][point]["figures"].get(key), digits) for point in POINTS for view in VIEWS]
            for key, title, digits in FIGURES]
    lines = [f".. This file is generated by {command}. Edit the generator, not this file.", ""]
    lines += table("Clock buffer, schematic against extracted netlist, worst over the cases", header, rows)
    point, ratio = verdict["cin_ratio"]
    lines.append(f"The largest ratio of extracted to schematic input capacitance is {ratio:.3f}, at {point}.")
    point, margin = verdict["least_margin"]
    lines.append(f"The least toggle margin of the extracted netlist is {margin:.0f} mV, at {point}.")
    for problem in verdict["problems"]:
        lines.append("")
        lines.append(f"Problem: {problem}.")
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m rosctank.bufferextracted")
    parser.add_argument("--run", action="store_true", help="run the bench on both netlists at each point first")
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
        verdict = judge(runs)
        command = "python3 -m rosctank.bufferextracted"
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
