from pathlib import Path

from . import ROOT
from .design import read_table
from .errors import InputError

TANK_FILE = ROOT / "design" / "tank.yaml"

INDUCTOR_KEYS = ("w_um", "s_um", "d_um", "turns")


def load_tank(path: Path = TANK_FILE) -> dict:
    data = read_table(path)

    inductor = data.get("inductor")
    if not isinstance(inductor, dict):
        raise InputError(f"design file {path} has no inductor entry")
    for key in INDUCTOR_KEYS:
        if key not in inductor:
            raise InputError(f"inductor.{key} is missing from {path}")
        value = inductor[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise InputError(f"inductor.{key} in {path} is not a number")
        if value <= 0:
            raise InputError(f"inductor.{key} in {path} must be positive, not {value}")
    if inductor["turns"] != int(inductor["turns"]):
        raise InputError(f"inductor.turns in {path} must be a whole number, not {inductor['turns']}")
    inductor["turns"] = int(inductor["turns"])
    return data


def inductor_params(tank: dict) -> dict:
    """The inductor2 PCell's parameters. The kit's PCell takes nr_r as an integer and the rest as strings."""
    inductor = tank["inductor"]
    return {"w": f"{inductor['w_um']:g}u", "s": f"{inductor['s_um']:g}u", "d": f"{inductor['d_um']:g}u",
            "nr_r": inductor["turns"]}
