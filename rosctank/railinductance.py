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
ARRANGEMENTS = ("stacked", "side_by_side")

# the script's steps from the substrate to the bottom of TopMetal1, in its order
LOWER_STEPS = ("t_activ", "t_cont", "t_metal1", "t_via1", "t_metal2", "t_via2", "t_metal3", "t_via3",
               "t_metal4", "t_via4", "t_metal5", "t_topvia1")
PASSIVATION = ("t_passi1", "t_passi2")


def cross_section() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "xsect" / "sg13g2_for_EM.xs"


@dataclass
class Rails:
    length_um: float
    width_um: float
    gap_um: float
    lower_um: float
    upper_um: float
    arrangement: str = "stacked"


@dataclass(frozen=True)
class Stack:
    top_metal1_bottom_um: float
    top_metal1_um: float
    top_via2_um: float
    top_metal2_um: float
    oxide_um: float
    oxide_side_um: float
    nitride_um: float
    nitride_side_um: float

    @property
    def top_metal2_bottom_um(self) -> float:
        return self.top_metal1_bottom_um + self.top_metal1_um + self.top_via2_um


def read_numbers(path: Path, keys) -> dict:
    if not path.is_file():
        raise InputError(f"the kit's cross-section script {path} is missing")
    text = path.read_text()
    found = {}
    for key in keys:
        match = re.search(rf"^\s*{key}\s*=\s*([0-9.]+)\s*$", text, re.M)
        if not match:
            raise InputError(f"{path} gives no {key}")
        found[key] = float(match[1])
        if found[key] <= 0:
            raise InputError(f"{key} in {path} must be positive, not {found[key]}")
    return found


def stack(path: Path) -> dict:
    """TopMetal1 and TopMetal2 thickness and the TopVia2 dielectric between them, from the kit's cross-section script."""
    return read_numbers(path, ("t_tm1", "t_topvia2", "t_tm2"))


def layers(path: Path | None = None) -> Stack:
    """Heights and thicknesses of the top metals and the passivation over TopMetal2, from the kit's cross-section script."""
    path = path or cross_section()
    found = read_numbers(path, ("t_tm1", "t_topvia2", "t_tm2") + LOWER_STEPS + PASSIVATION)
    text = path.read_text()

    # the passivation is deposited conformally, thinner on the sides than on top
    sides = {}
    for key in PASSIVATION:
        match = re.search(rf"^\s*\w+\s*=\s*deposit\(\s*{key}\s*,\s*([0-9.]+)\s*\)", text, re.M)
        if not match:
            raise InputError(f"{path} deposits no {key} with a side thickness")
        sides[key] = float(match[1])
        if sides[key] <= 0:
            raise InputError(f"the side thickness of {key} in {path} must be positive, not {sides[key]}")
    return Stack(sum(found[key] for key in LOWER_STEPS), found["t_tm1"], found["t_topvia2"], found["t_tm2"],
                 found["t_passi1"], sides["t_passi1"], found["t_passi2"], sides["t_passi2"])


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
        return side_by_side(regions[1].merged(), layout.dbu, f"{cell} in {gds}", section)
    run = max(overlap.each(), key=lambda polygon: polygon.area())
    if not run.is_box():
        raise InputError(f"the rails' overlap in {cell} is not a rectangle but {run}")
    box = run.bbox()
    layers = stack(section or cross_section())
    return Rails(max(box.width(), box.height()) * layout.dbu, min(box.width(), box.height()) * layout.dbu,
                 layers["t_topvia2"], layers["t_tm1"], layers["t_tm2"])


def side_by_side(upper, dbu: float, where: str, section: Path | None = None) -> Rails:
    """The two largest TopMetal2 rectangles, when they run parallel across a gap. It is called only where no
    TopMetal2 lies over TopMetal1, so neither rail has the other metal under it."""
    strips = sorted((polygon for polygon in upper.each() if polygon.is_box()), key=lambda polygon: polygon.area(),
                    reverse=True)[:2]
    if len(strips) < 2:
        raise InputError(f"{where} has no TopMetal2 over TopMetal1 and no two TopMetal2 rectangles side by side")
    first, second = (strip.bbox() for strip in strips)
    along_x = [box.width() >= box.height() for box in (first, second)]
    if along_x[0] != along_x[1]:
        raise InputError(f"the two largest TopMetal2 rectangles of {where} do not run parallel")
    if not along_x[0]:
        first, second = (box.transformed(diagonal_mirror()) for box in (first, second))
    if first.top < second.top:
        first, second = second, first
    gap = first.bottom - second.top
    run = min(first.right, second.right) - max(first.left, second.left)
    if gap <= 0 or run <= 0:
        raise InputError(f"the two largest TopMetal2 rectangles of {where} do not face each other across a gap")
    if first.height() != second.height():
        raise InputError(f"the TopMetal2 rails of {where} are {first.height() * dbu:g} and "
                         f"{second.height() * dbu:g} um wide, and the formula needs equal widths")
    thickness = stack(section or cross_section())["t_tm2"]
    return Rails(run * dbu, first.height() * dbu, gap * dbu, thickness, thickness, "side_by_side")


def diagonal_mirror():
    import klayout.db as db

    return db.Trans(db.Trans.M45)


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


def coplanar_distance(width, gap):
    """Geometric mean distance of two equal thin strips in one plane, edge to edge across a gap."""
    centres = width + gap
    total = ((centres + width) ** 2 * math.log(centres + width) + gap ** 2 * math.log(gap)
             - 2 * centres ** 2 * math.log(centres))
    return math.exp(total / (2 * width ** 2) - 1.5)


def loop_inductance(found: Rails) -> float:
    if found.arrangement not in ARRANGEMENTS:
        raise InputError(f"the rails are {found.arrangement!r}, neither {' nor '.join(ARRANGEMENTS)}")
    for name in ("length_um", "width_um", "gap_um", "lower_um", "upper_um"):
        if getattr(found, name) <= 0:
            raise InputError(f"the rail {name.removesuffix('_um')} must be positive, not {getattr(found, name)}")
    if found.arrangement == "stacked":
        distance = strip_distance(found.width_um, found.lower_um / 2 + found.gap_um + found.upper_um / 2)
    else:
        # Refuse strips narrower than thick. As wide as thick the thin strips' mean distance stays within 8 % of
        # a filament sum, but 1 um strips are 16 % off.
        if found.width_um < found.upper_um:
            raise InputError(f"side-by-side rails {found.width_um:g} um wide are narrower than their "
                             f"{found.upper_um:g} um of metal, where the thin strips' mean distance does not hold")
        distance = coplanar_distance(found.width_um, found.gap_um)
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
