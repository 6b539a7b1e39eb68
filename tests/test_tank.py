import shutil

import pytest
import yaml

from rosctank import netlist, tank
from rosctank.errors import InputError

# Metal1 to TopMetal2, as GDS layer numbers; port texts are on datatype 25.
METAL_LAYERS = {8, 10, 30, 50, 67, 126, 134}
TEXT_TYPE = 25


@pytest.fixture
def design_copy(tmp_path):
    path = tmp_path / "tank.yaml"
    shutil.copy(tank.TANK_FILE, path)
    return path


def edit(path, change):
    data = yaml.safe_load(path.read_text())
    change(data["inductor"])
    path.write_text(yaml.safe_dump(data, sort_keys=False))


def test_schematic_ports_and_spirals(tmp_path):
    inductor = tank.load_tank()["inductor"]
    sizes = f"w={inductor['w_um']}u s={inductor['s_um']}u d={inductor['d_um']}u nr_r={inductor['turns']}"
    lines = netlist.write_tank(tmp_path).read_text().splitlines()
    assert lines[1] == ".subckt tank P N VDD VSS"
    assert lines[2] == f"XLP P VDD VSS inductor2 {sizes}"
    assert lines[3] == f"XLN N VDD VSS inductor2 {sizes}"
    assert lines[4] == ".ends tank"


def test_schematic_follows_design_file(tmp_path, design_copy):
    edit(design_copy, lambda inductor: inductor.update(d_um=90.0, turns=3))
    text = netlist.write_tank(tmp_path, design_copy).read_text()
    assert text.count("d=90.0u nr_r=3") == 2


def test_unit_schematics_unchanged_by_default(tmp_path):
    netlist.main(["--out", str(tmp_path)])
    assert sorted(path.name for path in tmp_path.iterdir()) == ["fine_unit.spice", "lsb_unit.spice", "msb_unit.spice"]


def test_missing_design_fails(tmp_path):
    with pytest.raises(InputError, match="missing"):
        tank.load_tank(tmp_path / "none.yaml")


def test_garbled_design_fails(design_copy):
    design_copy.write_text("inductor: {w_um: [\n")
    with pytest.raises(InputError, match="does not parse"):
        tank.load_tank(design_copy)


def test_missing_parameter_fails(design_copy):
    edit(design_copy, lambda inductor: inductor.pop("d_um"))
    with pytest.raises(InputError, match="inductor.d_um is missing"):
        tank.load_tank(design_copy)


def test_negative_width_fails(design_copy):
    edit(design_copy, lambda inductor: inductor.update(w_um=-6.0))
    with pytest.raises(InputError, match="inductor.w_um .* must be positive"):
        tank.load_tank(design_copy)


def test_fractional_turns_fail(design_copy):
    edit(design_copy, lambda inductor: inductor.update(turns=2.5))
    with pytest.raises(InputError, match="whole number"):
        tank.load_tank(design_copy)


def test_netlist_command_reports_missing_design(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        netlist.main(["tank", "--out", str(tmp_path), "--design", str(tmp_path / "none.yaml")])
    assert stop.value.code == 1
    assert "none.yaml is missing" in capsys.readouterr().err
    assert not (tmp_path / "tank.spice").exists()


def test_layout_ports_and_spirals(drawn, tmp_path):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(drawn))
    top = layout.top_cell()
    assert top.name == "tank"
    labels = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer in METAL_LAYERS and info.datatype == TEXT_TYPE:
            labels |= {shape.text_string for shape in top.shapes(index).each() if shape.is_text()}
    assert labels == {"P", "N", "VDD", "VSS"}

    spirals = [instance.cell for instance in top.each_inst() if instance.cell.basic_name() == "inductor2"]
    assert len(spirals) == 2
    params = spirals[0].pcell_parameters_by_name()
    assert {key: params[key] for key in ("w", "s", "d", "nr_r")} == tank.inductor_params(tank.load_tank())
    assert top.bbox().left == 0 and top.bbox().bottom == 0


def test_layout_refuses_missing_design(tmp_path, draw_tank):
    result = draw_tank(tmp_path / "tank.gds", tmp_path / "absent.yaml")
    assert result.returncode != 0
    assert "absent.yaml is missing" in result.stderr
    assert not (tmp_path / "tank.gds").exists()


def test_layout_refuses_negative_width(tmp_path, design_copy, draw_tank):
    edit(design_copy, lambda inductor: inductor.update(w_um=-6.0))
    result = draw_tank(tmp_path / "tank.gds", design_copy)
    assert result.returncode != 0
    assert "inductor.w_um" in result.stderr


@pytest.mark.parametrize("key, value, fails", [
    ("s_um", 2.0, "inductor.s_um = 2 um is under the inductor2 minimum of 2.1 um"),
    ("w_um", 1.9, "inductor.w_um = 1.9 um is under the inductor2 minimum of 2 um"),
    ("d_um", 58.7, "d is under its minimum"),
])
def test_layout_refuses_spiral_past_the_kit_minimum(tmp_path, design_copy, key, value, fails, draw_tank):
    # at w = 6 um and two turns the PCell's smallest d is 58.82 um
    edit(design_copy, lambda inductor: inductor.update({"w_um": 6.0, key: value}))
    result = draw_tank(tmp_path / "tank.gds", design_copy)
    assert result.returncode != 0
    assert fails in result.stderr
    assert not (tmp_path / "tank.gds").exists()


def test_layout_takes_diameter_just_above_the_minimum(tmp_path, design_copy, draw_tank):
    edit(design_copy, lambda inductor: inductor.update(w_um=6.0, d_um=58.9))
    result = draw_tank(tmp_path / "tank.gds", design_copy)
    assert result.returncode == 0, result.stderr
