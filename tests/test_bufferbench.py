import json
import math
from pathlib import Path

import numpy as np
import pytest
import yaml

from rosctank import bufferbench, clockbuffer
from rosctank.clockbuffer import hand_quiescent_current, load_design, write_schematic
from rosctank.errors import InputError

CASES = Path(__file__).parent / "cases" / "clock_buffer"

VDD = 1.08
LOW = 0.1 * VDD
HIGH = 0.9 * VDD


def sine(frequency=5e9, periods=6, points=100, low=0.0, high=VDD):
    time = np.arange(periods * points + 1) / (frequency * points)
    middle, half = (high + low) / 2, (high - low) / 2
    return time, middle + half * np.sin(2 * np.pi * frequency * time)


def test_cycle_extremes_of_a_sine():
    time, wave = sine(low=0.05, high=1.0)
    lows, highs = bufferbench.cycle_extremes(time, wave, 5e9, 4)
    assert lows.shape == (4,) and highs.shape == (4,)
    assert np.allclose(lows, 0.05, atol=1e-3) and np.allclose(highs, 1.0, atol=1e-3)


@pytest.mark.parametrize("low, high, toggles", [
    (LOW - 1e-6, HIGH + 1e-6, True),
    (LOW + 1e-6, HIGH + 0.1, False),
    (LOW, HIGH + 0.1, False),
    (LOW - 0.1, HIGH - 1e-6, False),
    (LOW - 0.1, HIGH, False),
])
def test_toggle_just_past_each_threshold(low, high, toggles):
    found = bufferbench.toggle_check([low] * 3, [high] * 3, VDD)
    assert found["toggle"] is toggles
    assert found["low_limit"] == pytest.approx(LOW) and found["high_limit"] == pytest.approx(HIGH)


def test_one_missed_cycle_fails():
    time, wave = sine(low=0.0, high=VDD, periods=8)
    period = 1 / 5e9
    sixth = (time >= time[-1] - 3 * period) & (time < time[-1] - 2 * period)
    wave = wave.copy()
    wave[sixth] = np.clip(wave[sixth], 0.2, None)
    lows, highs = bufferbench.cycle_extremes(time, wave, 5e9, 6)
    found = bufferbench.toggle_check(lows, highs, VDD)
    assert found["toggle"] is False and found["missed"] == [3]
    assert found["low"] == pytest.approx(0.2)
    assert found["high"] == pytest.approx(VDD, abs=1e-3)


@pytest.mark.parametrize("first, second", [(0.05, 0.02), (0.02, 0.05)])
def test_worst_low_and_high_over_cycles_in_both_orders(first, second):
    found = bufferbench.toggle_check([first, second], [1.0 + first, 1.0 + second], VDD)
    assert found["low"] == 0.05 and found["high"] == pytest.approx(1.02)


@pytest.mark.parametrize("lows, highs, vdd, message", [
    ([], [], VDD, "one low and one high"),
    ([0.0, 0.0], [1.0], VDD, "one low and one high"),
    ([0.0], [1.0], 0.0, "gives no toggle thresholds"),
    ([0.0], [1.0], float("nan"), "gives no toggle thresholds"),
    ([float("nan")], [1.0], VDD, "not finite"),
])
def test_garbled_toggle_input_fails(lows, highs, vdd, message):
    with pytest.raises(InputError, match=message):
        bufferbench.toggle_check(lows, highs, vdd)


def test_short_or_garbled_waveform_fails():
    time, wave = sine(periods=3)
    with pytest.raises(InputError, match="shorter than 4 periods"):
        bufferbench.cycle_extremes(time, wave, 5e9, 4)
    with pytest.raises(InputError, match="fewer than 16"):
        bufferbench.cycle_extremes(time[::10], wave[::10], 5e9, 2)
    broken = wave.copy()
    broken[5] = np.nan
    with pytest.raises(InputError, match="not finite"):
        bufferbench.cycle_extremes(time, broken, 5e9, 2)
    with pytest.raises(InputError, match="does not increase"):
        bufferbench.cycle_extremes(time[::-1], wave, 5e9, 2)
    with pytest.raises(InputError, match="one length"):
        bufferbench.cycle_extremes(time, wave[:-1], 5e9, 2)


