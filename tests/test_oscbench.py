import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rosctank import ROOT, oscbench
from rosctank.driven import read_wrdata, run_ngspice
from rosctank.errors import InputError, SimulationError
from rosctank.spec import load_spec

FAULT = ROOT / "tests" / "faults" / "reducer_max_swing.patch"
FREQUENCY = 5e9
VDDB = 1.2


def oscillation(envelope, stop=150e-9, points=40, frequency=FREQUENCY):
    time = np.arange(int(stop * frequency * points) + 1) / (frequency * points)
    return time, envelope(time) * np.sin(2 * np.pi * frequency * time)


def ramp(t90_s, peak=0.4, enable_at=2e-9):
    rise = t90_s / oscbench.SETTLED_FRACTION
    return lambda time: peak * np.clip((time - enable_at) / rise, 1e-6, 1.0)


def figures(**changed):
    base = {"idd_ma": 1.8, "iddb_ma": 3.0, "swing_vpp": 0.9, "t90_ns": 20.0, "vstress_v": 1.3, "toggle": 1,
            "vtap_v": 0.95, "vgate_v": 0.3}
    return {**base, **changed}


# reducer

@pytest.mark.parametrize("order", [("all_on", "all_off"), ("all_off", "all_on")])
def test_worst_over_codes_takes_the_least_swing(order):
    codes = {"all_on": figures(swing_vpp=0.7), "all_off": figures(swing_vpp=1.1)}
    assert oscbench.worst_of({code: codes[code] for code in order})["swing_vpp"] == 0.7


@pytest.mark.parametrize("order", [("typ", "slow", "fast"), ("fast", "slow", "typ")])
def test_worst_over_corners_of_every_figure(order):
    corners = {
        "typ": figures(idd_ma=1.9, iddb_ma=2.0, swing_vpp=0.9, t90_ns=10.0, vstress_v=1.40, toggle=1,
                       vtap_v=0.96, vgate_v=0.20),
        "slow": figures(idd_ma=1.7, iddb_ma=1.5, swing_vpp=0.62, t90_ns=40.0, vstress_v=1.20, toggle=0,
                        vtap_v=0.99, vgate_v=0.05),
        "fast": figures(idd_ma=2.1, iddb_ma=3.5, swing_vpp=1.3, t90_ns=5.0, vstress_v=1.55, toggle=1,
                        vtap_v=0.86, vgate_v=0.40),
    }
    worst = oscbench.worst_of({name: corners[name] for name in order})
    assert worst == {"idd_ma": 2.1, "iddb_ma": 3.5, "swing_vpp": 0.62, "t90_ns": 40.0, "vstress_v": 1.55,
                     "toggle": 0, "vtap_v": 0.99, "vgate_v": 0.05}


@pytest.mark.parametrize("results, message", [
    ({}, "no code or corner"),
    ({"typ": {"idd_ma": 1.0}}, "no number for iddb_ma"),
    ({"typ": figures(swing_vpp=float("nan"))}, "no number for swing_vpp"),
    ({"typ": figures(toggle=True)}, "no number for toggle"),
])
def test_garbled_reducer_input_fails(results, message):
    with pytest.raises(InputError, match=message):
        oscbench.worst_of(results)


def copy_of_package(folder: Path) -> Path:
    shutil.copytree(ROOT / "rosctank", folder / "rosctank", ignore=shutil.ignore_patterns("__pycache__"))
    (folder / "tests").mkdir()
    shutil.copy(Path(__file__), folder / "tests" / "test_oscbench.py")
    return folder


def reducer_tests(folder: Path) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                           "tests/test_oscbench.py", "-k", "worst_over_codes"],
                          cwd=folder, capture_output=True, text=True, timeout=120,
                          env={"PATH": "/usr/bin:/bin", "PYTHONPATH": str(folder), "HOME": str(folder)})


def test_planted_max_swing_fault_is_caught_on_a_copy(tmp_path):
    # the same test passes on the clean package in this run
    assert "deliberate test bug" in FAULT.read_text().splitlines()[0].lower()
    faulted = copy_of_package(tmp_path / "faulted")
    applied = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=faulted, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert '"swing_vpp": max' in (faulted / "rosctank" / "oscbench.py").read_text()
    caught = reducer_tests(faulted)
    assert caught.returncode == 1, caught.stdout + caught.stderr
    assert "FAILED tests/test_oscbench.py::test_worst_over_codes_takes_the_least_swing" in caught.stdout


