import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from rosctank.driven import (differential_admittance, largest_stress, phasor, read_rusage,
                             read_wrdata, run_ngspice, subcircuit)
from rosctank.errors import InputError, SimulationError

CASES = Path(__file__).parent / "cases" / "units"
FREQUENCY = 4.9e9
OMEGA = 2 * math.pi * FREQUENCY


def antiphase(capacitance, conductance, points=3000, periods=6, amplitude=0.2, jitter=True):
    rng = np.random.default_rng(5)
    time = np.linspace(0.0, periods / FREQUENCY, points)
    if jitter:
        time[1:-1] += rng.uniform(-0.3, 0.3, points - 2) * (time[1] - time[0])
    drive = amplitude * np.sin(OMEGA * time)
    differential = 2 * capacitance * amplitude * OMEGA * np.cos(OMEGA * time) + 2 * conductance * drive
    common = 1e-6 * np.cos(OMEGA * time)
    return time, 1.2 + drive, 1.2 - drive, differential + common, -differential + common


def test_phasor_of_a_shifted_sine():
    time = np.linspace(0.0, 4 / FREQUENCY, 2001)
    wave = 0.3 * np.cos(OMEGA * time - 0.7) + 0.05
    value = phasor(time, wave, FREQUENCY, 3)
    assert abs(value) == pytest.approx(0.3, rel=1e-4)
    assert math.atan2(-value.imag, value.real) == pytest.approx(0.7, abs=1e-4)


def test_admittance_of_a_lossy_capacitor_on_uneven_steps():
    time, vp, vn, ip, in_ = antiphase(14.5e-15, 10.7e-6)
    found = differential_admittance(time, vp, vn, ip, in_, FREQUENCY, 4)
    assert found["capacitance"] == pytest.approx(14.5e-15, rel=1e-4)
    assert found["conductance"] == pytest.approx(10.7e-6, rel=1e-3)
    assert found["amplitude"] == pytest.approx(0.2, rel=1e-4)


def test_common_mode_current_does_not_count():
    time, vp, vn, ip, in_ = antiphase(46e-18, 0.0)
    found = differential_admittance(time, vp, vn, ip + 1e-3, in_ + 1e-3, FREQUENCY, 4)
    assert found["capacitance"] == pytest.approx(46e-18, rel=1e-3)


def test_ideal_capacitor_deck(tmp_path):
    deck = tmp_path / "ideal_capacitor.spice"
    shutil.copy(CASES / "ideal_capacitor.spice", deck)
    run_ngspice(deck, tmp_path / "ideal_capacitor.log", {"SPICE_USERINIT_DIR": str(tmp_path)})
    waves = read_wrdata(tmp_path / "ideal_capacitor.dat", ["vp", "vn", "ip", "in"])
    found = differential_admittance(waves["time"], waves["vp"], waves["vn"], waves["ip"],
                                    waves["in"], FREQUENCY, 4)
    assert found["capacitance"] == pytest.approx(11e-15, rel=1e-3)
    assert found["conductance"] == pytest.approx(10e-6, rel=1e-3)
    usage = read_rusage(tmp_path / "ideal_capacitor.log")
    assert usage["timepoints"] > 3000


def test_window_longer_than_the_waveform():
    time, vp, vn, ip, in_ = antiphase(1e-15, 0.0, periods=3)
    with pytest.raises(InputError, match="shorter than 4 periods"):
        differential_admittance(time, vp, vn, ip, in_, FREQUENCY, 4)


def test_too_few_points_a_period():
    time, vp, vn, ip, in_ = antiphase(1e-15, 0.0, points=6 * 31, jitter=False)
    with pytest.raises(InputError, match="fewer than 32 a period"):
        differential_admittance(time, vp, vn, ip, in_, FREQUENCY, 4)
    time, vp, vn, ip, in_ = antiphase(1e-15, 0.0, points=6 * 34, jitter=False)
    differential_admittance(time, vp, vn, ip, in_, FREQUENCY, 4)


def test_value_that_is_not_finite():
    time, vp, vn, ip, in_ = antiphase(1e-15, 0.0)
    ip[-10] = np.nan
    with pytest.raises(InputError, match="not finite"):
        differential_admittance(time, vp, vn, ip, in_, FREQUENCY, 4)


def test_time_that_runs_backwards():
    time, vp, vn, ip, in_ = antiphase(1e-15, 0.0, jitter=False)
    time[100], time[101] = time[101], time[100]
    with pytest.raises(InputError, match="does not increase"):
        differential_admittance(time, vp, vn, ip, in_, FREQUENCY, 4)


def test_drive_without_fundamental():
    time, vp, vn, ip, in_ = antiphase(1e-15, 0.0)
    with pytest.raises(InputError, match="no fundamental"):
        differential_admittance(time, vp * 0 + 1.2, vn * 0 + 1.2, ip, in_, FREQUENCY, 4)


