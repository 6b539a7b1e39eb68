import argparse
import hashlib
import json
import math
import os
import sys
import time
import zipfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

import jinja2
import numpy as np
from scipy.interpolate import RectBivariateSpline
from scipy.optimize import brentq

from . import ROOT
from .driven import run_ngspice
from .errors import InputError, RosctankError, SimulationError, exit_status
from .spec import CORNER_KEYS, SPEC_FILE, load_spec, operating_point
from .unitbench import KIT_MODELS, KIT_SPICEINIT, PDK_ROOT, TEMPLATES, corner_header, own_spiceinit

DEVICES = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
CORNERS = ("typ", "slow", "fast", "slow_cold", "fast_hot_low", "slow_mos_fast_passives", "fast_mos_slow_passives")
FOLDER = ROOT / "build" / "gmid"
COMMAND = "make gmid"
MADE_BY = "python3 -m rosctank.gmid sweep"
FORMAT = 2

KIT_FILES = (
    KIT_MODELS / "cornerMOSlv.lib",
    KIT_MODELS / "sg13g2_moslv_mod.lib",
    KIT_MODELS / "sg13g2_moslv_parm.lib",
    PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi" / "psp103.osdi",
    KIT_SPICEINIT,
)

# operating-point outputs of the kit's PSP 103 instance
OUTPUTS = ("gm", "gds", "cgg", "cgs", "cgd", "cdg", "cdd", "cgsol", "cgdol", "cjd", "vth")
QUANTITIES = ("id", "gm", "gds", "cgg", "cgs", "cgd", "cdg", "cdd", "vth")
KEYS = {
    "id": "id_a_per_um",
    "gm": "gm_s_per_um",
    "gds": "gds_s_per_um",
    "cgg": "cgg_f_per_um",
    "cgs": "cgs_f_per_um",
    "cgd": "cgd_f_per_um",
    "cdg": "cdg_f_per_um",
    "cdd": "cdd_f_per_um",
    "vth": "vth",
}

CHECK_POINT = {"l_um": 0.2, "vgs": 0.555, "vds": 0.61}
CHECK_GM_ID = 12.0
CHECK_QUANTITIES = ("id", "gm", "gds", "cgg")
CHECK_LIMIT_PCT = 2.0
SURVEY_POINTS = 8
SURVEY_SEED = 1
SURVEY_LEAST_VDS = 0.02
GRID_TOLERANCE_V = 1e-6


@dataclass(frozen=True)
class Sweep:
    top_v: float = 1.32
    vgs_points: int = 133
    vds_points: int = 67
    lengths_um: tuple = (0.13, 0.15, 0.2, 0.3, 0.5, 1.0, 2.0)
    # The cross pair's own device. The overlap fringe is fixed per device and the drain junction is
    # shared between fingers, so a single narrow finger overstates the pair's capacitance per um.
    width_um: float = 64.0
    fingers: int = 16

    def vgs(self) -> np.ndarray:
        return np.linspace(0.0, self.top_v, self.vgs_points)

    def vds(self) -> np.ndarray:
        return np.linspace(0.0, self.top_v, self.vds_points)

    def settings(self) -> dict:
        found = asdict(self)
        found["lengths_um"] = list(self.lengths_um)
        return found


SWEEP = Sweep()


def table_path(device: str, corner: str, folder: Path = FOLDER) -> Path:
    return Path(folder) / f"{device}_{corner}.npz"


def known(device: str, corner: str) -> None:
    if device not in DEVICES:
        raise InputError(f"no gm/ID table for device {device!r}; the devices are {', '.join(DEVICES)}")
    if corner not in CORNERS:
        raise InputError(f"no gm/ID table for corner {corner!r}; the corners are {', '.join(CORNERS)}")


def kit_hashes() -> dict:
    hashes = {}
    for path in KIT_FILES:
        if not path.is_file():
            raise InputError(f"the kit's {path} is missing")
        hashes[str(path)] = hashlib.sha256(path.read_bytes()).hexdigest()
    return hashes


def expected_record(device: str, corner: str, sweep: Sweep = SWEEP, spec_file: Path = SPEC_FILE) -> dict:
    known(device, corner)
    point = operating_point(load_spec(spec_file), corner)
    record = {
        "format": FORMAT,
        "made_by": MADE_BY,
        "device": device,
        "corner": corner,
        "operating_point": {key: point[key] for key in CORNER_KEYS},
        "sweep": sweep.settings(),
        "kit": kit_hashes(),
    }
    return json.loads(json.dumps(record))


