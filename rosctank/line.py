import argparse
import math
import sys
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.linalg import spsolve

from .bankbench import SHEET_MOHM
from .errors import InputError, RosctankError, exit_status
from .inductor import (EPSILON0, OXIDE_PERMITTIVITY, REFERENCE_C, SHEET_OHM, effective_thickness, finite_positive,
                       resistivity)
from .railinductance import ARRANGEMENTS, Rails, Stack, layers, loop_inductance

# nitTop, the passivation's nitride, in the kit's parasitics/itf/sg13g2_typ.itf
NITRIDE_PERMITTIVITY = 6.6
TOP_METAL1_SHEET_OHM = SHEET_MOHM["TopMetal1"] * 1e-3

# The field solve runs on a grid of at most GRID_UM, with at least CELLS_ACROSS cells over the gap and the
# width, out to FAR_UM from the strips and the passivation. Past MARGIN_UM the cells grow by GROWTH.
GRID_UM = 0.25
CELLS_ACROSS = 8
MARGIN_UM = 10.0
FAR_UM = 200.0
GROWTH = 1.25


@dataclass(frozen=True)
class Pair:
    arrangement: str
    width_um: float
    gap_um: float
    stack: Stack


@dataclass(frozen=True)
class Section:
    length_um: float
    far_ff: float = 0.0
    spread_ff_per_um: float = 0.0


