import re

import klayout.db as db
import pytest
import yaml

from conftest import draw_layout
from rosctank import dcocore, gmcell
from rosctank.errors import InputError
from rosctank.gmcell import CELL, PORTS, load_cell, write_schematic

KIT_DEVICES = {"sg13_lv_nmos", "rppd", "cap_cmim"}
METAL_LAYERS = {8, 10, 30, 50, 67, 126, 134}
TEXT_TYPE = 25


def core_copy(tmp_path, change):
    data = yaml.safe_load(gmcell.CORE_FILE.read_text())
    change(data)
    path = tmp_path / "dco_core.yaml"
    path.write_text(yaml.safe_dump(data))
    return path


def instances(text, cell):
    body = text.split(f".subckt {cell}", 1)[1].split(".ends", 1)[0].splitlines()[1:]
    return {line.split()[0]: line.split() for line in body if line.strip() and not line.startswith("*")}


def sizes(tokens):
    found = {}
    for token in tokens:
        if "=" in token:
            key, value = token.split("=")
            found[key] = float(value.rstrip("u"))
    return found


def test_schematic_ports_and_kit_devices(tmp_path):
    text = write_schematic(tmp_path).read_text()
    assert re.search(r"^\.subckt gm_cell OUTP OUTN IBIAS VSS$", text, re.MULTILINE)
    found = instances(text, CELL)
    assert set(found) == {"XDIODE", "XFILTER_R", "XFILTER_C", "XTAIL", "XPAIR_P", "XPAIR_N"}
    for tokens in found.values():
        model = [token for token in tokens if "=" not in token][-1]
        assert model in KIT_DEVICES
        assert not any(token.lower().startswith("m=") for token in tokens)


def test_schematic_equals_the_core_in_every_device(tmp_path):
    cell = instances(write_schematic(tmp_path).read_text(), CELL)
    core = instances(dcocore.render(), "dco_core")
    for name, tokens in cell.items():
        nodes = [token for token in tokens if "=" not in token]
        core_nodes = [token for token in core[name] if "=" not in token]
        assert nodes == core_nodes, name
        assert sizes(tokens) == sizes(core[name]), name


def test_cross_pair_wiring(tmp_path):
    found = instances(write_schematic(tmp_path).read_text(), CELL)
    assert found["XPAIR_P"][1:4] == ["OUTP", "OUTN", "TAIL"]
    assert found["XPAIR_N"][1:4] == ["OUTN", "OUTP", "TAIL"]
    assert found["XTAIL"][1:4] == ["TAIL", "TAIL_GATE", "VSS"]


def test_missing_design_file(tmp_path):
    with pytest.raises(InputError, match="is missing"):
        load_cell(tmp_path / "nothing.yaml")


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("pair"), "no pair entry"),
    (lambda data: data["tail"].pop("copies"), "tail.copies is not a number"),
    (lambda data: data["pair"].update(w_um="64 um"), "pair.w_um is not a number"),
    (lambda data: data["pair"].update(l_um=0), "must be positive"),
    (lambda data: data["pair"].update(fingers=15.5), "whole number"),
    (lambda data: data["tail"].update(copies=0), "whole number of at least 1"),
    (lambda data: data["filter"].update(resistor_bends=-1), "whole number of at least 0"),
    (lambda data: data["filter"].update(cap_w_um=True), "not a number"),
])
def test_garbled_design_fails(tmp_path, change, message):
    with pytest.raises(InputError, match=message):
        load_cell(core_copy(tmp_path, change))


def test_unparsed_design_fails(tmp_path):
    path = tmp_path / "dco_core.yaml"
    path.write_text("pair: [w_um: 64\n")
    with pytest.raises(InputError, match="does not parse"):
        load_cell(path)


def test_main_reports_a_bad_file(tmp_path, capsys):
    assert gmcell.main(["--out", str(tmp_path), "--design", str(tmp_path / "absent.yaml")]) == 2
    assert "is missing" in capsys.readouterr().err


@pytest.fixture(scope="module")
def drawn_cell(tmp_path_factory):
    out = tmp_path_factory.mktemp("gm_cell") / "gm_cell.gds"
    result = draw_layout("gm_cell.py", out)
    assert result.returncode == 0, result.stderr
    layout = db.Layout()
    layout.read(str(out))
    return layout