def render_deck(settings: dict) -> str:
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                                     trim_blocks=True, lstrip_blocks=True)
    return environment.get_template("gmid.spice.j2").render(**settings)


def read_columns(path: Path, names: list, rows: int) -> dict:
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"ngspice wrote no data file {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise SimulationError(f"data file {path} is empty")
    header = lines[0].split()[1:]
    if header != names:
        missing = [name for name in names if name not in header]
        raise SimulationError(f"data file {path} lacks the columns {', '.join(missing) or 'in order'}; "
                              f"ngspice names the kit's instance otherwise")
    try:
        table = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise InputError(f"data file {path} holds a line that is not numbers: {error}") from error
    if table.shape != (rows, len(names) + 1):
        raise SimulationError(f"data file {path} holds {table.shape[0]} rows where the run "
                              f"asked for {rows} of {len(names) + 1} columns")
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"data file {path} holds a value that is not finite")
    return {name: table[:, column] for column, name in enumerate(names, start=1)}


def per_um(raw: dict, width_um: float) -> dict:
    # totals with the overlap and drain junction, which an AC drive of a terminal sees
    return {
        "id": raw["id"] / width_um,
        "gm": raw["gm"] / width_um,
        "gds": raw["gds"] / width_um,
        "cgg": (raw["cgg"] + raw["cgsol"] + raw["cgdol"]) / width_um,
        "cgs": (raw["cgs"] + raw["cgsol"]) / width_um,
        "cgd": (raw["cgd"] + raw["cgdol"]) / width_um,
        "cdg": (raw["cdg"] + raw["cgdol"]) / width_um,
        "cdd": (raw["cdd"] + raw["cgdol"] + raw["cjd"]) / width_um,
        "vth": raw["vth"],
    }


def simulate(folder: Path, model: str, polarity: str, corner: str, length_um: float,
             sweep: Sweep = SWEEP, bias: tuple | None = None, spec_file: Path = SPEC_FILE) -> dict:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(corner_header(corner, spec_file))
    own_spiceinit(folder)

    # deck
    analysis = "dc" if bias is None else "op"
    instance = f"n.xm.n{model}".lower()
    deck = folder / f"{analysis}.spice"
    data = folder / f"{analysis}.dat"
    log = folder / f"{analysis}.log"
    vgs, vds = (0.0, 0.0) if bias is None else bias
    deck.write_text(render_deck({
        "analysis": analysis,
        "model": model,
        "polarity": polarity,
        "corner": corner,
        "length_um": f"{length_um:g}",
        "width_um": f"{sweep.width_um:g}",
        "fingers": sweep.fingers,
        "top": f"{sweep.top_v:g}",
        "vgs": f"{vgs:.9g}",
        "vds": f"{vds:.9g}",
        "vgs_step": f"{sweep.top_v / (sweep.vgs_points - 1):.9g}",
        "vds_step": f"{sweep.top_v / (sweep.vds_points - 1):.9g}",
        "nodes": ["v(g)", "v(d)"] if polarity == "n" else ["v(top)", "v(g)", "v(d)"],
        "instance": instance,
        "outputs": OUTPUTS,
        "data": data.name,
    }))
    for stale in (data, log):
        stale.unlink(missing_ok=True)

    # run and read
    run_ngspice(deck, log, {"SPICE_USERINIT_DIR": str(folder.resolve())})
    names = ["gate", "drain", "id"] + [f"@{instance}[{name}]" for name in OUTPUTS]
    rows = 1 if bias is not None else sweep.vgs_points * sweep.vds_points
    columns = read_columns(data, names, rows)
    raw = {"id": columns["id"]}
    for name in OUTPUTS:
        raw[name] = columns[f"@{instance}[{name}]"]
    values = per_um(raw, sweep.width_um)
    if bias is not None:
        if (abs(columns["gate"][0] - vgs) > GRID_TOLERANCE_V
                or abs(columns["drain"][0] - vds) > GRID_TOLERANCE_V):
            raise SimulationError(f"the operating point in {deck} is not at {vgs:g} V, {vds:g} V")
        return {name: float(value[0]) for name, value in values.items()}

    # drop the data file, whose values the table keeps
    data.unlink()

    # ngspice steps the first source inside the second
    shape = (sweep.vds_points, sweep.vgs_points)
    gate = columns["gate"].reshape(shape).T
    drain = columns["drain"].reshape(shape).T
    if (np.max(np.abs(gate - sweep.vgs()[:, None])) > GRID_TOLERANCE_V
            or np.max(np.abs(drain - sweep.vds()[None, :])) > GRID_TOLERANCE_V):
        raise SimulationError(f"the sweep in {deck} did not follow the grid of "
                              f"{sweep.vgs_points} by {sweep.vds_points} points")
    return {name: value.reshape(shape).T for name, value in values.items()}