# limits

def test_limits_are_the_specifications():
    limits = oscbench.limits_of(load_spec())
    assert limits["swing_vpp"]["min"] == 0.6 and limits["t90_ns"]["max"] == 100
    assert limits["idd_ma"]["max"] == 2.0 and limits["vstress_v"]["max"] == 1.65
    assert limits["toggle"]["min"] == 1


@pytest.mark.parametrize("changed, failing", [
    ({}, []),
    ({"swing_vpp": 0.5999}, ["swing_vpp"]),
    ({"t90_ns": 100.01}, ["t90_ns"]),
    ({"t90_ns": math.inf}, ["t90_ns"]),
    ({"idd_ma": 2.0001}, ["idd_ma"]),
    ({"vstress_v": 1.6501}, ["vstress_v"]),
    ({"toggle": 0}, ["toggle"]),
    ({"swing_vpp": 0.6, "t90_ns": 100.0, "idd_ma": 2.0, "vstress_v": 1.65}, []),
])
def test_a_figure_just_past_its_limit_fails(changed, failing):
    found = oscbench.problems_of(figures(**changed), oscbench.limits_of(load_spec()))
    assert [problem.split()[0] for problem in found] == failing


def test_an_osc_row_the_bench_does_not_give_fails():
    spec = {"rows": {"odd": {"figure": "osc.jitter_ps", "min": None, "max": 1.0}}}
    with pytest.raises(InputError, match="does not give"):
        oscbench.limits_of(spec)


# waveforms

@pytest.mark.parametrize("t90_ns, passes", [(99.5, True), (100.5, False)])
def test_t90_from_a_synthetic_envelope(t90_ns, passes):
    time, wave = oscillation(ramp(t90_ns * 1e-9), stop=170e-9)
    found = oscbench.envelope_figures(time, wave, 2e-9, 130e-9)
    assert found["t90_ns"] == pytest.approx(t90_ns, abs=0.05)
    assert found["oscillates"] and abs(found["drift"]) < 1e-3
    assert found["swing_vpp"] == pytest.approx(0.8, abs=1e-3)
    limits = oscbench.limits_of(load_spec())
    assert (oscbench.problems_of(figures(t90_ns=found["t90_ns"]), limits) == []) is passes


def test_swing_is_the_differential_peak_to_peak_of_the_window():
    time, wave = oscillation(lambda time: np.where(time < 60e-9, 0.5, 0.2999), stop=110e-9)
    found = oscbench.envelope_figures(time, wave, 2e-9, 70e-9)
    assert found["swing_vpp"] == pytest.approx(0.5998, abs=1e-4)
    assert oscbench.problems_of(figures(swing_vpp=found["swing_vpp"]), oscbench.limits_of(load_spec())) \
        == ["swing_vpp is 0.5998, below 0.6 (row swing)"]


def test_a_growing_envelope_shows_its_drift_and_no_start_is_no_oscillation():
    time, wave = oscillation(lambda time: 0.01 + 0.4 * time / 110e-9, stop=110e-9)
    assert oscbench.envelope_figures(time, wave, 2e-9, 70e-9)["drift"] > oscbench.SETTLE_DRIFT_LIMIT
    quiet = oscbench.envelope_figures(time, np.zeros_like(time) + 1e-6, 2e-9, 70e-9)
    assert not quiet["oscillates"] and quiet["t90_ns"] == math.inf
    _, noise = oscillation(lambda time: 0.002 + 0 * time, stop=110e-9)
    assert not oscbench.envelope_figures(time, noise, 2e-9, 70e-9)["oscillates"]


