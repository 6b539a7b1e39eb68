import math

import numpy as np
import pytest

from rosctank import loadbench
from rosctank.dcocore import PORTS
from rosctank.errors import InputError, SimulationError
from rosctank.inductor import spiral
from rosctank.oscbench import connections

SCHEMATIC = """* dco_core test
.subckt dco_core VDD VSS OUTP OUTN
XTANK OUTP OUTN TAP VSS tank
XREGULATOR VDD VSS EN IBIAS TAP TAP tap_regulator
XPAIR_P OUTP OUTN TAIL VSS sg13_lv_nmos w=64u l=0.13u ng=16
XHALF_UP HALF HALF VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1
XMSB0_0 OUTP OUTN MSB0 MSB_BIAS0 VSS msb_unit
XLSB0_0 OUTP OUTN LSB0 LSB_BIAS0 VSS lsb_unit
+ 
XFINE0_0 OUTP OUTN FINE_BITN0 VSS fine_unit
XBUFFER_P OUTP CKP VDDB VSS clock_buffer
.ends dco_core
"""


@pytest.fixture
def schematic(tmp_path):
    path = tmp_path / "dco_core.spice"
    path.write_text(SCHEMATIC)
    return path


def test_each_part_holds_its_own_instances(schematic):
    pair = loadbench.part_netlist(schematic, "pair")
    assert "XPAIR_P" in pair and "XTANK" not in pair and pair.count(".ends dco_core") == 1
    # the half rail biases both coarse banks, so each holds it
    assert "XHALF_UP" in loadbench.part_netlist(schematic, "msb")
    assert "XHALF_UP" in loadbench.part_netlist(schematic, "lsb")
    joint = loadbench.part_netlist(schematic, "joint")
    assert "XTANK" in joint and "XREGULATOR" in joint
    whole = loadbench.part_netlist(schematic, "core")
    assert all(name in whole for name in ("XTANK", "XPAIR_P", "XFINE0_0", "XBUFFER_P"))


def test_an_instance_of_no_part_or_an_unknown_part_fails(schematic, tmp_path):
    with pytest.raises(InputError, match="no part 'tail'"):
        loadbench.part_netlist(schematic, "tail")
    other = tmp_path / "other.spice"
    other.write_text(SCHEMATIC.replace("XBUFFER_P", "XSPARE"))
    with pytest.raises(InputError, match="XSPARE belong to no part"):
        loadbench.part_netlist(other, "pair")
    other.write_text("* no core\n")
    with pytest.raises(InputError, match="does not define dco_core once"):
        loadbench.part_netlist(other, "pair")


def test_drive_of_an_osc_record():
    record = {"codes": {"all_on": {"f0_ghz": 4.8, "swing_vpp": 1.5, "vtap_v": 0.95}}}
    assert loadbench.drive_of(record, "all_on") == {"frequency": 4.8e9, "peak": 0.75, "common_mode": 0.95}
    with pytest.raises(InputError, match="no drive for all_off"):
        loadbench.drive_of(record, "all_off")
    record["codes"]["all_on"]["f0_ghz"] = 0.0
    with pytest.raises(InputError, match="no oscillation to drive at"):
        loadbench.drive_of(record, "all_on")


def test_breakdown_takes_the_spirals_series_branch_out():
    drive = {"frequency": 5e9}
    geometry = spiral(10.0, 2.1, 107.0, 2)
    spirals = loadbench.spiral_admittance(geometry, 4.9e9, 27, 5e9)
    omega = 2 * math.pi * 5e9
    series_c = spirals["series"].imag / omega * 1e15
    series_g = spirals["series"].real * 1e6
    # an inductive series branch takes capacitance away
    assert series_c < 0 and series_g > 0
    parts = {"core": {"c_ff": 300 + series_c, "g_us": -100 + series_g},
             "spirals": {"c_ff": 7 + series_c, "g_us": series_g},
             "joint": {"c_ff": 7 + series_c, "g_us": 1 + series_g},
             "pair": {"c_ff": 80, "g_us": -1500}, "msb": {"c_ff": 120, "g_us": 400},
             "lsb": {"c_ff": 20, "g_us": 160}, "fine": {"c_ff": 40, "g_us": 15}, "buffers": {"c_ff": 6, "g_us": 80}}
    found = loadbench.code_breakdown(parts, drive, spirals)
    assert found["parts"]["spirals"]["c_ff"] == pytest.approx(7)
    assert found["parts"]["regulator"] == pytest.approx({"c_ff": 0, "g_us": 1})
    assert found["sum"] == pytest.approx({"c_ff": 273, "g_us": -844})
    assert found["closure_ff"] == pytest.approx(-27) and found["closure_us"] == pytest.approx(-744)
    assert found["resonance_ghz"] == pytest.approx(1e-9 / (2 * math.pi * math.sqrt(spirals["inductance"] * 300e-15)))


