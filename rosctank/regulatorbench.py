import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

import jinja2
import numpy as np

from . import ROOT
from .driven import phasor, read_wrdata, run_ngspice, subcircuit
from .errors import InputError, RosctankError, exit_status
from .regulator import (CELL, PORTS, REGULATOR_FILE, load_regulator, override, rppd_ohm, trial_settings,
                        write_schematic)
from .spec import load_spec, operating_point
from .unitbench import CAP_AREA_SCALE, KIT_MODELS, TEMPLATES, corner_header, run_setup

OPTIONS = "reltol=1e-4"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
RES_CORNERS = ("typ", "bcs", "wcs")
TEMPERATURES = {"m40": -40, "125": 125}
PAIRING = re.compile(r"^(tt|ss|ff|sf|fs)_(typ|bcs|wcs)_(m40|125)$")
PAIRING_VDD = 1.2

SWEEP_POINTS = 40
SWEEP_VECTORS = ("set", "tap", "replica", "gate", "idd", "iload", "vdd")
LOOP_START_HZ = 1e3
LOOP_STOP_HZ = 1e10
LOOP_POINTS_PER_DECADE = 40
NOISE_HZ = 1e6
RIPPLE_PERIODS = 40
RIPPLE_WINDOW_PERIODS = 20
RIPPLE_POINTS_PER_PERIOD = 64
ENABLE_AT_S = 2e-9
ENABLE_WINDOW_S = 200e-9
ENABLE_STEP_S = 20e-12
FINAL_WINDOW_S = 20e-9

NOMINAL_LOAD_MA = 1.5
DROPOUT_LOOP_GAIN_DB = 20.0
PHASE_MARGIN_MIN_DEG = 45.0
LOW_FREQUENCY_PHASE_DEG = 30.0
RIPPLE_HAND_RATIO_LIMITS = (0.7, 1.2)


def pairings() -> list:
    return [f"{process}_{res}_{tag}" for tag in TEMPERATURES for process in PROCESSES for res in RES_CORNERS]


def operating(name: str, spec_file: Path | None = None) -> dict:
    match = PAIRING.match(name)
    if match:
        process, res, tag = match.groups()
        return {"process": process, "res": res, "cap": res, "temp": TEMPERATURES[tag], "vdd": PAIRING_VDD}
    return operating_point(load_spec(spec_file) if spec_file else load_spec(), name)


def header_text(name: str) -> str:
    if not PAIRING.match(name):
        return corner_header(name)
    point = operating(name)
    return "\n".join([
        f"* {name}",
        f".lib {KIT_MODELS}/cornerMOSlv.lib mos_{point['process']}",
        f".lib {KIT_MODELS}/cornerRES.lib res_{point['res']}",
        f".lib {KIT_MODELS}/cornerCAP.lib cap_{point['cap']}",
        f".temp {point['temp']}",
        f".param vdd={point['vdd']}",
        "",
    ])


def load_tag(load_ma: float) -> str:
    return f"{load_ma:.1f}".replace(".", "p") + "ma"


# figures from the runs

def at_loads(sweep: dict, loads_ma: list) -> dict:
    load = np.asarray(sweep["set"], dtype=float) * 1e3
    if load.size < 2 or np.any(np.diff(load) <= 0):
        raise InputError("the load sweep does not rise")
    found = {}
    for wanted in loads_ma:
        if not load[0] - 1e-9 <= wanted <= load[-1] + 1e-9:
            raise InputError(f"the load sweep covers {load[0]:g} to {load[-1]:g} mA, not {wanted:g} mA")
        row = {key: float(np.interp(wanted, load, np.asarray(sweep[key], dtype=float)))
               for key in SWEEP_VECTORS[1:]}
        if not all(math.isfinite(value) for value in row.values()):
            raise InputError(f"the load sweep holds a value that is not finite at {wanted:g} mA")
        found[wanted] = row
    return found


def worst(values: dict, pick) -> tuple:
    if not values:
        raise InputError("no value to pick the worst from")
    for key, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise InputError(f"the value at {key} is not a finite number: {value!r}")
    key = pick(values, key=values.get)
    return key, values[key]


