import argparse
import math
import sys
from pathlib import Path

from . import ROOT
from .design import read_table
from .errors import InputError, RosctankError, exit_status

REGULATOR_FILE = ROOT / "design" / "tap_regulator.yaml"
TEMPLATES = ROOT / "templates"
CELL = "tap_regulator"
PORTS = ("VDD", "VSS", "EN", "NBIAS", "TAP", "SENSE")

MOS_KEYS = ("w_um", "l_um", "ng")
STACKED_KEYS = MOS_KEYS + ("stack",)
RESISTOR_KEYS = ("w_um", "l_um", "bends")
CAPACITOR_KEYS = ("w_um", "l_um")

DEVICES = {
    "enable_p": MOS_KEYS, "enable_n": MOS_KEYS,
    "reference_sink": STACKED_KEYS, "reference_diode_p": MOS_KEYS, "reference_source": MOS_KEYS,
    "replica": STACKED_KEYS,
    "sense_resistor": RESISTOR_KEYS, "sense_sink": STACKED_KEYS,
    "bias_pass": MOS_KEYS, "bias_clear": MOS_KEYS, "tail": MOS_KEYS,
    "input_sense": MOS_KEYS, "input_reference": MOS_KEYS,
    "load_sense": MOS_KEYS, "load_reference": MOS_KEYS,
    "output_source": MOS_KEYS, "turn_source": MOS_KEYS, "turn_diode": MOS_KEYS, "output_sink": MOS_KEYS,
    "gate_off": MOS_KEYS,
    "pass": MOS_KEYS, "compensation": CAPACITOR_KEYS, "decoupling": CAPACITOR_KEYS + ("count",),
}
WHOLE_KEYS = ("ng", "bends", "count", "stack")

BASIS_KEYS = ("ibias_a", "rppd_head_ohm_um", "rppd_width_bias_um", "rppd_tc_per_k", "cmim_area_f_per_um2")
RES_CORNERS = ("typ", "bcs", "wcs")
BENCH_KEYS = ("load_knee_v", "ripple_frequency_hz", "ripple_peak_ma", "settle_band_mv", "hand_tolerance_mv")


def number(value, where: str, whole: bool = False, zero: bool = False) -> float:
    # YAML 1.1 reads an exponent without a sign, such as 4.9e9, as a string
    if isinstance(value, bool):
        value = None
    try:
        found = float(value)
    except (TypeError, ValueError):
        raise InputError(f"{where} is not a number: {value!r}") from None
    if not math.isfinite(found) or found < 0 or (found == 0 and not zero):
        raise InputError(f"{where} must be {'zero or ' if zero else ''}positive, not {value!r}")
    if whole:
        if found != int(found):
            raise InputError(f"{where} must be a whole number, not {value!r}")
        return int(found)
    return found


def load_regulator(path: Path = REGULATOR_FILE) -> dict:
    path = Path(path)
    data = read_table(path)

    devices = data.get("devices")
    if not isinstance(devices, dict):
        raise InputError(f"design file {path} has no devices entry")
    for name in sorted(set(devices) - set(DEVICES)):
        raise InputError(f"device {name} in {path} is not a device of {CELL}")
    for name, keys in DEVICES.items():
        entry = devices.get(name)
        if not isinstance(entry, dict):
            raise InputError(f"design file {path} has no entry for device {name}")
        for key in keys:
            entry[key] = number(entry.get(key), f"{name}.{key} in {path}", whole=key in WHOLE_KEYS,
                                zero=key == "bends")

    basis = data.get("basis")
    if not isinstance(basis, dict):
        raise InputError(f"design file {path} has no basis entry")
    for key in BASIS_KEYS:
        basis[key] = number(basis.get(key), f"basis.{key} in {path}")
    sheets = basis.get("rppd_sheet_ohm")
    if not isinstance(sheets, dict):
        raise InputError(f"basis.rppd_sheet_ohm in {path} must map the RES corners to sheet resistances")
    for corner in RES_CORNERS:
        sheets[corner] = number(sheets.get(corner), f"basis.rppd_sheet_ohm.{corner} in {path}")

    bench = data.get("bench")
    if not isinstance(bench, dict):
        raise InputError(f"design file {path} has no bench entry")
    for key in BENCH_KEYS:
        bench[key] = number(bench.get(key), f"bench.{key} in {path}")
    loads = bench.get("loads_ma")
    if not isinstance(loads, list) or not loads:
        raise InputError(f"bench.loads_ma in {path} must be a list of load currents")
    bench["loads_ma"] = [number(load, f"bench.loads_ma in {path}") for load in loads]
    if len(set(bench["loads_ma"])) != len(bench["loads_ma"]):
        raise InputError(f"bench.loads_ma in {path} names a load twice")
    return data


def override(data: dict, settings: list) -> dict:
    for setting in settings:
        name, equals, value = setting.partition("=")
        device, dot, key = name.partition(".")
        if not equals or not dot:
            raise InputError(f"a setting must read DEVICE.KEY=VALUE, not {setting!r}")
        entry = data["devices"].get(device)
        if entry is None or key not in DEVICES[device]:
            raise InputError(f"{name} is not a size of {CELL}")
        entry[key] = number(value, name, whole=key in WHOLE_KEYS, zero=key == "bends")
    return data


def trial_settings(path: Path) -> list:
    data = read_table(path)
    devices = data.get("devices")
    if not isinstance(devices, dict) or not devices:
        raise InputError(f"trial file {path} changes no device")
    settings = []
    for device, sizes in devices.items():
        if not isinstance(sizes, dict) or not sizes:
            raise InputError(f"trial file {path} gives no sizes for {device}")
        settings.extend(f"{device}.{key}={value}" for key, value in sizes.items())
    return settings


def rppd_ohm(entry: dict, basis: dict, res_corner: str, temperature: float) -> float:
    if res_corner not in basis["rppd_sheet_ohm"]:
        raise InputError(f"no rppd sheet resistance for RES corner {res_corner!r}")
    width = entry["w_um"] + basis["rppd_width_bias_um"]
    bends = entry["bends"]
    length = (bends + 1) * entry["l_um"] + (2 / 1.85 * width + 0.18) * bends
    body = basis["rppd_sheet_ohm"][res_corner] * length / width
    heads = 2 * basis["rppd_head_ohm_um"] / entry["w_um"]
    return (body + heads) * (1 + basis["rppd_tc_per_k"] * (temperature - 27.0))


def render(data: dict) -> str:
    # KLayout's own Python, which imports this module for the layout, has no jinja2
    import jinja2

    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    environment.filters["um"] = lambda value: f"{value:g}u"
    return environment.get_template(f"{CELL}.spice.j2").render(name=CELL, devices=data["devices"])


def write_schematic(out_dir: Path, design_file: Path = REGULATOR_FILE, settings: list = ()) -> Path:
    data = override(load_regulator(design_file), list(settings))
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{CELL}.spice"
    path.write_text(render(data))
    return path


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m rosctank.regulator")
    parser.add_argument("--out", default=str(ROOT / "build" / "schematic"))
    parser.add_argument("--design", default=str(REGULATOR_FILE))
    parser.add_argument("--trial", help="YAML file of sizes that replace the design file's, for a trial")
    parser.add_argument("--set", action="append", default=[], metavar="DEVICE.KEY=VALUE",
                        help="change one size from the design file")
    args = parser.parse_args(argv)
    try:
        settings = (trial_settings(Path(args.trial)) if args.trial else []) + args.set
        path = write_schematic(Path(args.out), Path(args.design), settings)
    except RosctankError as error:
        return exit_status(error)
    print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