def workers(jobs: int | None) -> int:
    return (os.cpu_count() or 1) if jobs is None else jobs


def job_folder(out: Path, device: str, corner: str, length_um: float) -> Path:
    return Path(out) / "runs" / f"{device}_{corner}_l{length_um:g}"


def sweep_tables(out: Path = FOLDER, jobs: int | None = None, sweep: Sweep = SWEEP,
                 devices=None, corners=None, spec_file: Path = SPEC_FILE) -> list:
    out = Path(out)
    devices = tuple(DEVICES) if devices is None else tuple(devices)
    corners = CORNERS if corners is None else tuple(corners)
    jobs = workers(jobs)
    if jobs < 1:
        raise InputError(f"--jobs must be at least 1, not {jobs}")
    records = {(device, corner): expected_record(device, corner, sweep, spec_file)
               for device in devices for corner in corners}

    # one run folder per (device, corner, L)
    work = [(device, corner, length) for device in devices for corner in corners
            for length in sweep.lengths_um]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {item: pool.submit(simulate, job_folder(out, *item), item[0], DEVICES[item[0]],
                                     item[1], item[2], sweep, None, spec_file)
                   for item in work}
    failed = []
    for item, future in futures.items():
        error = future.exception()
        if error is not None:
            failed.append((item, error))
    if failed:
        (device, corner, length), error = failed[0]
        if not isinstance(error, RosctankError):
            raise error
        kind = SimulationError if any(isinstance(e, SimulationError) for _, e in failed) else InputError
        raise kind(f"{len(failed)} of {len(work)} sweep runs failed, first {device} {corner} "
                   f"L = {length:g} um: {error}")

    # one table per (device, corner)
    written = []
    for (device, corner), record in records.items():
        arrays = {name: np.stack([futures[(device, corner, length)].result()[name]
                                  for length in sweep.lengths_um])
                  for name in QUANTITIES}
        path = table_path(device, corner, out)
        partial = path.with_name(path.stem + ".partial.npz")
        np.savez_compressed(partial, record=np.array(json.dumps(record, sort_keys=True)),
                            lengths_um=np.array(sweep.lengths_um, dtype=float),
                            vgs=sweep.vgs(), vds=sweep.vds(), **arrays)
        os.replace(partial, path)
        written.append(path)
    return written


def first_difference(stored, expected, where="record") -> str:
    if isinstance(stored, dict) and isinstance(expected, dict):
        for key in sorted(set(stored) | set(expected)):
            if key not in stored or key not in expected:
                return f"{where}.{key}"
            found = first_difference(stored[key], expected[key], f"{where}.{key}")
            if found:
                return found
        return ""
    return "" if stored == expected else where