def middlebrook(voltage_ratio, probe_current):
    # The probe is a series source from TAP to SENSE and a current into SENSE. With the voltage
    # injected, voltage_ratio is -v(TAP)/v(SENSE). With 1 A injected, probe_current is the part
    # that flows on into the pass side, so 1 - probe_current flows into the sense side.
    ratio = np.asarray(voltage_ratio, dtype=complex)
    into_pass = np.asarray(probe_current, dtype=complex)
    if ratio.shape != into_pass.shape:
        raise InputError("the voltage and current injections have unequal lengths")
    if not (np.all(np.isfinite(ratio)) and np.all(np.isfinite(into_pass))):
        raise InputError("an injection holds a value that is not finite")
    into_sense = 1.0 - into_pass
    if np.any(into_sense == 0):
        raise InputError("the current injection puts nothing into the sense side")
    current_ratio = into_pass / into_sense
    denominator = ratio + current_ratio + 2.0
    if np.any(denominator == 0):
        raise InputError("the two injections give no loop gain at some frequency")
    return (ratio * current_ratio - 1.0) / denominator


def loop_margin(frequency, gain) -> dict:
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or frequency.size < 3:
        raise InputError("the loop gain needs at least three points of frequency and gain")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise InputError("the loop gain holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise InputError("the loop gain's frequency does not rise")
    if np.any(gain == 0):
        raise InputError("the loop gain is zero at some frequency")

    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    result = {"dc_gain_db": float(magnitude[0]), "crossing_hz": None, "margin_deg": None}
    if magnitude[0] <= 0:
        return result
    if abs(phase[0]) > LOW_FREQUENCY_PHASE_DEG:
        raise InputError(f"the loop gain's phase is {phase[0]:.1f} deg at {frequency[0]:g} Hz, not near 0, "
                         f"so the feedback is not negative there")
    crossings = np.nonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]
    if crossings.size == 0:
        raise InputError(f"the loop gain stays above 0 dB up to {frequency[-1]:g} Hz")
    margins = []
    for index in crossings:
        low, high = magnitude[index], magnitude[index + 1]
        share = low / (low - high)
        log_f = math.log10(frequency[index]) + share * math.log10(frequency[index + 1] / frequency[index])
        at = phase[index] + share * (phase[index + 1] - phase[index])
        margins.append((180.0 + at, 10 ** log_f))
    margin, crossing = min(margins)
    result.update(crossing_hz=float(crossing), margin_deg=float(margin))
    return result


