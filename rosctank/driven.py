import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from .errors import InputError, SimulationError

SAMPLES_PER_PERIOD = 512
MIN_POINTS_PER_PERIOD = 32

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

FAILURE_PATTERNS = (
    re.compile(r"^\s*error\b", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"could not find a valid modelname", re.IGNORECASE),
    re.compile(r"unknown subckt", re.IGNORECASE),
)

RUSAGE_FIELDS = {
    "timepoints": re.compile(r"^\s*Transient timepoints\s*=\s*(\S+)", re.MULTILINE),
    "cpu_s": re.compile(r"^\s*Transient analysis time\s*=\s*(\S+)", re.MULTILINE),
}


def checked_waveform(time, signal) -> tuple[np.ndarray, np.ndarray]:
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise InputError("time and signal must be vectors of one length")
    if time.size < 2:
        raise InputError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise InputError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise InputError("the waveform's time does not increase")
    return time, signal


def window_start(time: np.ndarray, frequency: float, periods: int) -> float:
    """Start of the last whole periods of a waveform."""
    if not (frequency > 0 and periods >= 1):
        raise InputError(f"no window of {periods} periods at {frequency} Hz")
    period = 1.0 / frequency
    start = time[-1] - periods * period
    if start < time[0] - 1e-6 * period:
        raise InputError(f"the waveform is {time[-1] - time[0]:.4g} s long, "
                         f"shorter than {periods} periods of {period:.4g} s")
    return start


def phasor(time, signal, frequency: float, periods: int) -> complex:
    time, signal = checked_waveform(time, signal)
    start = window_start(time, frequency, periods)
    period = 1.0 / frequency
    inside = np.count_nonzero(time >= start)
    if inside < MIN_POINTS_PER_PERIOD * periods:
        raise InputError(f"only {inside} points in {periods} periods, "
                         f"fewer than {MIN_POINTS_PER_PERIOD} a period")

    # drop repeated times at breakpoints, which np.interp cannot order
    keep = np.concatenate(([True], np.diff(time) > 0))
    count = SAMPLES_PER_PERIOD * periods
    grid = start + period * periods * np.arange(count) / count
    values = np.interp(grid, time[keep], signal[keep])
    turn = np.exp(-2j * math.pi * frequency * grid)
    return complex(2.0 * np.mean(values * turn))


def differential_admittance(time, voltage_p, voltage_n, current_p, current_n,
                            frequency: float, periods: int) -> dict:
    voltage = phasor(time, np.asarray(voltage_p) - np.asarray(voltage_n), frequency, periods)
    current = phasor(time, (np.asarray(current_p) - np.asarray(current_n)) / 2.0,
                     frequency, periods)
    if abs(voltage) == 0.0:
        raise InputError("the differential drive has no fundamental")
    admittance = current / voltage
    return {
        "capacitance": admittance.imag / (2.0 * math.pi * frequency),
        "conductance": admittance.real,
        "amplitude": abs(voltage) / 2.0,
    }


def subcircuit(netlist: Path, name: str) -> dict:
    netlist = Path(netlist)
    if not netlist.is_file():
        raise InputError(f"netlist {netlist} is missing")
    lines = []
    for raw in netlist.read_text().splitlines():
        stripped = raw.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)

    ports = None
    devices = []
    for line in lines:
        if not line or line.startswith("*"):
            continue
        tokens = line.split()
        head = tokens[0].lower()
        if ports is None:
            if head == ".subckt" and len(tokens) > 1 and tokens[1].lower() == name.lower():
                ports = [token for token in tokens[2:] if "=" not in token]
            continue
        if head == ".ends":
            break
        lowered = [token.lower() for token in tokens]
        for model in MOS_MODELS:
            if model in lowered:
                position = lowered.index(model)
                devices.append({"name": tokens[0], "model": model,
                                "terminals": tokens[1:position]})
    if ports is None:
        raise InputError(f"netlist {netlist} has no subcircuit {name}")
    if not devices:
        raise InputError(f"subcircuit {name} in {netlist} holds no {' or '.join(MOS_MODELS)}")
    for device in devices:
        if len(device["terminals"]) != 4:
            raise InputError(f"device {device['name']} in {netlist} has "
                             f"{len(device['terminals'])} terminals, not 4")
    return {"ports": ports, "devices": devices}


