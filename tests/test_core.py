import json
import math
import shutil

import numpy as np
import pytest
import yaml

from rosctank import core
from rosctank.drawn import CELLS as DRAWN_CELLS
from rosctank.errors import InputError
from rosctank.inductor import spiral

# a long-channel square law, k' = 200 uA/V2 per um, Vth = 0.4 V, lambda = 0.1 /V
GAIN, THRESHOLD, MODULATION = 200e-6, 0.4, 0.1
CGG, CGD, CDG, CDD = 1.2e-15, 0.3e-15, 0.4e-15, 0.6e-15
UNIT_FREQUENCY = 4.9e9


def square_law(vgs, vds):
    overdrive = np.maximum(np.asarray(vgs, dtype=float) - THRESHOLD, 0.0)
    vds = np.maximum(np.asarray(vds, dtype=float), 0.0)
    saturated = 0.5 * GAIN * overdrive ** 2
    triode = GAIN * (overdrive - vds / 2) * vds
    return np.where(vds >= overdrive, saturated, triode) * (1 + MODULATION * vds)


class SquareLaw:
    def currents(self, length_um, vgs, vds):
        return np.maximum(square_law(vgs, vds), 1e-15)

    def at_vgs(self, length_um, vgs, vds):
        overdrive = vgs - THRESHOLD
        if overdrive <= 0:
            current, gm, gds = 1e-15, 1e-14, 1e-15
        elif vds >= overdrive:
            current = 0.5 * GAIN * overdrive ** 2 * (1 + MODULATION * vds)
            gm = GAIN * overdrive * (1 + MODULATION * vds)
            gds = 0.5 * GAIN * overdrive ** 2 * MODULATION
        else:
            current = GAIN * (overdrive - vds / 2) * vds * (1 + MODULATION * vds)
            gm = GAIN * vds
            gds = GAIN * (overdrive - vds)
        return {"id_a_per_um": current, "gm_s_per_um": gm, "gds_s_per_um": gds, "gm_id": gm / current,
                "cgg_f_per_um": CGG, "cgd_f_per_um": CGD, "cdg_f_per_um": CDG, "cdd_f_per_um": CDD,
                "vgs": vgs, "vds": vds}


@pytest.fixture
def design():
    return core.load_core()


@pytest.fixture
def units():
    figures = {name: 1.0 for name in core.UNIT_FIGURES}
    figures.update(msb_on_ff=15.0, msb_off_ff=6.0, lsb_on_ff=1.4, lsb_off_ff=1.0, fine_on_ff=0.37, fine_off_ff=0.33)
    return figures


def test_diode_voltage_by_hand():
    # 50 uA in 2 um: 0.5 k' W Vov^2 (1 + lambda Vgs) = 50 uA, so Vov near 0.5 V
    gate = core.diode_voltage(SquareLaw(), 2.0, 0.5, 50e-6)
    assert 2.0 * 0.5 * GAIN * (gate - THRESHOLD) ** 2 * (1 + MODULATION * gate) == pytest.approx(50e-6, rel=1e-6)


def test_balance_point_holds_one_current(design):
    point = core.balance_point(SquareLaw(), design, 1.0, 1.4)
    table = SquareLaw()
    width = design["tail"]["copies"] * design["tail"]["diode_w_um"]
    tail = width * table.at_vgs(0.5, point["gate"], point["source"])["id_a_per_um"]
    overdrive = point["drain"] - point["source"]
    pair = 2 * design["pair"]["w_um"] * table.at_vgs(0.13, overdrive, overdrive)["id_a_per_um"]
    assert tail == pytest.approx(point["current"], rel=1e-6)
    assert pair == pytest.approx(point["current"], rel=1e-6)
    assert point["drain"] == pytest.approx(1.0 - point["current"] / 2 * 1.4)

    # the tail's Vds is below the diode's, so it carries less than the mirror ratio
    assert point["source"] < point["gate"]
    assert point["current"] < point["mirror_ratio_current"]
    mirror = table.at_vgs(0.5, point["gate"], point["source"])
    assert point["tail_headroom"] == pytest.approx(point["source"] - 2 * mirror["id_a_per_um"] / mirror["gm_s_per_um"])
    # each node holds one device's drain and the other's gate, in antiphase
    assert point["pair_capacitance"] == pytest.approx(design["pair"]["w_um"] * (CGG + CDD + CGD + CDG) / 2)


