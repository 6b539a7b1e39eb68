import argparse
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from . import ROOT
from .errors import InputError
from .extract import read_cell
from .inductor import load_design, wheeler_inductance

MU0 = 4e-7 * math.pi
TOP_METAL1, TOP_METAL2 = (126, 0), (134, 0)
GDS = ROOT / "build" / "gds" / "tank.gds"


def cross_section() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "xsect" / "sg13g2_for_EM.xs"


@dataclass
class Rails:
    length_um: float
    width_um: float
    gap_um: float
    lower_um: float
    upper_um: float


def stack(path: Path) -> dict:
    """TopMetal1 and TopMetal2 thickness and the TopVia2 dielectric between them, from the kit's cross-section script."""
    if not path.is_file():
        raise InputError(f"the kit's cross-section script {path} is missing")
    text = path.read_text()
    found = {}
    for key in ("t_tm1", "t_topvia2", "t_tm2"):
        match = re.search(rf"^\s*{key}\s*=\s*([0-9.]+)\s*$", text, re.M)
        if not match:
            raise InputError(f"{path} gives no {key}")
        found[key] = float(match[1])
        if found[key] <= 0:
            raise InputError(f"{key} in {path} must be positive, not {found[key]}")
    return found


def rails(gds: Path, cell: str = "tank", section: Path | None = None) -> Rails:
    """The stacked run of the tank rails: where the top cell's own TopMetal2 lies over its own TopMetal1."""
    import klayout.db as db

    layout, top = read_cell(gds, cell)
    regions = []
    for spec in (TOP_METAL1, TOP_METAL2):
        index = layout.find_layer(*spec)
        regions.append(db.Region(top.shapes(index)) if index is not None else db.Region())
    overlap = (regions[0] & regions[1]).merged()
    if overlap.is_empty():
        raise InputError(f"{cell} in {gds} has no TopMetal2 over TopMetal1")
    run = max(overlap.each(), key=lambda polygon: polygon.area())
    if not run.is_box():
        raise InputError(f"the rails' overlap in {cell} is not a rectangle but {run}")
    box = run.bbox()
    layers = stack(section or cross_section())
    return Rails(max(box.width(), box.height()) * layout.dbu, min(box.width(), box.height()) * layout.dbu,
                 layers["t_topvia2"], layers["t_tm1"], layers["t_tm2"])


def bar_self(length, width, thickness):
    """Partial self inductance of a straight rectangular bar (Grover, Ruehli), lengths in um, result in H."""
    return MU0 * length * 1e-6 / (2 * math.pi) * (math.log(2 * length / (width + thickness)) + 0.5
                                                  + 0.2235 * (width + thickness) / length)


def filament_mutual(length, distance):
    """Partial mutual inductance of two parallel filaments of equal length (Grover), lengths in um, result in H."""
    ratio = length / distance
    return MU0 * length * 1e-6 / (2 * math.pi) * (math.log(ratio + math.sqrt(1 + ratio ** 2))
                                                  - math.sqrt(1 + ratio ** -2) + 1 / ratio)


def strip_distance(width, centres):
    """Geometric mean distance of two equal thin strips, one above the other, a centre distance apart."""
    share = (centres / width) ** 2
    return math.exp(0.5 * (1 - share) * math.log(width ** 2 + centres ** 2) + share * math.log(centres)
                    + 2 * centres / width * math.atan(width / centres) - 1.5)


def loop_inductance(found: Rails) -> float:
    for name in ("length_um", "width_um", "gap_um", "lower_um", "upper_um"):
        if getattr(found, name) <= 0:
            raise InputError(f"the rail {name.removesuffix('_um')} must be positive, not {getattr(found, name)}")
    centres = found.lower_um / 2 + found.gap_um + found.upper_um / 2
    distance = strip_distance(found.width_um, centres)
    if found.length_um <= distance:
        raise InputError(f"the rails are {found.length_um:g} um long, no longer than their {distance:.3g} um "
                         "mean distance, where the loop formula does not hold")
    return (bar_self(found.length_um, found.width_um, found.lower_um) + bar_self(found.length_um, found.width_um, found.upper_um)
            - 2 * filament_mutual(found.length_um, distance))


def frequency_shift(loop: float, tank_inductance: float, frequency: float) -> float:
    if tank_inductance <= 0 or frequency <= 0:
        raise InputError("the tank inductance and the frequency must be positive")
    if loop < 0:
        raise InputError(f"a loop inductance of {loop:g} H is negative")
    return frequency * (math.sqrt(tank_inductance / (tank_inductance + loop)) - 1)


def main(argv=None) -> None:
    parser = argparse.ArgumentParser(prog="python3 -m rosctank.railinductance")
    parser.add_argument("--gds", default=str(GDS))
    parser.add_argument("--cell", default="tank")
    parser.add_argument("--inductance-nh", type=float,
                        help="tank inductance (default: both spirals of design/tank.yaml by Wheeler)")
    parser.add_argument("--frequency-ghz", type=float, default=4.9, help="tank frequency (default 4.9 GHz)")
    args = parser.parse_args(argv)
    try:
        found = rails(Path(args.gds), args.cell)
        loop = loop_inductance(found)
        tank = args.inductance_nh * 1e-9 if args.inductance_nh else 2 * wheeler_inductance(load_design()["spiral"])
        shift = frequency_shift(loop, tank, args.frequency_ghz * 1e9)
    except InputError as error:
        parser.exit(1, f"rosctank.railinductance: {error}\n")
    print(f"rail_length_um = {found.length_um:.6g}")
    print(f"rail_width_um = {found.width_um:.6g}")
    print(f"rail_gap_um = {found.gap_um:.6g}")
    print(f"rail_loop_ph = {loop * 1e12:.4g}")
    print(f"rail_shift_mhz = {shift * 1e-6:.4g}")


if __name__ == "__main__":
    main()
