import shutil

import jinja2
import pytest
import yaml

from rosctank import design, netlist
from rosctank.errors import InputError


@pytest.fixture
def design_copy(tmp_path):
    path = tmp_path / "units.yaml"
    shutil.copy(design.UNITS_FILE, path)
    return path


def edit(path, change):
    data = yaml.safe_load(path.read_text())
    change(data)
    path.write_text(yaml.safe_dump(data, sort_keys=False))


def subckt_line(text):
    return next(line for line in text.splitlines() if line.startswith(".subckt"))


def test_ports_of_each_cell(tmp_path):
    written = {path.stem: path.read_text() for path in netlist.write_cells(tmp_path)}
    assert subckt_line(written["msb_unit"]) == ".subckt msb_unit P N BIT BIAS VSS"
    assert subckt_line(written["lsb_unit"]) == ".subckt lsb_unit P N BIT BIAS VSS"
    assert subckt_line(written["fine_unit"]) == ".subckt fine_unit P N BITN VSS"


def test_sizes_come_from_design_file(tmp_path, design_copy):
    edit(design_copy, lambda data: data["msb_unit"].update(switch_w_um=9.5))
    text = netlist.write_cells(tmp_path, design_copy)[0].read_text()
    assert "sg13_lv_nmos w=9.5u l=0.13u ng=4" in text


def test_fine_unit_gates_on_tank(tmp_path):
    text = (netlist.write_cells(tmp_path)[2]).read_text()
    devices = [line.split() for line in text.splitlines() if line.startswith("XM")]
    assert [(d[1], d[2], d[3], d[4]) for d in devices] == [("BITN", "P", "BITN", "VSS"),
                                                          ("BITN", "N", "BITN", "VSS")]


def test_no_multiplier_on_own_cells(tmp_path):
    for path in netlist.write_cells(tmp_path):
        assert " m=" not in path.read_text()


def test_missing_design_fails(tmp_path):
    with pytest.raises(InputError, match="missing"):
        netlist.write_cells(tmp_path, tmp_path / "none.yaml")


def test_garbled_design_fails(tmp_path, design_copy):
    design_copy.write_text("msb_unit: {cmim_w_um: [\n")
    with pytest.raises(InputError, match="does not parse"):
        netlist.write_cells(tmp_path, design_copy)


def test_negative_width_fails(design_copy):
    edit(design_copy, lambda data: data["lsb_unit"].update(switch_w_um=-0.3))
    with pytest.raises(InputError, match="lsb_unit.switch_w_um"):
        design.load_units(design_copy)


def test_missing_parameter_fails(design_copy):
    edit(design_copy, lambda data: data["fine_unit"].pop("device_l_um"))
    with pytest.raises(InputError, match="fine_unit.device_l_um"):
        design.load_units(design_copy)


def test_template_refuses_undefined_value():
    units = design.load_units()
    del units["msb_unit"]["resistor_bends"]
    with pytest.raises(jinja2.UndefinedError):
        netlist.render_cell("msb_unit", units)