def load_table(device: str, corner: str, folder: Path = FOLDER, sweep: Sweep = SWEEP,
               spec_file: Path = SPEC_FILE) -> "Table":
    known(device, corner)
    path = table_path(device, corner, folder)
    if not path.is_file():
        raise InputError(f"gm/ID table {path} is missing; run `{COMMAND}`")
    expected = expected_record(device, corner, sweep, spec_file)

    # read every array before judging any
    try:
        with np.load(path, allow_pickle=False) as archive:
            arrays = {name: np.array(archive[name]) for name in archive.files}
        record = json.loads(str(arrays["record"]))
    except (OSError, ValueError, EOFError, KeyError, zipfile.BadZipFile) as error:
        raise InputError(f"gm/ID table {path} is garbled ({error}); run `{COMMAND}`") from error
    missing = [name for name in ("lengths_um", "vgs", "vds", *QUANTITIES) if name not in arrays]
    if missing:
        raise InputError(f"gm/ID table {path} is garbled, it lacks {', '.join(missing)}; run `{COMMAND}`")
    if not isinstance(record, dict):
        raise InputError(f"gm/ID table {path} is garbled, its record is no table; run `{COMMAND}`")

    difference = first_difference(record, expected)
    if difference:
        raise InputError(f"gm/ID table {path} is stale, {difference} differs from the current "
                         f"sweep settings or kit files; run `{COMMAND}`")
    shape = (len(sweep.lengths_um), sweep.vgs_points, sweep.vds_points)
    for name in QUANTITIES:
        if arrays[name].shape != shape or not np.all(np.isfinite(arrays[name])):
            raise InputError(f"gm/ID table {path} is garbled, {name} is not a finite "
                             f"{shape} grid; run `{COMMAND}`")
    if (not np.allclose(arrays["vgs"], sweep.vgs()) or not np.allclose(arrays["vds"], sweep.vds())
            or not np.allclose(arrays["lengths_um"], sweep.lengths_um)):
        raise InputError(f"gm/ID table {path} is garbled, its axes differ from its record; "
                         f"run `{COMMAND}`")
    return Table(device, corner, arrays["lengths_um"], arrays["vgs"], arrays["vds"],
                 {name: arrays[name] for name in QUANTITIES}, record)


def number(value, what: str) -> float:
    if isinstance(value, bool):
        raise InputError(f"{what} must be a number, not {value!r}")
    try:
        found = float(value)
    except (TypeError, ValueError):
        raise InputError(f"{what} must be a number, not {value!r}") from None
    if not math.isfinite(found):
        raise InputError(f"{what} must be finite, not {value!r}")
    return found