def test_window_mean_and_input_capacitance():
    time, _ = sine(periods=6, points=200)
    assert bufferbench.window_mean(time, 0.3 + 0.1 * np.sin(2 * np.pi * 5e9 * time), 5e9, 4) == \
        pytest.approx(0.3, abs=1e-9)
    voltage = 1.0 + 0.15 * np.sin(2 * np.pi * 5e9 * time)
    capacitance, conductance = 12e-15, 200e-6
    current = (capacitance * 0.15 * 2 * np.pi * 5e9 * np.cos(2 * np.pi * 5e9 * time)
               + conductance * (voltage - 1.0))
    found = bufferbench.input_admittance(time, voltage, current, 5e9, 4)
    assert found["capacitance"] == pytest.approx(capacitance, rel=1e-3)
    assert found["conductance"] == pytest.approx(conductance, rel=1e-3)
    with pytest.raises(InputError, match="no fundamental"):
        bufferbench.input_admittance(time, np.ones_like(time), current, 5e9, 4)


def case(toggle=True, low=0.0, high=1.0, idd=500.0, quiescent=600.0, cin=12.0, gin=200.0):
    return {"toggle": toggle, "ck_low_v": low, "ck_high_v": high, "idd_vddb_ua": idd,
            "idd_quiescent_ua": quiescent, "cin_ff": cin, "gin_us": gin}


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_over_cases_in_both_orders(order):
    values = {"a": case(low=0.03, high=1.05, idd=700.0, quiescent=650.0, cin=13.0, gin=180.0),
              "b": case(low=0.01, high=1.01, idd=600.0, quiescent=900.0, cin=12.0, gin=250.0)}
    found = bufferbench.worst_of({name: values[name] for name in order})
    assert found["figures"] == {"toggle": 1, "ck_low_v": 0.03, "ck_high_v": 1.01, "idd_vddb_ua": 700.0,
                                "idd_quiescent_ua": 900.0, "cin_ff": 13.0, "gin_us": 250.0}
    assert found["cases"] == {"ck_low_v": "a", "ck_high_v": "b", "idd_vddb_ua": "a",
                              "idd_quiescent_ua": "b", "cin_ff": "a", "gin_us": "b"}


@pytest.mark.parametrize("order", [(True, False), (False, True)])
def test_one_failed_case_fails_the_corner(order):
    found = bufferbench.worst_of({"a": case(toggle=order[0]), "b": case(toggle=order[1])})
    assert found["figures"]["toggle"] == 0


def test_worst_of_garbled_cases_fails():
    with pytest.raises(InputError, match="no case"):
        bufferbench.worst_of({})
    broken = case()
    broken.pop("cin_ff")
    with pytest.raises(InputError, match="case b has no cin_ff"):
        bufferbench.worst_of({"a": case(), "b": broken})


def quiet(vpp, vdd=VDD, stress=1.0):
    return {"quiet_vpp_v": vpp, "vddb_v": vdd, "vstress_v": stress}


@pytest.mark.parametrize("vpp, fails", [(0.1 * VDD - 1e-6, False), (0.1 * VDD, True), (0.9, True)])
def test_quiet_limit(vpp, fails):
    found = bufferbench.problems_of({"a": {**case(), "vddb_v": VDD}}, quiet(vpp), {"vstress_v": 1.0})
    assert bool(found) is fails
    if fails:
        assert "oscillates by itself" in found[0]


@pytest.mark.parametrize("stress, fails", [(1.65, False), (1.6501, True)])
def test_stress_limit(stress, fails):
    found = bufferbench.problems_of({"a": {**case(), "vddb_v": VDD}}, quiet(0.0), {"vstress_v": stress})
    assert bool(found) is fails


def test_failed_case_is_named():
    failed = {**case(toggle=False, low=0.3), "vddb_v": VDD, "missed_cycles": [0, 1]}
    found = bufferbench.problems_of({"f5.6ghz_a0.15v_dc0.95v": failed}, quiet(0.0), {"vstress_v": 1.0})
    assert len(found) == 1 and found[0].startswith("f5.6ghz_a0.15v_dc0.95v: CK misses")


