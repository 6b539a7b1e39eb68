import re
import shutil
from collections import Counter

import klayout.db as db
import pytest
import yaml

from conftest import draw_layout
from rosctank import clockbuffer

KINDS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd", "cap_cmim": "cmim"}
KEYS = {"nmos": ("w", "l", "ng"), "pmos": ("w", "l", "ng"), "rppd": ("w", "l", "b"), "cmim": ("w", "l")}


def draw_buffer(out, design=None):
    return draw_layout("clock_buffer.py", out, design)


@pytest.fixture
def design_copy(tmp_path):
    path = tmp_path / "clock_buffer.yaml"
    shutil.copy(clockbuffer.BUFFER_FILE, path)
    return path


def edit(path, change):
    data = yaml.safe_load(path.read_text())
    change(data)
    path.write_text(yaml.safe_dump(data))
    return path


@pytest.fixture(scope="module")
def drawn_buffer(tmp_path_factory):
    out = tmp_path_factory.mktemp("clock_buffer") / "clock_buffer.gds"
    result = draw_buffer(out)
    assert result.returncode == 0, result.stderr
    layout = db.Layout()
    layout.read(str(out))
    return layout


def size(text):
    return round(float(str(text).rstrip("u")), 6)


def schematic_devices():
    deck = clockbuffer.render(clockbuffer.load_design())
    found = Counter()
    for line in deck.splitlines():
        if not line.startswith("X"):
            continue
        words = line.split()
        kind = KINDS[next(word for word in words if word in KINDS)]
        params = dict(re.findall(r"(\w+)=(\S+)", line))
        found[(kind, *(size(params.get(key, "1")) for key in KEYS[kind]))] += 1
    return found


def layout_devices(layout):
    found = Counter()
    for instance in layout.top_cell().each_inst():
        params = instance.cell.pcell_parameters_by_name()
        kind = instance.cell.name.split("$")[0]
        if kind in KEYS:
            found[(kind, *(size(params[key]) for key in KEYS[kind]))] += 1
    return found


def labels_on_pins(layout):
    top = layout.top_cell()
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != 25:
            continue
        pins = db.Region(top.shapes(layout.layer(info.layer, 2)))
        for shape in top.shapes(index).each():
            if shape.is_text():
                spot = db.Region(db.Box(shape.text_trans.disp, shape.text_trans.disp).enlarged(1, 1))
                found[shape.text_string] = (info.layer, shape.text_trans.disp.x, pins.interacting(spot).count() > 0)
    return found


def test_layout_labels_every_port_on_a_pin(drawn_buffer):
    found = labels_on_pins(drawn_buffer)
    assert drawn_buffer.top_cell().name == clockbuffer.CELL
    assert set(found) == set(clockbuffer.PORTS)
    assert all(on_pin for *_, on_pin in found.values())
    assert {name: layer for name, (layer, *_) in found.items()} == {"IN": 67, "CK": 30, "VDDB": 8, "VSS": 8}


def test_layout_draws_the_devices_of_the_schematic(drawn_buffer):
    drawn, wanted = layout_devices(drawn_buffer), schematic_devices()
    assert drawn == wanted
    kinds = Counter()
    for (kind, *_), count in drawn.items():
        kinds[kind] += count
    assert kinds == {"nmos": 4, "pmos": 5, "rppd": 21, "cmim": 17}


def test_layout_runs_from_in_to_ck(drawn_buffer):
    found = labels_on_pins(drawn_buffer)
    nmos = [instance.bbox().center().x for instance in drawn_buffer.top_cell().each_inst()
            if instance.cell.name.startswith("nmos")]
    assert found["IN"][1] < min(nmos) and max(nmos) < found["CK"][1]


def test_layout_refuses_a_missing_output_path():
    result = draw_buffer("")
    assert result.returncode == 1
    assert result.stderr.strip() == "layout/clock_buffer.py: no output file given (-rd out=PATH)"


def test_layout_refuses_a_garbled_design_file(tmp_path):
    garbled = tmp_path / "clock_buffer.yaml"
    garbled.write_text("stages: [{nmos_w_um: 3\n")
    result = draw_buffer(tmp_path / "clock_buffer.gds", garbled)
    assert result.returncode == 1
    assert result.stderr.startswith("layout/clock_buffer.py: design file")
    assert "does not parse" in result.stderr
    assert not (tmp_path / "clock_buffer.gds").exists()


def test_layout_refuses_a_resistor_with_its_ends_apart(tmp_path, design_copy):
    out = tmp_path / "clock_buffer.gds"
    result = draw_buffer(out, edit(design_copy, lambda data: data["feedback"].update(gate_bends=2)))
    assert result.returncode == 1
    assert "feedback.gate_bends of 2 puts the ends of the NMOS gate resistor on opposite sides" in result.stderr
    assert not out.exists()


def test_layout_refuses_a_bent_bias_resistor(tmp_path, design_copy):
    out = tmp_path / "clock_buffer.gds"
    result = draw_buffer(out, edit(design_copy, lambda data: data["bias"].update(resistor_bends=1)))
    assert result.returncode == 1
    assert "bias.resistor_bends of 1 puts both ends of the bias resistor on one side" in result.stderr
    assert not out.exists()