class Table:
    def __init__(self, device, corner, lengths_um, vgs, vds, data, record):
        self.device = device
        self.corner = corner
        self.lengths_um = np.asarray(lengths_um, dtype=float)
        self.vgs = np.asarray(vgs, dtype=float)
        self.vds = np.asarray(vds, dtype=float)
        self.data = data
        self.record = record
        self.splines = {}
        if DEVICES[device] == "p":
            self.names = {"vgs": "VSG", "vds": "VSD"}
        else:
            self.names = {"vgs": "VGS", "vds": "VDS"}

    def index_of(self, l_um) -> int:
        length = number(l_um, "L")
        close = np.flatnonzero(np.isclose(self.lengths_um, length, rtol=1e-9, atol=0.0))
        if close.size == 0:
            swept = ", ".join(f"{value:g}" for value in self.lengths_um)
            raise InputError(f"L = {length:g} um was not swept for {self.device} {self.corner}; "
                             f"the lengths are {swept} um")
        return int(close[0])

    def inside(self, value, axis: str) -> float:
        name = self.names[axis]
        found = number(value, name)
        grid = getattr(self, axis)
        if not grid[0] - 1e-12 <= found <= grid[-1] + 1e-12:
            raise InputError(f"{name} = {found:g} V lies outside the table's {grid[0]:g} to "
                             f"{grid[-1]:g} V")
        return min(max(found, grid[0]), grid[-1])

    def spline(self, index: int, name: str) -> RectBivariateSpline:
        key = (index, name)
        if key not in self.splines:
            self.splines[key] = RectBivariateSpline(self.vgs, self.vds, self.data[name][index],
                                                    kx=3, ky=3, s=0)
        return self.splines[key]

    def point(self, index: int, vgs: float, vds: float) -> dict:
        found = {"l_um": float(self.lengths_um[index]), "vgs": vgs, "vds": vds}
        for name in QUANTITIES:
            found[KEYS[name]] = float(self.spline(index, name).ev(vgs, vds))
        current = found["id_a_per_um"]
        # gm/ID has no meaning where the drain carries no current (VDS = 0)
        found["gm_id"] = found["gm_s_per_um"] / current if current > 0 else math.nan
        return found

    def line(self, index: int, name: str, vds: float) -> np.ndarray:
        return self.spline(index, name)(self.vgs, [vds])[:, 0]

    def at_vgs(self, l_um, vgs, vds) -> dict:
        index = self.index_of(l_um)
        return self.point(index, self.inside(vgs, "vgs"), self.inside(vds, "vds"))

    def currents(self, l_um, vgs, vds) -> np.ndarray:
        """Drain current per um at arrays of gate and drain voltage, for the large-signal equations.
        Each voltage is read inside the grid: below zero the device carries (almost) nothing, and
        above the top the caller must judge whether the point matters."""
        index = self.index_of(l_um)
        vgs, vds = np.broadcast_arrays(np.asarray(vgs, dtype=float), np.asarray(vds, dtype=float))
        if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(vds))):
            raise InputError(f"a {self.names['vgs']} or {self.names['vds']} that is not finite was looked up")
        gate = np.clip(vgs, self.vgs[0], self.vgs[-1])
        drain = np.clip(vds, self.vds[0], self.vds[-1])
        return np.maximum(self.spline(index, "id").ev(gate, drain), 0.0)

    def at_gm_id(self, l_um, gm_id, vds) -> dict:
        index = self.index_of(l_um)
        vds = self.inside(vds, "vds")
        target = number(gm_id, "gm/ID")
        current = self.line(index, "id", vds)
        if np.any(current <= 0):
            raise InputError(f"at {self.names['vds']} = {vds:g} V the drain current is not positive "
                             f"over the whole {self.names['vgs']} range, so gm/ID has no meaning")
        ratio = self.line(index, "gm", vds) / current

        # only the branch above the peak, where gm/ID falls with the gate voltage
        peak = int(np.argmax(ratio))
        if target > ratio[peak]:
            raise InputError(f"gm/ID = {target:g} 1/V is above the table's peak of {ratio[peak]:.4g} 1/V "
                             f"at {self.names['vgs']} = {self.vgs[peak]:g} V")
        if target < ratio[-1]:
            raise InputError(f"gm/ID = {target:g} 1/V is below the table's least of {ratio[-1]:.4g} 1/V "
                             f"at {self.names['vgs']} = {self.vgs[-1]:g} V")
        step = peak + int(np.argmax(ratio[peak:] <= target))
        if ratio[step] == target:
            return self.point(index, float(self.vgs[step]), vds)
        gm, drain = self.spline(index, "gm"), self.spline(index, "id")
        vgs = brentq(lambda value: float(gm.ev(value, vds) / drain.ev(value, vds)) - target,
                     self.vgs[step - 1], self.vgs[step], xtol=1e-9)
        return self.point(index, float(vgs), vds)

    def at_current(self, l_um, id_a_per_um, vds) -> dict:
        index = self.index_of(l_um)
        vds = self.inside(vds, "vds")
        target = number(id_a_per_um, "drain current density")
        current = self.line(index, "id", vds)
        if not np.all(np.diff(current) > 0):
            raise InputError(f"at {self.names['vds']} = {vds:g} V the drain current does not rise "
                             f"steadily with {self.names['vgs']}, so no current density maps to one point")
        if not current[0] <= target <= current[-1]:
            raise InputError(f"a drain current of {target:.4g} A/um lies outside the table's "
                             f"{current[0]:.4g} to {current[-1]:.4g} A/um at "
                             f"{self.names['vds']} = {vds:g} V")
        step = int(np.searchsorted(current, target))
        if current[step] == target:
            return self.point(index, float(self.vgs[step]), vds)
        drain = self.spline(index, "id")
        vgs = brentq(lambda value: float(drain.ev(value, vds)) - target,
                     self.vgs[step - 1], self.vgs[step], xtol=1e-9)
        return self.point(index, float(vgs), vds)


def deviations(looked: dict, direct: dict, quantities=CHECK_QUANTITIES) -> dict:
    found = {}
    for name in quantities:
        key = KEYS.get(name, name)
        reference = direct[key]
        if reference == 0:
            raise InputError(f"the direct run gives {key} = 0, against which no deviation is defined")
        found[name] = 100.0 * abs(looked[key] / reference - 1.0)
    return found


def worst_by_corner(figures: dict) -> dict:
    worst = {}
    for (corner, _), value in figures.items():
        worst[corner] = max(worst.get(corner, 0.0), value)
    return worst


def over_limit(figures: dict, limit: float = CHECK_LIMIT_PCT) -> list:
    return [f"{name} at {corner} deviates by {value:.3g} %, above {limit:g} %"
            for (corner, name), value in figures.items() if not value <= limit]


