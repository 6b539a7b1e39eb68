import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest
import yaml

from rosctank import regulatorbench as bench
from rosctank.driven import read_wrdata, run_ngspice
from rosctank.errors import InputError
from rosctank.regulator import REGULATOR_FILE, load_regulator

CASES = Path(__file__).parent / "cases" / "regulator"


# corners and pairings

def test_thirty_pairings():
    names = bench.pairings()
    assert len(names) == len(set(names)) == 30
    assert "ss_bcs_125" in names and "ff_wcs_m40" in names and "fs_typ_m40" in names


def test_pairing_header():
    text = bench.header_text("ss_bcs_125")
    assert "cornerMOSlv.lib mos_ss" in text
    assert "cornerRES.lib res_bcs" in text and "cornerCAP.lib cap_bcs" in text
    assert ".temp 125" in text.splitlines() and ".param vdd=1.2" in text.splitlines()
    assert ".temp -40" in bench.header_text("ff_wcs_m40").splitlines()


def test_specification_corner_header():
    assert ".param vdd=1.08" in bench.header_text("slow_cold").splitlines()
    point = bench.operating("slow")
    assert {key: point[key] for key in ("process", "vdd", "temp", "res", "cap")} == \
        {"process": "ss", "vdd": 1.08, "temp": 125, "res": "wcs", "cap": "wcs"}


@pytest.mark.parametrize("name", ["ss_bcs_25", "tt_high_125", "nokit", "ss-bcs-125"])
def test_unknown_point_fails(name):
    with pytest.raises(InputError, match="neither a corner nor a crossing"):
        bench.operating(name)


def test_ports_must_match():
    assert bench.connections(["VDD", "VSS", "EN", "NBIAS", "TAP", "SENSE"], loop=False) == \
        ["VDD", "0", "EN", "NBIAS", "TAP", "TAP"]
    assert bench.connections(["TAP", "SENSE", "VDD", "VSS", "EN", "NBIAS"], loop=True) == \
        ["TAP", "SENSE", "VDD", "0", "EN", "NBIAS"]
    with pytest.raises(InputError, match="not VDD VSS EN NBIAS TAP SENSE"):
        bench.connections(["VDD", "VSS", "EN", "NBIAS", "TAP"], loop=False)


# DC over the loads

def sweep(tap=None, points=5):
    load = np.linspace(0.0, 2e-3, points)
    return {"set": load, "tap": tap if tap is not None else 0.95 - 5.0 * load, "replica": load * 0 + 0.7,
            "gate": 0.3 + 100 * load, "idd": load + 230e-6, "iload": load, "vdd": load * 0 + 1.2}


def test_loads_are_read_from_the_sweep():
    found = bench.at_loads(sweep(), [1.5, 2.0])
    assert found[1.5]["tap"] == pytest.approx(0.95 - 7.5e-3)
    assert found[2.0]["gate"] == pytest.approx(0.5)
    assert found[2.0]["idd"] - found[2.0]["iload"] == pytest.approx(230e-6)


def test_load_past_the_sweep_fails():
    bench.at_loads(sweep(), [2.0])
    with pytest.raises(InputError, match="not 2.0001 mA"):
        bench.at_loads(sweep(), [2.0001])


def test_sweep_that_does_not_rise_fails():
    data = sweep()
    data["set"] = data["set"][::-1]
    with pytest.raises(InputError, match="does not rise"):
        bench.at_loads(data, [1.5])


def test_sweep_with_a_value_not_finite_fails():
    tap = np.full(5, 0.95)
    tap[3] = np.nan
    with pytest.raises(InputError, match="not finite at 1.5 mA"):
        bench.at_loads(sweep(tap=tap), [1.5])


@pytest.mark.parametrize("pick, expected", [(max, ("b", 2.0)), (min, ("a", 1.0))])
def test_worst_in_both_orders(pick, expected):
    assert bench.worst({"a": 1.0, "b": 2.0}, pick) == expected
    assert bench.worst({"b": 2.0, "a": 1.0}, pick) == expected


@pytest.mark.parametrize("values", [{}, {"a": float("nan")}, {"a": 1.0, "b": None}, {"a": True}])
def test_worst_of_nothing_or_garbled_fails(values):
    with pytest.raises(InputError):
        bench.worst(values, max)


# loop gain

