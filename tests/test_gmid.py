import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from rosctank import gmid
from rosctank.driven import run_ngspice
from rosctank.errors import InputError, SimulationError
from rosctank.gmid import (Sweep, check, deviations, direct, load_table, main, over_limit,
                           read_columns, simulate, sweep_tables, table_path, worst_by_corner)
from rosctank.unitbench import corner_header, own_spiceinit

CASES = Path(__file__).parent / "cases" / "gmid"
# one length on a coarse grid: 20 mV in VGS, 60 mV in VDS
SMALL = Sweep(vgs_points=67, vds_points=23, lengths_um=(0.2,))
LENGTH = 0.2
WIDTH = 64.0
POINT = (0.59, 0.63)
THERMAL_VOLTAGE = 1.380649e-23 * 300.15 / 1.602176634e-19


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gmid")
    sweep_tables(folder, jobs=2, sweep=SMALL, corners=("typ",))
    return folder


def table(folder, device):
    return load_table(device, "typ", folder, SMALL)


@pytest.mark.parametrize("device", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_lookup_matches_a_direct_operating_point(tables, tmp_path, device):
    looked = table(tables, device).at_vgs(LENGTH, *POINT)
    simulated = direct(tmp_path, device, "typ", LENGTH, *POINT, SMALL)
    for name, value in deviations(looked, simulated).items():
        assert value < 2.0, name
    assert looked["vth"] == pytest.approx(simulated["vth"], rel=0.02)


def test_gate_capacitance_equals_an_ac_drive_of_the_gate(tables, tmp_path):
    shutil.copy(CASES / "gate_ac.spice", tmp_path)
    (tmp_path / "header.spice").write_text(corner_header("typ"))
    own_spiceinit(tmp_path)
    run_ngspice(tmp_path / "gate_ac.spice", tmp_path / "gate_ac.log", {"SPICE_USERINIT_DIR": str(tmp_path)})
    measured = read_columns(tmp_path / "gate_ac.dat", ["nmos", "pmos"], 1)
    for device, name in (("sg13_lv_nmos", "nmos"), ("sg13_lv_pmos", "pmos")):
        looked = table(tables, device).at_vgs(LENGTH, *POINT)
        assert looked["cgg_f_per_um"] * WIDTH == pytest.approx(measured[name][0], rel=0.02, abs=0)


@pytest.mark.parametrize("device", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_weak_inversion_peak_against_the_thermal_voltage(tables, device):
    found = table(tables, device)
    saturated = found.vds >= 0.3
    peak = (found.data["gm"][0][:, saturated] / found.data["id"][0][:, saturated]).max()
    # slope factor between 1 and 1.6
    assert 1 / (1.6 * THERMAL_VOLTAGE) < peak < 1 / THERMAL_VOLTAGE


@pytest.mark.parametrize("device", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_magnitudes_rise_with_the_gate_drive(tables, device):
    found = table(tables, device)
    low = found.at_vgs(LENGTH, 0.5, 0.6)
    high = found.at_vgs(LENGTH, 0.9, 0.6)
    assert 0 < low["id_a_per_um"] < high["id_a_per_um"]
    assert low["gm_id"] > high["gm_id"] > 0
    assert 0.1 < high["vth"] < 0.8


@pytest.mark.parametrize("device", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_inverse_lookups_return_the_gate_voltage(tables, device):
    found = table(tables, device)
    forward = found.at_vgs(LENGTH, *POINT)
    by_ratio = found.at_gm_id(LENGTH, forward["gm_id"], POINT[1])
    by_current = found.at_current(LENGTH, forward["id_a_per_um"], POINT[1])
    assert by_ratio["vgs"] == pytest.approx(POINT[0], abs=1e-6)
    assert by_current["vgs"] == pytest.approx(POINT[0], abs=1e-6)
    assert by_ratio["gm_id"] == pytest.approx(forward["gm_id"], rel=1e-6)


def test_gm_id_just_past_the_peak_and_the_least(tables):
    found = table(tables, "sg13_lv_nmos")
    vds = POINT[1]
    ratio = found.line(0, "gm", vds) / found.line(0, "id", vds)
    peak, least = ratio.max(), ratio[-1]
    assert found.at_gm_id(LENGTH, peak, vds)["vgs"] == pytest.approx(found.vgs[np.argmax(ratio)])
    assert found.at_gm_id(LENGTH, least, vds)["vgs"] == pytest.approx(found.vgs[-1])
    with pytest.raises(InputError, match="above the table's peak"):
        found.at_gm_id(LENGTH, peak * (1 + 1e-9), vds)
    with pytest.raises(InputError, match="below the table's least"):
        found.at_gm_id(LENGTH, least * (1 - 1e-9), vds)


def test_gm_id_takes_the_branch_above_the_peak(tables):
    found = table(tables, "sg13_lv_nmos")
    vds = POINT[1]
    ratio = found.line(0, "gm", vds) / found.line(0, "id", vds)
    peak = int(np.argmax(ratio))
    # a value that the rising part below the peak holds as well
    target = 0.5 * (ratio[0] + ratio[peak])
    assert ratio[0] < target < ratio[peak]
    assert found.at_gm_id(LENGTH, target, vds)["vgs"] > found.vgs[peak]


def test_current_just_past_the_range(tables):
    found = table(tables, "sg13_lv_pmos")
    vds = POINT[1]
    current = found.line(0, "id", vds)
    assert found.at_current(LENGTH, current[-1], vds)["vgs"] == pytest.approx(found.vgs[-1])
    with pytest.raises(InputError, match="outside"):
        found.at_current(LENGTH, current[-1] * (1 + 1e-9), vds)
    with pytest.raises(InputError, match="outside"):
        found.at_current(LENGTH, current[0] * (1 - 1e-9), vds)


def test_no_gm_id_or_current_at_zero_drain_voltage(tables):
    found = table(tables, "sg13_lv_nmos")
    assert math.isnan(found.at_vgs(LENGTH, 0.9, 0.0)["gm_id"])
    assert found.at_vgs(LENGTH, 0.9, 0.0)["gds_s_per_um"] > 0
    with pytest.raises(InputError, match="not positive"):
        found.at_gm_id(LENGTH, 10.0, 0.0)
    with pytest.raises(InputError, match="does not rise"):
        found.at_current(LENGTH, 1e-6, 0.0)


def test_point_outside_the_grid(tables):
    found = table(tables, "sg13_lv_pmos")
    assert found.at_vgs(LENGTH, 1.32, 1.32)["vgs"] == pytest.approx(1.32)
    with pytest.raises(InputError, match="VSG = 1.33 V lies outside"):
        found.at_vgs(LENGTH, 1.33, 0.6)
    with pytest.raises(InputError, match="VSD = -0.01 V lies outside"):
        found.at_vgs(LENGTH, 0.6, -0.01)
    with pytest.raises(InputError, match="must be finite"):
        found.at_vgs(LENGTH, math.nan, 0.6)
    with pytest.raises(InputError, match="must be a number"):
        found.at_vgs(LENGTH, "high", 0.6)


def test_length_that_was_not_swept(tables):
    found = table(tables, "sg13_lv_nmos")
    with pytest.raises(InputError, match="L = 0.13 um was not swept"):
        found.at_vgs(0.13, 0.6, 0.6)
    with pytest.raises(InputError, match="not swept"):
        found.at_gm_id(0.5, 10.0, 0.6)


def test_record_holds_the_corner_and_the_kit(tables):
    record = table(tables, "sg13_lv_nmos").record
    assert record["operating_point"] == {"process": "tt", "vdd": 1.2, "temp": 27, "res": "typ", "cap": "typ"}
    assert record["sweep"]["lengths_um"] == [LENGTH]
    assert any(path.endswith("cornerMOSlv.lib") for path in record["kit"])
    assert any(path.endswith("psp103.osdi") for path in record["kit"])


def test_missing_table(tmp_path):
    with pytest.raises(InputError, match="missing; run `make gmid`"):
        load_table("sg13_lv_nmos", "typ", tmp_path, SMALL)


def test_unknown_device_or_corner(tables):
    with pytest.raises(InputError, match="device 'nokit_nmos'"):
        load_table("nokit_nmos", "typ", tables, SMALL)
    with pytest.raises(InputError, match="corner 'hot'"):
        load_table("sg13_lv_nmos", "hot", tables, SMALL)


def rewrite(source: Path, target: Path, change) -> None:
    with np.load(source, allow_pickle=False) as archive:
        arrays = {name: np.array(archive[name]) for name in archive.files}
    record = json.loads(str(arrays["record"]))
    change(arrays, record)
    arrays["record"] = np.array(json.dumps(record))
    np.savez_compressed(target, **arrays)


def copied(tables, tmp_path, change) -> Path:
    rewrite(table_path("sg13_lv_nmos", "typ", tables), table_path("sg13_lv_nmos", "typ", tmp_path), change)
    return tmp_path


def test_stale_kit_record(tables, tmp_path):
    def other_kit(arrays, record):
        first = sorted(record["kit"])[0]
        record["kit"][first] = "0" * 64
    folder = copied(tables, tmp_path, other_kit)
    with pytest.raises(InputError, match=r"stale, record\.kit\..* differs.*make gmid"):
        load_table("sg13_lv_nmos", "typ", folder, SMALL)


def test_stale_corner_record(tables, tmp_path):
    def warmer(arrays, record):
        record["operating_point"]["temp"] = 28
    folder = copied(tables, tmp_path, warmer)
    with pytest.raises(InputError, match=r"stale, record\.operating_point\.temp"):
        load_table("sg13_lv_nmos", "typ", folder, SMALL)


def test_stale_sweep_settings(tables):
    other = Sweep(vgs_points=67, vds_points=23, lengths_um=(0.2, 0.5))
    with pytest.raises(InputError, match=r"stale, record\.sweep\.lengths_um"):
        load_table("sg13_lv_nmos", "typ", tables, other)


def test_unchanged_rewrite_still_loads(tables, tmp_path):
    folder = copied(tables, tmp_path, lambda arrays, record: None)
    assert load_table("sg13_lv_nmos", "typ", folder, SMALL).at_vgs(LENGTH, *POINT)["id_a_per_um"] > 0


@pytest.mark.parametrize("damage", ["junk", "truncated", "no_gds", "short_grid", "not_finite", "bad_record"])
def test_garbled_table(tables, tmp_path, damage):
    source = table_path("sg13_lv_nmos", "typ", tables)
    target = table_path("sg13_lv_nmos", "typ", tmp_path)
    if damage == "junk":
        target.write_bytes(b"not a numpy archive\n")
    elif damage == "truncated":
        target.write_bytes(source.read_bytes()[: source.stat().st_size // 2])
    elif damage == "bad_record":
        with np.load(source, allow_pickle=False) as archive:
            arrays = {name: np.array(archive[name]) for name in archive.files}
        arrays["record"] = np.array("{not json")
        np.savez_compressed(target, **arrays)
    else:
        def spoil(arrays, record):
            if damage == "no_gds":
                del arrays["gds"]
            elif damage == "short_grid":
                arrays["gm"] = arrays["gm"][:, :-1, :]
            else:
                arrays["cgg"][0, 3, 3] = np.nan
        rewrite(source, target, spoil)
    with pytest.raises(InputError, match="garbled.*make gmid"):
        load_table("sg13_lv_nmos", "typ", tmp_path, SMALL)


def test_missing_kit_file(tables, monkeypatch, tmp_path):
    monkeypatch.setattr(gmid, "KIT_FILES", gmid.KIT_FILES + (tmp_path / "nokit.lib",))
    with pytest.raises(InputError, match="nokit.lib is missing"):
        load_table("sg13_lv_nmos", "typ", tables, SMALL)


def test_run_of_a_wrong_kit_device_fails(tmp_path):
    with pytest.raises(SimulationError, match="unknown subckt"):
        simulate(tmp_path, "nokit_nmos", "n", "typ", LENGTH, SMALL)


def test_data_file_checks(tmp_path):
    names = ["gate", "drain", "id"]
    data = tmp_path / "op.dat"
    with pytest.raises(SimulationError, match="no data file"):
        read_columns(data, names, 1)
    data.write_text(" g gate drain\n 0.1 0.1 0.2\n")
    with pytest.raises(SimulationError, match="lacks the columns id"):
        read_columns(data, names, 1)
    data.write_text(" g gate drain id\n 0.1 0.1 0.2 nan_x\n")
    with pytest.raises(InputError, match="not numbers"):
        read_columns(data, names, 1)
    data.write_text(" g gate drain id\n 0.1 0.1 0.2 1e-6\n")
    with pytest.raises(SimulationError, match="holds 1 rows where the run asked for 2"):
        read_columns(data, names, 2)
    data.write_text(" g gate drain id\n 0.1 0.1 0.2 nan\n")
    with pytest.raises(SimulationError, match="not finite"):
        read_columns(data, names, 1)
    data.write_text(" g gate drain id\n 0.1 0.1 0.2 1e-6\n")
    assert read_columns(data, names, 1)["id"][0] == 1e-6


def test_worst_by_corner_in_both_orders():
    first = {("typ", "a"): 0.3, ("typ", "b"): 1.1, ("slow", "a"): 0.7}
    second = {("typ", "b"): 1.1, ("typ", "a"): 0.3, ("slow", "a"): 0.7}
    assert worst_by_corner(first) == worst_by_corner(second) == {"typ": 1.1, "slow": 0.7}


def test_limit_of_the_check():
    assert over_limit({("typ", "sg13_lv_nmos_id"): 2.0}) == []
    assert over_limit({("typ", "sg13_lv_nmos_id"): 2.001}) == [
        "sg13_lv_nmos_id at typ deviates by 2 %, above 2 %"]
    assert over_limit({("typ", "sg13_lv_nmos_id"): math.nan})


def test_deviation_of_a_zero_reference():
    with pytest.raises(InputError, match="no deviation"):
        deviations({"id_a_per_um": 1.0}, {"id_a_per_um": 0.0}, ("id",))


def test_check_on_the_small_table(tables):
    figures = check(tables, jobs=2, sweep=SMALL, corners=("typ",))
    assert len(figures) == 20
    assert max(figures.values()) < 2.0


def test_check_without_tables_exits_2(tmp_path, capsys):
    assert main(["check", "--tables", str(tmp_path), "--jobs", "2"]) == 2
    assert "make gmid" in capsys.readouterr().err


def test_sweep_with_no_workers_exits_2(tmp_path):
    assert main(["sweep", "--jobs", "0", "--out", str(tmp_path)]) == 2


def test_failed_sweep_exits_3(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(gmid, "DEVICES", {"nokit_nmos": "n"})
    monkeypatch.setattr(gmid, "CORNERS", ("typ",))
    monkeypatch.setattr(gmid, "SWEEP", SMALL)
    assert main(["sweep", "--jobs", "2", "--out", str(tmp_path)]) == 3
    assert "unknown subckt" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.npz"))


def test_currents_of_arrays(tables):
    found = table(tables, "sg13_lv_nmos")
    gates, drains = np.array([0.45, 0.6, 0.9]), np.array([0.3, 0.05, 0.7])
    looked = found.currents(LENGTH, gates, drains)
    for gate, drain, value in zip(gates, drains, looked):
        assert value == pytest.approx(found.at_vgs(LENGTH, gate, drain)["id_a_per_um"], rel=1e-9)
    # a reversed or turned-off device reads at zero, a gate above the grid at its top
    assert found.currents(LENGTH, [0.9], [-0.2])[0] == pytest.approx(0.0, abs=1e-12)
    assert found.currents(LENGTH, [-0.3], [0.6])[0] == pytest.approx(found.at_vgs(LENGTH, 0.0, 0.6)["id_a_per_um"])
    assert found.currents(LENGTH, [1.5], [0.6])[0] == pytest.approx(found.at_vgs(LENGTH, 1.32, 0.6)["id_a_per_um"])
    with pytest.raises(InputError, match="not finite"):
        found.currents(LENGTH, [np.nan], [0.6])
    with pytest.raises(InputError, match="was not swept"):
        found.currents(0.3, [0.6], [0.6])