def test_ports_that_the_bench_does_not_know():
    assert bufferbench.connections(["IN", "CK", "VDDB", "VSS"]) == ["IN", "CK", "VDDB", "0"]
    assert bufferbench.connections(["vss", "vddb", "ck", "in"]) == ["0", "VDDB", "CK", "IN"]
    with pytest.raises(InputError, match="port EN of clock_buffer"):
        bufferbench.connections(["IN", "CK", "VDDB", "VSS", "EN"])
    with pytest.raises(InputError, match="has no port VDDB"):
        bufferbench.connections(["IN", "CK", "VSS"])


def test_case_names():
    assert bufferbench.case_name(4.3e9, 0.15, 0.95) == "f4.3ghz_a0.15v_dc0.95v"


@pytest.fixture
def short_design(tmp_path, monkeypatch):
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(key, raising=False)
    data = yaml.safe_load(clockbuffer.BUFFER_FILE.read_text())
    data["bench"].update(frequencies_hz=[5.6e9], amplitudes_v=[0.15], dc_levels_v=[1.0], settle_periods=12,
                         window_periods=2, points_per_period=40, quiet_stop_s=50e-9, quiet_window_s=10e-9,
                         quiet_points_per_period=10)
    path = tmp_path / "short.yaml"
    path.write_text(yaml.safe_dump(data))
    return path


def run_bench(capsys, *arguments):
    code = bufferbench.main(list(arguments))
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def test_short_run_at_typ(short_design, tmp_path, capsys):
    netlist = write_schematic(tmp_path / "schematic")
    code, out, err = run_bench(capsys, "--corner", "typ", "--dir", str(tmp_path / "run"),
                               "--netlist", str(netlist), "--design", str(short_design))
    assert code == 0, err
    printed = {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}
    assert printed["toggle"] == 1
    assert printed["ck_low_v"] < 0.12 and printed["ck_high_v"] > 1.08
    assert 5 < printed["cin_ff"] < 30
    # the hand estimate of the quiescent current at typ (design/clock_buffer.yaml, hand)
    hand = hand_quiescent_current(load_design(), 1.2)["total_a"] * 1e6
    assert printed["idd_quiescent_ua"] == pytest.approx(hand, rel=0.1)
    record = json.loads((tmp_path / "run" / "figures.json").read_text())
    assert record["figures"]["toggle"] == 1 and record["problems"] == []


def test_two_inverters_miss_at_slow(short_design, tmp_path, capsys):
    # the self-biased inverter and inverter of design review case D7
    netlist = CASES / "two_inverters.spice"
    code, out, err = run_bench(capsys, "--corner", "slow", "--dir", str(tmp_path / "run"),
                               "--netlist", str(netlist), "--design", str(short_design))
    assert code == 1
    assert "toggle = 0" in out.splitlines()
    assert "CK misses 10 % or 90 % of VDDB" in err


def test_missing_netlist(short_design, tmp_path, capsys):
    code, out, err = run_bench(capsys, "--corner", "typ", "--dir", str(tmp_path / "run"),
                               "--netlist", str(tmp_path / "none.spice"), "--design", str(short_design))
    assert code == 2 and out == "" and "none.spice is missing" in err


def test_failed_simulation(short_design, tmp_path, capsys):
    netlist = tmp_path / "clock_buffer.spice"
    netlist.write_text(".subckt clock_buffer IN CK VDDB VSS\n"
                       "XN CK IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1\n"
                       "XC IN CK cap_cmin w=5u l=5u\n"
                       ".ends clock_buffer\n")
    code, out, err = run_bench(capsys, "--corner", "typ", "--dir", str(tmp_path / "run"),
                               "--netlist", str(netlist), "--design", str(short_design))
    assert code == 3 and out == "" and "ngspice failed" in err