def test_frequency_and_window_average():
    time, wave = oscillation(lambda time: 0.3 + 0 * time, stop=50e-9)
    assert oscbench.frequency_of(time, wave, 10e-9) == pytest.approx(FREQUENCY, rel=1e-6)
    assert oscbench.window_average(time, 1.5 + wave, 10e-9) == pytest.approx(1.5, abs=1e-4)
    with pytest.raises(InputError, match="rising crossings"):
        oscbench.frequency_of(time, wave * 0 + 1, 10e-9)
    with pytest.raises(InputError, match="fewer than two points"):
        oscbench.window_average(time, wave, 60e-9)


def clock(time, frequency=FREQUENCY):
    return VDDB / 2 * (1 + np.clip(3 * np.sin(2 * np.pi * frequency * time), -1, 1))


def test_toggle_of_two_clocks_in_every_cycle():
    time, _ = oscillation(lambda time: time, stop=20e-9)
    found = oscbench.toggle_of(time, {"ckp": clock(time), "ckn": VDDB - clock(time)}, VDDB, FREQUENCY, 10e-9)
    assert found["toggle"] == 1 and found["missed"] == {"ckp": [], "ckn": []}


@pytest.mark.parametrize("points, enough", [(9, True), (7, False)])
def test_a_clock_cycle_needs_eight_points(points, enough):
    time, _ = oscillation(lambda time: time, stop=20e-9, points=points)
    clocks = {"ckp": clock(time), "ckn": VDDB - clock(time)}
    if enough:
        assert oscbench.toggle_of(time, clocks, VDDB, FREQUENCY, 10e-9)["toggle"] == 1
    else:
        with pytest.raises(InputError, match="fewer than 8"):
            oscbench.toggle_of(time, clocks, VDDB, FREQUENCY, 10e-9)


def test_a_clock_missing_one_cycle_fails_the_toggle():
    time, _ = oscillation(lambda time: time, stop=20e-9)
    broken = clock(time)
    missing = (time >= 15e-9) & (time < 15.2e-9)
    broken[missing] = np.maximum(broken[missing], 0.2 * VDDB)
    found = oscbench.toggle_of(time, {"ckp": clock(time), "ckn": broken}, VDDB, FREQUENCY, 10e-9)
    assert found["toggle"] == 0
    assert found["missed"]["ckp"] == [] and len(found["missed"]["ckn"]) == 1


@pytest.mark.parametrize("order", [("m1", "m2"), ("m2", "m1")])
def test_stress_is_the_largest_over_devices_and_time_in_both_orders(order):
    time = np.linspace(0, 1e-9, 101)
    voltages = {"0": 0 * time, "a": 1.0 + 0.5 * np.sin(2 * np.pi * 2e9 * time), "b": 0.2 + 0 * time,
                "c": np.where(time > 0.8e-9, 1.62, 0.3)}
    devices = {"m1": {"name": "m1", "terminals": ["a", "b", "0", "0"]},
               "m2": {"name": "m2", "terminals": ["b", "c", "0", "0"]}}
    found = oscbench.stress_of(voltages, [devices[name] for name in order])
    assert found == {"vstress_v": pytest.approx(1.62), "device": "m2"}
    with pytest.raises(InputError, match="no voltage saved for node d"):
        oscbench.stress_of(voltages, [{"name": "m3", "terminals": ["a", "d", "0", "0"]}])


# decks and inputs

def test_codes_set_every_bank_bit():
    on, off = dict(oscbench.code_levels("all_on")), dict(oscbench.code_levels("all_off"))
    assert len(on) == 18 and set(on) == set(off)
    assert all(on[f"MSB{k}"] == on[f"LSB{k}"] == "{vdd}" for k in range(5))
    assert all(off[f"MSB{k}"] == off[f"LSB{k}"] == "0" for k in range(5))
    assert all(on[f"FINE{k}"] == "0" and off[f"FINE{k}"] == "{vdd}" for k in range(8))
    mid = dict(oscbench.code_levels("mid"))
    assert set(mid) == set(on)
    assert [name for name, level in mid.items() if level == "{vdd}"] == ["MSB4", "LSB4", "FINE7"]
    with pytest.raises(InputError, match="no code"):
        oscbench.code_levels("half")


