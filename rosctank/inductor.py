import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import jinja2

from . import ROOT
from .driven import run_ngspice
from .errors import InputError, RosctankError, SimulationError, exit_status
from .spec import load_spec, operating_point
from .tank import TANK_FILE, load_tank
from .unitbench import own_spiceinit

MODEL_FILE = ROOT / "models" / "inductor2.spice"
TEMPLATES = ROOT / "templates"
MODEL_COMMAND = "python3 -m rosctank.inductor model"

MU0 = 4e-7 * math.pi
EPSILON0 = 8.8541878128e-12

# TopMetal2 of the SG13G2 Process Specification (sections 2.13 and 2.16)
SHEET_OHM = 11e-3
THICKNESS_M = 3e-6
TC1_PER_K = 3800e-6
REFERENCE_C = 27.0

# Everything below TopMetal2 counts as oxide of relative permittivity 4.1,
# because the PCell blocks metal fill and active area under the spiral. ILD0
# takes its effective 620 nm, which holds its nitride.
OXIDE_PERMITTIVITY = 4.1
OXIDE_NM = {
    "TSTI": 400, "TILD0": 620, "TMET1": 420, "TILD1": 540, "TMET2": 490,
    "TILD2": 540, "TMET3": 490, "TILD3": 540, "TMET4": 490, "TILD4": 540,
    "TMET5": 490, "TILDTM1": 850, "TTM1": 2000, "TILTM2": 2800,
}
OXIDE_M = 1e-9 * sum(OXIDE_NM.values())

# modified Wheeler and current-sheet coefficients for an octagon (Mohan et al.)
WHEELER_K1, WHEELER_K2 = 2.25, 3.55
SHEET_C1, SHEET_C2, SHEET_C3, SHEET_C4 = 1.07, 2.29, 0.0, 0.19

# perimeter of a regular octagon over its width across flats
OCTAGON_PERIMETER = 8.0 * math.tan(math.pi / 8.0)

# limits of the kit's inductor2 PCell, in um
MINIMUM_WIDTH_UM = 2.0
MINIMUM_SPACE_UM = 2.1
MINIMUM_TURNS = 1
PCELL_GRID_UM = 0.005
PCELL_EPSILON = 0.001

# the PCell's defaults and its lEstim for them
PCELL_DEFAULT = {"w": 2.0, "s": 2.1, "d": 15.48, "nr_r": 1}
PCELL_L_ESTIMATE_H = 33.303e-12

PARAMETERS = ("w", "s", "d", "nr_r")
SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
               "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
SPICE_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?$",
                          re.IGNORECASE)

TOLERANCES = {"current_sheet": 0.03, "trace_resistance": 0.01, "pcell_estimate": 0.10,
              "spice": 0.01}


@dataclass(frozen=True)
class Spiral:
    width_um: float
    space_um: float
    diameter_um: float
    turns: int

    @property
    def outer_um(self) -> float:
        return self.diameter_um + 2 * self.turns * self.width_um + 2 * (self.turns - 1) * self.space_um

    @property
    def average_um(self) -> float:
        return (self.diameter_um + self.outer_um) / 2

    @property
    def fill(self) -> float:
        return (self.outer_um - self.diameter_um) / (self.outer_um + self.diameter_um)

    @property
    def length_um(self) -> float:
        return OCTAGON_PERIMETER * self.turns * self.average_um

    def instance(self) -> str:
        return (f"w={self.width_um:g}u s={self.space_um:g}u d={self.diameter_um:g}u "
                f"nr_r={self.turns}")


def grid_fix(value: float) -> float:
    return math.floor(value / PCELL_GRID_UM + PCELL_EPSILON) * PCELL_GRID_UM


def minimum_diameter_um(width_um: float, space_um: float, turns: int) -> float:
    # the kit's inductor_minD, which the PCell applies silently in place of a smaller d
    root2 = math.sqrt(2.0)
    crossing = grid_fix(width_um / root2 + space_um / 2) + grid_fix(space_um * 0.4143)
    if turns == 1:
        return grid_fix((space_um + 2 * width_um) * (1 + root2) / 2 + 0.02) * 2
    if turns == 2:
        return grid_fix((crossing + 0.02 + width_um) * 2 * (1 + root2) + 0.01)
    return grid_fix((crossing * 2 + 2 * space_um + 4 * width_um) * (1 + root2))


