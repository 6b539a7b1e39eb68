import json

import pytest

from rosctank import unitreport
from rosctank.errors import InputError
from rosctank.spec import load_spec


def figures(step=1.0, on_stress=1.2, off_stress=0.8):
    return {"c_on_ff": 2.0 + step, "c_off_ff": 2.0, "step_ff": step, "step_mhz": 3.25 * step,
            "g_on_us": 1.0, "g_off_us": 2.0, "vstress_on_v": on_stress, "vstress_off_v": off_stress}


def write_run(folder, cell, corner, values, seed=""):
    path = folder / cell / corner / "figures.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"cell": cell, "corner": corner, "seed": seed, "figures": values}))
    return path


def full_set(folder, points, steps=None):
    for cell in unitreport.CELLS:
        for point in points:
            write_run(folder, cell, point, figures((steps or {}).get(cell, 1.0)))
    return folder


def test_reads_every_cell_and_corner(tmp_path):
    runs = unitreport.read_runs(full_set(tmp_path, unitreport.CORNERS), unitreport.CORNERS)
    assert len(runs) == 9
    assert runs[("lsb_unit", "slow")]["step_ff"] == 1.0


def test_missing_folder_fails(tmp_path):
    with pytest.raises(InputError, match="is missing"):
        unitreport.read_runs(tmp_path / "none", unitreport.CORNERS)


def test_missing_run_fails(tmp_path):
    full_set(tmp_path, unitreport.CORNERS)
    (tmp_path / "fine_unit" / "fast" / "figures.json").unlink()
    with pytest.raises(InputError, match="no run of fine_unit at fast"):
        unitreport.read_runs(tmp_path, unitreport.CORNERS)


def test_garbled_record_fails(tmp_path):
    full_set(tmp_path, unitreport.CORNERS)
    (tmp_path / "msb_unit" / "typ" / "figures.json").write_text("{\"cell\": ")
    with pytest.raises(InputError, match="does not parse"):
        unitreport.read_runs(tmp_path, unitreport.CORNERS)


@pytest.mark.parametrize("text", ["[]", "3.0", '{"cell": "msb_unit", "corner": "typ", "figures": "none"}'])
def test_record_that_is_no_table_fails(tmp_path, text):
    full_set(tmp_path, unitreport.CORNERS)
    (tmp_path / "msb_unit" / "typ" / "figures.json").write_text(text)
    with pytest.raises(InputError, match="holds no record of a unit bench"):
        unitreport.read_runs(tmp_path, unitreport.CORNERS)


def test_runs_of_one_cell(tmp_path):
    for point in unitreport.CORNERS:
        write_run(tmp_path, "msb_unit", point, figures(9.3))
    runs = unitreport.read_runs(tmp_path, unitreport.CORNERS, ("msb_unit",))
    assert sorted(runs) == sorted(("msb_unit", point) for point in unitreport.CORNERS)
    with pytest.raises(InputError, match="no run of lsb_unit at typ"):
        unitreport.read_runs(tmp_path, unitreport.CORNERS)


def test_record_without_a_figure_fails(tmp_path):
    full_set(tmp_path, unitreport.CORNERS)
    values = figures()
    del values["g_off_us"]
    write_run(tmp_path, "msb_unit", "typ", values)
    with pytest.raises(InputError, match="no figure g_off_us"):
        unitreport.read_runs(tmp_path, unitreport.CORNERS)


def test_mismatch_sample_is_refused(tmp_path):
    full_set(tmp_path, unitreport.CORNERS)
    write_run(tmp_path, "msb_unit", "typ", figures(), seed="4")
    with pytest.raises(InputError, match="mismatch sample"):
        unitreport.read_runs(tmp_path, unitreport.CORNERS)


def test_run_found_twice_fails(tmp_path):
    full_set(tmp_path, unitreport.CORNERS)
    write_run(tmp_path / "again", "msb_unit", "typ", figures())
    with pytest.raises(InputError, match="msb_unit at typ twice"):
        unitreport.read_runs(tmp_path, unitreport.CORNERS)


def test_span_ratio_by_hand(tmp_path):
    runs = unitreport.read_runs(full_set(tmp_path, unitreport.CORNERS, {"msb_unit": 9.3, "lsb_unit": 0.37}),
                                unitreport.CORNERS)
    assert unitreport.cover_estimate(runs, "typ") == pytest.approx(31 * 0.37 / 9.3)


def test_span_ratio_refuses_a_negative_step(tmp_path):
    runs = unitreport.read_runs(full_set(tmp_path, unitreport.CORNERS, {"lsb_unit": -0.37}), unitreport.CORNERS)
    with pytest.raises(InputError, match="not positive"):
        unitreport.cover_estimate(runs, "fast")


@pytest.mark.parametrize("on, off", [(1.3, 0.7), (0.7, 1.3)])
def test_crossing_table_takes_the_greater_stress(tmp_path, on, off):
    crossings = tuple(load_spec()["crossings"])
    full_set(tmp_path, crossings)
    write_run(tmp_path, "fine_unit", crossings[0], figures(on_stress=on, off_stress=off))
    lines = unitreport.crossing_table(unitreport.read_runs(tmp_path, crossings), crossings)
    row = lines.index("   * - fine_unit")
    assert lines[row + 1:row + 7][-1] == "     - 1.3"
