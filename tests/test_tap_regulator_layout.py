import shutil

import pytest
import yaml

from conftest import draw_layout
from rosctank import regulator


def draw_regulator(out, design=None):
    return draw_layout("tap_regulator.py", out, design)


@pytest.fixture
def design_copy(tmp_path):
    path = tmp_path / "tap_regulator.yaml"
    shutil.copy(regulator.REGULATOR_FILE, path)
    return path


def edit(path, change):
    data = yaml.safe_load(path.read_text())
    change(data)
    path.write_text(yaml.safe_dump(data))
    return path


@pytest.fixture(scope="module")
def drawn_regulator(tmp_path_factory):
    out = tmp_path_factory.mktemp("tap_regulator") / "tap_regulator.gds"
    result = draw_regulator(out)
    assert result.returncode == 0, result.stderr
    return out


def labels_on_pins(path):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != 25:
            continue
        pins = db.Region(top.shapes(layout.layer(info.layer, 2)))
        for shape in top.shapes(index).each():
            if shape.is_text():
                position = shape.text_trans.disp
                found[shape.text_string] = (info.layer, pins.interacting(db.Region(db.Box(position, position)
                                                                                    .enlarged(1, 1))).count() > 0)
    return top.name, found


def test_layout_labels_every_port_on_a_pin(drawn_regulator):
    name, found = labels_on_pins(drawn_regulator)
    assert name == regulator.CELL
    assert set(found) == set(regulator.PORTS)
    assert all(on_pin for _, on_pin in found.values())
    assert found["TAP"][0] == 126 and found["VDD"][0] == 8 and found["VSS"][0] == 8


def test_layout_draws_the_input_pair_as_one_row_of_four_fingers(drawn_regulator):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(drawn_regulator))
    fingers = sorted(instance.cell.pcell_parameters_by_name().get("ng") for instance in layout.top_cell().each_inst()
                     if instance.cell.pcell_parameters_by_name().get("l") == "0.5u"
                     and instance.cell.pcell_parameters_by_name().get("w") == "8u")
    assert fingers == ["4"]


def test_layout_refuses_an_unmatched_pair(tmp_path, design_copy):
    out = tmp_path / "tap_regulator.gds"
    result = draw_regulator(out, edit(design_copy, lambda data: data["devices"]["input_reference"].update(w_um=4.5)))
    assert result.returncode == 1
    assert "input_sense and input_reference are drawn as a matched pair" in result.stderr
    assert not out.exists()


def test_layout_refuses_a_bent_sense_resistor(tmp_path, design_copy):
    out = tmp_path / "tap_regulator.gds"
    result = draw_regulator(out, edit(design_copy, lambda data: data["devices"]["sense_resistor"].update(bends=1)))
    assert result.returncode == 1
    assert "takes bends = 0" in result.stderr
    assert not out.exists()


def test_layout_refuses_a_garbled_design_file(tmp_path):
    garbled = tmp_path / "tap_regulator.yaml"
    garbled.write_text("devices: {pass: {w_um: 80\n")
    result = draw_regulator(tmp_path / "tap_regulator.gds", garbled)
    assert result.returncode == 1
    assert "does not parse" in result.stderr


def test_layout_refuses_a_missing_design_file(tmp_path):
    result = draw_regulator(tmp_path / "tap_regulator.gds", tmp_path / "none.yaml")
    assert result.returncode == 1
    assert "missing" in result.stderr
