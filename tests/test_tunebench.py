import json
import math

import numpy as np
import pytest

from rosctank import ROOT, tunebench
from rosctank.errors import InputError, SimulationError
from rosctank.oscbench import PORTS, connections
from rosctank.spec import load_spec
from rosctank.unitbench import corner_header, own_spiceinit

FAKE_CORE = ROOT / "tests" / "cases" / "tune" / "fake_core.spice"
TANK = {"inductance": 1.8e-9, "fixed": 400e-15}
MSB_STEP_F = 10e-15
LSB_STEP_F = 0.4e-15
FINE_STEP_F = 0.03e-15


def bank(msb_step=MSB_STEP_F, lsb_step=LSB_STEP_F, fine_step=FINE_STEP_F, **changed) -> dict:
    """Capacitance of every driven code under superposition, with some codes changed."""
    found = {}
    for code in tunebench.driven_codes():
        msb, lsb, fine = code
        found[code] = -150e-15 + msb * msb_step + lsb * lsb_step + fine * fine_step
    for name, value in changed.items():
        found[tuple(int(part[1:]) for part in name.split("_"))] = value
    return found


def limits():
    return tunebench.limits_of(load_spec())


# calibration

def test_calibration_recovers_a_hand_made_tank():
    # 1/(2 pi sqrt(1.8 nH 600 fF)) = 4.84293 GHz and 1/(2 pi sqrt(1.8 nH 260 fF)) = 7.35694 GHz
    found = tunebench.calibrate(4.842931e9, 7.356940e9, 200e-15, -140e-15)
    assert found["inductance"] == pytest.approx(1.8e-9, rel=1e-6)
    assert found["fixed"] == pytest.approx(400e-15, rel=1e-5)
    assert tunebench.frequency_of(200e-15, found) == pytest.approx(4.842931e9, rel=1e-9)


def test_calibrated_frequency_against_hand():
    # the typ run: L = 1.780527 nH, C0 = 414.4086 fF and C(MSB 16) = 24.04973 fF give, by hand,
    # C0 + C = 438.4583 fF, L C = 7.80687e-22 s^2, sqrt = 2.79408e-11 s, times 2 pi = 1.75557e-10 s,
    # so 5.69615 GHz
    calibration = {"inductance": 1.780527e-9, "fixed": 414.4086e-15}
    assert tunebench.frequency_of(24.04973e-15, calibration) == pytest.approx(5.69615e9, rel=2e-6)


@pytest.mark.parametrize("calibration, message", [
    ({"inductance": 1.8e-9, "fixed": 400e-15}, None),
    ({"inductance": -1.8e-9, "fixed": 400e-15}, "not positive"),
    ({"inductance": 1.8e-9, "fixed": -1e-15}, "C0 = -1 fF, not positive"),
    ({"inductance": 1.816e-9 * 0.8999, "fixed": 400e-15}, "outside 10 %"),
    ({"inductance": 1.816e-9 * 1.1001, "fixed": 400e-15}, "outside 10 %"),
    ({"inductance": 1.816e-9 * 0.9001, "fixed": 400e-15}, None),
    ({"inductance": 1.816e-9 * 1.0999, "fixed": 400e-15}, None),
])
def test_calibration_checks(calibration, message):
    found = tunebench.calibration_problems(calibration, 1.816e-9)
    if message is None:
        assert found == []
    else:
        assert len(found) >= 1 and message in " ".join(found)


def test_the_tank_is_two_spirals_of_0_908_nh():
    assert tunebench.tank_inductance() == pytest.approx(1.816e-9, rel=2e-3)


@pytest.mark.parametrize("arguments, message", [
    ((4.8e9, 7.2e9, 200e-15, 200e-15), "same capacitance"),
    ((0.0, 7.2e9, 200e-15, -140e-15), "must be positive"),
    ((4.8e9, float("nan"), 200e-15, -140e-15), "not a number"),
    ((4.8e9, 7.2e9, None, -140e-15), "not a number"),
])
def test_garbled_calibration_input_fails(arguments, message):
    with pytest.raises(InputError, match=message):
        tunebench.calibrate(*arguments)


