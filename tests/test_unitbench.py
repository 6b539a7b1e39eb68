import json
from pathlib import Path

import pytest

from rosctank import unitbench
from rosctank.design import load_units
from rosctank.errors import InputError
from rosctank.netlist import write_cells

CASES = Path(__file__).parent / "cases" / "units"


@pytest.fixture
def short_runs(monkeypatch):
    monkeypatch.setattr(unitbench, "SETTLE_PERIODS", 2)
    monkeypatch.setattr(unitbench, "WINDOW_PERIODS", 2)
    monkeypatch.setattr(unitbench, "POINTS_PER_PERIOD", 100)
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CAP"):
        monkeypatch.delenv(key, raising=False)


@pytest.fixture
def schematics(tmp_path):
    return {path.stem: path for path in write_cells(tmp_path / "schematic")}


BOUNDS = {"step_ff": (1e-9, 2.0), "g_off_us": 10.0}


def figures(step_ff=1.0, on_stress=1.2, off_stress=0.8, hand_ratio=None, g_off_us=5.0):
    found = {"c_on_ff": 2.0 + step_ff, "c_off_ff": 2.0, "step_ff": step_ff, "g_off_us": g_off_us,
             "vstress_on_v": on_stress, "vstress_off_v": off_stress}
    if hand_ratio is not None:
        found["hand_ratio"] = hand_ratio
        found["c_hand_ff"] = 14.54
    return found


def test_step_just_positive_passes():
    assert unitbench.problems_of("fine_unit", figures(step_ff=1e-6), {**BOUNDS, "step_ff": (1e-6, 2.0)}) == []


@pytest.mark.parametrize("step", [0.0, -1e-6, float("nan")])
def test_step_not_positive_fails(step):
    found = unitbench.problems_of("fine_unit", figures(step_ff=step), BOUNDS)
    assert len(found) == 1 and "on minus off must be positive" in found[0]


@pytest.mark.parametrize("ratio", [0.8, 1.0, 1.25])
def test_hand_ratio_inside(ratio):
    assert unitbench.problems_of("msb_unit", figures(hand_ratio=ratio), BOUNDS) == []


@pytest.mark.parametrize("ratio", [0.7999, 1.2501, 0.5, 2.0, 0.234])
def test_hand_ratio_outside(ratio):
    found = unitbench.problems_of("msb_unit", figures(hand_ratio=ratio), BOUNDS)
    assert len(found) == 1 and "cap_cmim hand value" in found[0]


def test_stress_at_the_limit_passes():
    assert unitbench.problems_of("fine_unit", figures(on_stress=1.65, off_stress=1.65), BOUNDS) == []


@pytest.mark.parametrize("on, off, state", [(1.6501, 1.0, "on"), (1.0, 1.6501, "off")])
def test_stress_past_the_limit_fails(on, off, state):
    found = unitbench.problems_of("fine_unit", figures(on_stress=on, off_stress=off), BOUNDS)
    assert len(found) == 1 and f"{state} state puts 1.65 V" in found[0]


@pytest.mark.parametrize("step", [0.5, 1.25, 2.0])
def test_step_inside_the_band_passes(step):
    assert unitbench.problems_of("lsb_unit", figures(step_ff=step), {**BOUNDS, "step_ff": (0.5, 2.0)}) == []


@pytest.mark.parametrize("step", [0.4999, 2.0001])
def test_step_just_outside_the_band_fails(step):
    found = unitbench.problems_of("lsb_unit", figures(step_ff=step), {**BOUNDS, "step_ff": (0.5, 2.0)})
    assert len(found) == 1 and "outside the design file's band of 0.5 to 2 fF" in found[0]


def test_off_conductance_at_the_bound_passes():
    assert unitbench.problems_of("msb_unit", figures(g_off_us=10.0), BOUNDS) == []


@pytest.mark.parametrize("conductance", [10.0001, float("nan")])
def test_off_conductance_past_the_bound_fails(conductance):
    found = unitbench.problems_of("msb_unit", figures(g_off_us=conductance), BOUNDS)
    assert len(found) == 1 and "above the design file's bound of 10 uS" in found[0]


