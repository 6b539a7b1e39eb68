import argparse
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import yaml
from scipy import stats

from . import ROOT
from .design import UNITS_FILE, load_units
from .errors import InputError, SimulationError
from .finebank import BITS, DUMMY, load_bank, bit_map
from .spec import load_spec

FINE_BITS = 8
CELL = "fine_unit"
CONFIG = "signoff/dco.toml"
CONFIDENCE = 0.9
BENCH_COMMAND = 'command = "python3 -m rosctank.unitbench fine_unit"'
DRIVE_KEYS = ("joint_load_ma", "amplitude_v", "common_mode")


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


def carry_probability(sigma_lsb: float, low: float, high: float, offset_lsb: float = 0.0) -> float:
    if not sigma_lsb > 0:
        raise InputError(f"the carry step's sigma must be positive, not {sigma_lsb}")
    if not math.isfinite(offset_lsb):
        raise InputError(f"the carry step's offset is not finite: {offset_lsb}")
    centre = 1.0 + offset_lsb
    return float(stats.norm.cdf((high - centre) / sigma_lsb) - stats.norm.cdf((low - centre) / sigma_lsb))


def gradient_offset(grid, slope_x: float, slope_y: float, bits: int = BITS) -> float:
    """Error in LSB of the 127 to 128 step when each unit's step grows by slope_x and slope_y
    (fractions of the mean unit step per pitch) across the array, about its centre."""
    rows = len(grid)
    columns = len(grid[0]) if rows else 0
    if rows < 2 or columns < 2 or any(len(line) != columns for line in grid):
        raise InputError("the bit map is not a rectangle of two rows and columns or more")
    found = {cell for line in grid for cell in line} - {DUMMY}
    if found != set(range(bits)):
        raise InputError(f"the bit map holds {sorted(map(str, found))}, not the bits 0 to {bits - 1}")
    centre_x, centre_y = (columns - 1) / 2, (rows - 1) / 2
    weight = {}
    for row, line in enumerate(grid):
        for column, cell in enumerate(line):
            if cell == DUMMY:
                continue
            shift = slope_x * (column - centre_x) + slope_y * (row - centre_y)
            weight[cell] = weight.get(cell, 0.0) + shift
    for bit in range(bits):
        count = sum(line.count(bit) for line in grid)
        if count != 2 ** bit:
            raise InputError(f"bit {bit} holds {count} units in the bit map, not {2 ** bit}")

    # 127 to 128: the top bit turns on and every lower bit turns off
    return weight[bits - 1] - sum(weight[bit] for bit in range(bits - 1))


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


def parse_drive(pairs) -> dict:
    changes = {}
    for pair in pairs:
        key, equals, text = pair.partition("=")
        if not equals or not text:
            raise InputError(f"a drive change is written KEY=VALUE, not {pair!r}")
        if key not in DRIVE_KEYS:
            raise InputError(f"drive key {key!r} is not one of {', '.join(DRIVE_KEYS)}")
        if key in changes:
            raise InputError(f"drive key {key} is given twice")
        value = yaml.safe_load(text)
        if key == "common_mode":
            if value not in ("joint", "vdd"):
                raise InputError(f"drive common_mode must be joint or vdd, not {text!r}")
        elif isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise InputError(f"drive {key} must be a positive number, not {text!r}")
        changes[key] = value
    return changes


def changed_setup(folder: Path, changes: dict, design_file: Path = UNITS_FILE,
                  config_file: Path = ROOT / CONFIG) -> Path:
    """Design file with the drive changes and a copy of the sign-off configuration whose fine_unit
    bench reads it. Returns the configuration."""
    units = load_units(design_file)
    units["drive"] = {**units["drive"], **changes}
    lines = [line for line in Path(config_file).read_text().splitlines() if line.strip() == BENCH_COMMAND]
    if len(lines) != 1:
        raise InputError(f"{config_file} holds the fine_unit bench command {len(lines)} times, not once")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    design = (folder / "units.yaml").resolve()
    listed = ", ".join(f"{key}={value}" for key, value in changes.items())
    design.write_text(f"# Generated by python3 -m rosctank.montecarlo from {design_file} with drive {listed}\n"
                      + yaml.safe_dump(units, sort_keys=False))
    config = folder / "dco.toml"
    text = Path(config_file).read_text().replace(
        BENCH_COMMAND, f'command = "python3 -m rosctank.unitbench fine_unit --design {design}"')
    config.write_text(text)
    return config


def run_samples(out: Path, samples: int, schematic: bool, cores: int, config: str = CONFIG) -> None:
    command = ["signoff", "sim", str(config), CELL, "--corner", "typ", "--samples", str(samples),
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
    parser.add_argument("--drive", action="append", default=[], metavar="KEY=VALUE",
                        help="run with this change of the design file's drive section")
    args = parser.parse_args(argv)

    try:
        limits = row_limits(load_spec())
        out = Path(args.out)
        changes = parse_drive(args.drive)
        if changes and not args.run:
            raise InputError("--drive changes the runs, so it needs --run")
        if args.run:
            config = CONFIG
            if changes:
                config = changed_setup(out.with_name(out.name + "_setup"), changes)
            run_samples(out, limits["samples"], not args.extracted, args.cores, config)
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