def test_no_frequency_without_a_positive_tank():
    with pytest.raises(InputError, match="give no frequency"):
        tunebench.frequency_of(-500e-15, TANK)


# figures

def test_cover_figures_of_a_superposed_bank():
    tune = tunebench.tune_figures(4.6e9, 5.2e9, bank(), TANK)
    figures = tune["figures"]
    assert tune["problems"] == []
    assert figures["f_low_ghz"] == pytest.approx(4.6) and figures["f_high_ghz"] == pytest.approx(5.2)
    # 31 LSB steps of 0.4 fF against one MSB step of 10 fF, and 248 fine steps of 0.03 fF against one
    # LSB step, each a little less in hertz because the span lies further up the tank than the step
    assert figures["lsb_cover"] == pytest.approx(1.24, rel=0.01)
    assert figures["fine_cover"] == pytest.approx(248 * 0.03 / 0.4, rel=0.05)
    low = tunebench.frequency_of(-150e-15, TANK)
    high = tunebench.frequency_of(-150e-15 + 255 * FINE_STEP_F, TANK)
    assert figures["fine_lsb_khz"] == pytest.approx((low - high) / 255 / 1e3, rel=1e-9)


@pytest.mark.parametrize("share, passes", [(1.002, True), (0.998, False)])
def test_lsb_cover_just_past_one(share, passes):
    tune = tunebench.tune_figures(4.6e9, 5.2e9, bank(lsb_step=share * MSB_STEP_F / 31), TANK)
    assert (tune["figures"]["lsb_cover"] >= 1) is passes
    found = tunebench.judged(tune["figures"], limits())
    assert any(problem.startswith("lsb_cover") for problem in found) is not passes


@pytest.mark.parametrize("share, passes", [(1.002, True), (0.998, False)])
def test_fine_cover_just_past_one(share, passes):
    tune = tunebench.tune_figures(4.6e9, 5.2e9, bank(fine_step=share * LSB_STEP_F / 248), TANK)
    assert (tune["figures"]["fine_cover"] >= 1) is passes
    found = tunebench.judged(tune["figures"], limits())
    assert any(problem.startswith("fine_cover") for problem in found) is not passes


@pytest.mark.parametrize("f_low, f_high, failing", [
    (4.7e9, 5.1e9, []),
    (4.7001e9, 5.1e9, ["f_low_ghz"]),
    (4.7e9, 5.0999e9, ["f_high_ghz"]),
])
def test_end_frequencies_just_past_their_limits(f_low, f_high, failing):
    figures = tunebench.tune_figures(f_low, f_high, bank(), TANK)["figures"]
    assert [problem.split()[0] for problem in tunebench.judged(figures, limits())] == failing


@pytest.mark.parametrize("khz, passes", [(499.9, True), (500.1, False)])
def test_fine_lsb_just_past_its_limit(khz, passes):
    figures = {"fine_lsb_khz": khz}
    assert (tunebench.judged(figures, limits()) == []) is passes


@pytest.mark.parametrize("order", [(0, 1, 3, 7, 15), (15, 7, 3, 1, 0)])
def test_lsb_cover_takes_the_smallest_carry_in_either_order(order):
    # the carry 7 -> 8 steps by 12 fF, the others by 10 fF
    capacitances = bank()
    for msb in range(8, 32):
        if (msb, 0, 0) in capacitances:
            capacitances[(msb, 0, 0)] += 2e-15
    covers = tunebench.lsb_covers(capacitances, TANK)
    reordered = {carry: covers[carry] for carry in order}
    assert tunebench.smallest_cover(reordered) == covers[7]["cover"]
    assert covers[7]["cover"] < min(covers[carry]["cover"] for carry in (0, 1, 3, 15))