def test_balance_point_without_solution(design):
    with pytest.raises(InputError, match="no balance point"):
        core.balance_point(SquareLaw(), design, 0.3, 1.4)


def test_bank_counts_of_both_codes(design):
    on, off = core.bank_counts(design, "all_on"), core.bank_counts(design, "all_off")
    assert on == {"msb": {"on": 31, "off": 1}, "lsb": {"on": 31, "off": 1}, "fine": {"on": 0, "off": 256}}
    assert off == {"msb": {"on": 0, "off": 32}, "lsb": {"on": 0, "off": 32}, "fine": {"on": 255, "off": 1}}
    with pytest.raises(InputError, match="no code 'mid'"):
        core.bank_counts(design, "mid")


def drawn_cells(**differential):
    cells = {cell: {"differential_ff": differential.get(cell, 0.0)} for cell in DRAWN_CELLS}
    return {"cells": cells, "differential_ff": sum(differential.values()), "conductance_us": 0.0}


def test_tank_load_by_hand(design, units):
    design["buffer"] = {"input_ff": 10.0, "input_us": 5.0}
    design["drawn"] = drawn_cells(tank=10.0, msb_bank=8.0, lsb_bank=6.0, fine_bank=4.0, gm_cell=2.0)
    design["drawn"]["conductance_us"] = 3.0
    point = {"pair_capacitance": 130e-15, "gds": 2e-3}
    load = core.tank_load(design, units, point, "all_on", 7e-15)
    banks = 31 * 15.0 + 6.0 + 31 * 1.4 + 1.0 + 256 * 0.33
    assert load["banks_capacitance"] == pytest.approx(banks * 1e-15)
    assert load["capacitance"] == pytest.approx((130 + banks + 10.0 / 2 + 7 / 2 + 30.0) * 1e-15)
    assert load["on_conductance"] == pytest.approx((31 + 31) * 1e-6)
    assert load["off_conductance"] == pytest.approx((1 + 1 + 256) * 1e-6 + 2.5e-6 + 3e-6)
    assert load["pair_conductance"] == pytest.approx(1e-3)

    # each bank spread along its section with its excess, the fine bank and the pair at their ends
    sections = {section["cell"]: found for section, found in zip(design["line"]["sections"], load["line_sections"])}
    msb_length = next(section["length_um"] for section in design["line"]["sections"] if section["cell"] == "msb_bank")
    assert sections["msb_bank"].spread_ff_per_um * msb_length == pytest.approx(31 * 15.0 + 6.0 + 8.0)
    assert sections["msb_bank"].far_ff == 0.0
    assert sections["fine_bank"].far_ff == pytest.approx(256 * 0.33 + 4.0)
    assert sections["gm_cell"].far_ff == pytest.approx(130 + 2.0)


def test_line_capacitance_counts_once(design, units):
    # a line that no drawn cell holds yet adds its own capacitance, spread along it
    design["drawn"] = drawn_cells()
    point = {"pair_capacitance": 130e-15, "gds": 2e-3}
    held = core.tank_load(design, units, point, "all_off", 0.0)
    design["line"]["drawn"] = False
    added = core.tank_load(design, units, point, "all_off", 0.0)
    own = core.line_capacitance(design)
    assert added["capacitance"] - held["capacitance"] == pytest.approx(own)
    spread = sum(section.spread_ff_per_um * section.length_um for section in added["line_sections"])
    assert spread - sum(section.spread_ff_per_um * section.length_um for section in held["line_sections"]) \
        == pytest.approx(own * 1e15)


def test_line_effects_by_hand(design, units):
    # every capacitance at the far end: the whole line's inductance, and R w^2 C^2 of line and rails
    design["drawn"] = drawn_cells()
    design["line"]["sections"] = [{"cell": "msb_bank", "length_um": 100.0}, {"cell": "lsb_bank", "length_um": 100.0},
                                  {"cell": "fine_bank", "length_um": 100.0}, {"cell": "gm_cell", "length_um": 100.0}]
    load = {"capacitance": 500e-15, "line_sections": [core.rails_line.Section(100.0), core.rails_line.Section(100.0),
                                                       core.rails_line.Section(100.0), core.rails_line.Section(100.0, 500.0)]}
    found = core.line_effects(design, load, 5e9, 27.0)
    pair = core.line_pair(design)
    inductance = core.rails_line.inductance_per_um(pair, 400.0) * 400.0
    assert found["effective_inductance"] == pytest.approx(inductance)
    omega = 2 * math.pi * 5e9
    resistance = core.rails_line.resistance_per_um(pair, 5e9, 27.0) * 400.0
    assert found["line_conductance"] == pytest.approx(resistance * (omega * 500e-15) ** 2)
    rails = core.rails_line.resistance_per_um(core.tank_rails(design), 5e9, 27.0) * design["wiring"]["rail_length_um"]
    assert found["rails_conductance"] == pytest.approx(rails * (omega * 500e-15) ** 2)