def test_bounds_follow_the_cap_corner():
    units = load_units()
    for cell in unitbench.CELLS:
        for corner in ("typ", "wcs", "bcs"):
            bounds = unitbench.bounds_of(cell, units[cell], corner)
            low, high = bounds["step_ff"]
            assert 0 < low < high and bounds["g_off_us"] > 0
    assert unitbench.bounds_of("msb_unit", units["msb_unit"], "wcs")["step_ff"][0] > \
        unitbench.bounds_of("msb_unit", units["msb_unit"], "bcs")["step_ff"][0]


def test_lsb_band_bridges_the_msb_hand_step():
    units = load_units()
    basis = units["basis"]
    switch = basis["switch_off_capacitance_f_per_um"] * units["msb_unit"]["switch_w_um"]
    for corner in ("typ", "wcs", "bcs"):
        plates = 2 * unitbench.hand_on_capacitance(units["msb_unit"], basis, corner)
        msb = plates ** 2 / (2 * (plates + switch)) * 1e15
        low, high = unitbench.bounds_of("msb_unit", units["msb_unit"], corner)["step_ff"]
        assert (low, high) == pytest.approx((0.8 * msb, 1.2 * msb), abs=0.01)
        lsb_low = unitbench.bounds_of("lsb_unit", units["lsb_unit"], corner)["step_ff"][0]
        assert lsb_low == pytest.approx(0.9 * msb / 31, abs=0.001)


@pytest.mark.parametrize("band, message", [
    (None, "has no band for cap corner 'typ'"),
    ([0.3], "must be a pair"),
    ([0.3, 0.4, 0.5], "must be a pair"),
    ("0.3 to 4.96", "must be a pair"),
    ([0.3, "4.96 fF"], "two positive numbers"),
    ([0.0, 4.96], "two positive numbers"),
    ([0.3, float("inf")], "two positive numbers"),
    ([True, 4.96], "two positive numbers"),
    ([4.96, 0.3], "low bound must lie below"),
])
def test_garbled_band_fails(band, message):
    unit = {"step_band_ff": {"wcs": [0.3, 4.96]}, "off_conductance_max_us": 6.5}
    if band is not None:
        unit["step_band_ff"]["typ"] = band
    with pytest.raises(InputError, match=message):
        unitbench.bounds_of("lsb_unit", unit, "typ")


@pytest.mark.parametrize("value", [None, -6.5, "6.5 uS"])
def test_missing_or_garbled_conductance_bound_fails(value):
    unit = {"step_band_ff": {"typ": [0.3, 4.96]}}
    if value is not None:
        unit["off_conductance_max_us"] = value
    with pytest.raises(InputError, match="off_conductance_max_us"):
        unitbench.bounds_of("lsb_unit", unit, "typ")


def result(capacitance, stress, timepoints=1000, cpu=0.5):
    return {"admittance": {"capacitance": capacitance, "conductance": 1e-6},
            "stress": stress, "usage": {"timepoints": timepoints, "cpu_s": cpu}}


def test_figures_take_the_greatest_stress_in_both_orders():
    drive = {"frequency": 4.9e9, "tank_capacitance": 753.6e-15}
    for first, second in ((1.3, 0.9), (0.9, 1.3)):
        found = unitbench.figures_of("fine_unit", {
            "on": result(150e-18, {"XMP": first, "XMN": second}),
            "off": result(100e-18, {"XMP": second, "XMN": 0.5}, timepoints=3000, cpu=0.1),
        }, drive, None)
        assert found["vstress_on_v"] == pytest.approx(1.3)
        assert found["vstress_off_v"] == pytest.approx(max(second, 0.5))
        assert found["vstress_v"] == pytest.approx(1.3)
        assert found["step_ff"] == pytest.approx(0.05)
        assert found["ms_per_point"] == pytest.approx(0.15)
        assert found["step_mhz"] == pytest.approx(4.9e3 * 0.05 / (2 * 753.6))


