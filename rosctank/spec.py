import argparse
import sys
import tomllib
from pathlib import Path

import yaml

from . import ROOT
from .errors import InputError

SPEC_FILE = ROOT / "spec.yaml"
LIMITS_FILE = ROOT / "signoff" / "dco.limits.toml"

ROW_KEYS = ("figure", "min", "max", "unit", "samples", "corners", "stretch")
CORNER_KEYS = ("process", "vdd", "temp", "res", "cap")
SEED_NAMES = ("signoff", "montecarlo", "optimiser")


def _named(entries, what, path):
    if not isinstance(entries, list) or not entries:
        raise InputError(f"{path} has no list of {what}")
    table = {}
    for entry in entries:
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
            raise InputError(f"{path} has a {what} entry without a name: {entry!r}")
        if entry["name"] in table:
            raise InputError(f"{path} names {what} {entry['name']} twice")
        table[entry["name"]] = entry
    return table


def _row(entry):
    row = {key: entry.get(key) for key in ROW_KEYS}
    row["stretch"] = bool(row["stretch"])
    return row


def _corner(entry):
    return {key: entry.get(key) for key in CORNER_KEYS}


def load_spec(path: Path = SPEC_FILE) -> dict:
    path = Path(path)
    if not path.is_file():
        raise InputError(f"specification {path} is missing")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise InputError(f"specification {path} does not parse: {error}") from error
    if not isinstance(data, dict):
        raise InputError(f"specification {path} holds no table")

    rows = _named(data.get("rows"), "rows", path)
    corners = _named(data.get("corners"), "corners", path)
    for name, row in rows.items():
        if not isinstance(row.get("figure"), str) or "." not in row["figure"]:
            raise InputError(f"row {name} in {path} has no BENCH.NAME figure")
        if row.get("min") is None and row.get("max") is None:
            raise InputError(f"row {name} in {path} has neither min nor max")
        for bound in ("min", "max"):
            value = row.get(bound)
            if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))):
                raise InputError(f"row {name} in {path} has a {bound} that is not a number")

    crossings = _named(data.get("crossings"), "crossings", path)
    for name in set(crossings) & set(corners):
        raise InputError(f"{path} names {name} both as a corner and as a crossing")
    for name, crossing in crossings.items():
        for key in CORNER_KEYS:
            if crossing.get(key) is None:
                raise InputError(f"crossing {name} in {path} has no {key}")

    seeds = data.get("seeds")
    if not isinstance(seeds, dict):
        raise InputError(f"specification {path} has no seeds")
    for name in SEED_NAMES:
        value = seeds.get(name)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise InputError(f"seed {name} in {path} is not a whole number")

    return {"rows": rows, "corners": corners, "crossings": crossings, "seeds": seeds}


def operating_point(spec: dict, name: str) -> dict:
    table = {**spec["corners"], **spec["crossings"]}
    if name not in table:
        raise InputError(f"{name} is neither a corner nor a crossing of the specification; "
                         f"it has {', '.join(table)}")
    return table[name]


def load_limits(path: Path = LIMITS_FILE) -> dict:
    path = Path(path)
    if not path.is_file():
        raise InputError(f"limits file {path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"limits file {path} does not parse: {error}") from error
    return {
        "rows": _named(data.get("spec"), "spec rows", path),
        "corners": _named(data.get("corner"), "corners", path),
    }


def differences(spec: dict, limits: dict) -> list[str]:
    found = []
    for kind, shape in (("rows", _row), ("corners", _corner)):
        ours, locked = spec[kind], limits[kind]
        for name in sorted(set(locked) - set(ours)):
            found.append(f"{kind[:-1]} {name} is in the limits file but not in spec.yaml")
        for name in sorted(set(ours) - set(locked)):
            found.append(f"{kind[:-1]} {name} is in spec.yaml but not in the limits file")
        for name in sorted(set(ours) & set(locked)):
            mine, theirs = shape(ours[name]), shape(locked[name])
            for key in mine:
                if mine[key] != theirs[key]:
                    found.append(f"{kind[:-1]} {name}: {key} is {mine[key]!r} in spec.yaml "
                                 f"and {theirs[key]!r} in the limits file")
    return found


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m rosctank.spec")
    parser.add_argument("--spec", default=str(SPEC_FILE))
    parser.add_argument("--limits", default=str(LIMITS_FILE))
    args = parser.parse_args(argv)
    try:
        found = differences(load_spec(args.spec), load_limits(args.limits))
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for line in found:
        print(line)
    if found:
        return 1
    print("spec.yaml equals the limits file")
    return 0


if __name__ == "__main__":
    sys.exit(main())