def switching(current):
    # an ideal current-switching pair: a square wave of +-I/2 whatever the peak
    return lambda peak: {"fundamental": 2 / math.pi * current, "average": current, "greatest_vgs": 0.5}


def test_oscillator_by_hand(design):
    point = {"current": 1.5e-3, "gm": 20e-3, "drain": 0.95}
    load = {"capacitance": 600e-15, "off_conductance": 0.3e-3, "on_conductance": 0.2e-3,
            "pair_conductance": 0.25e-3}
    found = core.oscillator(point, load, 1.8e-9, 4.0, 1.2, 1.0, switching(1.5e-3), UNIT_FREQUENCY)
    frequency = 1 / (2 * math.pi * math.sqrt(1.8e-9 * 600e-15))
    reactance = 2 * math.pi * frequency * 1.8e-9
    tank = 4.0 / (reactance ** 2 + 16.0) + 0.3e-3 + 0.2e-3 * (frequency / UNIT_FREQUENCY) ** 2
    assert found["f0"] == pytest.approx(frequency)
    assert found["rp_large"] == pytest.approx(1 / tank)
    assert found["rp"] == pytest.approx(1 / (tank + 0.25e-3))
    assert found["startup"] == pytest.approx(20e-3 * found["rp"] / 2)
    # with full switching the peak is 2/pi I Rp, Rp without the pair's gds
    assert found["swing_vpp"] == pytest.approx(4 / math.pi * 1.5e-3 / tank, rel=1e-5)
    assert found["stress"] == pytest.approx(max(1.0 + found["peak"] / 2, 1.2))


def test_on_state_loss_rises_with_f0(design):
    point = {"current": 1.5e-3, "gm": 20e-3, "drain": 0.95}
    base = {"capacitance": 600e-15, "off_conductance": 0.3e-3, "pair_conductance": 0.25e-3}
    low = core.oscillator(point, {**base, "on_conductance": 0.2e-3}, 1.8e-9, 4.0, 1.2, 1.0, switching(1.5e-3),
                          UNIT_FREQUENCY)
    high = core.oscillator(point, {**base, "on_conductance": 0.2e-3}, 1.8e-9, 4.0, 1.2, 1.0, switching(1.5e-3),
                           UNIT_FREQUENCY / 2)
    # four times the on-state loss at half the unit frequency
    assert 1 / high["rp_large"] - 1 / low["rp_large"] == pytest.approx(
        0.6e-3 * (low["f0"] / UNIT_FREQUENCY) ** 2, rel=1e-9)


def test_pair_response_switches_fully_at_large_peaks(design):
    point = core.balance_point(SquareLaw(), design, 1.0, 1.4)
    small = core.pair_response(SquareLaw(), design, point, 1e-3)
    # small signal: a differential v gives (gm - gds) v / 2, the drains moving with the gates
    assert small["fundamental"] / 1e-3 == pytest.approx((point["gm"] - point["gds"]) / 2, rel=0.002)
    assert small["average"] == pytest.approx(point["current"], rel=1e-3)
    large = core.pair_response(SquareLaw(), design, point, 1.2)
    # one device takes the whole tail, which rises with its own VDS as the source follows the high gate
    assert large["average"] > point["current"]
    assert large["fundamental"] == pytest.approx(2 / math.pi * large["average"], rel=0.05)


def test_large_signal_peak_without_start_or_limit():
    assert core.large_signal_peak(lambda peak: {"fundamental": 0.4e-3 * peak, "greatest_vgs": 0.5},
                                  0.5e-3, 0.95) == 0.0
    with pytest.raises(InputError, match="still gains at a differential peak"):
        core.large_signal_peak(lambda peak: {"fundamental": 1e-3 * peak, "greatest_vgs": 0.5}, 0.5e-3, 0.95)
    with pytest.raises(InputError, match="VGS reaches 0.5 V, above the tables' 0.4 V"):
        core.large_signal_peak(switching(1.5e-3), 2e-3, 0.95, top=0.4)
    with pytest.raises(InputError, match="no room for a swing"):
        core.large_signal_peak(switching(1.5e-3), 2e-3, 0.0)