def step_response(time, voltage, start: float, band_v: float, final_window: float) -> dict:
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape or time.size < 3:
        raise InputError("the step response needs a time and a voltage vector of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise InputError("the step response holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise InputError("the step response's time does not increase")
    if band_v <= 0 or final_window <= 0:
        raise InputError("the settling band and the final window must be positive")
    if not time[0] <= start < time[-1] - final_window:
        raise InputError(f"the step at {start:g} s leaves no final window of {final_window:g} s "
                         f"in a waveform from {time[0]:g} to {time[-1]:g} s")

    last = time >= time[-1] - final_window
    final = float(np.mean(voltage[last]))
    if np.max(np.abs(voltage[last] - final)) > band_v:
        raise InputError(f"the joint moves by more than {band_v * 1e3:g} mV in the last "
                         f"{final_window * 1e9:g} ns, so it has not settled in the window")
    after = time >= start
    outside = np.nonzero(after & (np.abs(voltage - final) > band_v))[0]
    settled = time[outside[-1] + 1] if outside.size else start
    return {
        "final_v": final,
        "overshoot_mv": 1e3 * (float(np.max(voltage[after])) - final),
        "settle_ns": 1e9 * (settled - start),
    }


NOISE_LINE = re.compile(r"^\s*(total_density|bias_density)\s*=\s*(\S+)\s*$", re.MULTILINE)


def noise_densities(log_text: str) -> dict:
    found = {}
    for name, value in NOISE_LINE.findall(log_text):
        try:
            number = float(value)
        except ValueError:
            raise InputError(f"the noise run gives {name} as {value!r}") from None
        if not math.isfinite(number) or number < 0:
            raise InputError(f"the noise run gives {name} as {value!r}")
        found[name] = number
    for name in ("total_density", "bias_density"):
        if name not in found:
            raise InputError(f"the noise run's log has no {name} line")
    if found["bias_density"] > found["total_density"]:
        raise InputError("the bias diode's noise exceeds the total")
    return found


def hand_joint(replica_v: float, design: dict, res_corner: str, temperature: float) -> dict:
    devices, basis = design["devices"], design["basis"]
    sink = devices["sense_sink"]
    current = basis["ibias_a"] * sink["w_um"] / 2.0 / sink["stack"]
    resistance = rppd_ohm(devices["sense_resistor"], basis, res_corner, temperature)
    return {"current_a": current, "resistance_ohm": resistance, "joint_v": replica_v + current * resistance}


def hand_ripple(design: dict, cap_corner: str) -> float:
    if cap_corner not in CAP_AREA_SCALE:
        raise InputError(f"no cap_cmim scale is known for corner {cap_corner!r}")
    plate = design["devices"]["decoupling"]
    capacitance = (plate["count"] * plate["w_um"] * plate["l_um"] * design["basis"]["cmim_area_f_per_um2"]
                   * CAP_AREA_SCALE[cap_corner])
    bench = design["bench"]
    return bench["ripple_peak_ma"] / (2 * math.pi * bench["ripple_frequency_hz"] * capacitance) * 1e-3


def figures_of(design: dict, points: dict, loop: dict, noise: dict, ripple: dict, start: dict,
               corner: dict) -> dict:
    loads = sorted(points)
    heaviest = max(loads)
    nominal = min(loads, key=lambda load: abs(load - NOMINAL_LOAD_MA))
    figures = {f"vtap_{load_tag(load)}_v": points[load]["tap"] for load in loads}
    figures["vtap_v"] = points[nominal]["tap"]
    figures["vtap_min_v"] = worst({load: points[load]["tap"] for load in loads}, min)[1]
    figures["vtap_max_v"] = worst({load: points[load]["tap"] for load in loads}, max)[1]
    figures["dropout_v"] = points[heaviest]["vdd"] - points[heaviest]["tap"]
    figures["vgate_v"] = points[heaviest]["gate"]
    figures["vreplica_v"] = points[nominal]["replica"]
    figures["loop_gain_db"] = worst({load: loop[load]["dc_gain_db"] for load in loads}, min)[1]
    figures["in_dropout"] = float(loop[heaviest]["dc_gain_db"] < DROPOUT_LOOP_GAIN_DB)
    closed = {load: loop[load]["margin_deg"] for load in loads if loop[load]["margin_deg"] is not None}
    figures["loop_open_loads"] = float(len(loads) - len(closed))
    if closed:
        figures["phase_margin_deg"] = worst(closed, min)[1]
        figures["unity_gain_mhz"] = 1e-6 * worst({load: loop[load]["crossing_hz"] for load in closed}, max)[1]
    figures["ripple_mv"] = 1e3 * worst(ripple, max)[1]
    figures["ripple_hand_mv"] = 1e3 * hand_ripple(design, corner["cap"])
    figures["overshoot_mv"] = worst({load: start[load]["overshoot_mv"] for load in loads}, max)[1]
    figures["settle_ns"] = worst({load: start[load]["settle_ns"] for load in loads}, max)[1]
    figures["noise_1mhz_nv"] = 1e9 * worst({load: noise[load]["total_density"] for load in loads}, max)[1]
    figures["noise_bias_1mhz_nv"] = 1e9 * worst({load: noise[load]["bias_density"] for load in loads}, max)[1]
    figures["idd_reg_ua"] = 1e6 * worst({load: points[load]["idd"] - points[load]["iload"] for load in loads}, max)[1]
    figures["idd_off_ua"] = worst({load: start[load]["idd_off_ua"] for load in loads}, max)[1]

    hand = hand_joint(points[nominal]["replica"], design, corner["res"], corner["temp"])
    figures["vtap_hand_v"] = hand["joint_v"]
    figures["hand_error_mv"] = 1e3 * (points[nominal]["tap"] - hand["joint_v"])
    figures["hand_held"] = float(loop[nominal]["dc_gain_db"] >= DROPOUT_LOOP_GAIN_DB)
    return figures


def problems_of(figures: dict, tolerance_mv: float) -> list:
    found = []
    if figures["hand_held"] and not abs(figures["hand_error_mv"]) <= tolerance_mv:
        found.append(f"the joint is {figures['vtap_v']:.4g} V against {figures['vtap_hand_v']:.4g} V by hand, "
                     f"{figures['hand_error_mv']:.3g} mV apart, more than {tolerance_mv:g} mV")
    margin = figures.get("phase_margin_deg")
    if margin is not None and not margin >= PHASE_MARGIN_MIN_DEG:
        found.append(f"the loop's phase margin is {margin:.3g} deg, below {PHASE_MARGIN_MIN_DEG:g} deg")
    low, high = RIPPLE_HAND_RATIO_LIMITS
    ratio = figures["ripple_mv"] / figures["ripple_hand_mv"]
    if not low <= ratio <= high:
        found.append(f"the ripple is {figures['ripple_mv']:.3g} mV, {ratio:.3g} times the decoupling's "
                     f"{figures['ripple_hand_mv']:.3g} mV by hand, outside {low} to {high}")
    return found


# runs

def render_deck(settings: dict) -> str:
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return environment.get_template("bench_regulator.j2").render(**settings)


def connections(ports: list, loop: bool) -> list:
    if sorted(port.upper() for port in ports) != sorted(PORTS):
        raise InputError(f"{CELL} has ports {' '.join(ports)}, not {' '.join(PORTS)}")
    wiring = {"VDD": "VDD", "VSS": "0", "EN": "EN", "NBIAS": "NBIAS", "TAP": "TAP",
              "SENSE": "SENSE" if loop else "TAP"}
    return [wiring[port.upper()] for port in ports]


def run_deck(analysis: str, tag: str, folder: Path, settings: dict, environment: dict | None) -> tuple:
    deck = folder / f"{analysis}_{tag}.spice"
    data = folder / f"{analysis}_{tag}.dat"
    log = folder / f"{analysis}_{tag}.log"
    for stale in (data, log):
        stale.unlink(missing_ok=True)
    deck.write_text(render_deck({**settings, "analysis": analysis, "load_tag": tag, "data": data.name}))
    run_ngspice(deck, log, environment)
    return data, log


def measure(header: Path, netlist: Path, folder: Path, corner: dict, design: dict,
            environment: dict | None = None) -> dict:
    header, netlist, folder = Path(header).resolve(), Path(netlist).resolve(), Path(folder)
    if not header.is_file():
        raise InputError(f"corner header {header} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    ports = subcircuit(netlist, CELL)["ports"]
    bench = design["bench"]
    loads = bench["loads_ma"]
    common = {"header": header, "netlist": netlist, "options": OPTIONS,
              "ibias": f"{design['basis']['ibias_a']:.6g}", "knee": f"{bench['load_knee_v']:.6g}",
              "connections": connections(ports, loop=False)}

    # DC over the loads
    stop = max(loads) * 1e-3
    data, _ = run_deck("dc", "sweep", folder, {**common, "load": f"{stop:.6g}", "sweep_stop": f"{stop:.6g}",
                                               "sweep_step": f"{stop / SWEEP_POINTS:.6g}"}, environment)
    points = at_loads(read_wrdata(data, list(SWEEP_VECTORS)), loads)

    # loop gain, noise, ripple and the start from EN low at each load
    loop, noise, ripple, start = {}, {}, {}, {}
    frequency = bench["ripple_frequency_hz"]
    period = 1.0 / frequency
    for load in loads:
        tag = load_tag(load)
        settings = {**common, "load": f"{load * 1e-3:.6g}"}

        data, _ = run_deck("loop", tag, folder, {**settings, "connections": connections(ports, loop=True),
                                                 "points_per_decade": LOOP_POINTS_PER_DECADE,
                                                 "start_hz": f"{LOOP_START_HZ:g}", "stop_hz": f"{LOOP_STOP_HZ:g}"},
                           environment)
        waves = read_wrdata(data, ["ratio_re", "ratio_im", "probe_re", "probe_im"])
        gain = middlebrook(waves["ratio_re"] + 1j * waves["ratio_im"], waves["probe_re"] + 1j * waves["probe_im"])
        loop[load] = loop_margin(waves["time"], gain)

        _, log = run_deck("noise", tag, folder, {**settings, "noise_hz": f"{NOISE_HZ:g}"}, environment)
        noise[load] = noise_densities(log.read_text(errors="replace"))

        data, _ = run_deck("ripple", tag, folder,
                           {**settings, "ripple_peak": f"{bench['ripple_peak_ma'] * 1e-3:.6g}",
                            "ripple_frequency": f"{frequency:.6g}",
                            "step": f"{period / RIPPLE_POINTS_PER_PERIOD:.6g}",
                            "stop": f"{period * RIPPLE_PERIODS:.6g}"}, environment)
        waves = read_wrdata(data, ["tap"])
        ripple[load] = abs(phasor(waves["time"], waves["tap"], frequency, RIPPLE_WINDOW_PERIODS))

        data, _ = run_deck("enable", tag, folder,
                           {**settings, "enable_at": f"{ENABLE_AT_S:.6g}", "step": f"{ENABLE_STEP_S:.6g}",
                            "stop": f"{ENABLE_AT_S + ENABLE_WINDOW_S:.6g}"}, environment)
        waves = read_wrdata(data, ["tap", "en", "idd"])
        start[load] = step_response(waves["time"], waves["tap"], ENABLE_AT_S, bench["settle_band_mv"] * 1e-3,
                                    FINAL_WINDOW_S)
        before = waves["time"] < ENABLE_AT_S
        if not np.any(before):
            raise InputError(f"the enable run at {load:g} mA holds no point before EN rises")
        start[load]["idd_off_ua"] = 1e6 * float(np.mean(waves["idd"][before]))

    return figures_of(design, points, loop, noise, ripple, start, corner)


def signoff_corner() -> dict:
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_RES", "SIGNOFF_CAP", "SIGNOFF_TEMP"):
        if not os.environ.get(key):
            raise InputError(f"signoff set SIGNOFF_DIR but not {key}")
    try:
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except ValueError:
        raise InputError(f"SIGNOFF_TEMP is {os.environ['SIGNOFF_TEMP']!r}, not a temperature") from None
    return {"res": os.environ["SIGNOFF_RES"], "cap": os.environ["SIGNOFF_CAP"], "temp": temperature}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m rosctank.regulatorbench")
    parser.add_argument("--corner", help="run outside signoff at a corner or crossing of spec.yaml, "
                                         "or at a pairing MOS_RES_TEMP such as ss_bcs_125 or ff_wcs_m40")
    parser.add_argument("--netlist", help="netlist holding the cell (default: written from the design file)")
    parser.add_argument("--dir", help="run folder (default: build/tap_regulator/CORNER)")
    parser.add_argument("--design", default=str(REGULATOR_FILE))
    parser.add_argument("--trial", help="YAML file of sizes that replace the design file's, for a trial")
    parser.add_argument("--set", action="append", default=[], metavar="DEVICE.KEY=VALUE",
                        help="change one size from the design file, for a trial")
    args = parser.parse_args(argv)

    try:
        settings = (trial_settings(Path(args.trial)) if args.trial else []) + args.set
        design = override(load_regulator(Path(args.design)), settings)
        run = run_setup(args.corner, args.dir, ROOT / "build" / CELL / str(args.corner), header_text=header_text)
        folder, header, environment, where = run["folder"], run["header"], run["environment"], run["where"]
        if run["netlist"] is not None:
            corner = signoff_corner()
            netlist = Path(args.netlist or run["netlist"])
        else:
            point = operating(args.corner)
            corner = {"res": point["res"], "cap": point["cap"], "temp": float(point["temp"])}
            netlist = Path(args.netlist) if args.netlist else write_schematic(folder, Path(args.design), settings)

        figures = measure(header, netlist, folder, corner, design, environment)
    except RosctankError as error:
        return exit_status(error)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    problems = problems_of(figures, design["bench"]["hand_tolerance_mv"])
    record = {"cell": CELL, "netlist": str(netlist), "settings": settings, **where, "figures": figures,
              "problems": problems}
    (folder / "figures.json").write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
    if not figures["hand_held"]:
        print(f"note: the loop gain at {NOMINAL_LOAD_MA:g} mA is below {DROPOUT_LOOP_GAIN_DB:g} dB (dropout), "
              f"so the joint is not held to its hand value", file=sys.stderr)
    for problem in problems:
        print(f"error: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
