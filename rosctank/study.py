import argparse
import copy
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import ROOT
from . import core
from . import line as rails_line
from .design import read_table
from .errors import InputError, RosctankError, exit_status
from .inductor import figures as spiral_figures
from .inductor import minimum_diameter_um, spiral
from .joint import joint_at, load_joints
from .spec import load_spec, operating_point

TRIALS = ROOT / "design" / "trials"
OUT = ROOT / "doc" / "core_study.rst"
POINTS = ("typ", "slow", "fast", "slow_cold", "fast_hot_low", "slow_mos_fast_passives", "fast_mos_slow_passives")
SLOW_POINTS = ("slow", "slow_cold")
LARGEST_DIAMETER_UM = 500.0
DIAMETER_TOLERANCE_UM = 0.5

# side-by-side TopMetal2 pairs near 60 Ohm (doc/line.rst), and the rows of units on each side of the line
PAIRS = ((10.0, 2.0), (30.0, 3.0))
ROWS = (2, 3, 4)
TRACKS_UM = (10.0, 14.0, 18.0)
TURNS = (1, 2)
LINK_UM = 10.0
BANKS = ("msb_bank", "lsb_bank")


def floorplans(base: dict) -> list:
    """The drawn floorplan and the folded ones. A bank folded into ROWS rows on each side runs 1/ROWS of its
    drawn length along the line. Its drawn excess over its units loses the stacked rails' own capacitance,
    which the folded line brings back as its own, and keeps the rest (plates, pads and crossings)."""
    drawn_lengths = {section["cell"]: section["length_um"] for section in base["line"]["sections"]}
    stacked = rails_line.capacitance_per_um(core.line_pair(base)) * 1e15
    found = [{"name": "drawn", "line": base["line"], "excess": {}}]
    for width, gap in PAIRS:
        for rows in ROWS:
            sections = [{"cell": cell, "length_um": drawn_lengths[cell] / rows} for cell in BANKS]
            sections += [{"cell": cell, "length_um": LINK_UM} for cell in ("fine_bank", "gm_cell")]
            excess = {cell: base["drawn"]["cells"][cell]["differential_ff"] - stacked * drawn_lengths[cell]
                      for cell in BANKS}
            if any(value < 0 for value in excess.values()):
                raise InputError("a bank's drawn excess is smaller than its stacked rails' own capacitance")
            found.append({"name": f"side by side {width:g}/{gap:g} um, {rows} rows",
                          "line": {"arrangement": "side_by_side", "width_um": width, "gap_um": gap, "drawn": False,
                                   "sections": sections},
                          "excess": excess})
    return found


def variant(base: dict, floorplan: dict) -> dict:
    found = copy.deepcopy(base)
    found["line"] = copy.deepcopy(floorplan["line"])
    for cell, value in floorplan["excess"].items():
        found["drawn"]["cells"][cell]["differential_ff"] = value
    found["drawn"]["differential_ff"] = sum(entry["differential_ff"] for entry in found["drawn"]["cells"].values())
    return found


def unit_sets(units_file: Path = core.UNIT_FIGURES_FILE, trials: Path = TRIALS) -> dict:
    committed = core.load_unit_figures(units_file)
    found = {"committed": committed}
    for path in sorted(Path(trials).glob("msb_unit_*_figures.yaml")):
        data = read_table(path)
        merged = copy.deepcopy(committed)
        for corner in core.CAP_CORNERS:
            entry = data.get(corner)
            if not isinstance(entry, dict):
                raise InputError(f"{path} has no figures at cap corner {corner}")
            for key in committed[corner]:
                if key.startswith("msb_"):
                    merged[corner][key] = core.number(entry, key, f"{path} {corner}")
        found[path.name.removeprefix("msb_unit_").removesuffix("_figures.yaml")] = merged
    return found


class Points:
    def __init__(self, names=POINTS):
        from .gmid import load_table

        spec = load_spec()
        joints = load_joints(core.JOINT_FIGURES_FILE)
        self.corners = {name: operating_point(spec, name) for name in names}
        self.tables = {name: load_table(core.DEVICE, name) for name in names}
        self.joints = {name: joint_at(joints, name, core.JOINT_FIGURES_FILE) for name in names}
        self.frequency = core.unit_frequency()
        self.design_frequency = core.load_design(core.TANK_FILE)["frequency"]

    def evaluate(self, design: dict, units: dict, geometry, name: str, coverage_only: bool) -> dict:
        corner = self.corners[name]
        return core.evaluate(design, units[corner["cap"]], self.tables[name], corner, geometry, self.design_frequency,
                             self.joints[name], self.frequency, coverage_only=coverage_only)


def coverage(points: Points, design: dict, units: dict, geometry) -> tuple:
    low, high = math.inf, math.inf
    for name in POINTS:
        result = points.evaluate(design, units, geometry, name, True)
        low, high = min(low, result["low_margin"]), min(high, result["high_margin"])
    return low - core.COVERAGE_MARGIN_HZ, high - core.COVERAGE_MARGIN_HZ


def best_diameter(points: Points, design: dict, units: dict, track: float, space: float, turns: int) -> dict:
    """The diameter where the low and the high coverage margins meet, which the low margin's rise and the high
    margin's fall with the spirals' inductance make the best worst margin."""
    def margins(diameter):
        return coverage(points, design, units, spiral(track, space, diameter, turns))

    smallest = minimum_diameter_um(track, space, turns)
    bottom, top = smallest, LARGEST_DIAMETER_UM
    low, high = margins(bottom)
    if low >= high:
        return {"diameter_um": bottom, "low": low, "high": high}
    low, high = margins(top)
    if low <= high:
        return {"diameter_um": top, "low": low, "high": high}
    while top - bottom > DIAMETER_TOLERANCE_UM:
        middle = (bottom + top) / 2
        low, high = margins(middle)
        if low < high:
            bottom = middle
        else:
            top = middle
    low, high = margins(bottom)
    return {"diameter_um": bottom, "low": low, "high": high}


