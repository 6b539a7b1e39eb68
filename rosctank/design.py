from pathlib import Path

import yaml

from . import ROOT
from .errors import InputError

UNITS_FILE = ROOT / "design" / "units.yaml"

UNIT_KEYS = {
    "msb_unit": ("cmim_w_um", "cmim_l_um", "switch_w_um", "switch_l_um", "switch_fingers",
                 "resistor_w_um", "resistor_l_um", "resistor_bends"),
    "lsb_unit": ("cmim_w_um", "cmim_l_um", "switch_w_um", "switch_l_um", "switch_fingers",
                 "resistor_w_um", "resistor_l_um", "resistor_bends"),
    "fine_unit": ("device_w_um", "device_l_um"),
}


def read_table(path: Path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise InputError(f"design file {path} is missing")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise InputError(f"design file {path} does not parse: {error}") from error
    if not isinstance(data, dict):
        raise InputError(f"design file {path} holds no table")
    return data


def load_units(path: Path = UNITS_FILE) -> dict:
    data = read_table(path)

    for cell, keys in UNIT_KEYS.items():
        entry = data.get(cell)
        if not isinstance(entry, dict):
            raise InputError(f"design file {path} has no entry for {cell}")
        for key in keys:
            value = entry.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise InputError(f"{cell}.{key} in {path} is not a number")
            if value <= 0 and key != "resistor_bends":
                raise InputError(f"{cell}.{key} in {path} must be positive, not {value}")
            if value < 0:
                raise InputError(f"{cell}.{key} in {path} must not be negative")
    return data