@pytest.mark.parametrize("wiring, message", [(-1.0, "zero or more"), (math.nan, "zero or more"),
                                             (True, "zero or more")])
def test_wiring_override(wiring, message):
    drawn = core.core_of(core.CORE_FILE)
    assert drawn["drawn"]["differential_ff"] == pytest.approx(sum(
        entry["differential_ff"] for entry in drawn["drawn"]["cells"].values()))
    assert not drawn.get("schematic")
    schematic = core.core_of(core.CORE_FILE, 0.0)
    assert schematic["drawn"]["differential_ff"] == 0.0 and schematic["schematic"]
    with pytest.raises(InputError, match=message):
        core.core_of(core.CORE_FILE, wiring)


def result(current=1.5e-3, headroom=0.1, on=None, off=None, low=100e6, high=100e6):
    # the tail's current and the regulator's own come to the supply current checked here
    codes = {}
    for code, given in (("all_on", on or {}), ("all_off", off or {})):
        codes[code] = {"swing_vpp": 0.9, "swing_derated_vpp": 0.8, "startup_derated": 3.0, "stress": 1.4, **given}
    return {"point": {"current": current - 0.2e-3, "supply_current": current, "tail_headroom": headroom},
            "codes": codes,
            "low_margin": low, "high_margin": high}


def test_margins_held():
    assert core.problems_of("slow", result()) == []


def test_current_just_past_the_limit():
    assert core.problems_of("typ", result(current=2.0e-3)) == []
    found = core.problems_of("typ", result(current=2.0001e-3))
    assert len(found) == 1 and "core current 2 mA, the tail's and the regulator's" in found[0]


def test_headroom_judged_at_slow_only():
    assert core.problems_of("slow", result(headroom=0.05)) == []
    assert core.problems_of("typ", result(headroom=0.01)) == []
    for name in ("slow", "slow_cold"):
        found = core.problems_of(name, result(headroom=0.0499))
        assert len(found) == 1 and "tail Vds exceeds Vdsat by 49.9 mV" in found[0]


@pytest.mark.parametrize("on, off", [(1.5701, 1.2), (1.2, 1.5701)])
def test_stress_takes_the_worse_code(on, off):
    found = core.problems_of("fast", result(on={"stress": on}, off={"stress": off}))
    assert len(found) == 1 and "largest device voltage 1.5701 V" in found[0]
    assert core.problems_of("fast", result(on={"stress": 1.57}, off={"stress": 1.2})) == []


@pytest.mark.parametrize("on, off", [(0.5999, 0.9), (0.9, 0.5999)])
def test_swing_takes_the_worse_code(on, off):
    found = core.problems_of("typ", result(on={"swing_vpp": on}, off={"swing_vpp": off}))
    assert len(found) == 1 and "swing 0.5999 Vpp is under 0.6 Vpp" in found[0]


@pytest.mark.parametrize("on, off", [(0.6599, 0.9), (0.9, 0.6599)])
def test_derated_swing_at_slow(on, off):
    assert core.problems_of("typ", result(on={"swing_derated_vpp": on}, off={"swing_derated_vpp": off})) == []
    found = core.problems_of("slow", result(on={"swing_derated_vpp": on}, off={"swing_derated_vpp": off}))
    assert len(found) == 1 and "with Q 20 % low is under 0.66 Vpp" in found[0]


@pytest.mark.parametrize("on, off", [(1.9999, 3.0), (3.0, 1.9999)])
def test_derated_startup_at_slow(on, off):
    found = core.problems_of("slow_cold", result(on={"startup_derated": on}, off={"startup_derated": off}))
    assert len(found) == 1 and "start-up margin 1.9999" in found[0]


@pytest.mark.parametrize("low, high, side", [(49.99e6, 100e6, "low"), (100e6, 49.99e6, "high")])
def test_coverage_needs_50_mhz_at_each_end(low, high, side):
    assert core.problems_of("typ", result(low=50e6, high=50e6)) == []
    found = core.problems_of("typ", result(low=low, high=high))
    assert len(found) == 1 and f"{side} coverage margin 49.99 MHz" in found[0] and "under 50 MHz" in found[0]