def test_middlebrook_probe_against_the_toy_loop(tmp_path):
    deck = tmp_path / "middlebrook_toy.spice"
    shutil.copy(CASES / "middlebrook_toy.spice", deck)
    run_ngspice(deck, tmp_path / "toy.log")
    waves = read_wrdata(tmp_path / "middlebrook_toy.dat", ["ratio_re", "ratio_im", "probe_re", "probe_im"])
    ratio = waves["ratio_re"] + 1j * waves["ratio_im"]
    gain = bench.middlebrook(ratio, waves["probe_re"] + 1j * waves["probe_im"])

    # gain 100 into 1 kOhm and 1 nF, with the 1 kOhm sense load across the capacitor
    omega = 2 * math.pi * waves["time"]
    shunt = 1 / (1 / 1e3 + 1j * omega * 1e-9)
    expected = 100 * shunt / (1e3 + shunt)
    assert np.allclose(gain, expected, rtol=1e-5)
    assert abs(gain[0]) == pytest.approx(50, rel=1e-4)
    # the voltage injection alone misses the sense load and reads 100
    assert abs(ratio[0]) == pytest.approx(100, rel=1e-2)


def test_middlebrook_with_garbled_injections_fails():
    with pytest.raises(InputError, match="unequal lengths"):
        bench.middlebrook([1.0, 2.0], [0.5])
    with pytest.raises(InputError, match="not finite"):
        bench.middlebrook([1.0, np.nan], [0.5, 0.5])
    with pytest.raises(InputError, match="nothing into the sense side"):
        bench.middlebrook([1.0], [1.0])


def two_poles(gain, first, second, frequency):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def test_phase_margin_of_two_poles():
    frequency = np.logspace(3, 10, 2001)
    found = bench.loop_margin(frequency, two_poles(1000.0, 1e5, 1e8, frequency))
    # |T| = 1 where (1 + x^2) (1 + x^2 / 1e6) = 1e6 with x = f / 1e5
    x_squared = (-(1 + 1e6) + math.sqrt((1 + 1e6) ** 2 + 4 * (1e6 - 1) * 1e6)) / 2
    crossing = 1e5 * math.sqrt(x_squared)
    assert found["crossing_hz"] == pytest.approx(crossing, rel=1e-3)
    expected = 180 - math.degrees(math.atan(crossing / 1e5) + math.atan(crossing / 1e8))
    assert found["margin_deg"] == pytest.approx(expected, abs=0.05)
    assert found["dc_gain_db"] == pytest.approx(60.0, abs=1e-3)


@pytest.mark.parametrize("phases, crossing", [
    ([0, -60, -100, -120, -150, -170], 10 ** 6.5),
    ([0, -110, -160, -120, -60, -170], 10 ** 4.5),
])
def test_worst_of_several_crossings_in_both_orders(phases, crossing):
    # the magnitude falls through 0 dB between the second and third points and again between
    # the fourth and fifth, each time halfway; the worse crossing is 45 deg from -180
    frequency = np.array([1e3, 1e4, 1e5, 1e6, 1e7, 1e8])
    magnitude = 10 ** (np.array([10, 5, -5, 5, -5, -10]) / 20)
    gain = magnitude * np.exp(1j * np.radians(phases))
    found = bench.loop_margin(frequency, gain)
    assert found["margin_deg"] == pytest.approx(45.0)
    assert found["crossing_hz"] == pytest.approx(crossing)


def test_loop_below_unity_has_no_margin():
    frequency = np.logspace(3, 10, 50)
    found = bench.loop_margin(frequency, two_poles(0.5, 1e5, 1e8, frequency))
    assert found["margin_deg"] is None and found["crossing_hz"] is None
    assert found["dc_gain_db"] == pytest.approx(-6.02, abs=0.01)


def test_positive_feedback_fails():
    frequency = np.logspace(3, 10, 50)
    with pytest.raises(InputError, match="not near 0"):
        bench.loop_margin(frequency, -two_poles(1000.0, 1e5, 1e8, frequency))


def test_loop_that_never_crosses_fails():
    frequency = np.logspace(3, 6, 50)
    with pytest.raises(InputError, match="stays above 0 dB"):
        bench.loop_margin(frequency, two_poles(1000.0, 1e5, 1e8, frequency))