def test_hand_value_of_the_msb_unit():
    units = load_units()
    assert unitbench.hand_on_capacitance(units["msb_unit"], units["basis"], "typ") == \
        pytest.approx((1.5e-15 * 4.35 ** 2 + 40e-18 * 4 * 4.35) / 2)
    assert unitbench.hand_on_capacitance(units["msb_unit"], units["basis"], "wcs") > \
        unitbench.hand_on_capacitance(units["msb_unit"], units["basis"], "bcs")
    with pytest.raises(InputError, match="no cap_cmim scale"):
        unitbench.hand_on_capacitance(units["msb_unit"], units["basis"], "high")


def test_number_written_without_exponent_sign():
    assert unitbench.positive({"frequency_hz": "4.9e9"}, "frequency_hz", "basis") == 4.9e9
    with pytest.raises(InputError, match="not a number"):
        unitbench.positive({"frequency_hz": "4.9 GHz"}, "frequency_hz", "basis")
    with pytest.raises(InputError, match="not a number"):
        unitbench.positive({}, "frequency_hz", "basis")
    with pytest.raises(InputError, match="must be positive"):
        unitbench.positive({"amplitude_v": -0.2}, "amplitude_v", "drive")


def test_states_of_each_cell():
    drive = {"off_bias_fraction_of_vdd": 0.5}
    assert unitbench.controls("msb_unit", "on", drive) == {"BIT": "vdd", "BIAS": "0"}
    assert unitbench.controls("lsb_unit", "off", drive) == {"BIT": "0", "BIAS": "vdd*0.5"}
    assert unitbench.controls("fine_unit", "on", drive) == {"BITN": "0"}
    assert unitbench.controls("fine_unit", "off", drive) == {"BITN": "vdd"}


def test_port_that_the_bench_does_not_drive():
    with pytest.raises(InputError, match="port EN of msb_unit"):
        unitbench.connections(["P", "N", "EN", "VSS"], "msb_unit", {"BIT": "0"})
    with pytest.raises(InputError, match="has no port BIAS"):
        unitbench.connections(["P", "N", "BIT", "VSS"], "msb_unit", {"BIT": "0", "BIAS": "0"})


def test_probes_name_inner_nodes_through_the_instance():
    layout = unitbench.subcircuit(CASES / "census.spice", "switched_case")
    assert unitbench.probes(layout["ports"], layout["devices"]) == {
        "plate_n": "v(xdut.plate_n)", "bit": "v(bit)", "plate_p": "v(xdut.plate_p)"}


def run_bench(capsys, *arguments):
    code = unitbench.main(list(arguments))
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def test_fine_unit_on_the_schematic(short_runs, schematics, tmp_path, capsys):
    code, out, err = run_bench(capsys, "fine_unit", "--corner", "typ", "--dir", str(tmp_path / "run"),
                               "--netlist", str(schematics["fine_unit"]))
    assert code == 0, err
    printed = dict(line.split(" = ") for line in out.splitlines())
    assert 0.03 < float(printed["step_ff"]) < 0.09
    record = json.loads((tmp_path / "run" / "figures.json").read_text())
    assert record["figures"]["step_ff"] == pytest.approx(float(printed["step_ff"]), rel=1e-5)


def test_swapped_states_fail(short_runs, schematics, tmp_path, capsys, monkeypatch):
    normal = unitbench.controls
    swapped = {"on": "off", "off": "on"}
    monkeypatch.setattr(unitbench, "controls",
                        lambda cell, state, drive: normal(cell, swapped[state], drive))
    code, out, err = run_bench(capsys, "fine_unit", "--corner", "typ", "--dir", str(tmp_path / "run"),
                               "--netlist", str(schematics["fine_unit"]))
    assert code == 1
    assert "on minus off must be positive" in err
    assert float(dict(line.split(" = ") for line in out.splitlines())["step_ff"]) < 0