@pytest.mark.parametrize("order", [(0, 1, 3, 7, 15), (15, 7, 3, 1, 0)])
def test_fine_cover_takes_the_largest_lsb_step_in_either_order(order):
    values = {0: -5e6, 1: -6e6, 3: -5.5e6, 7: -4e6, 15: -5e6}
    steps = {((0, carry, 0), (0, carry + 1, 0)): values[carry] for carry in order}
    assert tunebench.largest_lsb_step(steps) == 6e6


def test_a_step_that_is_not_negative_is_an_error_not_a_figure():
    capacitances = bank(m0_l2_f0=bank()[(0, 1, 0)] - 0.01e-15)
    tune = tunebench.tune_figures(4.6e9, 5.2e9, capacitances, TANK)
    assert len(tune["problems"]) == 1
    assert "m0_l1_f0 to m0_l2_f0" in tune["problems"][0] and "must lower the frequency" in tune["problems"][0]
    assert set(tune["figures"]) == {"f_low_ghz", "f_high_ghz"}
    flat = bank(m1_l0_f0=bank()[(0, 0, 0)])
    assert "m0_l0_f0 to m1_l0_f0 is +0 MHz" in " ".join(tunebench.tune_figures(4.6e9, 5.2e9, flat, TANK)["problems"])


def test_the_mid_code_within_half_an_msb_step():
    frequencies = {(15, 0, 0): 5.80e9, (16, 0, 0): 5.70e9}
    inside = tunebench.mid_check({"f0_ghz": 5.749}, frequencies)
    assert inside["mid_error_msb_steps"] == pytest.approx(0.49) and tunebench.mid_problems(inside) == []
    outside = tunebench.mid_check({"f0_ghz": 5.649}, frequencies)
    assert outside["mid_error_msb_steps"] == pytest.approx(-0.51)
    assert "more than 0.5" in tunebench.mid_problems(outside)[0]


# limits

def test_limits_are_the_specifications():
    found = limits()
    assert found["f_low_ghz"]["max"] == 4.7 and found["f_high_ghz"]["min"] == 5.1
    assert found["lsb_cover"]["min"] == 1.0 and found["fine_cover"]["min"] == 1.0
    assert found["fine_lsb_khz"]["max"] == 500 and found["fine_lsb_khz"]["row"] == "fine_lsb"


def test_a_tune_row_the_bench_does_not_give_or_lacks_fails():
    spec = load_spec()
    extra = {"rows": {**spec["rows"], "odd": {"figure": "tune.gain_db", "min": 1.0, "max": None}}}
    with pytest.raises(InputError, match="does not give"):
        tunebench.limits_of(extra)
    fewer = {"rows": {name: row for name, row in spec["rows"].items() if row["figure"] != "tune.lsb_cover"}}
    with pytest.raises(InputError, match="no row for tune.lsb_cover"):
        tunebench.limits_of(fewer)


# codes

def test_the_driven_codes_are_those_the_figures_need():
    codes = tunebench.driven_codes()
    assert len(codes) == len(set(codes)) == 22
    assert codes[:3] == [(31, 31, 0), (0, 0, 255), (0, 0, 0)]
    for carry in (0, 1, 3, 7, 15):
        assert {(carry, 0, 0), (carry + 1, 0, 0), (0, carry, 0), (0, carry + 1, 0)} <= set(codes)
    assert {(0, 31, 0), (0, 0, 3), (0, 0, 251)} <= set(codes)


def test_bits_of_a_code():
    levels = dict(tunebench.bit_levels((16, 5, 129)))
    assert [levels[f"MSB{k}"] for k in range(5)] == [0, 0, 0, 0, 1]
    assert [levels[f"LSB{k}"] for k in range(5)] == [1, 0, 1, 0, 0]
    assert [levels[f"FINE{k}"] for k in range(8)] == [1, 0, 0, 0, 0, 0, 0, 1]
    assert tunebench.code_name((16, 5, 129)) == "m16_l5_f129"
    for code in ((32, 0, 0), (0, -1, 0), (0, 0, 256), ("a", 0, 0), (1, 2)):
        with pytest.raises(InputError):
            tunebench.checked_code(code)


# free-running runs