def test_garbled_data_file(short_design, tmp_path, capsys, monkeypatch):
    def garbled(deck, log, environment=None):
        data = deck.with_suffix(".dat")
        data.write_text("time v(ck)\n0 0.1\n1e-12 0.2 0.3\n2e-12 zero\n")
        log.write_text("Transient timepoints = 3\nTransient analysis time = 0.01\n")
    monkeypatch.setattr(bufferbench, "run_ngspice", garbled)
    netlist = write_schematic(tmp_path / "schematic")
    code, out, err = run_bench(capsys, "--corner", "typ", "--dir", str(tmp_path / "run"),
                               "--netlist", str(netlist), "--design", str(short_design))
    assert code == 2 and out == "" and "columns where" in err


def test_unknown_corner(short_design, tmp_path, capsys):
    code, out, err = run_bench(capsys, "--corner", "hot", "--dir", str(tmp_path / "run"),
                               "--design", str(short_design))
    assert code == 2 and "hot is neither a corner nor a crossing" in err


def test_signoff_environment_without_netlist(short_design, tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    code, out, err = run_bench(capsys, "--design", str(short_design))
    assert code == 2 and "not SIGNOFF_NETLIST" in err


def test_design_settings_of_the_bench():
    bench = load_design()["bench"]
    assert min(bench["amplitudes_v"]) == 0.15 and max(bench["amplitudes_v"]) == 0.35
    assert min(bench["frequencies_hz"]) <= 4.3e9 and max(bench["frequencies_hz"]) >= 5.6e9
    assert min(bench["dc_levels_v"]) == 0.95 and max(bench["dc_levels_v"]) == 1.05
    assert math.isclose(bufferbench.LOW_FRACTION, 0.1) and math.isclose(bufferbench.HIGH_FRACTION, 0.9)


def test_a_buffer_that_oscillates_by_itself_fails(short_design, tmp_path, capsys):
    netlist = CASES / "replica_bias.spice"
    code, out, err = run_bench(capsys, "--corner", "slow", "--dir", str(tmp_path / "run"),
                               "--netlist", str(netlist), "--design", str(short_design))
    assert code == 1
    printed = {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}
    assert printed["quiet_vpp_v"] > 0.5
    assert "oscillates by itself" in err


@pytest.mark.parametrize("problems, under_signoff, code", [
    ([], False, 0), (["missed"], False, 1), ([], True, 0), (["missed"], True, 0),
])
def test_a_missed_limit_is_left_to_signoff(problems, under_signoff, code):
    assert bufferbench.exit_code({"problems": problems}, under_signoff) == code


def test_a_miss_under_signoff_is_a_note(short_design, tmp_path, capsys, monkeypatch):
    netlist = tmp_path / "clock_buffer.spice"
    netlist.write_text(".subckt clock_buffer IN CK VDDB VSS\n.ends clock_buffer\n")
    header = tmp_path / "header.spice"
    header.write_text("* slow\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    missed = {"figures": {"toggle": 0}, "worst_cases": {}, "cases": {}, "quiet": {"quiet_vpp_v": 0.0},
              "problems": ["f5.6ghz_a0.15v_dc1v: CK misses 10 % or 90 % of VDDB"]}
    monkeypatch.setattr(bufferbench, "measure", lambda *arguments, **options: missed)
    (tmp_path / "run").mkdir()
    code, out, err = run_bench(capsys, "--design", str(short_design))
    assert code == 0 and "toggle = 0" in out.splitlines()
    assert err.startswith("note: f5.6ghz_a0.15v_dc1v: CK misses")


@pytest.mark.parametrize("first, second", [(0.02, 0.2), (0.2, 0.02)])
def test_quiet_share_is_the_quiet_swing_over_vddb(first, second):
    usage = {"timepoints": 10, "cpu_s": 0.01}
    cases = {"a": {**case(), "vstress_v": 1.0, "usage": usage}, "b": {**case(), "vstress_v": 1.1, "usage": usage}}
    for vpp in (first, second):
        found = bufferbench.figures_of(cases, {**quiet(vpp), "usage": usage})
        assert found["figures"]["quiet_share"] == pytest.approx(vpp / VDD)