def finite_positive(value, what: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise InputError(f"{what} is not a number: {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise InputError(f"{what} must be positive, not {value!r}")
    return float(value)


def spiral(width_um, space_um, diameter_um, turns) -> Spiral:
    width_um = finite_positive(width_um, "the width w")
    space_um = finite_positive(space_um, "the space s")
    diameter_um = finite_positive(diameter_um, "the centre d")
    if isinstance(turns, bool) or not isinstance(turns, (int, float)) or turns != int(turns):
        raise InputError(f"the turn count nr_r must be a whole number, not {turns!r}")
    turns = int(turns)

    # the PCell's own limits
    if turns < MINIMUM_TURNS:
        raise InputError(f"nr_r={turns} is below the PCell's minimum of {MINIMUM_TURNS} turn")
    if width_um < MINIMUM_WIDTH_UM - 1e-9:
        raise InputError(f"w={width_um:g} um is below the PCell's minimum of {MINIMUM_WIDTH_UM:g} um")
    if space_um < MINIMUM_SPACE_UM - 1e-9:
        raise InputError(f"s={space_um:g} um is below the PCell's minimum of {MINIMUM_SPACE_UM:g} um")
    smallest = minimum_diameter_um(width_um, space_um, turns)
    if diameter_um < smallest - 1e-9:
        raise InputError(f"d={diameter_um:g} um is too small for nr_r={turns} at w={width_um:g} um "
                         f"and s={space_um:g} um; the PCell needs d of at least {smallest:g} um "
                         f"and would draw that instead")

    # range of the closed forms
    if space_um > 3 * width_um:
        raise InputError(f"s={space_um:g} um is more than three times w={width_um:g} um, "
                         f"outside the range of the modified Wheeler expression")
    return Spiral(width_um, space_um, diameter_um, turns)


def spice_number(text, what: str) -> float:
    if isinstance(text, (int, float)) and not isinstance(text, bool):
        return float(text)
    match = SPICE_NUMBER.match(str(text).strip())
    if match is None:
        raise InputError(f"{what}={text!r} is not a SPICE number")
    scale = SPICE_SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def from_instance(parameters: dict) -> Spiral:
    lowered = {str(key).lower(): value for key, value in parameters.items()}
    missing = [name for name in PARAMETERS if name not in lowered]
    if missing:
        raise InputError(f"the inductor2 instance lacks {', '.join(missing)}; "
                         f"the PCell's parameters are {', '.join(PARAMETERS)}")
    values = {name: spice_number(lowered[name], name) for name in PARAMETERS}
    return spiral(round(values["w"] * 1e6, 9), round(values["s"] * 1e6, 9),
                  round(values["d"] * 1e6, 9), values["nr_r"])


def load_design(path: Path = TANK_FILE) -> dict:
    data = load_tank(path)
    entry = data["inductor"]

    # YAML 1.1 reads an exponent without a sign, such as 4.9e9, as a string
    frequency = data.get("frequency_hz")
    if isinstance(frequency, str):
        raise InputError(f"frequency_hz in {path} reads as the string {frequency!r}; "
                         f"write the exponent with its sign, as in 4.9e+9")
    frequency = finite_positive(frequency, f"frequency_hz in {path}")
    try:
        geometry = spiral(entry["w_um"], entry["s_um"], entry["d_um"], entry["turns"])
    except InputError as error:
        raise InputError(f"inductor in {path}: {error}") from error
    return {"spiral": geometry, "frequency": frequency}


def wheeler_inductance(geometry: Spiral) -> float:
    return (WHEELER_K1 * MU0 * geometry.turns ** 2 * geometry.average_um * 1e-6
            / (1 + WHEELER_K2 * geometry.fill))


def current_sheet_inductance(geometry: Spiral) -> float:
    fill = geometry.fill
    return (MU0 * geometry.turns ** 2 * geometry.average_um * 1e-6 * SHEET_C1 / 2
            * (math.log(SHEET_C2 / fill) + SHEET_C3 * fill + SHEET_C4 * fill ** 2))


def resistivity(temperature_c: float, sheet_ohm: float = SHEET_OHM, thickness_m: float = THICKNESS_M) -> float:
    return sheet_ohm * thickness_m * (1 + TC1_PER_K * (temperature_c - REFERENCE_C))


def skin_depth(frequency: float, temperature_c: float, sheet_ohm: float = SHEET_OHM,
               thickness_m: float = THICKNESS_M) -> float:
    return math.sqrt(resistivity(temperature_c, sheet_ohm, thickness_m) / (math.pi * frequency * MU0))


def effective_thickness(frequency: float, temperature_c: float, sheet_ohm: float = SHEET_OHM,
                        thickness_m: float = THICKNESS_M) -> float:
    # Current crowds to both broad faces of the strip. The form tends to the full thickness at DC.
    depth = skin_depth(frequency, temperature_c, sheet_ohm, thickness_m)
    return 2 * depth * (1 - math.exp(-thickness_m / (2 * depth)))


def dc_resistance(geometry: Spiral, temperature_c: float) -> float:
    return resistivity(temperature_c) * geometry.length_um / (geometry.width_um * THICKNESS_M)


def series_resistance(geometry: Spiral, frequency: float, temperature_c: float) -> float:
    return (resistivity(temperature_c) * geometry.length_um
            / (geometry.width_um * effective_thickness(frequency, temperature_c)))


def oxide_capacitance(geometry: Spiral) -> float:
    area = geometry.length_um * geometry.width_um * 1e-12
    return EPSILON0 * OXIDE_PERMITTIVITY * area / OXIDE_M


def figures(geometry: Spiral, frequency: float, temperature_c: float) -> dict:
    frequency = finite_positive(frequency, "the frequency")
    if (isinstance(temperature_c, bool) or not isinstance(temperature_c, (int, float))
            or not math.isfinite(temperature_c)):
        raise InputError(f"the temperature {temperature_c!r} is not a finite number")
    inductance = wheeler_inductance(geometry)
    resistance = series_resistance(geometry, frequency, temperature_c)
    omega = 2 * math.pi * frequency
    quality = omega * inductance / resistance
    return {
        "l_nh": inductance * 1e9,
        "r_ohm": resistance,
        "rdc_ohm": dc_resistance(geometry, temperature_c),
        "q": quality,
        "c_port_ff": oxide_capacitance(geometry) / 2 * 1e15,
        "skin_um": skin_depth(frequency, temperature_c) * 1e6,
        "rp_ohm": quality * omega * 2 * inductance,
    }


def corner_figures(geometry: Spiral, frequency: float, corners=("typ", "slow", "fast")) -> dict:
    spec = load_spec()
    found = {}
    for name in corners:
        temperature = operating_point(spec, name)["temp"]
        found[name] = {"temp": temperature, **figures(geometry, frequency, temperature)}
    return found


def agreement(value: float, reference: float, tolerance: float) -> dict:
    if not (math.isfinite(value) and math.isfinite(reference)) or reference == 0:
        raise InputError(f"cannot compare {value!r} with {reference!r}")
    error = value / reference - 1
    return {"value": value, "reference": reference, "error": error, "tolerance": tolerance,
            "passed": abs(error) <= tolerance}


def trace_length_um(geometry: Spiral) -> float:
    # turn by turn, eight sides of each centre-line octagon
    total = 0.0
    for turn in range(geometry.turns):
        across = geometry.diameter_um + geometry.width_um + 2 * turn * (geometry.width_um + geometry.space_um)
        side = across / (1 + math.sqrt(2.0))
        total += 8 * side
    return total


def closed_form_checks(geometry: Spiral) -> dict:
    default = spiral(PCELL_DEFAULT["w"], PCELL_DEFAULT["s"], PCELL_DEFAULT["d"], PCELL_DEFAULT["nr_r"])
    return {
        "current_sheet_nh": agreement(wheeler_inductance(geometry) * 1e9,
                                      current_sheet_inductance(geometry) * 1e9,
                                      TOLERANCES["current_sheet"]),
        "trace_resistance_ohm": agreement(dc_resistance(geometry, REFERENCE_C),
                                          SHEET_OHM * trace_length_um(geometry) / geometry.width_um,
                                          TOLERANCES["trace_resistance"]),
        "pcell_estimate_ph": agreement(wheeler_inductance(default) * 1e12, PCELL_L_ESTIMATE_H * 1e12,
                                       TOLERANCES["pcell_estimate"]),
    }


def environment() -> jinja2.Environment:
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def render_model(frequency: float) -> str:
    return environment().get_template("inductor2.spice.j2").render(
        command=MODEL_COMMAND,
        frequency=f"{frequency:.6g}",
        mu0=f"{MU0:.10g}",
        wheeler=(WHEELER_K1, WHEELER_K2),
        perimeter=f"{OCTAGON_PERIMETER:.10g}",
        sheet=f"{SHEET_OHM:g}",
        thickness=f"{THICKNESS_M:g}",
        tc1=f"{TC1_PER_K:g}",
        reference=f"{REFERENCE_C:g}",
        permittivity=f"{EPSILON0 * OXIDE_PERMITTIVITY:.8g}",
        oxide=f"{OXIDE_M:.6g}",
    )


def write_model(out: Path, design_file: Path = TANK_FILE) -> Path:
    out = Path(out)
    text = render_model(load_design(design_file)["frequency"])
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


SPICE_FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def read_figures(log: Path, names: list) -> dict:
    log = Path(log)
    if not log.is_file():
        raise SimulationError(f"ngspice log {log} is missing")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = SPICE_FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise SimulationError(f"log {log} gives {match.group(1)} as {match.group(2)!r}") from None
            if not math.isfinite(value):
                raise SimulationError(f"log {log} gives {match.group(1)} as {value}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"log {log} has no line for {', '.join(missing)}")
    return found


def ngspice_environment(folder: Path) -> dict:
    own_spiceinit(folder)
    return {"SPICE_USERINIT_DIR": str(Path(folder).resolve()), "PDK": "ihp-sg13g2",
            "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk"), "OMP_NUM_THREADS": "1"}


def simulate(geometry: Spiral, frequency: float, temperatures: dict, folder: Path,
             model: Path = MODEL_FILE) -> dict:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    model = Path(model).resolve()
    if not model.is_file():
        raise InputError(f"inductor model {model} is missing; run {MODEL_COMMAND}")
    deck = folder / "inductor2_ac.spice"
    log = folder / "inductor2_ac.log"
    deck.write_text(environment().get_template("bench_tank_inductor.j2").render(
        model=model, instance=geometry.instance(), frequency=f"{frequency:.6g}",
        temperatures=temperatures))
    log.unlink(missing_ok=True)
    run_ngspice(deck, log, ngspice_environment(folder))

    names = [f"{name}_{quantity}" for name in temperatures for quantity in ("l_nh", "q", "c_port_ff")]
    found = read_figures(log, names)
    return {name: {quantity: found[f"{name}_{quantity}"] for quantity in ("l_nh", "q", "c_port_ff")}
            for name in temperatures}


def spice_checks(tool: dict, simulated: dict) -> dict:
    checks = {}
    for corner, sim in simulated.items():
        for quantity in ("l_nh", "q", "c_port_ff"):
            checks[f"{corner}_{quantity}"] = agreement(sim[quantity], tool[corner][quantity],
                                                       TOLERANCES["spice"])
    return checks


def print_checks(checks: dict) -> None:
    for name, check in checks.items():
        print(f"{name}_value = {check['value']:.6g}")
        print(f"{name}_reference = {check['reference']:.6g}")
        print(f"{name}_error_pct = {100 * check['error']:.4g}")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m rosctank.inductor")
    parser.add_argument("--design", default=str(TANK_FILE))
    commands = parser.add_subparsers(dest="command", required=True)
    model = commands.add_parser("model", help="write the inductor2 subcircuit")
    model.add_argument("--out", default=str(MODEL_FILE))
    commands.add_parser("figures", help="print L, Q and Rp of the design's spiral at each corner")
    check = commands.add_parser("check", help="cross-check the model against closed forms and ngspice")
    check.add_argument("--dir", default=str(ROOT / "build" / "inductor"))
    check.add_argument("--model", default=str(MODEL_FILE))
    args = parser.parse_args(argv)

    try:
        if args.command == "model":
            print(f"wrote {write_model(Path(args.out), Path(args.design))}")
            return 0
        design = load_design(Path(args.design))
        tool = corner_figures(design["spiral"], design["frequency"])
        if args.command == "figures":
            print(f"geometry = {design['spiral'].instance()}")
            for corner, values in tool.items():
                for name, value in values.items():
                    print(f"{corner}.{name} = {value:.6g}")
            return 0
        checks = closed_form_checks(design["spiral"])
        temperatures = {corner: values["temp"] for corner, values in tool.items()}
        simulated = simulate(design["spiral"], design["frequency"], temperatures,
                             Path(args.dir), Path(args.model))
        checks.update(spice_checks(tool, simulated))
    except RosctankError as error:
        return exit_status(error)

    print_checks(checks)
    failed = [name for name, check in checks.items() if not check["passed"]]
    for name in failed:
        check = checks[name]
        print(f"error: {name} differs by {100 * check['error']:.3g} %, beyond "
              f"{100 * check['tolerance']:g} %", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