def test_the_deck_holds_the_bench_as_planned():
    design = {"connections": oscbench.connections(list(oscbench.PORTS)),
              "node_vectors": {f"n{k}": f"v(n{k})" for k in range(120)}}
    parts = oscbench.chunks(design["node_vectors"], "all_on")
    deck = oscbench.render_deck({
        "code": "all_on", "header": "h.spice", "netlists": ["a.spice"], "ibias": "5e-05",
        "enable_at": "2e-09", "edge": "1e-10", "code_levels": oscbench.code_levels("all_on"),
        "noise_line": oscbench.noise_line(), "seed_line": oscbench.seed_line(7),
        "connections": design["connections"], "load": oscbench.LOAD, "options": oscbench.OPTIONS,
        "step": "5e-12", "stop": "7.2e-08", "max_step": "1e-11", "data": "all_on.dat",
        "vectors": oscbench.BENCH_VECTORS, "node_chunks": parts})
    lines = deck.splitlines()
    assert lines[0] == "dco_core osc at all_on"
    assert "IBIAS IBIAS_SUPPLY IBIAS dc 5e-05" in lines and "VIBIAS IBIAS_SUPPLY 0 dc {vdd}" in lines
    assert "VEN EN 0 dc 0 pulse(0 {vdd} 2e-09 1e-10 1e-10 1 2)" in lines
    assert "INOISE OUTP OUTN dc 0 trrandom(2 1e-10 0 1e-06 0)" in lines
    assert ".options seed=7" in lines and "tran 5e-12 7.2e-08 0 1e-11" in lines
    assert sum(line.startswith(("VMSB", "VLSB", "VFINE")) for line in lines) == 18
    xdut = [line for line in lines if line.startswith("XDUT")]
    assert len(xdut) == 1 and xdut[0].split()[1:4] == ["VDD", "0", "IBIAS"] and len(xdut[0].split()) == 29
    assert [len(part["vectors"]) for part in parts] == [50, 50, 20]
    assert sum(line.startswith("wrdata all_on_nodes") for line in lines) == 3
    assert sum("w=2u l=0.13u" in line for line in lines) == 2 and sum("w=4u l=0.13u" in line for line in lines) == 2


def test_wrong_core_ports_fail():
    with pytest.raises(InputError, match="not VDD VSS"):
        oscbench.connections(["VDD", "VSS"])


def test_seed_from_signoff_or_from_the_specification(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "11")
    assert oscbench.seed_of(True) == 11
    assert oscbench.seed_of(False) == load_spec()["seeds"]["signoff"]
    monkeypatch.setenv("SIGNOFF_SEED", "eleven")
    with pytest.raises(InputError, match="not a whole number"):
        oscbench.seed_of(True)
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert oscbench.seed_of(True) == load_spec()["seeds"]["signoff"]
    monkeypatch.delenv("SIGNOFF_SEED")
    with pytest.raises(InputError, match="not SIGNOFF_SEED"):
        oscbench.seed_of(True)


NOISE_DECK = """seeded start-up noise into a tank
VDD OUTN 0 dc 0
{noise}
R1 OUTP OUTN 500
L1 OUTP OUTN 1.8n
C1 OUTP OUTN 600f
{seed}
.control
tran 10p 4n 0 10p
set wr_singlescale
wrdata noise.dat v(OUTP)
.endc
.end
"""


def noise_run(folder: Path, seed: int) -> np.ndarray:
    folder.mkdir()
    deck = folder / "noise.spice"
    deck.write_text(NOISE_DECK.format(noise=oscbench.noise_line(), seed=oscbench.seed_line(seed)))
    run_ngspice(deck, folder / "noise.log", {"SPICE_USERINIT_DIR": str(folder)})
    return read_wrdata(folder / "noise.dat", ["outp"])["outp"]


def test_one_seed_gives_one_start_and_another_seed_another(tmp_path):
    first, again, other = (noise_run(tmp_path / name, seed) for name, seed in
                           (("first", 1), ("again", 1), ("other", 2)))
    assert np.max(np.abs(first)) > 1e-6
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


