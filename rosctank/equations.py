import argparse
import math
import sys
from pathlib import Path

from . import ROOT
from .driven import run_ngspice
from .errors import InputError, RosctankError, SimulationError, exit_status
from .inductor import (MODEL_FILE, TANK_FILE, agreement, environment, figures, finite_positive,
                       load_design, ngspice_environment, oxide_capacitance, read_figures,
                       wheeler_inductance)
from .spec import load_spec, operating_point

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
SWEEP_SPAN = 0.1
SWEEP_POINTS = 2001

# The impedance peak of a tank whose loss is in series with its inductance is
# Rp (1 + 1/Q^2), so the peak is held to Rp within 2 %, which covers Q down to 7.
TOLERANCES = {"f0": 0.01, "rp": 0.02}


def resonance_frequency(inductance: float, capacitance: float) -> float:
    inductance = finite_positive(inductance, "the inductance")
    capacitance = finite_positive(capacitance, "the capacitance")
    return 1.0 / (2 * math.pi * math.sqrt(inductance * capacitance))


def parallel_resistance(quality: float, frequency: float, inductance: float) -> float:
    quality = finite_positive(quality, "the quality factor")
    frequency = finite_positive(frequency, "the frequency")
    inductance = finite_positive(inductance, "the inductance")
    return quality * 2 * math.pi * frequency * inductance


def startup_margin(transconductance: float, resistance: float) -> float:
    """gm Rp / 2 of the NMOS cross pair; the tank starts when it exceeds 1, that is gm > 2/Rp."""
    transconductance = finite_positive(transconductance, "the pair's gm")
    resistance = finite_positive(resistance, "Rp")
    return transconductance * resistance / 2


def amplitude(current: float, resistance: float) -> float:
    """Differential peak amplitude 2/pi I Rp of a current-limited pair."""
    current = finite_positive(current, "the tail current")
    resistance = finite_positive(resistance, "Rp")
    return 2 / math.pi * current * resistance


def signal_power(peak: float, resistance: float) -> float:
    peak = finite_positive(peak, "the amplitude")
    resistance = finite_positive(resistance, "Rp")
    return peak ** 2 / (2 * resistance)


def leeson(offset: float, frequency: float, quality: float, power: float,
           noise_factor: float, temperature_c: float) -> float:
    """L(df) = 10 log10(2 F k T / Psig (f0 / (2 Q df))^2) in dBc/Hz, with no flicker corner
    and no floor, T in kelvin and Psig = A^2 / (2 Rp) from the differential peak amplitude A."""
    offset = finite_positive(offset, "the offset")
    frequency = finite_positive(frequency, "f0")
    quality = finite_positive(quality, "the tank Q")
    power = finite_positive(power, "Psig")
    noise_factor = finite_positive(noise_factor, "the noise factor F")
    if noise_factor < 1:
        raise InputError(f"the noise factor F must be at least 1, not {noise_factor!r}")
    if isinstance(temperature_c, bool) or not isinstance(temperature_c, (int, float)):
        raise InputError(f"the temperature is not a number: {temperature_c!r}")
    kelvin = finite_positive(temperature_c + KELVIN, "the absolute temperature")
    shaping = (frequency / (2 * quality * offset)) ** 2
    return 10 * math.log10(2 * noise_factor * BOLTZMANN * kelvin / power * shaping)


def tank_hand(geometry, frequency: float, temperature_c: float, capacitance: float | None = None) -> dict:
    inductor = figures(geometry, frequency, temperature_c)
    pair = 2 * wheeler_inductance(geometry)
    if capacitance is None:
        capacitance = 1.0 / ((2 * math.pi * frequency) ** 2 * pair)
    capacitance = finite_positive(capacitance, "the bench capacitance")

    # each spiral's outer port puts its oxide to ground, which counts half across P and N
    total = capacitance + oxide_capacitance(geometry) / 4
    resonance = resonance_frequency(pair, total)

    # The model's series resistance is fixed at the design frequency, so Q follows w L / R at resonance.
    quality = inductor["q"] * resonance / frequency
    return {
        "f0_hand_ghz": resonance * 1e-9,
        "rp_hand_ohm": parallel_resistance(quality, resonance, pair),
        "c_total_ff": total * 1e15,
        "c_bench_f": capacitance,
    }