JOINT = {"loads": [1.0e-3, 2.5e-3], "volts": [1.02, 0.98], "own_current": 0.2e-3}


def test_evaluate_runs_every_code(design, units):
    geometry = spiral(6.0, 2.1, 100.0, 2)
    corner = {"vdd": 1.2, "temp": 27}
    found = core.evaluate(design, units, SquareLaw(), corner, geometry, 4.9e9, JOINT, UNIT_FREQUENCY)
    on, off = found["codes"]["all_on"], found["codes"]["all_off"]
    assert on["f0"] < off["f0"]
    assert on["f0_short"] > on["f0"] > on["f0_long"]
    assert on["startup_derated"] < on["startup"]
    assert found["low_margin"] == pytest.approx(4.7e9 - on["f0_short"])
    assert found["high_margin"] == pytest.approx(off["f0_long"] - 5.1e9)


@pytest.fixture
def core_copy(tmp_path):
    path = tmp_path / "dco_core.yaml"
    shutil.copy(core.CORE_FILE, path)
    return path


def test_missing_or_garbled_design_fails(tmp_path, core_copy):
    with pytest.raises(InputError, match="missing"):
        core.load_core(tmp_path / "none.yaml")
    core_copy.write_text("pair: {w_um: [\n")
    with pytest.raises(InputError, match="does not parse"):
        core.load_core(core_copy)


@pytest.mark.parametrize("change, message", [
    (lambda data: data["pair"].pop("w_um"), "pair.w_um is not a number"),
    (lambda data: data["tail"].update(copies=30.5), "tail.copies must be a whole number"),
    (lambda data: data.update(ibias_a=-1.0), "ibias_a must be positive"),
    (lambda data: data["banks"]["msb"].update(switched=-1), "whole, non-negative counts"),
    (lambda data: data.pop("banks"), "has no banks entry"),
])
def test_bad_design_values_fail(core_copy, change, message):
    data = yaml.safe_load(core_copy.read_text())
    change(data)
    core_copy.write_text(yaml.safe_dump(data))
    with pytest.raises(InputError, match=message):
        core.load_core(core_copy)


def test_unit_figures_from_runs(tmp_path):
    for cell in ("msb_unit", "lsb_unit", "fine_unit"):
        for index, corner in enumerate(("typ", "slow", "fast")):
            folder = tmp_path / "runs" / cell / corner
            folder.mkdir(parents=True)
            figures = {name: 1.0 + index for name in ("c_on_ff", "c_off_ff", "step_ff", "step_mhz", "g_on_us",
                                                      "g_off_us", "vstress_on_v", "vstress_off_v")}
            (folder / "figures.json").write_text(json.dumps({"cell": cell, "corner": corner, "seed": None,
                                                             "figures": figures}))
    out = core.write_unit_figures(tmp_path / "runs", tmp_path / "unit_figures.yaml")
    assert out.read_text().startswith("# Generated by python3 -m rosctank.core units")
    found = core.load_unit_figures(out)
    assert found["typ"]["msb_on_ff"] == 1.0 and found["wcs"]["fine_off_us"] == 2.0 and found["bcs"]["lsb_on_ff"] == 3.0


def unit_runs(folder, cells, corners=("typ", "slow", "fast")):
    for cell in cells:
        for index, corner in enumerate(corners):
            path = folder / cell / corner / "figures.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            figures = {name: 1.0 + index for name in ("c_on_ff", "c_off_ff", "step_ff", "step_mhz", "g_on_us",
                                                      "g_off_us", "vstress_on_v", "vstress_off_v")}
            path.write_text(json.dumps({"cell": cell, "corner": corner, "seed": None, "figures": figures}))
    return folder


def test_unit_figures_of_the_msb_unit_alone(tmp_path):
    runs = unit_runs(tmp_path / "runs", ("msb_unit",))
    out = core.write_unit_figures(runs, tmp_path / "msb.yaml", ("msb",))
    text = out.read_text()
    assert text.startswith(f"# Generated by python3 -m rosctank.core units {runs} --unit msb --out {out} ")
    data = yaml.safe_load(text)
    assert list(data) == list(core.CAP_CORNERS)
    assert data["typ"] == {"msb_on_ff": 1.0, "msb_on_us": 1.0, "msb_off_ff": 1.0, "msb_off_us": 1.0}
    assert data["wcs"]["msb_off_ff"] == 2.0 and data["bcs"]["msb_on_us"] == 3.0