def test_small_signal_resonance_nearest_the_oscillation():
    frequency = np.linspace(3e9, 9e9, 601)
    inductance, conductance = 1.8e-9, -0.5e-3
    admittance = conductance + 1j * (2 * np.pi * frequency * 600e-15 - 1 / (2 * np.pi * frequency * inductance))
    impedance = 1 / admittance
    found = loadbench.small_signal_resonance(frequency, impedance.real, impedance.imag, 4.8e9)
    assert found["f0_hz"] == pytest.approx(1 / (2 * math.pi * math.sqrt(inductance * 600e-15)), rel=1e-4)
    assert found["g_s"] == pytest.approx(conductance, rel=1e-6)
    with pytest.raises(InputError, match="has no resonance"):
        loadbench.small_signal_resonance(frequency[:10], impedance.real[:10], impedance.imag[:10], 4.8e9)
    with pytest.raises(InputError, match="zero or not finite"):
        loadbench.small_signal_resonance(frequency, np.full(601, np.nan), impedance.imag, 4.8e9)


def test_balance_figures_and_margin():
    point = {"idd_a": 1.75e-3, "tail_a": 1.64e-3, "tail_v": 0.37, "tail_vdsat_v": 0.25, "joint_v": 0.95,
             "tail_gate_v": 0.566,
             "pair_p_gm_s": 9.6e-3, "pair_n_gm_s": 9.4e-3, "pair_p_gds_s": 0.6e-3}
    found = loadbench.balance_figures(point, {"f0_hz": 4.8e9, "g_s": -2.75e-3})
    # the tank without the pair's gm holds -2.75 + 4.75 = 2 mS
    assert found["rp_ohm"] == pytest.approx(500)
    assert found["startup"] == pytest.approx(4.75e-3 * 500)
    assert found["tail_headroom_mv"] == pytest.approx(120)
    with pytest.raises(InputError, match="holds no loss"):
        loadbench.balance_figures(point, {"f0_hz": 4.8e9, "g_s": -5e-3})


def test_printed_values_of_a_log(tmp_path):
    log = tmp_path / "balance.log"
    log.write_text("idd_a = 1.755e-03\ntail_a = 1.64e-03\n")
    assert loadbench.read_printed(log, ["idd_a", "tail_a"]) == {"idd_a": 1.755e-3, "tail_a": 1.64e-3}
    with pytest.raises(InputError, match="no line for pair_p_gm_s"):
        loadbench.read_printed(log, ["idd_a", "pair_p_gm_s"])
    log.write_text("idd_a = nope\n")
    with pytest.raises(InputError, match="gives idd_a as 'nope'"):
        loadbench.read_printed(log, ["idd_a"])
    with pytest.raises(SimulationError, match="is missing"):
        loadbench.read_printed(tmp_path / "none.log", ["idd_a"])


def test_a_missing_osc_record_or_failed_run_fails(tmp_path):
    with pytest.raises(InputError, match="no osc run"):
        loadbench.osc_record(tmp_path)
    (tmp_path / "figures.json").write_text("{")
    with pytest.raises(InputError, match="is not an osc record"):
        loadbench.osc_record(tmp_path)
    # a header that does not exist stops ngspice
    ports = connections(list(PORTS))
    with pytest.raises(SimulationError, match="ngspice failed"):
        loadbench.run_balance("all_on", tmp_path / "none.spice", tmp_path, ports, 4.8e9, None)


def test_jobs_must_be_positive(tmp_path):
    record = {"codes": {code: {"f0_ghz": 5.0, "swing_vpp": 1.5, "vtap_v": 0.95} for code in ("all_on", "all_off")}}
    with pytest.raises(InputError, match="--jobs must be at least 1"):
        loadbench.measure("typ", tmp_path / "header.spice", tmp_path, record, None, jobs=0)


def test_ports_of_another_cell_fail(schematic):
    with pytest.raises(InputError, match="dco_core has ports vdd vss outp outn, not VDD"):
        loadbench.ports_of(schematic)


def test_drawn_current_over_the_window():
    time = np.linspace(0, 4e-9, 4001)
    waves = {"time": time, "ip": 1e-3 + 0.5e-3 * np.sin(2 * np.pi * 1e9 * time),
             "in": 0.7e-3 - 0.5e-3 * np.sin(2 * np.pi * 1e9 * time)}
    assert loadbench.drawn_current(waves, 2e-9) == pytest.approx(1.7e-3, rel=1e-9)
    with pytest.raises(InputError, match="no window"):
        loadbench.drawn_current({"time": time[:1], "ip": time[:1], "in": time[:1]}, 1e-9)