def slow_figures(points: Points, design: dict, units: dict, geometry) -> dict:
    found = {"swing_vpp": math.inf, "swing_derated_vpp": math.inf, "startup_derated": math.inf}
    for name in SLOW_POINTS:
        result = points.evaluate(design, units, geometry, name, False)
        for key in found:
            found[key] = min(found[key], min(result["codes"][code][key] for code in core.CODES))
    return found


def study_one(job: tuple) -> dict:
    floorplan_name, unit_name, track, turns = job
    base = core.load_core()
    plans = {plan["name"]: plan for plan in floorplans(base)}
    design = variant(base, plans[floorplan_name])
    units = unit_sets()[unit_name]
    points = Points()
    space = core.load_design(core.TANK_FILE)["spiral"].space_um
    best = best_diameter(points, design, units, track, space, turns)
    geometry = spiral(track, space, best["diameter_um"], turns)
    row = {"floorplan": floorplan_name, "unit": unit_name, "track_um": track, "turns": turns, **best,
           "worst_mhz": min(best["low"], best["high"]) * 1e-6,
           "inductance_nh": 2 * spiral_figures(geometry, points.design_frequency, 27)["l_nh"],
           "line_um": sum(section["length_um"] for section in design["line"]["sections"])}
    row.update(slow_figures(points, design, units, geometry))
    return row


def jobs(base: dict) -> list:
    return [(plan["name"], unit, track, turns) for plan in floorplans(base) for unit in unit_sets()
            for track in TRACKS_UM for turns in TURNS]


def kept(rows: list) -> list:
    """Rows that hold 50 MHz at every point, the largest swing and start-up margin at slow first."""
    covered = [row for row in rows if row["worst_mhz"] >= 0]
    return sorted(covered, key=lambda row: (-row["swing_derated_vpp"], -row["startup_derated"]))


def front(rows: list) -> list:
    """Rows that no other row beats in coverage, swing with Q derated and start-up margin together."""
    def beaten(row):
        return any(other is not row and other["worst_mhz"] >= row["worst_mhz"]
                   and other["swing_derated_vpp"] >= row["swing_derated_vpp"]
                   and other["startup_derated"] >= row["startup_derated"]
                   and (other["worst_mhz"], other["swing_derated_vpp"], other["startup_derated"])
                   != (row["worst_mhz"], row["swing_derated_vpp"], row["startup_derated"]) for other in rows)
    return sorted((row for row in rows if not beaten(row)), key=lambda row: -row["worst_mhz"])


COLUMNS = (
    ("Floorplan", lambda row: row["floorplan"]),
    ("MSB unit", lambda row: row["unit"]),
    ("Track (um)", lambda row: f"{row['track_um']:g}"),
    ("Turns", lambda row: str(row["turns"])),
    ("d (um)", lambda row: f"{row['diameter_um']:.1f}"),
    ("L pair (nH)", lambda row: f"{row['inductance_nh']:.3f}"),
    ("Line (um)", lambda row: f"{row['line_um']:.0f}"),
    ("Coverage margin over 50 MHz (MHz)", lambda row: f"{row['worst_mhz']:.0f}"),
    ("Swing at slow (Vpp)", lambda row: f"{row['swing_vpp']:.3f}"),
    ("Swing at slow, Q -20 % (Vpp)", lambda row: f"{row['swing_derated_vpp']:.3f}"),
    ("Start-up at slow, Q -20 %", lambda row: f"{row['startup_derated']:.2f}"),
)


def table(title: str, rows: list) -> list:
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for cells in [[name for name, _ in COLUMNS]] + [[figure(row) for _, figure in COLUMNS] for row in rows]:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines + [""]


def render(rows: list, command: str) -> str:
    lines = [f".. This file is generated by {command}. Edit the generator, not this file.", ""]
    lines += table("Front of coverage against swing and start-up at slow and slow_cold", front(rows))
    chosen = kept(rows)
    if chosen:
        lines += table("Points with 50 MHz of coverage margin at every point, best first", chosen[:10])
    else:
        best = max(rows, key=lambda row: row["worst_mhz"])
        lines.append(f"No point holds 50 MHz of coverage margin at every point. The best, "
                     f"{best['floorplan']} with the {best['unit']} MSB unit and {best['turns']}-turn spirals of "
                     f"{best['track_um']:g} um track, lacks {-best['worst_mhz']:.0f} MHz.")
        lines.append("")
    best = {}
    for row in sorted(rows, key=lambda row: -row["worst_mhz"]):
        best.setdefault(row["floorplan"], row)
    lines += table("Widest coverage of each floorplan", list(best.values()))
    lines.append(f"The scan holds {len(rows)} points.")
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m rosctank.study")
    parser.add_argument("-j", "--jobs", type=int, default=1)
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)
    try:
        if args.jobs < 1:
            raise InputError(f"jobs must be at least 1, not {args.jobs}")
        base = core.load_core()
        work = jobs(base)
        with ProcessPoolExecutor(max_workers=args.jobs) as pool:
            rows = list(pool.map(study_one, work))
        Path(args.out).write_text(render(rows, "python3 -m rosctank.study"))
    except RosctankError as error:
        return exit_status(error)
    for row in front(rows):
        print(" ".join(f"{name}={figure(row)}" for name, figure in COLUMNS))
    print(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