def test_unit_command_writes_one_unit(tmp_path):
    runs = unit_runs(tmp_path / "runs", ("msb_unit",))
    out = tmp_path / "msb.yaml"
    assert core.main(["units", str(runs), "--unit", "msb", "--out", str(out)]) == 0
    assert yaml.safe_load(out.read_text())["bcs"]["msb_off_us"] == 3.0


def test_unit_command_refuses_a_missing_run(tmp_path, capsys):
    runs = unit_runs(tmp_path / "runs", ("msb_unit",))
    (runs / "msb_unit" / "fast" / "figures.json").unlink()
    out = tmp_path / "msb.yaml"
    assert core.main(["units", str(runs), "--unit", "msb", "--out", str(out)]) == 2
    assert "has no run of msb_unit at fast" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("text, message", [
    ('{"cell": "msb_unit", "corner": ', "does not parse"),
    ("[1, 2]", "holds no record of a unit bench"),
    ('{"cell": "msb_unit", "corner": "slow", "seed": null, "figures": [1.0]}', "holds no record of a unit bench"),
    ('{"cell": "msb_unit", "corner": "slow", "seed": null, "figures": {"c_on_ff": 1.0}}', "has no figure c_off_ff"),
])
def test_unit_command_refuses_a_garbled_record(tmp_path, capsys, text, message):
    runs = unit_runs(tmp_path / "runs", ("msb_unit",))
    (runs / "msb_unit" / "slow" / "figures.json").write_text(text)
    out = tmp_path / "msb.yaml"
    assert core.main(["units", str(runs), "--unit", "msb", "--out", str(out)]) == 2
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_unknown_unit_fails(tmp_path):
    runs = unit_runs(tmp_path / "runs", ("msb_unit",))
    with pytest.raises(InputError, match="not coarse"):
        core.write_unit_figures(runs, tmp_path / "out.yaml", ("msb", "coarse"))
    with pytest.raises(InputError, match="not none"):
        core.write_unit_figures(runs, tmp_path / "out.yaml", ())


def test_missing_unit_figures_fail(tmp_path):
    with pytest.raises(InputError, match="has no run of msb_unit at typ"):
        core.unit_figures_from_runs(tmp_path)
    path = tmp_path / "unit_figures.yaml"
    path.write_text(yaml.safe_dump({"typ": {name: 1.0 for name in core.UNIT_FIGURES}}))
    with pytest.raises(InputError, match="no unit figures at cap corner wcs"):
        core.load_unit_figures(path)


def test_unknown_point_fails():
    with pytest.raises(InputError, match="hot is neither a corner nor a crossing"):
        core.points_of({"corners": {"typ": {}}, "crossings": {"slow_cold": {}}}, ["hot"])


def test_report_table_takes_the_worse_code(design, units):
    geometry = spiral(10.0, 2.1, 107.0, 2)
    found = core.evaluate(design, units, SquareLaw(), {"vdd": 1.2, "temp": 27}, geometry, 4.9e9, JOINT, UNIT_FREQUENCY)
    text = core.report_table({"typ": found}, "python3 -m rosctank.core hand --rst out.rst")
    assert text.startswith(".. This file is generated by python3 -m rosctank.core hand --rst out.rst.")
    cells = [line.strip(" *-") for line in text.splitlines() if line.startswith("     - ") or line.startswith("   * - ")]
    columns = len(core.REPORT_COLUMNS)
    row = dict(zip(cells[:columns], cells[columns:]))
    assert row["Point"] == "typ"
    worst = min(found["codes"][code]["startup_derated"] for code in core.CODES)
    assert float(row["Start-up, Q -20 %"]) == pytest.approx(worst, rel=1e-3)
    assert float(row["Stress (V)"]) == pytest.approx(max(found["codes"][code]["stress"] for code in core.CODES), rel=1e-3)


def test_joint_follows_the_core_current(design, units):
    geometry = spiral(6.0, 2.1, 100.0, 2)
    found = core.evaluate(design, units, SquareLaw(), {"vdd": 1.2, "temp": 27}, geometry, 4.9e9, JOINT, UNIT_FREQUENCY)
    point = found["point"]
    assert point["joint"] == pytest.approx(core.joint_voltage(JOINT, point["current"]), abs=1e-5)
    assert point["supply_current"] == pytest.approx(point["current"] + 0.2e-3)
    assert found["codes"]["all_off"]["stress"] >= 1.02 + found["codes"]["all_off"]["peak"] / 2 - 1e-12