def test_a_failed_run_and_a_missing_or_garbled_file_fail(tmp_path):
    deck = tmp_path / "bad.spice"
    deck.write_text("bad\nX1 a b nowhere\n.control\ntran 1p 1n\n.endc\n.end\n")
    with pytest.raises(SimulationError, match="ngspice failed"):
        run_ngspice(deck, tmp_path / "bad.log", {"SPICE_USERINIT_DIR": str(tmp_path)})
    with pytest.raises(SimulationError, match="no data file"):
        oscbench.read_nodes(tmp_path, [{"file": "none.dat", "keys": ["a"]}], np.zeros(3))
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time a\n0 1\n1e-12 x\n2e-12 3\n")
    with pytest.raises(InputError, match="not numbers"):
        oscbench.read_nodes(tmp_path, [{"file": "garbled.dat", "keys": ["a"]}], np.zeros(3))
    other = tmp_path / "other.dat"
    other.write_text("time a\n0 1\n1e-12 2\n3e-12 3\n")
    with pytest.raises(InputError, match="other timepoints"):
        oscbench.read_nodes(tmp_path, [{"file": "other.dat", "keys": ["a"]}], np.array([0, 1e-12, 2e-12]))


def synthetic_run(envelope, stop):
    time, wave = oscillation(envelope, stop=stop)
    waves = {"time": time, "outp": 0.95 + wave / 2, "outn": 0.95 - wave / 2, "idd": 1.9e-3 + 0 * time,
             "iddb": 1e-3 + 0 * time, "en": np.where(time < oscbench.ENABLE_AT_S, 0.0, VDDB),
             "vddb": VDDB + 0 * time, "ckp": VDDB * (wave > 0), "ckn": VDDB * (wave < 0)}
    voltages = {oscbench.TAP_NODE: 0.95 + 0 * time, oscbench.GATE_NODE: 0.4 + 0 * time,
                oscbench.HALF_NODE: np.where(time < 10e-9, 0.6, 1.0),
                oscbench.FILTER_NODES[0]: 0.6 + 0 * time, oscbench.FILTER_NODES[1]: 0.6 + 0 * time,
                "0": 0 * time, "outp": waves["outp"], "outn": waves["outn"]}
    devices = [{"name": "xdut.xpair_p", "terminals": ["outp", "outn", "0", "0"]}]
    return oscbench.code_figures(waves, voltages, devices, {"timepoints": 10, "cpu_s": 1.0})


def test_a_settled_run_gives_its_t90_and_an_unsettled_one_a_lower_bound():
    stop = oscbench.stop_time()
    settled = synthetic_run(ramp(20e-9, enable_at=oscbench.ENABLE_AT_S + oscbench.EDGE_S / 2), stop)
    assert settled["settled"] and settled["figures"]["t90_bound"] == 0
    assert settled["figures"]["t90_ns"] == pytest.approx(20.0, abs=0.05)
    assert settled["figures"]["toggle"] == 1 and settled["figures"]["vstress_v"] == pytest.approx(1.15, abs=1e-3)
    assert settled["figures"]["half_start_v"] == 0.6 and settled["figures"]["half_v"] == pytest.approx(1.0)

    growing = synthetic_run(ramp(60e-9), stop)
    enable_at = oscbench.ENABLE_AT_S + oscbench.EDGE_S / 2
    assert growing["oscillates"] and not growing["settled"] and growing["figures"]["t90_bound"] == 1
    assert growing["figures"]["t90_ns"] == pytest.approx(1e9 * (stop - enable_at), abs=0.01)
    quiet = synthetic_run(lambda time: 1e-4 + 0 * time, stop)
    assert not quiet["oscillates"] and quiet["figures"]["t90_bound"] == 1 and quiet["figures"]["toggle"] == 0
    assert [problem.split(":")[0] for problem in oscbench.run_problems({"all_on": growing, "all_off": quiet})] \
        == ["all_on", "all_off"]


@pytest.mark.parametrize("settles", [True, False])
def test_a_short_run_that_has_not_settled_runs_once_more_to_the_startup_limit(monkeypatch, settles):
    calls = []

    def fake_run(code, header, netlists, folder, design, seed, environment, startup=oscbench.STARTUP_S):
        calls.append(startup)
        return {"settled": settles or startup > oscbench.STARTUP_S,
                "figures": {"timepoints": 100 if startup == oscbench.STARTUP_S else 300, "cpu_s": 1.0}}

    monkeypatch.setattr(oscbench, "run_code", fake_run)
    result = oscbench.run_until_settled("all_on", None, [], None, {}, 1, None, 100e-9)
    if settles:
        assert calls == [oscbench.STARTUP_S] and result["figures"]["timepoints"] == 100
    else:
        assert calls == [oscbench.STARTUP_S, 100e-9]
        assert result["figures"]["timepoints"] == 400 and result["figures"]["rerun"] == 1


