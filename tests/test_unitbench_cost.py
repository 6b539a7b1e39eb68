from pathlib import Path

import pytest

from rosctank import unitcost
from rosctank.errors import InputError

CASES = Path(__file__).parent / "cases" / "units"


def test_census_of_a_switched_unit():
    assert unitcost.census(CASES / "census.spice", "switched_case") == {
        "psp": 2, "cmim": 2, "rppd": 2, "parasitic": 3}


def test_census_of_a_pair():
    assert unitcost.census(CASES / "census.spice", "pair_case") == {
        "psp": 2, "cmim": 0, "rppd": 0, "parasitic": 1}


def test_census_refuses_an_unknown_element():
    with pytest.raises(InputError, match="element L0 of stray_case"):
        unitcost.census(CASES / "census.spice", "stray_case")


def test_census_missing_cell_and_file(tmp_path):
    with pytest.raises(InputError, match="no subcircuit msb_unit"):
        unitcost.census(CASES / "census.spice", "msb_unit")
    with pytest.raises(InputError, match="is missing"):
        unitcost.census(tmp_path / "msb_unit.spice", "msb_unit")


def test_array_holds_the_core_device_count():
    cells = {"msb_unit": {"psp": 4, "cmim": 2, "rppd": 2, "parasitic": 33},
             "lsb_unit": {"psp": 1, "cmim": 2, "rppd": 2, "parasitic": 32},
             "fine_unit": {"psp": 2, "cmim": 0, "rppd": 0, "parasitic": 6}}
    counts = unitcost.unit_counts(cells)
    assert counts == {"msb_unit": 32, "lsb_unit": 32, "fine_unit": 220}
    total = unitcost.array_census(cells, counts)
    assert total == {"psp": 600, "cmim": 128, "rppd": 128, "parasitic": 3400}


def test_array_without_a_fine_device():
    cells = {"msb_unit": {"psp": 1}, "lsb_unit": {"psp": 1}, "fine_unit": {"psp": 0}}
    with pytest.raises(InputError, match="fine unit holds no PSP device"):
        unitcost.unit_counts(cells)


def test_half_of_each_kind_is_on():
    lines = unitcost.instances({"msb_unit": 3, "lsb_unit": 0, "fine_unit": 2})
    assert lines == ["Xmsb_unit0 P N BIT_MSB_ON BIAS_MSB_ON 0 msb_unit",
                     "Xmsb_unit1 P N BIT_MSB_ON BIAS_MSB_ON 0 msb_unit",
                     "Xmsb_unit2 P N BIT_MSB_OFF BIAS_MSB_OFF 0 msb_unit",
                     "Xfine_unit0 P N BITN_ON 0 fine_unit",
                     "Xfine_unit1 P N BITN_OFF 0 fine_unit"]


def test_array_controls_follow_the_unit_states():
    nets = unitcost.array_controls({"off_bias_fraction_of_vdd": 0.5})
    assert nets["BIT_MSB_ON"] == "vdd" and nets["BIAS_MSB_ON"] == "0"
    assert nets["BIT_LSB_OFF"] == "0" and nets["BIAS_LSB_OFF"] == "vdd*0.5"
    assert nets["BITN_ON"] == "0" and nets["BITN_OFF"] == "vdd"
