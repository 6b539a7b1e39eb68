import shutil

import pytest
import yaml

from rosctank import spec
from rosctank.errors import InputError


@pytest.fixture
def spec_copy(tmp_path):
    path = tmp_path / "spec.yaml"
    shutil.copy(spec.SPEC_FILE, path)
    return path


def edit(path, change):
    data = yaml.safe_load(path.read_text())
    change(data)
    path.write_text(yaml.safe_dump(data, sort_keys=False))


def row(data, name):
    return next(entry for entry in data["rows"] if entry["name"] == name)


def test_spec_equals_limits():
    assert spec.differences(spec.load_spec(), spec.load_limits()) == []


def test_limit_just_past_fails(spec_copy):
    edit(spec_copy, lambda data: row(data, "core_current").update(max=2.001))
    found = spec.differences(spec.load_spec(spec_copy), spec.load_limits())
    assert found == ["row core_current: max is 2.001 in spec.yaml and 2.0 in the limits file"]


def test_lower_limit_just_past_fails(spec_copy):
    edit(spec_copy, lambda data: row(data, "swing").update(min=0.599))
    assert len(spec.differences(spec.load_spec(spec_copy), spec.load_limits())) == 1


def test_missing_row_fails(spec_copy):
    edit(spec_copy, lambda data: data["rows"].remove(row(data, "fine_step_max")))
    found = spec.differences(spec.load_spec(spec_copy), spec.load_limits())
    assert found == ["row fine_step_max is in the limits file but not in spec.yaml"]


def test_extra_row_fails(spec_copy):
    edit(spec_copy, lambda data: data["rows"].append({"name": "extra", "figure": "osc.x", "max": 1}))
    assert spec.differences(spec.load_spec(spec_copy), spec.load_limits()) == [
        "row extra is in spec.yaml but not in the limits file"]


def test_stretch_flag_fails(spec_copy):
    edit(spec_copy, lambda data: row(data, "fine_lsb_stretch").pop("stretch"))
    assert len(spec.differences(spec.load_spec(spec_copy), spec.load_limits())) == 1


def test_row_corners_and_samples_compared(spec_copy):
    def change(data):
        row(data, "pn_1mhz").pop("corners")
        row(data, "fine_step_min").update(samples=29)
    edit(spec_copy, change)
    assert len(spec.differences(spec.load_spec(spec_copy), spec.load_limits())) == 2


def test_corner_change_fails(spec_copy):
    def change(data):
        data["corners"][1]["vdd"] = 1.0799
        data["corners"][2]["temp"] = -39
    edit(spec_copy, change)
    found = spec.differences(spec.load_spec(spec_copy), spec.load_limits())
    assert found == ["corner fast: temp is -39 in spec.yaml and -40 in the limits file",
                     "corner slow: vdd is 1.0799 in spec.yaml and 1.08 in the limits file"]


def test_missing_spec_fails(tmp_path):
    with pytest.raises(InputError, match="missing"):
        spec.load_spec(tmp_path / "spec.yaml")


def test_garbled_spec_fails(spec_copy):
    spec_copy.write_text("rows: [name: {\n")
    with pytest.raises(InputError, match="does not parse"):
        spec.load_spec(spec_copy)


def test_row_without_bound_fails(spec_copy):
    edit(spec_copy, lambda data: [row(data, "swing").pop("min")])
    with pytest.raises(InputError, match="neither min nor max"):
        spec.load_spec(spec_copy)


def test_bad_seed_fails(spec_copy):
    edit(spec_copy, lambda data: data["seeds"].update(montecarlo="one"))
    with pytest.raises(InputError, match="seed montecarlo"):
        spec.load_spec(spec_copy)


def test_garbled_limits_fail(tmp_path):
    path = tmp_path / "dco.limits.toml"
    path.write_text("[[spec]\nname = \n")
    with pytest.raises(InputError, match="does not parse"):
        spec.load_limits(path)


def test_command_exit_codes(spec_copy, tmp_path):
    assert spec.main(["--spec", str(spec_copy)]) == 0
    edit(spec_copy, lambda data: row(data, "startup").update(max=101))
    assert spec.main(["--spec", str(spec_copy)]) == 1
    assert spec.main(["--spec", str(tmp_path / "none.yaml")]) == 2


def test_crossing_is_an_operating_point():
    loaded = spec.load_spec()
    assert spec.operating_point(loaded, "slow_cold") == {
        "name": "slow_cold", "process": "ss", "vdd": 1.08, "temp": -40, "res": "wcs", "cap": "wcs"}
    assert spec.operating_point(loaded, "fast")["temp"] == -40


def test_unknown_operating_point_fails():
    with pytest.raises(InputError, match="neither a corner nor a crossing"):
        spec.operating_point(spec.load_spec(), "hot")


def test_crossing_named_as_a_corner_fails(spec_copy):
    edit(spec_copy, lambda data: data["crossings"][0].update(name="slow"))
    with pytest.raises(InputError, match="both as a corner and as a crossing"):
        spec.load_spec(spec_copy)


def test_crossing_without_supply_fails(spec_copy):
    edit(spec_copy, lambda data: data["crossings"][1].pop("vdd"))
    with pytest.raises(InputError, match="crossing fast_hot_low .* has no vdd"):
        spec.load_spec(spec_copy)


def test_crossings_are_not_compared_with_the_limits(spec_copy):
    edit(spec_copy, lambda data: data["crossings"][0].update(temp=-41))
    assert spec.differences(spec.load_spec(spec_copy), spec.load_limits()) == []