def tank_bench(geometry, frequency: float, corner: dict, folder: Path,
               capacitance: float | None = None, model: Path = MODEL_FILE) -> dict:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    model = Path(model).resolve()
    if not model.is_file():
        raise InputError(f"inductor model {model} is missing; run python3 -m rosctank.inductor model")
    hand = tank_hand(geometry, frequency, corner["temp"], capacitance)
    centre = hand["f0_hand_ghz"] * 1e9

    # deck
    deck = folder / "tank.spice"
    log = folder / "tank.log"
    deck.write_text(environment().get_template("bench_tank.j2").render(
        model=model, instance=geometry.instance(), temperature=corner["temp"], vdd=corner["vdd"],
        capacitance=f"{hand['c_bench_f']:.6g}", start=f"{centre * (1 - SWEEP_SPAN):.6g}",
        stop=f"{centre * (1 + SWEEP_SPAN):.6g}", points=SWEEP_POINTS))
    log.unlink(missing_ok=True)

    # run and compare
    run_ngspice(deck, log, ngspice_environment(folder))
    found = read_figures(log, ["f0_sim_ghz", "rp_sim_ohm"])
    low, high = centre * (1 - SWEEP_SPAN) * 1e-9, centre * (1 + SWEEP_SPAN) * 1e-9
    edge = 2 * SWEEP_SPAN * centre * 1e-9 / (SWEEP_POINTS - 1)
    if not low + edge < found["f0_sim_ghz"] < high - edge:
        raise SimulationError(f"the impedance peak at {found['f0_sim_ghz']:.6g} GHz lies on the "
                              f"edge of the sweep {low:.6g} to {high:.6g} GHz, so it is no resonance")
    return {
        **found, **hand,
        "f0": agreement(found["f0_sim_ghz"], hand["f0_hand_ghz"], TOLERANCES["f0"]),
        "rp": agreement(found["rp_sim_ohm"], hand["rp_hand_ohm"], TOLERANCES["rp"]),
    }


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m rosctank.equations")
    commands = parser.add_subparsers(dest="command", required=True)
    tank = commands.add_parser("tank", help="resonance of two inductor2 models and a fixed capacitor")
    tank.add_argument("--corner", default="typ")
    tank.add_argument("--capacitance", type=float,
                      help="bench capacitance in F (default: resonance of the design's pair at its frequency)")
    tank.add_argument("--design", default=str(TANK_FILE))
    tank.add_argument("--model", default=str(MODEL_FILE))
    tank.add_argument("--dir", help="run folder (default: build/tank_bench/CORNER)")
    args = parser.parse_args(argv)

    try:
        design = load_design(Path(args.design))
        corner = operating_point(load_spec(), args.corner)
        folder = Path(args.dir or ROOT / "build" / "tank_bench" / args.corner)
        result = tank_bench(design["spiral"], design["frequency"], corner, folder,
                            args.capacitance, Path(args.model))
    except RosctankError as error:
        return exit_status(error)

    for name in ("f0_sim_ghz", "f0_hand_ghz", "rp_sim_ohm", "rp_hand_ohm", "c_total_ff"):
        print(f"{name} = {result[name]:.6g}")
    failed = False
    for name in ("f0", "rp"):
        check = result[name]
        print(f"{name}_error_pct = {100 * check['error']:.4g}")
        if not check["passed"]:
            failed = True
            print(f"error: simulated {name} differs from the hand equation by "
                  f"{100 * check['error']:.3g} %, beyond {100 * check['tolerance']:g} %",
                  file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
