import argparse
import json
import math
import sys
from pathlib import Path

from . import ROOT
from .errors import InputError
from .montecarlo import collect, predict, row_limits
from .spec import load_spec

CELLS = ("msb_unit", "lsb_unit", "fine_unit")
CORNERS = ("typ", "slow", "fast")
SWITCHED_UNITS = 31
NUMBERS = ("c_on_ff", "c_off_ff", "step_ff", "step_mhz", "g_on_us", "g_off_us",
           "vstress_on_v", "vstress_off_v")


def read_runs(folder: Path, points: tuple, cells: tuple = CELLS) -> dict:
    folder = Path(folder)
    if not folder.is_dir():
        raise InputError(f"run folder {folder} is missing")
    runs = {}
    for path in sorted(folder.rglob("figures.json")):
        try:
            record = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise InputError(f"{path} does not parse: {error}") from error
        if not isinstance(record, dict) or not isinstance(record.get("figures", {}), dict):
            raise InputError(f"{path} holds no record of a unit bench")
        key = (record.get("cell"), record.get("corner"))
        if record.get("seed") not in (None, ""):
            raise InputError(f"{path} is a mismatch sample, not a nominal run")
        if key in runs:
            raise InputError(f"{folder} holds {key[0]} at {key[1]} twice")
        figures = record.get("figures", {})
        for name in NUMBERS:
            value = figures.get(name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise InputError(f"{path} has no figure {name}")
        runs[key] = figures
    for cell in cells:
        for point in points:
            if (cell, point) not in runs:
                raise InputError(f"{folder} has no run of {cell} at {point}")
    return runs


def number(value: float) -> str:
    return f"{value:.4g}"


def table(title: str, header: list, rows: list) -> list:
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def capacitance_table(title: str, runs: dict, points: tuple) -> list:
    header = ["Cell", "Corner", "C on (fF)", "C off (fF)", "Step (fF)", "Step (MHz)",
              "G on (uS)", "G off (uS)"]
    rows = []
    for cell in CELLS:
        for point in points:
            figures = runs[(cell, point)]
            rows.append([cell, point] + [number(figures[name]) for name in NUMBERS[:6]])
    return table(title, header, rows)


def stress_table(schematic: dict, extracted: dict) -> list:
    header = ["Cell", "On, schematic", "Off, schematic", "On, extracted", "Off, extracted"]
    rows = []
    for cell in CELLS:
        rows.append([cell] + [number(runs[(cell, "fast")][name])
                              for runs in (schematic, extracted)
                              for name in ("vstress_on_v", "vstress_off_v")])
    return table("Largest voltage across any device at fast (V)", header, rows)


def crossing_table(runs: dict, points: tuple) -> list:
    header = ["Cell", "Crossing", "C on (fF)", "C off (fF)", "Step (fF)", "Step (MHz)",
              "Stress (V)"]
    rows = []
    for cell in CELLS:
        for point in points:
            figures = runs[(cell, point)]
            stress = max(figures["vstress_on_v"], figures["vstress_off_v"])
            rows.append([cell, point] + [number(figures[name]) for name in NUMBERS[:4]] + [number(stress)])
    return table("Extracted netlists at the crossings", header, rows)


def cover_estimate(runs: dict, point: str) -> float:
    msb = runs[("msb_unit", point)]["step_ff"]
    lsb = runs[("lsb_unit", point)]["step_ff"]
    if not msb > 0 or not lsb > 0:
        raise InputError(f"a unit step at {point} is not positive, so no span ratio follows")
    return SWITCHED_UNITS * lsb / msb


def cover_table(corner_runs: dict, crossing_runs: dict, crossings: tuple) -> list:
    header = ["Corner or crossing", "LSB bank span over one MSB step"]
    rows = [[point, number(cover_estimate(corner_runs, point))] for point in CORNERS]
    rows += [[point, number(cover_estimate(crossing_runs, point))] for point in crossings]
    return table("Span ratio from the extracted unit steps", header, rows)


def montecarlo_table(schematic: dict, extracted: dict) -> list:
    lines = [
        ("mean step (aF)", "unit_mean_ff", 1e3),
        ("unit sigma (aF)", "unit_sigma_ff", 1e3),
        ("unit sigma (%)", "unit_sigma_pct", 1.0),
        ("unit sigma, 90 % interval, low (%)", "unit_sigma_low_pct", 1.0),
        ("unit sigma, 90 % interval, high (%)", "unit_sigma_high_pct", 1.0),
        ("sigma of the 127 to 128 step (LSB)", "carry_sigma_lsb", 1.0),
        ("one sample within 0.5 to 1.5 LSB", "carry_in_limits", 1.0),
        ("all 30 samples within 0.5 to 1.5 LSB", "all_in_limits", 1.0),
    ]
    rows = [[label, number(schematic[key] * scale), number(extracted[key] * scale)]
            for label, key, scale in lines]
    return table("Fine unit step under mismatch, typ, 30 samples", ["Figure", "Schematic", "Extracted"], rows)


def render(folders: dict, command: str) -> str:
    spec = load_spec()
    crossings = tuple(spec["crossings"])
    schematic = read_runs(folders["schematic"], CORNERS)
    extracted = read_runs(folders["extracted"], CORNERS)
    crossing_runs = read_runs(folders["crossings"], crossings)
    limits = row_limits(spec)
    samples = {kind: predict([record["step_ff"] for record in collect(folders[kind], limits["samples"])],
                             limits)
               for kind in ("montecarlo", "montecarlo_extracted")}

    lines = [f".. This file is generated by {command}. Edit the generator, not this file.", ""]
    lines += capacitance_table("Schematic netlists", schematic, CORNERS)
    lines += capacitance_table("Extracted netlists", extracted, CORNERS)
    lines += stress_table(schematic, extracted)
    lines += cover_table(extracted, crossing_runs, crossings)
    lines += crossing_table(crossing_runs, crossings)
    lines += montecarlo_table(samples["montecarlo"], samples["montecarlo_extracted"])
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m rosctank.unitreport")
    parser.add_argument("--schematic", default="build/signoff/units_schematic")
    parser.add_argument("--extracted", default="build/signoff/units_extracted")
    parser.add_argument("--crossings", default="build/units/crossings")
    parser.add_argument("--montecarlo", default="build/signoff/units_mc")
    parser.add_argument("--montecarlo-extracted", default="build/signoff/units_mc_extracted")
    parser.add_argument("--out", default=str(ROOT / "doc" / "units_figures.rst"))
    args = parser.parse_args(argv)
    folders = {"schematic": args.schematic, "extracted": args.extracted, "crossings": args.crossings,
               "montecarlo": args.montecarlo, "montecarlo_extracted": args.montecarlo_extracted}
    command = " ".join(["python3 -m rosctank.unitreport"] +
                       [f"--{key.replace('_', '-')} {value}" for key, value in folders.items()])
    try:
        text = render({key: ROOT / value for key, value in folders.items()}, command)
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    Path(args.out).write_text(text)
    print(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