def test_the_rerun_follows_the_startup_row():
    assert oscbench.longest_startup(oscbench.limits_of(load_spec())) == pytest.approx(100e-9)
    for limit in (None, 30, "100"):
        with pytest.raises(InputError, match="no t90_ns limit"):
            oscbench.longest_startup({"t90_ns": {"max": limit}})


@pytest.mark.parametrize("problems, setup, under_signoff, code", [
    ([], [], False, 0), ([], [], True, 0),
    (["swing_vpp is 0.5"], [], False, 1), (["swing_vpp is 0.5"], [], True, 0),
    ([], ["filter"], False, 1), ([], ["filter"], True, 1),
])
def test_a_missed_limit_is_left_to_signoff_and_a_broken_run_fails(problems, setup, under_signoff, code):
    assert oscbench.exit_code({"problems": problems, "setup_problems": setup}, under_signoff) == code


def test_a_missing_vector_fails():
    time, wave = oscillation(lambda time: 0.3 + 0 * time, stop=80e-9)
    waves = {"time": time, "outp": wave / 2, "outn": -wave / 2}
    with pytest.raises(InputError, match="saved no voltage of xdut.tap"):
        oscbench.code_figures(waves, {"0": 0 * time}, [], {"timepoints": 1, "cpu_s": 1})


@pytest.mark.parametrize("order", [("all_on", "all_off"), ("all_off", "all_on")])
def test_the_mid_code_lies_between_the_end_codes_in_either_order(order):
    high = {"idd_ma": 1.9, "iddb_ma": 2.0, "swing_vpp": 1.9, "t90_ns": 30.0, "vstress_v": 1.5, "f0_ghz": 7.0}
    low = {"idd_ma": 1.8, "iddb_ma": 1.0, "swing_vpp": 1.0, "t90_ns": 20.0, "vstress_v": 1.2, "f0_ghz": 4.8}
    ends = dict(zip(order, (high, low)))
    inside = {key: (high[key] + low[key]) / 2 for key in high}
    assert all(row[4] for row in oscbench.mid_between(ends, inside))
    outside = oscbench.mid_between(ends, {**inside, "swing_vpp": 0.999, "t90_ns": 30.01})
    assert [row[0] for row in outside if not row[4]] == ["swing_vpp", "t90_ns"]
    with pytest.raises(InputError, match="no finite f0_ghz"):
        oscbench.mid_between(ends, {**inside, "f0_ghz": math.inf})
    with pytest.raises(InputError, match="no finite idd_ma"):
        oscbench.mid_between({"all_on": high, "all_off": None}, inside)


def test_a_missing_corner_run_fails(tmp_path):
    with pytest.raises(InputError, match="no osc run at typ"):
        oscbench.corner_table(["typ"], tmp_path)
    (tmp_path / "typ").mkdir()
    (tmp_path / "typ" / "figures.json").write_text("{not json")
    with pytest.raises(InputError, match="does not hold an osc record"):
        oscbench.corner_table(["typ"], tmp_path)