def oscillation(envelope, frequency=5e9, stop=4.52e-9, step=2e-12, common=0.95):
    time = np.arange(int(round(stop / step)) + 1) * step
    wave = envelope(time) * np.sin(2 * np.pi * frequency * time)
    return time, common + wave / 2, common - wave / 2


def test_free_figures_of_a_settled_oscillation():
    time, outp, outn = oscillation(lambda time: 0.75 + 0 * time)
    found = tunebench.free_figures(time, outp, outn)
    assert found["oscillates"] and found["f0_ghz"] == pytest.approx(5.0, rel=1e-6)
    assert found["amplitude_v"] == pytest.approx(0.75, rel=1e-3)
    assert found["common_mode_v"] == pytest.approx(0.95, abs=1e-4)
    assert abs(found["frequency_drift"]) < 1e-6 and tunebench.free_problems("all_on", found) == []


def test_a_chirp_or_a_growing_envelope_has_not_settled():
    time = np.arange(2261) * 2e-12
    # the frequency rises by 2 x 5e-4 over the run, so by 2.2e-4 between the halves' centres 1 ns apart
    chirp = 0.75 * np.sin(2 * np.pi * 5e9 * time * (1 + 5e-4 * time / 4.52e-9))
    found = tunebench.free_figures(time, 0.95 + chirp / 2, 0.95 - chirp / 2)
    assert found["frequency_drift"] == pytest.approx(2 * 5e-4 * 1e-9 / 4.52e-9, rel=0.15)
    assert "f0 has not settled" in " ".join(tunebench.free_problems("all_on", found))
    time, outp, outn = oscillation(lambda time: 0.3 + 0.5 * time / 4.52e-9)
    assert "the run has not settled" in " ".join(tunebench.free_problems("all_on", tunebench.free_figures(
        time, outp, outn)))


def test_a_quiet_tank_does_not_oscillate():
    time, outp, outn = oscillation(lambda time: 1e-4 + 0 * time)
    found = tunebench.free_figures(time, outp, outn)
    assert not found["oscillates"]
    assert tunebench.free_problems("all_off", found) == ["all_off: the tank does not oscillate in the window"]
    with pytest.raises(InputError, match="no oscillation to drive"):
        tunebench.drive_of(found, found)


def test_a_garbled_waveform_fails():
    time, outp, outn = oscillation(lambda time: 0.75 + 0 * time)
    outp[100] = math.nan
    with pytest.raises(InputError, match="not finite"):
        tunebench.free_figures(time, outp, outn)
    with pytest.raises(InputError, match="fewer than 6"):
        tunebench.frequency_and_drift(np.arange(5) * 2e-10)


def test_the_drive_is_the_mean_of_the_end_codes():
    on = {"oscillates": True, "f0_ghz": 4.8, "amplitude_v": 0.74, "common_mode_v": 0.94}
    off = {"oscillates": True, "f0_ghz": 7.2, "amplitude_v": 0.98, "common_mode_v": 0.96}
    drive = tunebench.drive_of(on, off)
    assert drive["frequency"] == pytest.approx(math.sqrt(4.8 * 7.2) * 1e9)
    assert drive["amplitude"] == pytest.approx(0.43) and drive["common_mode"] == pytest.approx(0.95)


# logs and decks

def write_log(path, text):
    path.write_text(text)
    return path


def test_usages_are_taken_from_running_totals(tmp_path):
    log = write_log(tmp_path / "a.log", "Transient timepoints = 100\nTotal analysis time (seconds) = 2.5\n"
                                        "Transient timepoints = 250\nTotal analysis time (seconds) = 6.0\n")
    assert tunebench.read_usages(log, 2) == [{"timepoints": 100, "cpu_s": 2.5}, {"timepoints": 150, "cpu_s": 3.5}]


