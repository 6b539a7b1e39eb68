import argparse
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy import stats

from . import ROOT
from .errors import InputError, SimulationError
from .spec import load_spec

FINE_BITS = 8
CELL = "fine_unit"
CONFIG = "signoff/dco.toml"
CONFIDENCE = 0.9


def row_limits(spec: dict) -> dict:
    rows = spec["rows"]
    for name in ("fine_step_min", "fine_step_max"):
        if name not in rows:
            raise InputError(f"the specification has no row {name}")
    samples = rows["fine_step_min"].get("samples")
    if samples != rows["fine_step_max"].get("samples") or not isinstance(samples, int) or samples < 2:
        raise InputError(f"rows fine_step_min and fine_step_max do not share a sample count: {samples!r}")
    return {"low": rows["fine_step_min"]["min"], "high": rows["fine_step_max"]["max"],
            "samples": samples}


def collect(folder: Path, samples: int, cell: str = CELL) -> list:
    folder = Path(folder)
    if not folder.is_dir():
        raise InputError(f"Monte Carlo folder {folder} is missing")
    records = []
    for path in sorted(folder.rglob("figures.json")):
        try:
            record = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise InputError(f"{path} does not parse: {error}") from error
        if record.get("cell") != cell:
            continue
        seed = record.get("seed")
        if seed in (None, ""):
            raise InputError(f"{path} was run without a mismatch seed")
        step = record.get("figures", {}).get("step_ff")
        if isinstance(step, bool) or not isinstance(step, (int, float)) or not math.isfinite(step):
            raise InputError(f"{path} holds no step_ff figure")
        records.append({"seed": int(seed), "step_ff": float(step), "corner": record.get("corner"),
                        "path": str(path)})
    if len(records) != samples:
        raise InputError(f"{folder} holds {len(records)} samples of {cell}, not {samples}")
    seeds = [record["seed"] for record in records]
    if len(set(seeds)) != len(seeds):
        raise InputError(f"{folder} holds a seed twice: {sorted(seeds)}")
    corners = {record["corner"] for record in records}
    if len(corners) != 1:
        raise InputError(f"{folder} mixes corners {sorted(map(str, corners))}")
    return sorted(records, key=lambda record: record["seed"])


def carry_probability(sigma_lsb: float, low: float, high: float) -> float:
    if not sigma_lsb > 0:
        raise InputError(f"the carry step's sigma must be positive, not {sigma_lsb}")
    return float(stats.norm.cdf((high - 1.0) / sigma_lsb) - stats.norm.cdf((low - 1.0) / sigma_lsb))


def predict(steps, limits: dict, bits: int = FINE_BITS) -> dict:
    steps = np.asarray(steps, dtype=float)
    if steps.size < 2:
        raise InputError("a sigma needs at least two samples")
    if not np.all(np.isfinite(steps)):
        raise InputError("a sample's step is not finite")
    if np.any(steps <= 0):
        raise InputError(f"{np.count_nonzero(steps <= 0)} samples have a step that is not positive")
    mean = float(steps.mean())
    sigma = float(steps.std(ddof=1))
    units = 2 ** bits - 1
    carry = math.sqrt(units) * sigma / mean
    probability = carry_probability(carry, limits["low"], limits["high"])

    # chi-square interval of the sigma from this many samples
    freedom = steps.size - 1
    tail = (1.0 - CONFIDENCE) / 2.0
    sigma_low = sigma * math.sqrt(freedom / stats.chi2.ppf(1.0 - tail, freedom))
    sigma_high = sigma * math.sqrt(freedom / stats.chi2.ppf(tail, freedom))
    count = limits["samples"]
    return {
        "unit_mean_ff": mean,
        "unit_sigma_ff": sigma,
        "unit_sigma_pct": 100.0 * sigma / mean,
        "unit_sigma_low_pct": 100.0 * sigma_low / mean,
        "unit_sigma_high_pct": 100.0 * sigma_high / mean,
        "carry_sigma_lsb": carry,
        "carry_in_limits": probability,
        "all_in_limits": probability ** count,
        "all_in_limits_sigma_low": carry_probability(math.sqrt(units) * sigma_low / mean,
                                                limits["low"], limits["high"]) ** count,
        "all_in_limits_sigma_high": carry_probability(math.sqrt(units) * sigma_high / mean,
                                                 limits["low"], limits["high"]) ** count,
    }


def run_samples(out: Path, samples: int, schematic: bool, cores: int) -> None:
    command = ["signoff", "sim", CONFIG, CELL, "--corner", "typ", "--samples", str(samples),
               "-j", str(cores), "--out", str(out)]
    if schematic:
        command.append("--schematic")
    print(" ".join(command), file=sys.stderr)
    result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True)
    sys.stderr.write(result.stdout)
    if result.returncode != 0:
        raise SimulationError(f"signoff sim exited with {result.returncode}")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m rosctank.montecarlo")
    parser.add_argument("--out", default=str(ROOT / "build" / "signoff" / "units_mc"))
    parser.add_argument("--run", action="store_true", help="run the samples through signoff sim first")
    parser.add_argument("--extracted", action="store_true", help="sample the extracted netlist")
    parser.add_argument("-j", "--cores", type=int, default=3)
    args = parser.parse_args(argv)

    try:
        limits = row_limits(load_spec())
        out = Path(args.out)
        if args.run:
            run_samples(out, limits["samples"], not args.extracted, args.cores)
        records = collect(out, limits["samples"])
        figures = predict([record["step_ff"] for record in records], limits)
    except (InputError, SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    print(f"samples = {len(records)}")
    print(f"seed_first = {records[0]['seed']}")
    print(f"seed_last = {records[-1]['seed']}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