def direct(folder: Path, device: str, corner: str, l_um: float, vgs: float, vds: float,
           sweep: Sweep = SWEEP, spec_file: Path = SPEC_FILE) -> dict:
    values = simulate(folder, device, DEVICES[device], corner, l_um, sweep, (vgs, vds), spec_file)
    found = {"l_um": l_um, "vgs": vgs, "vds": vds}
    found.update({KEYS[name]: value for name, value in values.items()})
    found["gm_id"] = found["gm_s_per_um"] / found["id_a_per_um"]
    return found


def check_one(folder: Path, device: str, corner: str, sweep: Sweep, tables: Path) -> dict:
    table = load_table(device, corner, tables, sweep)
    point = CHECK_POINT
    looked = table.at_vgs(point["l_um"], point["vgs"], point["vds"])
    simulated = direct(folder / "at_vgs", device, corner, point["l_um"], point["vgs"], point["vds"], sweep)
    found = deviations(looked, simulated)

    # round trip through gm/ID
    inverse = table.at_gm_id(point["l_um"], CHECK_GM_ID, point["vds"])
    again = direct(folder / "at_gm_id", device, corner, point["l_um"], inverse["vgs"], point["vds"], sweep)
    found.update({f"{name}_at_gm_id": value
                  for name, value in deviations(inverse, again, ("gm_id", "id")).items()})

    # seeded points over the whole grid
    chooser = np.random.default_rng(SURVEY_SEED)
    worst = dict.fromkeys(CHECK_QUANTITIES, 0.0)
    for index in range(SURVEY_POINTS):
        length = float(chooser.choice(table.lengths_um))
        vgs = float(chooser.uniform(0.0, sweep.top_v))
        vds = float(chooser.uniform(SURVEY_LEAST_VDS, sweep.top_v))
        simulated = direct(folder / f"survey_{index}", device, corner, length, vgs, vds, sweep)
        for name, value in deviations(table.at_vgs(length, vgs, vds), simulated).items():
            if not value <= worst[name]:
                worst[name] = value
    found.update({f"survey_{name}": value for name, value in worst.items()})
    return found


def check(tables: Path = FOLDER, jobs: int | None = None, sweep: Sweep = SWEEP,
          corners=None) -> dict:
    jobs = workers(jobs)
    if jobs < 1:
        raise InputError(f"--jobs must be at least 1, not {jobs}")
    corners = CORNERS if corners is None else tuple(corners)
    work = [(device, corner) for device in DEVICES for corner in corners]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {item: pool.submit(check_one, Path(tables) / "check" / f"{item[0]}_{item[1]}",
                                     *item, sweep, tables)
                   for item in work}
    figures = {}
    for (device, corner), future in futures.items():
        for name, value in future.result().items():
            figures[(corner, f"{device}_{name}")] = value
    return figures


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m rosctank.gmid")
    commands = parser.add_subparsers(dest="command", required=True)
    sweep_command = commands.add_parser("sweep", help="write the gm/ID tables")
    sweep_command.add_argument("--jobs", type=int, default=os.cpu_count())
    sweep_command.add_argument("--out", default=str(FOLDER))
    check_command = commands.add_parser("check", help="compare the lookup with a direct .op")
    check_command.add_argument("--jobs", type=int, default=os.cpu_count())
    check_command.add_argument("--tables", default=str(FOLDER))
    args = parser.parse_args(argv)

    try:
        if args.command == "sweep":
            start = time.monotonic()
            written = sweep_tables(Path(args.out), args.jobs, SWEEP)
            print(f"runs = {len(written) * len(SWEEP.lengths_um)}")
            print(f"wall_s = {time.monotonic() - start:.3g}")
            for path in written:
                print(f"{path.stem}_kb = {path.stat().st_size / 1024:.4g}")
            return 0

        figures = check(Path(args.tables), args.jobs, SWEEP)
    except RosctankError as error:
        return exit_status(error)

    for (corner, name), value in figures.items():
        print(f"{name}_{corner}_deviation_pct = {value:.3g}")
    for corner, value in worst_by_corner(figures).items():
        print(f"worst_{corner}_deviation_pct = {value:.3g}")
    problems = over_limit(figures)
    for problem in problems:
        print(f"error: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