def test_the_core_flattens_to_every_device_of_its_cells(tmp_path):
    from rosctank import clockbuffer, dcocore, netlist, regulator

    netlist.write_cells(tmp_path)
    netlist.write_tank(tmp_path)
    clockbuffer.write_schematic(tmp_path)
    regulator.write_schematic(tmp_path)
    dcocore.write_schematic(tmp_path)
    design = oscbench.core_design([tmp_path / f"{cell}.spice" for cell in (*dcocore.SUBCELLS, "dco_core")])
    names = [device["name"] for device in design["devices"]]
    assert len(names) == len(set(names))
    # 32 + 32 switches, 2 x 256 fine devices, 36 drivers, the pair, tail, diode and half rail, both buffers
    assert sum(name.endswith(".xsw") for name in names) == 64
    assert sum(name.startswith("xdut.xfine") and name.endswith((".xmp", ".xmn")) for name in names) == 512
    assert sum(name.startswith("xdut.xbuffer_") for name in names) == 2 * 9
    regulator_devices = [line for line in (tmp_path / "tap_regulator.spice").read_text().splitlines()
                         if line.startswith("X") and any(word.startswith("sg13_lv_") for word in line.split())]
    assert sum(name.startswith("xdut.xregulator.") for name in names) == len(regulator_devices) > 0
    assert {"xdut.xpair_p", "xdut.xpair_n", "xdut.xtail", "xdut.xdiode", "xdut.xmsb_drive4_p"} <= set(names)
    switch = next(device for device in design["devices"] if device["name"] == "xdut.xmsb4_15.xsw")
    assert switch["terminals"] == ["xdut.xmsb4_15.plate_p", "msb4", "xdut.xmsb4_15.plate_n", "0"]
    for node in (oscbench.TAP_NODE, oscbench.GATE_NODE, *oscbench.FILTER_NODES, "outp", "outn", "vddb"):
        assert node in design["node_vectors"]
    assert "0" not in design["node_vectors"]


# design margins

MARGIN_CASE = ROOT / "tests" / "cases" / "osc_margins.yaml"
# the clock buffer's last gate at start-up, at fast and on the fast MOS and slow passives crossing
# (doc/osc_bench.rst)
LISTED_MARGINS = {"fast": "miss:buffer_startup_stress", "fast_mos_slow_passives": "miss:buffer_startup_stress"}


def record(stress, swing, corner="slow"):
    return {"corner": corner, "codes": {"all_on": {"vstress_v": 1.2, "swing_vpp": swing},
                                        "all_off": {"vstress_v": stress, "swing_vpp": 1.9}}}


@pytest.mark.parametrize("stress, swing, corner, failing", [
    (1.57, 0.66, "slow", 0), (1.5701, 0.66, "slow", 1), (1.57, 0.6599, "slow", 1),
    (1.57, 0.6599, "typ", 0), (1.58, 0.65, "slow", 2),
])
def test_the_design_margins_just_past_their_bounds(stress, swing, corner, failing):
    found = oscbench.records_problems({"run": record(stress, swing, corner)}, oscbench.limits_of(load_spec()))
    assert len(found) == failing


@pytest.mark.parametrize("order", [(1.2, 1.6), (1.6, 1.2)])
def test_the_margin_takes_the_worst_code_in_either_order(order):
    entry = {"corner": "typ", "codes": {"all_on": {"vstress_v": order[0], "swing_vpp": 1.0},
                                        "all_off": {"vstress_v": order[1], "swing_vpp": 1.0}}}
    assert len(oscbench.records_problems({"run": entry}, oscbench.limits_of(load_spec()))) == 1


def test_a_garbled_margin_record_fails(tmp_path):
    limits = oscbench.limits_of(load_spec())
    with pytest.raises(InputError, match="holds no code"):
        oscbench.records_problems({"run": {"corner": "typ", "codes": {}}}, limits)
    with pytest.raises(InputError, match="lacks vstress_v"):
        oscbench.records_problems({"run": {"corner": "typ", "codes": {"all_on": {"swing_vpp": 1.0}}}}, limits)
    with pytest.raises(InputError, match="no finite vstress_v"):
        oscbench.records_problems({"run": record(math.nan, 1.0)}, limits)
    with pytest.raises(InputError, match="is missing"):
        oscbench.run_record(tmp_path)


def test_recorded_runs_hold_every_margin_but_the_listed_miss():
    import yaml

    records = yaml.safe_load(MARGIN_CASE.read_text())
    assert {"typ", "slow", "fast", "slow_cold", "fast_hot_low", "slow_mos_fast_passives",
            "fast_mos_slow_passives"} <= {entry["corner"] for entry in records.values()}
    limits = oscbench.limits_of(load_spec())
    failing = {entry["corner"] for name, entry in records.items()
               if oscbench.records_problems({name: entry}, limits)}
    assert failing <= set(LISTED_MARGINS)
    pending = (ROOT / "signoff" / "pending").read_text()
    for corner, row in LISTED_MARGINS.items():
        assert corner in failing, f"{row} no longer fails at {corner}; remove it"
        assert row in pending