def not_negative(value, what: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise InputError(f"{what} is not a number: {value!r}")
    if value < 0:
        raise InputError(f"{what} must not be negative, not {value!r}")
    return float(value)


def pair(arrangement: str, width_um: float, gap_um: float | None = None, section: Path | None = None) -> Pair:
    if arrangement not in ARRANGEMENTS:
        raise InputError(f"the arrangement {arrangement!r} is neither {' nor '.join(ARRANGEMENTS)}")
    width_um = finite_positive(width_um, "the strip width")
    found = layers(section)
    if arrangement == "stacked":
        # the oxide between TopMetal1 and TopMetal2 is the kit's, so a drawn gap has no meaning here
        if gap_um is not None:
            raise InputError("a stacked pair's gap is the TopVia2 oxide of the cross-section; give no gap")
        return Pair(arrangement, width_um, found.top_via2_um, found)
    if gap_um is None:
        raise InputError("a side-by-side pair needs its gap")
    return Pair(arrangement, width_um, finite_positive(gap_um, "the gap"), found)


def strips(line: Pair) -> list:
    """The P and N strips as (left, right, bottom, top) in um, with the substrate's surface at height 0."""
    stack = line.stack
    bottom = stack.top_metal2_bottom_um
    top = bottom + stack.top_metal2_um
    if line.arrangement == "side_by_side":
        half = line.gap_um / 2
        return [(-half - line.width_um, -half, bottom, top), (half, half + line.width_um, bottom, top)]
    lower = stack.top_metal1_bottom_um
    half = line.width_um / 2
    return [(-half, half, bottom, top), (-half, half, lower, lower + stack.top_metal1_um)]


def dielectric_edges(line: Pair) -> tuple:
    stack = line.stack
    floor = stack.top_metal2_bottom_um
    x_edges, y_edges = [], [floor + stack.oxide_um, floor + stack.oxide_um + stack.nitride_um]
    for left, right, bottom, top in strips(line):
        if bottom == floor:
            for side in (stack.oxide_side_um, stack.oxide_side_um + stack.nitride_side_um):
                x_edges += [left - side, right + side]
            y_edges += [top + stack.oxide_um, top + stack.oxide_um + stack.nitride_um]
    return x_edges, y_edges


def permittivity_of(line: Pair):
    """Relative permittivity at (x, y) in um. Below TopMetal2 everything counts as oxide, as in the inductor's model.
    Over it the passivation's oxide and nitride follow the TopMetal2 strips with the script's side thicknesses,
    and the rest is air."""
    stack = line.stack
    floor = stack.top_metal2_bottom_um
    upper = [box for box in strips(line) if box[2] == floor]

    def permittivity(x, y):
        x, y = np.broadcast_arrays(x, y)
        found = np.ones(x.shape)
        nitride = y < floor + stack.oxide_um + stack.nitride_um
        oxide = y < floor + stack.oxide_um
        for left, right, _, top in upper:
            side = stack.oxide_side_um + stack.nitride_side_um
            nitride |= (x > left - side) & (x < right + side) & (y < top + stack.oxide_um + stack.nitride_um)
            oxide |= (x > left - stack.oxide_side_um) & (x < right + stack.oxide_side_um) & (y < top + stack.oxide_um)
        found[nitride] = NITRIDE_PERMITTIVITY
        found[oxide | (y < floor)] = OXIDE_PERMITTIVITY
        return found

    return permittivity


def axis(breaks, step: float, low: float, high: float) -> np.ndarray:
    """Grid lines through every break, no wider than STEP between LOW and HIGH, growing outside them to FAR_UM."""
    inner = sorted({round(value, 9) for value in breaks if low <= value <= high} | {low, high})
    points = [inner[0]]
    for start, end in zip(inner, inner[1:]):
        count = max(1, math.ceil((end - start) / step - 1e-9))
        points.extend(np.linspace(start, end, count + 1)[1:])
    outward = []
    width, position = step, high
    while position < high + FAR_UM:
        width *= GROWTH
        position += width
        outward.append(position)
    inward = []
    width, position = step, low
    while position > low - FAR_UM:
        width *= GROWTH
        position -= width
        inward.append(position)
    return np.array(inward[::-1] + points + outward)


def field_capacitance(conductors: list, permittivity, step: float, ground: bool = True, floor: float = 0.0,
                      breaks: tuple = ((), ())) -> float:
    """Capacitance per metre between two conductors driven at +1/2 and -1/2 V, in F/m, from a finite-volume
    solve of Laplace's equation in the cross-section. CONDUCTORS are two boxes (left, right, bottom, top) in um.
    With GROUND the plane at height FLOOR is held at 0 V and the solve stops there. BREAKS are the x and y of
    the dielectric's edges, which the grid passes through."""
    x_edges = [value for box in conductors for value in box[:2]]
    y_edges = [value for box in conductors for value in box[2:]]
    low_x, high_x = min(x_edges) - MARGIN_UM, max(x_edges) + MARGIN_UM
    low_y, high_y = (floor if ground else min(y_edges) - MARGIN_UM), max(y_edges) + MARGIN_UM
    x = axis(x_edges + [0.0, *breaks[0]], step, low_x, high_x)
    y = axis(y_edges + list(breaks[1]), step, low_y, high_y)
    if ground:
        y = y[y >= floor]
    x_steps, y_steps = np.diff(x), np.diff(y)
    cells = permittivity(((x[:-1] + x[1:]) / 2)[:, None], ((y[:-1] + y[1:]) / 2)[None, :])

    # edge weights of the five-point stencil, each the permittivity of the two cells beside the edge
    weighted = cells * y_steps[None, :] / 2
    across = np.zeros((len(x) - 1, len(y)))
    across[:, :-1] += weighted
    across[:, 1:] += weighted
    across /= x_steps[:, None]
    weighted = cells * x_steps[:, None] / 2
    upward = np.zeros((len(x), len(y) - 1))
    upward[:-1, :] += weighted
    upward[1:, :] += weighted
    upward /= y_steps[None, :]

    index = np.arange(len(x) * len(y)).reshape(len(x), len(y))
    first = np.concatenate([index[:-1, :].ravel(), index[:, :-1].ravel()])
    second = np.concatenate([index[1:, :].ravel(), index[:, 1:].ravel()])
    weight = np.concatenate([across.ravel(), upward.ravel()])
    size = index.size
    laplacian = coo_matrix((np.concatenate([weight, weight, -weight, -weight]),
                            (np.concatenate([first, second, first, second]),
                             np.concatenate([first, second, second, first]))), shape=(size, size)).tocsr()

    # fixed potentials
    potential = np.zeros(size)
    fixed = np.zeros(size, dtype=bool)
    for (left, right, bottom, top), volts in zip(conductors, (0.5, -0.5)):
        inside = ((x[:, None] >= left - 1e-9) & (x[:, None] <= right + 1e-9)
                  & (y[None, :] >= bottom - 1e-9) & (y[None, :] <= top + 1e-9)).ravel()
        potential[inside] = volts
        fixed |= inside
    if ground:
        fixed[index[:, 0]] = True

    free = ~fixed
    potential[free] = spsolve(laplacian[free][:, free].tocsc(), -laplacian[free][:, fixed] @ potential[fixed])
    return EPSILON0 * float(potential @ (laplacian @ potential))


def grid_step(line: Pair) -> float:
    return min(GRID_UM, line.gap_um / CELLS_ACROSS, line.width_um / CELLS_ACROSS)


@lru_cache(maxsize=64)
def capacitance_per_um(line: Pair) -> float:
    """Capacitance across P and N in F/um, with the substrate's surface as a grounded plane."""
    return field_capacitance(strips(line), permittivity_of(line), grid_step(line), breaks=dielectric_edges(line)) * 1e-6


def rails_of(line: Pair, length_um: float) -> Rails:
    stack = line.stack
    if line.arrangement == "stacked":
        return Rails(length_um, line.width_um, line.gap_um, stack.top_metal1_um, stack.top_metal2_um)
    return Rails(length_um, line.width_um, line.gap_um, stack.top_metal2_um, stack.top_metal2_um, "side_by_side")


def inductance_per_um(line: Pair, length_um: float) -> float:
    """Loop inductance in H/um, the partial inductances of the two strips over LENGTH_UM divided by it."""
    length_um = finite_positive(length_um, "the line's length")
    return loop_inductance(rails_of(line, length_um)) / length_um


def metals(line: Pair) -> list:
    """Sheet resistance in Ohm and thickness in m of each strip's metal."""
    upper = (SHEET_OHM, line.stack.top_metal2_um * 1e-6)
    if line.arrangement == "stacked":
        return [upper, (TOP_METAL1_SHEET_OHM, line.stack.top_metal1_um * 1e-6)]
    return [upper, upper]


def resistance_per_um(line: Pair, frequency: float, temperature_c: float = REFERENCE_C) -> float:
    """AC resistance of the loop, both strips in series, in Ohm/um. A frequency of zero gives the DC figure."""
    frequency = not_negative(frequency, "the frequency")
    if isinstance(temperature_c, bool) or not isinstance(temperature_c, (int, float)) or not math.isfinite(temperature_c):
        raise InputError(f"the temperature {temperature_c!r} is not a finite number")
    total = 0.0
    for sheet, thickness in metals(line):
        carrying = effective_thickness(frequency, temperature_c, sheet, thickness) if frequency > 0 else thickness
        total += resistivity(temperature_c, sheet, thickness) / (line.width_um * 1e-6 * carrying)
    return total * 1e-6


def impedance(line: Pair, length_um: float) -> float:
    return math.sqrt(inductance_per_um(line, length_um) / capacitance_per_um(line))


def beyond_integral(sections: list, total_ff: float | None = None) -> tuple:
    """C_total in fF, the line's own or TOTAL_FF where given, and the integral over the line of C_beyond(x)^2 in
    fF^2 um, walked from the far end. Within a section C_beyond grows linearly towards its near end."""
    if not sections:
        raise InputError("a line needs at least one section")
    beyond, integral = 0.0, 0.0
    for number, section in reversed(list(enumerate(sections, 1))):
        length = finite_positive(section.length_um, f"the length of section {number}")
        near = beyond + not_negative(section.far_ff, f"the far-end capacitance of section {number}")
        spread = not_negative(section.spread_ff_per_um, f"the spread capacitance of section {number}")
        integral += near ** 2 * length + near * spread * length ** 2 + spread ** 2 * length ** 3 / 3
        beyond = near + spread * length
    if beyond <= 0:
        raise InputError("the line holds no capacitance")
    if total_ff is None:
        return beyond, integral
    total_ff = finite_positive(total_ff, "the tank's capacitance")
    if total_ff < beyond * (1 - 1e-12):
        raise InputError(f"the tank's capacitance of {total_ff:g} fF is less than the {beyond:.6g} fF on the line")
    return total_ff, integral


def effective_inductance(sections: list, inductance_per_um_h: float, total_ff: float | None = None) -> float:
    """The inductance in H that the line adds in series with the spirals: the integral of
    L' (C_beyond(x) / C_total)^2 dx. C_total is the line's own capacitance unless the tank's whole is given."""
    total, integral = beyond_integral(sections, total_ff)
    return not_negative(inductance_per_um_h, "the inductance per um") * integral / total ** 2


def loss_conductance(sections: list, resistance_per_um_ohm: float, frequency: float) -> float:
    """The conductance in S that the line's resistance puts across the tank, the integral of R' w^2 C_beyond(x)^2 dx."""
    _, integral = beyond_integral(sections)
    omega = 2 * math.pi * finite_positive(frequency, "the frequency")
    return not_negative(resistance_per_um_ohm, "the resistance per um") * omega ** 2 * integral * 1e-30


def split(sections: list, count: int) -> list:
    """Each section cut into COUNT equal ones, its far-end capacitance on the last."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise InputError(f"a section is cut into a whole number of one or more, not {count!r}")
    found = []
    for section in sections:
        piece = section.length_um / count
        found.extend(Section(piece, section.far_ff if number == count - 1 else 0.0, section.spread_ff_per_um)
                     for number in range(count))
    return found


def node_capacitances(sections: list) -> list:
    """The capacitance in fF at each node of the ladder, the near end first. Half of a section's spread capacitance
    sits at each of its ends."""
    # the integrals' checks of the sections
    beyond_integral(sections)

    nodes = [0.0] * (len(sections) + 1)
    for number, section in enumerate(sections):
        share = section.spread_ff_per_um * section.length_um / 2
        nodes[number] += share
        nodes[number + 1] += share + section.far_ff
    return nodes


def ladder(sections: list, inductance_per_um_h: float, resistance_per_um_ohm: float, name: str = "line",
           title: str | None = None) -> str:
    """A subcircuit NAME with ports near_p near_n far_p far_n: for each section R and L in series, half in each rail,
    and C across the rails at each node."""
    nodes = node_capacitances(sections)
    inductance_per_um_h = not_negative(inductance_per_um_h, "the inductance per um")
    resistance_per_um_ohm = not_negative(resistance_per_um_ohm, "the resistance per um")
    total = sum(section.length_um for section in sections)
    lines = [f"* {title or f'{name}: {len(sections)} sections over {total:g} um, R and L in series, C across'}",
             f".subckt {name} near_p near_n far_p far_n"]

    def node(rail, number):
        if number == 0:
            return f"near_{rail}"
        return f"far_{rail}" if number == len(sections) else f"{rail}{number}"

    for number, section in enumerate(sections, 1):
        resistance = resistance_per_um_ohm * section.length_um / 2
        inductance = inductance_per_um_h * section.length_um / 2
        for rail in ("p", "n"):
            lines.append(f"r{rail}{number} {node(rail, number - 1)} {rail}{number}_r {resistance:.6g}")
            lines.append(f"l{rail}{number} {rail}{number}_r {node(rail, number)} {inductance:.6g}")
    for number, capacitance in enumerate(nodes):
        if capacitance > 0:
            lines.append(f"c{number} {node('p', number)} {node('n', number)} {capacitance * 1e-15:.6g}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def figures(line: Pair, length_um: float, frequency: float, temperature_c: float = REFERENCE_C,
            far_ff: float = 0.0, hanging_ff_per_um: float = 0.0, total_ff: float | None = None) -> dict:
    """Per-um and whole-line figures of a pair LENGTH_UM long, with FAR_FF at its far end and HANGING_FF_PER_UM
    spread along it beside its own capacitance."""
    frequency = finite_positive(frequency, "the frequency")
    capacitance = capacitance_per_um(line)
    inductance = inductance_per_um(line, length_um)
    resistance = resistance_per_um(line, frequency, temperature_c)
    sections = [Section(length_um, far_ff, capacitance * 1e15 + not_negative(hanging_ff_per_um, "the hanging capacitance"))]
    conductance = loss_conductance(sections, resistance, frequency)
    return {
        "capacitance_ff_per_um": capacitance * 1e15,
        "inductance_ph_per_um": inductance * 1e12,
        "resistance_dc_mohm_per_um": resistance_per_um(line, 0.0, temperature_c) * 1e3,
        "resistance_mohm_per_um": resistance * 1e3,
        "impedance_ohm": math.sqrt(inductance / capacitance),
        "line_capacitance_ff": capacitance * 1e15 * length_um,
        "line_inductance_ph": inductance * 1e12 * length_um,
        "line_resistance_ohm": resistance * length_um,
        "effective_inductance_ph": effective_inductance(sections, inductance, total_ff) * 1e12,
        "loss_conductance_us": conductance * 1e6,
    }


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m rosctank.line")
    parser.add_argument("--arrangement", required=True, choices=ARRANGEMENTS)
    parser.add_argument("--width-um", type=float, required=True)
    parser.add_argument("--gap-um", type=float, help="edge-to-edge gap of a side-by-side pair")
    parser.add_argument("--length-um", type=float, required=True)
    parser.add_argument("--frequency-ghz", type=float, default=4.9)
    parser.add_argument("--temperature-c", type=float, default=REFERENCE_C)
    parser.add_argument("--far-ff", type=float, default=0.0, help="capacitance at the line's far end")
    parser.add_argument("--hanging-ff-per-um", type=float, default=0.0,
                        help="capacitance spread along the line beside the rails' own")
    parser.add_argument("--total-ff", type=float, help="the tank's whole capacitance (default: the line's)")
    parser.add_argument("--ladder", help="write a ladder subcircuit of the line to this file")
    parser.add_argument("--sections", type=int, default=3, help="sections of the ladder (default 3)")
    parser.add_argument("--section", help="the kit's cross-section script (default: sg13g2_for_EM.xs)")
    args = parser.parse_args(argv)
    try:
        line = pair(args.arrangement, args.width_um, args.gap_um, Path(args.section) if args.section else None)
        found = figures(line, args.length_um, args.frequency_ghz * 1e9, args.temperature_c, args.far_ff,
                        args.hanging_ff_per_um, args.total_ff)
        if args.ladder:
            sections = split([Section(args.length_um, args.far_ff,
                                      found["capacitance_ff_per_um"] + args.hanging_ff_per_um)], args.sections)
            text = ladder(sections, found["inductance_ph_per_um"] * 1e-12, found["resistance_mohm_per_um"] * 1e-3)
    except RosctankError as error:
        return exit_status(error)
    for name, value in found.items():
        print(f"{name} = {value:.5g}")
    if args.ladder:
        Path(args.ladder).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