def labels_of(layout):
    top = layout.top_cell()
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer in METAL_LAYERS and info.datatype == TEXT_TYPE:
            for shape in top.shapes(index).each():
                if shape.is_text():
                    found[shape.text_string] = (info.layer, shape.text_pos.y)
    return top.name, found


def test_layout_labels_every_port(drawn_cell):
    name, found = labels_of(drawn_cell)
    assert name == CELL
    assert set(found) == set(PORTS)


def test_drains_leave_at_the_top(drawn_cell):
    _, found = labels_of(drawn_cell)
    top = drawn_cell.top_cell()
    devices = [instance.bbox() for instance in top.each_inst() if instance.cell.name.startswith("nmos")]
    assert devices
    for port in ("OUTP", "OUTN"):
        layer, y = found[port]
        assert layer == 126
        assert y > max(box.top for box in devices)
    assert found["OUTP"][1] == found["OUTN"][1]


def test_pair_row_holds_both_sides_and_two_dummies(drawn_cell):
    pair = load_cell()["pair"]
    rows = [instance.cell for instance in drawn_cell.top_cell().each_inst()
            if instance.cell.name.startswith("nmos") and instance.cell.pcell_parameters_by_name()["l"] == "0.13u"]
    assert len(rows) == 1
    assert rows[0].pcell_parameters_by_name()["ng"] == str(2 * pair["fingers"] + 2)


def test_tail_and_diode_lie_between_dummies(drawn_cell):
    tail = load_cell()["tail"]
    counts = sorted(int(instance.cell.pcell_parameters_by_name()["ng"]) for instance in drawn_cell.top_cell().each_inst()
                    if instance.cell.name.startswith("nmos")
                    and instance.cell.pcell_parameters_by_name()["l"] == f"{tail['diode_l_um']:g}u")
    assert counts == [3, tail["copies"] + 2]


def test_layout_refuses_fingers_that_break_the_centroid(tmp_path):
    path = core_copy(tmp_path, lambda data: data["pair"].update(fingers=18, w_um=72.0))
    result = draw_layout("gm_cell.py", tmp_path / "gm_cell.gds", path)
    assert result.returncode == 1
    assert "does not fill whole PNNP groups" in result.stderr
    assert not (tmp_path / "gm_cell.gds").exists()


def test_layout_refuses_an_even_number_of_bends(tmp_path):
    path = core_copy(tmp_path, lambda data: data["filter"].update(resistor_bends=6))
    result = draw_layout("gm_cell.py", tmp_path / "gm_cell.gds", path)
    assert result.returncode == 1
    assert "odd number of bends" in result.stderr


def test_layout_refuses_a_missing_design_file(tmp_path):
    missing = tmp_path / "absent.yaml"
    result = draw_layout("gm_cell.py", tmp_path / "gm_cell.gds", missing)
    assert result.returncode == 1
    assert str(missing) in result.stderr


def filter_ends_apart(layout):
    top = layout.top_cell()
    resistor = next(inst for inst in top.each_inst() if inst.cell.name.startswith("rppd"))
    ends = db.Region(resistor.cell.begin_shapes_rec(layout.layer(8, 0))).transformed(resistor.trans)
    metal2 = db.Region(top.begin_shapes_rec(layout.layer(10, 0))).merged()
    touching = [metal2.interacting(db.Region(end)) for end in ends.each()]
    assert len(touching) == 2
    return (touching[0] & touching[1]).is_empty()


def test_drawn_filter_resistor_keeps_its_ends_apart(drawn_cell):
    assert filter_ends_apart(drawn_cell)


# At 70 copies the tail gate's Metal2 route once crossed the diode's drop and shorted the filter's rppd,
# which lvs then dropped. The widest tail that is drawn is 62 copies, and the next even count is refused.
@pytest.mark.parametrize("copies, drawn", [(62, True), (64, False), (70, False)])
def test_tail_width_is_drawn_with_its_filter_or_refused(tmp_path, copies, drawn):
    path = core_copy(tmp_path, lambda data: data["tail"].update(copies=copies))
    out = tmp_path / "gm_cell.gds"
    result = draw_layout("gm_cell.py", out, path)
    if drawn:
        assert result.returncode == 0, result.stderr
        layout = db.Layout()
        layout.read(str(out))
        assert filter_ends_apart(layout)
    else:
        assert result.returncode == 1
        assert f"a tail of {copies} copies reaches past the filter's resistor" in result.stderr