@pytest.mark.parametrize("frequency, gain, message", [
    ([1e3, 1e4], [10, 5], "at least three points"),
    ([1e3, 1e4, 1e5], [10, np.nan, 5], "not finite"),
    ([1e3, 1e5, 1e4], [10, 5, 1], "does not rise"),
    ([1e3, 1e4, 1e5], [10, 0, 1], "zero at some frequency"),
])
def test_garbled_loop_gain_fails(frequency, gain, message):
    with pytest.raises(InputError, match=message):
        bench.loop_margin(frequency, gain)


# start from EN low

def rise(overshoot=0.02, final=0.95, start=2e-9, stop=100e-9, settle=30e-9):
    time = np.linspace(0, stop, 10001)
    voltage = np.zeros_like(time)
    ramp = (time >= start) & (time < start + 10e-9)
    voltage[ramp] = (final + overshoot) * (time[ramp] - start) / 10e-9
    decay = time >= start + 10e-9
    voltage[decay] = final + overshoot * np.clip(1 - (time[decay] - start - 10e-9) / (settle - 10e-9), 0, 1)
    return time, voltage


def test_overshoot_and_settling():
    time, voltage = rise()
    found = bench.step_response(time, voltage, 2e-9, 0.01, 20e-9)
    assert found["final_v"] == pytest.approx(0.95)
    assert found["overshoot_mv"] == pytest.approx(20.0, abs=0.1)
    # within 10 mV once half of the 20 mV has decayed, 10 ns into the 20 ns decay
    assert found["settle_ns"] == pytest.approx(20.0, abs=0.05)


def test_rise_without_overshoot():
    time, voltage = rise(overshoot=0.0)
    found = bench.step_response(time, voltage, 2e-9, 0.01, 20e-9)
    assert found["overshoot_mv"] == pytest.approx(0.0, abs=1e-9)
    assert found["settle_ns"] == pytest.approx(10.0 * 0.94 / 0.95, abs=0.05)


def test_joint_that_has_not_settled_fails():
    time, voltage = rise(overshoot=0.1, settle=95e-9)
    with pytest.raises(InputError, match="has not settled"):
        bench.step_response(time, voltage, 2e-9, 0.01, 20e-9)


@pytest.mark.parametrize("start", [-1e-9, 85e-9])
def test_step_outside_the_window_fails(start):
    time, voltage = rise()
    with pytest.raises(InputError, match="leaves no final window"):
        bench.step_response(time, voltage, start, 0.01, 20e-9)


def test_garbled_step_response_fails():
    time, voltage = rise()
    broken = voltage.copy()
    broken[50] = np.inf
    with pytest.raises(InputError, match="not finite"):
        bench.step_response(time, broken, 2e-9, 0.01, 20e-9)
    with pytest.raises(InputError, match="one length"):
        bench.step_response(time, voltage[:-1], 2e-9, 0.01, 20e-9)
    with pytest.raises(InputError, match="does not increase"):
        bench.step_response(time[::-1], voltage, 2e-9, 0.01, 20e-9)


# noise

def test_noise_read_from_the_log():
    found = bench.noise_densities((CASES / "noise_typ.log").read_text())
    assert found == {"total_density": pytest.approx(77.4041e-9), "bias_density": pytest.approx(48.2823e-9)}


@pytest.mark.parametrize("case, message", [
    ("noise_garbled.log", "gives total_density as '7.6E-08x'"),
    ("noise_truncated.log", "no bias_density line"),
])
def test_garbled_noise_log_fails(case, message):
    with pytest.raises(InputError, match=message):
        bench.noise_densities((CASES / case).read_text())


def test_bias_noise_above_the_total_fails():
    with pytest.raises(InputError, match="exceeds the total"):
        bench.noise_densities("total_density = 1e-8\nbias_density = 2e-8\n")


# hand values and limits

def test_hand_joint_is_replica_plus_the_sense_drop():
    design = load_regulator()
    found = bench.hand_joint(0.7, design, "typ", 27.0)
    assert found["current_a"] == pytest.approx(25e-6)
    assert found["resistance_ohm"] == pytest.approx(260 * 17.14 / 0.506 + 140)
    assert found["joint_v"] == pytest.approx(0.7 + 25e-6 * (260 * 17.14 / 0.506 + 140))