def test_pair_capacitance_against_an_ac_drive(tmp_path):
    from rosctank.driven import run_ngspice
    from rosctank.gmid import load_table, read_columns
    from rosctank.unitbench import corner_header, own_spiceinit

    shutil.copy(core.ROOT / "tests" / "cases" / "core" / "pair_ac.spice", tmp_path)
    (tmp_path / "header.spice").write_text(corner_header("typ"))
    own_spiceinit(tmp_path)
    run_ngspice(tmp_path / "pair_ac.spice", tmp_path / "pair_ac.log", {"SPICE_USERINIT_DIR": str(tmp_path)})
    measured = read_columns(tmp_path / "pair_ac.dat", ["c_ff", "g_ms"], 1)
    device = load_table(core.DEVICE, "typ").at_vgs(0.13, 0.55, 0.55)
    assert core.pair_capacitance(device, 64.0) * 1e15 == pytest.approx(measured["c_ff"][0], rel=0.02, abs=0)
    gain = 64.0 * (device["gds_s_per_um"] - device["gm_s_per_um"]) / 2
    assert gain * 1e3 == pytest.approx(measured["g_ms"][0], rel=0.02, abs=0)


def line_entry(**changes):
    entry = {"arrangement": "stacked", "width_um": 10.0, "drawn": True,
             "sections": [{"cell": "msb_bank", "length_um": 300.0}, {"cell": "lsb_bank", "length_um": 200.0},
                          {"cell": "fine_bank", "length_um": 10.0}, {"cell": "gm_cell", "length_um": 10.0}]}
    entry.update(changes)
    return entry


@pytest.mark.parametrize("changes, message", [
    ({"arrangement": "coaxial"}, "neither stacked nor side_by_side"),
    ({"arrangement": "side_by_side"}, "line.gap_um is not a number"),
    ({"width_um": 0.0}, "line.width_um must be positive"),
    ({"drawn": "yes"}, "line.drawn"),
    ({"sections": []}, "must list the cells"),
    ({"sections": [{"cell": "tank", "length_um": 10.0}]}, "names no cell on the line"),
    ({"sections": [{"cell": "msb_bank", "length_um": 10.0}, {"cell": "msb_bank", "length_um": 10.0},
                   {"cell": "fine_bank", "length_um": 10.0}, {"cell": "gm_cell", "length_um": 10.0}]},
     "must name each of"),
    ({"sections": [{"cell": "msb_bank", "length_um": -1.0}]}, "length_um must be positive"),
])
def test_garbled_line_fails(changes, message):
    with pytest.raises(InputError, match=message):
        core.load_line(line_entry(**changes), core.CORE_FILE)


def test_side_by_side_line_takes_its_gap():
    found = core.load_line(line_entry(arrangement="side_by_side", gap_um=2.0), core.CORE_FILE)
    assert found["gap_um"] == 2.0 and core.load_line(line_entry(), core.CORE_FILE)["gap_um"] is None


def test_missing_drawn_figures_fail(tmp_path):
    with pytest.raises(InputError):
        core.load_core(core.CORE_FILE, tmp_path / "absent.yaml")


def test_evaluate_spreads_the_line_both_ways(design, units):
    geometry = spiral(6.0, 2.1, 100.0, 2)
    corner = {"vdd": 1.2, "temp": 27}
    found = core.evaluate(design, units, SquareLaw(), corner, geometry, 4.9e9, JOINT, UNIT_FREQUENCY)
    for code in core.CODES:
        figures = found["codes"][code]
        assert figures["line_inductance"] > 0 and figures["line_conductance"] > 0 and figures["rails_conductance"] > 0
        assert figures["f0_short"] > figures["f0"] > figures["f0_long"]
    schematic = core.evaluate({**design, "schematic": True}, units, SquareLaw(), corner, geometry, 4.9e9, JOINT,
                              UNIT_FREQUENCY)
    assert schematic["codes"]["all_on"]["line_inductance"] == 0.0
    assert schematic["codes"]["all_on"]["f0"] > found["codes"]["all_on"]["f0"]