def test_stress_takes_the_greatest_pair_of_the_greatest_device():
    time = np.linspace(0, 1, 5)
    voltages = {"a": 1.0 + 0 * time, "b": 0.5 * time, "c": -0.7 + 0 * time, "0": 0 * time}
    first = {"name": "M1", "terminals": ["a", "b", "0", "0"]}
    second = {"name": "M2", "terminals": ["a", "c", "b", "0"]}
    for order in ([first, second], [second, first]):
        stress = largest_stress(voltages, order)
        assert stress == {"M1": pytest.approx(1.0), "M2": pytest.approx(1.7)}
        assert max(stress, key=stress.get) == "M2"


def test_stress_needs_every_terminal():
    with pytest.raises(InputError, match="no voltage saved for node d"):
        largest_stress({"a": np.zeros(3)}, [{"name": "M1", "terminals": ["a", "d", "a", "a"]}])


def test_subcircuit_reads_ports_devices_and_continuations():
    found = subcircuit(CASES / "census.spice", "switched_case")
    assert found["ports"] == ["P", "N", "BIT", "BIAS", "VSS"]
    assert [device["name"] for device in found["devices"]] == ["X0", "X1"]
    assert found["devices"][1]["terminals"] == ["plate_p", "BIT", "plate_n", "VSS"]


def test_subcircuit_missing_netlist(tmp_path):
    with pytest.raises(InputError, match="is missing"):
        subcircuit(tmp_path / "msb_unit.spice", "msb_unit")


def test_subcircuit_missing_cell():
    with pytest.raises(InputError, match="no subcircuit msb_unit"):
        subcircuit(CASES / "census.spice", "msb_unit")


def test_subcircuit_device_with_three_terminals(tmp_path):
    netlist = tmp_path / "short.spice"
    netlist.write_text(".subckt short P N\nX0 P N P sg13_lv_nmos w=1u l=0.13u\n.ends short\n")
    with pytest.raises(InputError, match="3 terminals, not 4"):
        subcircuit(netlist, "short")


def test_wrdata_missing(tmp_path):
    with pytest.raises(SimulationError, match="no data file"):
        read_wrdata(tmp_path / "none.dat", ["vp"])


def test_wrdata_garbled_line(tmp_path):
    data = tmp_path / "garbled.dat"
    data.write_text(" time v(p)\n 0 1.2\n 1e-12 1.2\n 2e-12 nan(0x)x\n")
    with pytest.raises(InputError, match="not numbers"):
        read_wrdata(data, ["vp"])


def test_wrdata_wrong_columns(tmp_path):
    data = tmp_path / "columns.dat"
    data.write_text(" time v(p)\n 0 1.2\n 1e-12 1.2\n 2e-12 1.2\n")
    with pytest.raises(InputError, match="2 columns where 3"):
        read_wrdata(data, ["vp", "vn"])


def test_rusage_line_missing(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Transient timepoints = 4108\n")
    with pytest.raises(InputError, match="no line for cpu_s"):
        read_rusage(log)


def test_rusage_value_garbled(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Transient timepoints = 4108\nTransient analysis time = 0.1x2\n")
    with pytest.raises(InputError, match="gives cpu_s"):
        read_rusage(log)


def test_rusage_without_timepoints(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Transient timepoints = 0\nTransient analysis time = 0.12\n")
    with pytest.raises(InputError, match="counts 0 timepoints"):
        read_rusage(log)


def test_rusage_ms_per_point(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Transient timepoints = 4000\nTransient analysis time = 36\n")
    assert read_rusage(log)["ms_per_point"] == pytest.approx(9.0)


def test_failed_ngspice_run(tmp_path):
    deck = tmp_path / "broken.spice"
    deck.write_text("broken deck\nVP P 0 dc 1\nX1 P 0 no_such_cell\n.control\ntran 1p 10p\n.endc\n.end\n")
    with pytest.raises(SimulationError, match="ngspice failed"):
        run_ngspice(deck, tmp_path / "broken.log", {"SPICE_USERINIT_DIR": str(tmp_path)})


def test_cell_stress_grounds_the_vss_ports():
    from rosctank.driven import cell_stress

    time = np.array([0.0, 1.0, 2.0])
    waves = {"time": time, "g": np.array([0.2, 1.3, 0.4]), "d": np.array([0.5, 0.1, 0.9])}
    layout = {"ports": ["G", "VSS"], "devices": [{"name": "M1", "terminals": ["G", "D", "VSS", "VSS"]}]}
    stress = cell_stress(waves, {"g": "v(g)", "d": "v(xdut.d)"}, layout)
    # gate to the grounded source and bulk reaches 1.3 V, gate to drain 1.2 V
    assert stress["M1"] == pytest.approx(1.3)