@pytest.mark.parametrize("width, stack, current", [(2.0, 1, 50e-6), (2.0, 2, 25e-6), (4.0, 4, 25e-6), (4.0, 2, 50e-6)])
def test_hand_sense_current_scales_the_diode_by_width_over_stack(width, stack, current):
    design = load_regulator()
    design["devices"]["sense_sink"].update(w_um=width, stack=stack)
    assert bench.hand_joint(0.7, design, "typ", 27.0)["current_a"] == pytest.approx(current)


def test_hand_ripple_follows_the_cap_corner():
    design = load_regulator()
    typical = bench.hand_ripple(design, "typ")
    assert typical == pytest.approx(1e-3 / (2 * math.pi * 9.8e9 * 31.6 ** 2 * 1.5e-15))
    assert bench.hand_ripple(design, "bcs") == pytest.approx(typical / 0.9)
    with pytest.raises(InputError, match="no cap_cmim scale"):
        bench.hand_ripple(design, "high")


def figures(**change):
    found = {"vtap_v": 0.95, "vtap_hand_v": 0.93, "hand_error_mv": 20.0, "hand_held": 1.0,
             "phase_margin_deg": 70.0, "ripple_mv": 10.0, "ripple_hand_mv": 10.0}
    found.update(change)
    return found


def test_figures_inside_the_limits_pass():
    assert bench.problems_of(figures(hand_error_mv=40.0, phase_margin_deg=45.0, ripple_mv=7.0), 40.0) == []
    assert bench.problems_of(figures(hand_error_mv=-40.0, ripple_mv=12.0), 40.0) == []


@pytest.mark.parametrize("error", [40.001, -40.001, float("nan")])
def test_joint_just_past_its_hand_value_fails(error):
    found = bench.problems_of(figures(hand_error_mv=error), 40.0)
    assert len(found) == 1 and "more than 40 mV" in found[0]


def test_joint_in_dropout_is_not_held_to_its_hand_value():
    assert bench.problems_of(figures(hand_error_mv=-90.0, hand_held=0.0), 40.0) == []


@pytest.mark.parametrize("margin", [44.999, float("nan")])
def test_phase_margin_just_below_the_limit_fails(margin):
    found = bench.problems_of(figures(phase_margin_deg=margin), 40.0)
    assert len(found) == 1 and "below 45 deg" in found[0]


@pytest.mark.parametrize("ripple", [6.999, 12.001])
def test_ripple_just_past_its_hand_value_fails(ripple):
    found = bench.problems_of(figures(ripple_mv=ripple), 40.0)
    assert len(found) == 1 and "outside 0.7 to 1.2" in found[0]


def runs(loads, **values):
    points = {load: {"tap": values.get("tap", {}).get(load, 0.95), "replica": 0.7, "gate": 0.4,
                     "idd": load * 1e-3 + values.get("own", {}).get(load, 230e-6), "iload": load * 1e-3,
                     "vdd": 1.2} for load in loads}
    loop = {load: {"dc_gain_db": 40.0, "crossing_hz": 50e6, "margin_deg": values.get("margin", {}).get(load, 70.0)}
            for load in loads}
    noise = {load: {"total_density": values.get("noise", {}).get(load, 70e-9), "bias_density": 40e-9}
             for load in loads}
    ripple = {load: 10e-3 for load in loads}
    start = {load: {"overshoot_mv": values.get("overshoot", {}).get(load, 1.0), "settle_ns": 25.0,
                    "idd_off_ua": 96.0} for load in loads}
    return points, loop, noise, ripple, start


@pytest.mark.parametrize("order", [(1.2, 2.0), (2.0, 1.2)])
def test_figures_take_the_worst_load_in_both_orders(order):
    design = load_regulator()
    first, second = order
    points, loop, noise, ripple, start = runs(
        [1.2, 1.5, 2.0], tap={first: 0.93, second: 0.97}, margin={first: 60.0, second: 80.0},
        overshoot={first: 9.0, second: 3.0}, noise={first: 90e-9, second: 60e-9}, own={first: 250e-6})
    found = bench.figures_of(design, points, loop, noise, ripple, start, {"res": "typ", "cap": "typ", "temp": 27.0})
    assert found["vtap_min_v"] == pytest.approx(0.93) and found["vtap_max_v"] == pytest.approx(0.97)
    assert found["vtap_v"] == pytest.approx(0.95)
    assert found["phase_margin_deg"] == pytest.approx(60.0)
    assert found["overshoot_mv"] == pytest.approx(9.0)
    assert found["noise_1mhz_nv"] == pytest.approx(90.0)
    assert found["idd_reg_ua"] == pytest.approx(250.0)
    assert found["dropout_v"] == pytest.approx(1.2 - (0.93 if first == 2.0 else 0.97))


