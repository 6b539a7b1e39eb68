import argparse
import math
import sys
from pathlib import Path

from . import ROOT
from .design import read_table
from .errors import InputError

BUFFER_FILE = ROOT / "design" / "clock_buffer.yaml"
TEMPLATES = ROOT / "templates"
CELL = "clock_buffer"
PORTS = ("IN", "CK", "VDDB", "VSS")

SECTIONS = {
    "bias": ("diode_w_um", "diode_fingers", "resistor_w_um", "resistor_l_um", "resistor_bends",
             "bypass_w_um", "bypass_l_um"),
    "bias_filter": ("resistor_w_um", "resistor_l_um", "resistor_bends", "cap_w_um", "cap_l_um"),
    "feedback": ("out_w_um", "out_l_um", "out_bends", "gate_w_um", "gate_l_um", "gate_bends",
                 "pull_up_w_um", "pull_up_l_um", "pull_up_bends", "cap_w_um", "cap_l_um"),
    "gate_resistor": ("w_um", "l_um", "bends"),
    "load": ("nmos_w_um", "pmos_w_um", "l_um"),
    "hand": ("rppd_sheet_typ_ohm", "rppd_width_growth_um", "rppd_end_ohm", "rppd_bend_um", "diode_vsg_typ_v",
             "output_typ_v"),
}
STAGE_KEYS = ("nmos_w_um", "nmos_fingers", "pmos_w_um", "pmos_fingers", "coupling_n_um", "coupling_p_um")
BENCH_LISTS = ("frequencies_hz", "amplitudes_v", "dc_levels_v")
BENCH_NUMBERS = ("quiet_frequency_hz", "quiet_amplitude_v", "quiet_damping_per_s", "quiet_stop_s",
                 "quiet_window_s")
BENCH_COUNTS = ("settle_periods", "window_periods", "points_per_period", "quiet_points_per_period")


def number(value, where: str) -> float:
    # YAML 1.1 reads an exponent without a sign, such as 4.3e9, as a string
    if isinstance(value, bool):
        raise InputError(f"{where} is not a number: {value!r}")
    try:
        found = float(value)
    except (TypeError, ValueError):
        raise InputError(f"{where} is not a number: {value!r}") from None
    if not math.isfinite(found):
        raise InputError(f"{where} is not finite: {value!r}")
    return found


def checked(entry: dict, key: str, where: str) -> float | int:
    if key not in entry:
        raise InputError(f"{where}.{key} is missing")
    value = number(entry[key], f"{where}.{key}")
    if key.endswith("bends"):
        if value != int(value) or value < 0:
            raise InputError(f"{where}.{key} must be a whole number of bends, not {entry[key]!r}")
        return int(value)
    if key.endswith(("fingers", "periods", "per_period")):
        if value != int(value) or value < 1:
            raise InputError(f"{where}.{key} must be a whole number above zero, not {entry[key]!r}")
        return int(value)
    if value <= 0:
        raise InputError(f"{where}.{key} must be positive, not {entry[key]!r}")
    return value


def load_design(path: Path = BUFFER_FILE) -> dict:
    path = Path(path)
    data = read_table(path)
    design = {}
    for section, keys in SECTIONS.items():
        entry = data.get(section)
        if not isinstance(entry, dict):
            raise InputError(f"design file {path} has no {section} entry")
        design[section] = {key: checked(entry, key, section) for key in keys}

    stages = data.get("stages")
    if not isinstance(stages, list) or not stages:
        raise InputError(f"design file {path} has no list of stages")
    design["stages"] = []
    for index, stage in enumerate(stages):
        if not isinstance(stage, dict):
            raise InputError(f"stages[{index}] in {path} is not a table")
        design["stages"].append({key: checked(stage, key, f"stages[{index}]") for key in STAGE_KEYS})

    bench = data.get("bench")
    if not isinstance(bench, dict):
        raise InputError(f"design file {path} has no bench entry")
    settings = {}
    for key in BENCH_LISTS:
        values = bench.get(key)
        if not isinstance(values, list) or not values:
            raise InputError(f"bench.{key} in {path} must be a list of numbers")
        settings[key] = [checked({key: value}, key, "bench") for value in values]
    for key in BENCH_NUMBERS + BENCH_COUNTS:
        settings[key] = checked(bench, key, "bench")
    if settings["quiet_window_s"] >= settings["quiet_stop_s"]:
        raise InputError(f"bench.quiet_window_s in {path} must be shorter than bench.quiet_stop_s")
    design["bench"] = settings
    return design


def render(design: dict, name: str = CELL) -> str:
    # KLayout's own Python, which imports this module for the layout, has no jinja2
    import jinja2

    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    environment.filters["um"] = lambda value: f"{value:g}u"
    return environment.get_template("clock_buffer.spice.j2").render(
        name=name, stages=design["stages"], bias=design["bias"], bias_filter=design["bias_filter"],
        feedback=design["feedback"], gate_resistor=design["gate_resistor"])


def write_schematic(out_dir: Path, design_file: Path = BUFFER_FILE) -> Path:
    design = load_design(design_file)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{CELL}.spice"
    path.write_text(render(design))
    return path


def rppd_ohm(hand: dict, width: float, length: float, bends: int) -> float:
    long = (bends + 1) * length + hand["rppd_bend_um"] * bends
    sheet = hand["rppd_sheet_typ_ohm"]
    return sheet * long / (width + hand["rppd_width_growth_um"]) + 2 * hand["rppd_end_ohm"]


def hand_quiescent_current(design: dict, vdd: float) -> dict:
    hand, bias, feedback = design["hand"], design["bias"], design["feedback"]
    resistor = rppd_ohm(hand, bias["resistor_w_um"], bias["resistor_l_um"], bias["resistor_bends"])
    diode = (vdd - hand["diode_vsg_typ_v"]) / resistor
    if diode <= 0:
        raise InputError(f"VDDB of {vdd} V leaves no drop across the bias resistor")
    widths = sum(stage["pmos_w_um"] for stage in design["stages"])
    divider = (rppd_ohm(hand, feedback["out_w_um"], feedback["out_l_um"], feedback["out_bends"])
               + rppd_ohm(hand, feedback["pull_up_w_um"], feedback["pull_up_l_um"],
                          feedback["pull_up_bends"]))
    stages = diode * widths / bias["diode_w_um"]
    dividers = len(design["stages"]) * (vdd - hand["output_typ_v"]) / divider
    return {"bias_ohm": resistor, "diode_a": diode, "stages_a": stages, "dividers_a": dividers,
            "total_a": diode + stages + dividers}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m rosctank.clockbuffer")
    parser.add_argument("--out", default=str(ROOT / "build" / "schematic"))
    parser.add_argument("--design", default=str(BUFFER_FILE))
    args = parser.parse_args(argv)
    try:
        path = write_schematic(Path(args.out), Path(args.design))
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