def cell_stress(waves: dict, node_vectors: dict, layout: dict) -> dict:
    """Largest voltage across each device of a cell whose VSS ports and node 0 are ground."""
    voltages = {key: waves[key] for key in node_vectors}
    zero = waves["time"] * 0.0
    for port in layout["ports"]:
        if port.upper() == "VSS":
            voltages[port.lower()] = zero
    voltages["0"] = zero
    devices = [{"name": device["name"], "terminals": [node.lower() for node in device["terminals"]]}
               for device in layout["devices"]]
    return largest_stress(voltages, devices)


def largest_stress(voltages: dict, devices: list) -> dict:
    stress = {}
    for device in devices:
        waves = []
        for node in device["terminals"]:
            if node not in voltages:
                raise InputError(f"no voltage saved for node {node} of {device['name']}")
            waves.append(np.asarray(voltages[node], dtype=float))
        worst = 0.0
        for first in range(len(waves)):
            for second in range(first + 1, len(waves)):
                difference = np.abs(waves[first] - waves[second])
                if not np.all(np.isfinite(difference)):
                    raise InputError(f"a voltage of {device['name']} is not finite")
                worst = max(worst, float(difference.max()))
        stress[device["name"]] = worst
    return stress


def read_wrdata(path: Path, names: list) -> dict:
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"ngspice wrote no data file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SimulationError(f"data file {path} holds {len(lines)} lines, too few for a waveform")
    header = lines[0].split()
    if len(header) != len(names) + 1:
        raise InputError(f"data file {path} has {len(header)} columns where "
                         f"{len(names) + 1} were written")
    try:
        table = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise InputError(f"data file {path} holds a line that is not numbers: {error}") from error
    if table.ndim != 2 or table.shape[1] != len(header):
        raise InputError(f"data file {path} has rows of unequal length")
    data = {"time": table[:, 0]}
    for column, name in enumerate(names, start=1):
        data[name] = table[:, column]
    return data


def read_rusage(log: Path) -> dict:
    log = Path(log)
    if not log.is_file():
        raise SimulationError(f"ngspice log {log} is missing")
    text = log.read_text(errors="replace")
    found = {}
    for key, pattern in RUSAGE_FIELDS.items():
        match = pattern.search(text)
        if match is None:
            raise InputError(f"log {log} has no line for {key}")
        try:
            found[key] = float(match.group(1))
        except ValueError as error:
            raise InputError(f"log {log} gives {key} as {match.group(1)!r}") from error
    if found["timepoints"] < 1:
        raise InputError(f"log {log} counts {found['timepoints']:g} timepoints")
    if found["cpu_s"] < 0:
        raise InputError(f"log {log} gives a negative CPU time")
    found["ms_per_point"] = 1e3 * found["cpu_s"] / found["timepoints"]
    return found


def failures(log_text: str) -> list:
    return [line.strip() for line in log_text.splitlines()
            if any(pattern.search(line) for pattern in FAILURE_PATTERNS)]


def run_ngspice(deck: Path, log: Path, environment: dict | None = None) -> None:
    deck, log = Path(deck), Path(log)
    program = shutil.which("ngspice")
    if program is None:
        raise SimulationError("ngspice is not on the PATH")
    env = dict(os.environ)
    if environment:
        env.update(environment)
    with log.open("w") as handle:
        result = subprocess.run([program, "-b", deck.name], cwd=deck.parent, env=env,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    found = failures(text)
    if result.returncode != 0 or found:
        shown = "; ".join(found[:3]) or f"exit status {result.returncode}"
        raise SimulationError(f"ngspice failed on {deck}: {shown} (log {log})")
