import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import ROOT
from .errors import InputError

VIEWS = ("schematic", "extracted")


def run_view(bench: str, view: str, point: str, folder: Path, netlist: Path) -> dict:
    command = [sys.executable, "-m", bench, "--corner", point, "--dir", str(Path(folder) / view / point)]
    if view == "extracted":
        command += ["--netlist", str(netlist)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return {"name": f"{view} {point}", "status": result.returncode, "stderr": result.stderr.strip()}


def run_both(bench: str, cell: str, points: tuple, folder: Path, netlist: Path, workers: int) -> list:
    """The bench on the schematic and on the extracted netlist at each point. A run that exits with 0 or 1
    has measured, and its figures say whether it met its limits."""
    if not Path(netlist).is_file():
        raise InputError(f"extracted netlist {netlist} is missing; run signoff extract signoff/dco.toml {cell} first")
    if workers < 1:
        raise InputError(f"jobs must be at least 1, not {workers}")
    jobs = [(view, point) for view in VIEWS for point in points]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: run_view(bench, *job, folder, Path(netlist)), jobs))


def broken(results: list) -> list:
    failed = [result for result in results if result["status"] not in (0, 1)]
    for result in failed:
        print(f"error: {result['name']}: {result['stderr']}", file=sys.stderr)
    return failed