def test_msb_on_state_matches_the_hand_value(short_runs, schematics, tmp_path, capsys):
    code, out, err = run_bench(capsys, "msb_unit", "--corner", "typ", "--dir", str(tmp_path / "run"),
                               "--netlist", str(schematics["msb_unit"]))
    assert code == 0, err
    printed = dict(line.split(" = ") for line in out.splitlines())
    assert float(printed["hand_ratio"]) == pytest.approx(1.0, abs=0.02)
    assert float(printed["c_off_ff"]) < 0.5 * float(printed["c_on_ff"])


def test_missing_netlist(short_runs, tmp_path, capsys):
    code, out, err = run_bench(capsys, "lsb_unit", "--corner", "typ", "--dir", str(tmp_path / "run"),
                               "--netlist", str(tmp_path / "lsb_unit.spice"))
    assert code == 2 and out == ""
    assert "lsb_unit.spice is missing" in err


def test_failed_simulation(short_runs, tmp_path, capsys):
    netlist = tmp_path / "fine_unit.spice"
    netlist.write_text(".subckt fine_unit P N BITN VSS\n"
                       "XMP BITN P BITN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1\n"
                       "XCP P N cap_cmin w=1.14u l=1.14u\n"
                       ".ends fine_unit\n")
    code, out, err = run_bench(capsys, "fine_unit", "--corner", "typ", "--dir", str(tmp_path / "run"),
                               "--netlist", str(netlist))
    assert code == 3 and out == ""
    assert "ngspice failed" in err


def test_unknown_corner(short_runs, schematics, tmp_path, capsys):
    code, out, err = run_bench(capsys, "fine_unit", "--corner", "hot", "--dir", str(tmp_path / "run"),
                               "--netlist", str(schematics["fine_unit"]))
    assert code == 2 and "hot is neither a corner nor a crossing" in err


def test_signoff_environment_without_header(short_runs, tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code, out, err = run_bench(capsys, "fine_unit")
    assert code == 2 and "not SIGNOFF_HEADER" in err


def test_fine_unit_stress_at_fast_matches_the_hand_value(short_runs, schematics, tmp_path, capsys):
    # With BITN low the gate swings to the common mode plus the amplitude over a grounded channel.
    # With BITN high the joined source and drain sit at VDD over the grounded substrate.
    code, out, err = run_bench(capsys, "fine_unit", "--corner", "fast", "--dir", str(tmp_path / "run"),
                               "--netlist", str(schematics["fine_unit"]))
    assert code == 0, err
    printed = dict(line.split(" = ") for line in out.splitlines())
    drive = unitbench.drive_settings(load_units(), "fast")
    peak = drive["common_mode"] + drive["amplitude"]
    assert float(printed["vstress_on_v"]) == pytest.approx(peak, abs=0.01)
    assert float(printed["vstress_off_v"]) == pytest.approx(max(1.32, peak), abs=0.01)


def test_drive_follows_the_joint_of_the_point(tmp_path):
    # the joint runs from 0.96 V at 1.5 mA to 0.94 V at 2.0 mA, so 1.8 mA gives 0.948 V
    joints = tmp_path / "joint_figures.yaml"
    joints.write_text("fast:\n  loads_ma: [1.5, 2.0]\n  joint_v: [0.96, 0.94]\n  own_current_ua: 240\n")
    drive = unitbench.drive_settings(load_units(), "fast", joints)
    assert drive["common_mode"] == pytest.approx(0.948)
    with pytest.raises(InputError, match="gives no joint voltage at typ"):
        unitbench.drive_settings(load_units(), "typ", joints)


def test_drive_about_vdd_takes_the_supply_of_the_point(tmp_path):
    units = load_units()
    units["drive"] = {**units["drive"], "common_mode": "vdd"}
    assert unitbench.drive_settings(units, "fast")["common_mode"] == pytest.approx(1.32)
    assert unitbench.drive_settings(units, "slow")["common_mode"] == pytest.approx(1.08)
    units["drive"]["common_mode"] = "tap"
    with pytest.raises(InputError, match="must be joint or vdd, not 'tap'"):
        unitbench.drive_settings(units, "typ")