@pytest.mark.parametrize("text, count, error, message", [
    (None, 1, SimulationError, "is missing"),
    ("Transient timepoints = 100\n", 1, InputError, "0 lines for cpu_s"),
    ("Transient timepoints = 100\nTotal analysis time (seconds) = 2.5\n", 2, InputError, "where 2 analyses ran"),
    ("Transient timepoints = 1x0\nTotal analysis time (seconds) = 2.5\n", 1, InputError, "not a number"),
    ("Transient timepoints = 100\nTotal analysis time (seconds) = 2.5\n"
     "Transient timepoints = 90\nTotal analysis time (seconds) = 3.0\n", 2, InputError, "do not grow"),
])
def test_a_missing_or_garbled_log_fails(tmp_path, text, count, error, message):
    log = tmp_path / "a.log"
    if text is not None:
        log.write_text(text)
    with pytest.raises(error, match=message):
        tunebench.read_usages(log, count)


def test_a_short_or_missing_driven_waveform_fails(tmp_path):
    time = np.linspace(0, 1e-10, 50)
    waves = {"time": time, **{name: np.sin(2e10 * time) for name in tunebench.DRIVEN_NAMES}}
    with pytest.raises(InputError, match="shorter than"):
        tunebench.code_admittance(waves, 5e9)
    del waves["ip"]
    with pytest.raises(InputError, match="saved no ip"):
        tunebench.code_admittance(waves, 5e9)
    with pytest.raises(SimulationError, match="no data file"):
        tunebench.read_wrdata(tmp_path / "none.dat", tunebench.DRIVEN_NAMES)


def test_the_settling_check_judges_every_step_against_itself():
    results = {code: {"capacitance": value, "last": value, "previous": value} for code, value in bank().items()}
    assert tunebench.settle_problems(results) == (0.0, [])
    moved = dict(results)
    value = results[(0, 1, 0)]["capacitance"]
    moved[(0, 1, 0)] = {"capacitance": value, "last": value, "previous": value - 0.021 * LSB_STEP_F}
    share, found = tunebench.settle_problems(moved)
    assert share == pytest.approx(0.021) and len(found) == 2 and "m0_l0_f0 to m0_l1_f0" in found[0]
    del moved[(0, 0, 0)]
    with pytest.raises(InputError, match="no code m0_l0_f0"):
        tunebench.settle_problems(moved)


def test_the_decks_hold_the_bench_as_planned(tmp_path):
    setup = {"header": "h.spice", "includes": ["a.spice"], "connections": connections(list(PORTS))}
    free = tunebench.render("bench_tune_osc.j2", {
        "label": "all_on", "code": (31, 31, 0), "header": "h.spice", "netlists": ["a.spice"], "ibias": "5e-05",
        "levels": tunebench.bit_levels((31, 31, 0)), "kick": "0.008", "kick_at": "2e-11", "edge": "1e-11",
        "width": "4e-11", "connections": setup["connections"], "load": tunebench.LOAD, "options": tunebench.OPTIONS,
        "step": "2e-12", "stop": "4.52e-09", "data": "all_on.dat"}).splitlines()
    assert free[0] == "dco_core tune at all_on"
    assert "VEN EN 0 dc {vdd}" in free and "IBIAS IBIAS_SUPPLY IBIAS dc 5e-05" in free
    assert "IKICK OUTP OUTN dc 0 pulse(0 0.008 2e-11 1e-11 1e-11 4e-11 1)" in free
    assert "tran 2e-12 4.52e-09 0 2e-12" in free and "VMSB4 MSB4 0 dc {vdd}" in free and "VFINE0 FINE0 0 dc 0" in free
    runs = [{"code": code, "name": tunebench.code_name(code), "levels": tunebench.bit_levels(code),
             "data": f"driven_{tunebench.code_name(code)}.dat"} for code in ((31, 31, 0), (0, 0, 255))]
    driven = tunebench.render("bench_tune_driven.j2", {
        "runs": runs, "header": "h.spice", "netlists": ["a.spice"], "ibias": "5e-05", "common_mode": "0.95",
        "amplitude": "0.43", "frequency": "5.86e+09", "connections": setup["connections"], "load": tunebench.LOAD,
        "options": tunebench.OPTIONS, "step": "4.3e-12", "stop": "5.1e-10"}).splitlines()
    assert "VEN EN 0 dc 0" in driven and "EMSB4 MSB4 0 VDD 0 1" in driven and "EFINE7 FINE7 0 VDD 0 0" in driven
    assert sum(line.startswith("alter e") for line in driven) == 36
    assert driven.count("alter emsb4 gain = 0") == 1 and driven.count("alter efine7 gain = 1") == 1
    assert sum(line == "tran 4.3e-12 5.1e-10 0 4.3e-12" for line in driven) == 2
    assert "wrdata driven_m0_l0_f255.dat v(OUTP) v(OUTN) ip in" in driven