def test_figures_without_a_closed_loop_leave_out_the_margin():
    design = load_regulator()
    points, loop, noise, ripple, start = runs([1.2, 1.5, 2.0])
    for load in loop:
        loop[load] = {"dc_gain_db": -10.0, "crossing_hz": None, "margin_deg": None}
    found = bench.figures_of(design, points, loop, noise, ripple, start, {"res": "wcs", "cap": "wcs", "temp": 125.0})
    assert "phase_margin_deg" not in found and found["loop_open_loads"] == 3
    assert found["in_dropout"] == 1 and found["hand_held"] == 0


# the bench on ngspice

@pytest.fixture
def short_bench(monkeypatch, tmp_path):
    design = tmp_path / "tap_regulator.yaml"
    data = yaml.safe_load(REGULATOR_FILE.read_text())
    data["bench"]["loads_ma"] = [1.5]
    design.write_text(yaml.safe_dump(data, sort_keys=False))
    monkeypatch.setattr(bench, "SWEEP_POINTS", 4)
    monkeypatch.setattr(bench, "LOOP_POINTS_PER_DECADE", 10)
    monkeypatch.setattr(bench, "RIPPLE_PERIODS", 8)
    monkeypatch.setattr(bench, "RIPPLE_WINDOW_PERIODS", 4)
    monkeypatch.setattr(bench, "RIPPLE_POINTS_PER_PERIOD", 40)
    monkeypatch.setattr(bench, "ENABLE_WINDOW_S", 60e-9)
    monkeypatch.setattr(bench, "ENABLE_STEP_S", 50e-12)
    monkeypatch.setattr(bench, "FINAL_WINDOW_S", 10e-9)
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(key, raising=False)
    return design


def test_short_run_at_typ(short_bench, tmp_path, capsys):
    folder = tmp_path / "typ"
    assert bench.main(["--corner", "typ", "--dir", str(folder), "--design", str(short_bench)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert 0.9 < float(printed["vtap_v"]) < 1.0
    assert float(printed["phase_margin_deg"]) > 45
    assert 0.7 < float(printed["ripple_mv"]) / float(printed["ripple_hand_mv"]) < 1.2
    assert float(printed["settle_ns"]) < 50
    assert float(printed["noise_bias_1mhz_nv"]) < float(printed["noise_1mhz_nv"])
    record = json.loads((folder / "figures.json").read_text())
    assert record["corner"] == "typ" and record["problems"] == []


def test_failed_ngspice_run_exits_with_a_message(short_bench, tmp_path, capsys):
    netlist = tmp_path / "broken.spice"
    netlist.write_text(".subckt tap_regulator VDD VSS EN NBIAS TAP SENSE\n"
                       "XPASS TAP EN VDD VDD nokit_pmos w=80u l=0.13u ng=20\n"
                       "XHOLD TAP VSS VSS VSS sg13_lv_nmos w=1u l=1u ng=1\n.ends tap_regulator\n")
    status = bench.main(["--corner", "typ", "--dir", str(tmp_path / "broken"), "--design", str(short_bench),
                         "--netlist", str(netlist)])
    assert status == 3
    assert "ngspice failed" in capsys.readouterr().err


def test_missing_netlist_exits(short_bench, tmp_path, capsys):
    status = bench.main(["--corner", "typ", "--dir", str(tmp_path / "none"), "--design", str(short_bench),
                         "--netlist", str(tmp_path / "none.spice")])
    assert status == 2 and "is missing" in capsys.readouterr().err


def test_outside_signoff_a_corner_is_needed(short_bench, capsys):
    assert bench.main(["--design", str(short_bench)]) == 2
    assert "give --corner" in capsys.readouterr().err


def test_signoff_run_needs_its_settings(short_bench, monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cell.spice"))
    monkeypatch.delenv("SIGNOFF_RES", raising=False)
    assert bench.main(["--design", str(short_bench)]) == 2
    assert "not SIGNOFF_RES" in capsys.readouterr().err