# against the hand equations

HAND = {"point": {"supply_current": 1.8e-3},
        "codes": {"all_on": {"f0": 4.8e9, "startup": 2.5, "swing_vpp": 1.4},
                  "all_off": {"f0": 7.1e9, "startup": 3.2, "swing_vpp": 1.8}}}


def simulated(scale=None):
    # every figure at its hand value, one of them scaled
    scale = scale or {}
    osc = {"codes": {code: {"f0_ghz": HAND["codes"][code]["f0"] * 1e-9 * scale.get("f0_ghz", 1),
                            "swing_vpp": HAND["codes"][code]["swing_vpp"] * scale.get("swing_vpp", 1)}
                     for code in oscbench.CODES}}
    load = {code: {"idd_ma": 1.8 * scale.get("idd_ma", 1), "startup": HAND["codes"][code]["startup"]
                   * scale.get("startup", 1)} for code in oscbench.CODES}
    return {"typ": osc}, {"typ": load}


@pytest.mark.parametrize("figure", ["f0_ghz", "idd_ma", "startup", "swing_vpp"])
@pytest.mark.parametrize("sign", [1, -1])
def test_hand_tolerances_just_inside_and_just_past(figure, sign):
    tolerance = oscbench.HAND_TOLERANCES[figure]
    inside = oscbench.comparison_rows(*simulated({figure: 1 + sign * (tolerance - 1e-4)}), {"typ": HAND})
    assert all(row[-1] for row in inside) and len(inside) == 8
    past = oscbench.comparison_rows(*simulated({figure: 1 + sign * (tolerance + 1e-4)}), {"typ": HAND})
    missed = [row for row in past if not row[-1]]
    assert {row[2] for row in missed} == {figure} and len(missed) == 2
    assert all(row[5] == pytest.approx(sign * (tolerance + 1e-4)) for row in missed)


def test_hand_comparison_of_missing_or_garbled_figures(tmp_path):
    corners, loads = simulated()
    with pytest.raises(InputError, match="typ has no load run or no hand figures"):
        oscbench.comparison_rows(corners, {}, {"typ": HAND})
    corners["typ"]["codes"]["all_off"]["f0_ghz"] = math.nan
    with pytest.raises(InputError, match="typ all_off f0_ghz is not a number"):
        oscbench.comparison_rows(corners, loads, {"typ": HAND})
    corners, loads = simulated()
    del loads["typ"]["all_on"]["startup"]
    with pytest.raises(InputError, match="typ all_on lacks a figure"):
        oscbench.comparison_rows(corners, loads, {"typ": HAND})

    with pytest.raises(InputError, match="no load run at typ"):
        oscbench.load_records(["typ"], tmp_path)
    (tmp_path / "typ").mkdir()
    (tmp_path / "typ" / "figures.json").write_text('{"codes": {"all_on": {}}}')
    with pytest.raises(InputError, match="does not hold a load record"):
        oscbench.load_records(["typ"], tmp_path)
    with pytest.raises(InputError, match="unit figures .* are missing"):
        oscbench.hand_comparison(corners, tmp_path / "none.yaml", 0.0, tmp_path)


def test_table_exits_1_on_a_missed_tolerance(tmp_path, monkeypatch):
    corners, loads = simulated({"swing_vpp": 1.2})
    for name, record in corners.items():
        (tmp_path / name).mkdir()
        worst = {key: 1.0 for key in oscbench.PICKS}
        (tmp_path / name / "figures.json").write_text(json.dumps({"worst": worst, **record}))
    monkeypatch.setattr(oscbench, "hand_comparison",
                        lambda found, *rest: oscbench.comparison_rows(found, loads, {"typ": HAND}))
    assert oscbench.main(["table", "typ", "--runs", str(tmp_path), "--hand"]) == 1
    assert oscbench.main(["table", "typ", "--runs", str(tmp_path)]) == 0