# one short ngspice run

def test_the_driven_run_measures_a_known_bank(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(corner_header("typ"))
    own_spiceinit(tmp_path)
    setup = tunebench.bench_setup(header, [FAKE_CORE], tmp_path, {"SPICE_USERINIT_DIR": str(tmp_path)})
    codes = [(0, 0, 0), (1, 0, 0), (0, 1, 0)]
    found = tunebench.run_driven(codes, {"frequency": 5e9, "amplitude": 0.2, "common_mode": 0.9}, setup)
    assert found[(0, 0, 0)]["capacitance"] == pytest.approx(100e-15, rel=0.01)
    assert found[(1, 0, 0)]["capacitance"] - found[(0, 0, 0)]["capacitance"] == pytest.approx(20e-15, rel=0.005)
    assert found[(0, 1, 0)]["capacitance"] - found[(0, 0, 0)]["capacitance"] == pytest.approx(2e-15, rel=0.01)
    assert all(run["timepoints"] >= 2 * tunebench.POINTS_PER_PERIOD and run["cpu_s"] >= 0 for run in found.values())
    with pytest.raises(InputError, match="no subcircuit dco_core"):
        tunebench.bench_setup(header, [header], tmp_path, None)


# table over corners

def test_the_table_reads_each_corner_and_fails_on_a_missing_or_garbled_one(tmp_path, capsys):
    record = {"figures": {"f_low_ghz": 4.8, "f_high_ghz": 7.2}, "calibration": {"inductance": 1.78e-9},
              "ends": {"all_on": {"timepoints": 2500, "cpu_s": 30.0}, "all_off": {"timepoints": 2510, "cpu_s": 31.0}},
              "driven": {"m0_l0_f0": {"timepoints": 132, "cpu_s": 2.0}}, "problems": ["f_low_ghz is 4.8"]}
    (tmp_path / "typ").mkdir()
    (tmp_path / "typ" / "figures.json").write_text(json.dumps(record))
    rows = tunebench.corner_table(["typ"], tmp_path)
    assert rows["typ"]["timepoints"] == 5142 and rows["typ"]["cpu_s"] == 63.0 and rows["typ"]["lsb_cover"] is None
    assert tunebench.main(["table", "typ", "--runs", str(tmp_path)]) == 0
    assert "typ 4.8 7.2 none none none 1.78 5142 63 1" in capsys.readouterr().out
    with pytest.raises(InputError, match="no tune run at slow"):
        tunebench.corner_table(["slow"], tmp_path)
    (tmp_path / "typ" / "figures.json").write_text("{not json")
    with pytest.raises(InputError, match="does not hold a tune record"):
        tunebench.corner_table(["typ"], tmp_path)


@pytest.mark.parametrize("problems, misses, under_signoff, code", [
    ([], [], False, 0), ([], [], True, 0),
    ([], ["fine_lsb_khz is 743.5, above 500 (row fine_lsb)"], False, 1),
    ([], ["fine_lsb_khz is 743.5, above 500 (row fine_lsb)"], True, 0),
    (["all_on: the tank does not oscillate"], [], True, 1),
])
def test_a_missed_limit_is_left_to_signoff_and_a_broken_run_fails(problems, misses, under_signoff, code):
    assert tunebench.exit_code({"problems": problems, "misses": misses}, under_signoff) == code
