import json
import re
from pathlib import Path

from . import ROOT
from .design import read_table
from .errors import InputError

JOINT_FIGURES_FILE = ROOT / "design" / "joint_figures.yaml"


def number(value, where: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value != value or value <= 0:
        raise InputError(f"{where} is not a positive number: {value!r}")
    return float(value)


def load_joints(path: Path = JOINT_FIGURES_FILE) -> dict:
    data = read_table(path)
    joints = {}
    for point, entry in data.items():
        loads, volts = (entry.get(key) if isinstance(entry, dict) else None for key in ("loads_ma", "joint_v"))
        if not isinstance(loads, list) or not isinstance(volts, list) or len(loads) != len(volts) or len(loads) < 2:
            raise InputError(f"{path}: the joint at {point} needs lists loads_ma and joint_v of one length, "
                             "two entries or more")
        loads = [number(value, f"{point}.loads_ma") for value in loads]
        volts = [number(value, f"{point}.joint_v") for value in volts]
        if any(second <= first for first, second in zip(loads, loads[1:])):
            raise InputError(f"{path}: the loads at {point} do not rise, {loads}")
        own = number(entry.get("own_current_ua"), f"{point}.own_current_ua")
        joints[point] = {"loads": [load * 1e-3 for load in loads], "volts": volts, "own_current": own * 1e-6}
    return joints


def joint_voltage(joint: dict, current: float) -> float:
    loads, volts = joint["loads"], joint["volts"]
    if not loads[0] <= current <= loads[-1]:
        raise InputError(f"a core current of {current * 1e3:.4g} mA lies outside the regulator's loads of "
                         f"{loads[0] * 1e3:g} to {loads[-1] * 1e3:g} mA")
    for (first, low), (second, high) in zip(zip(loads, volts), zip(loads[1:], volts[1:])):
        if current <= second:
            return low + (high - low) * (current - first) / (second - first)
    return volts[-1]


def joints_from_runs(folder: Path, points: list) -> dict:
    joints = {}
    tag = re.compile(r"vtap_(\d+)p(\d+)ma_v")
    for point in points:
        path = Path(folder) / point / "figures.json"
        if not path.is_file():
            raise InputError(f"{path} is missing; run python3 -m rosctank.regulatorbench --corner {point}")
        try:
            figures = json.loads(path.read_text())["figures"]
            found = {float(f"{match[1]}.{match[2]}"): float(value) for name, value in figures.items()
                     if (match := tag.fullmatch(name))}
        except (json.JSONDecodeError, KeyError, TypeError, ValueError, AttributeError) as error:
            raise InputError(f"{path} does not hold the regulator's figures: {error}") from None
        if len(found) < 2:
            raise InputError(f"{path} holds the joint at fewer than two loads")
        loads = sorted(found)
        joints[point] = {"loads_ma": loads, "joint_v": [round(found[load], 6) for load in loads],
                         "own_current_ua": round(number(figures.get("idd_reg_ua"), f"{path}: idd_reg_ua"), 3)}
    return joints


def joint_at(joints: dict, name: str, path: Path = JOINT_FIGURES_FILE) -> dict:
    if name not in joints:
        raise InputError(f"{path} gives no joint voltage at {name}; run python3 -m rosctank.core joints")
    return joints[name]
