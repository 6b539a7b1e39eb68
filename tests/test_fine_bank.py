import re
import shutil

import pytest
import yaml

from rosctank import finebank
from rosctank.errors import InputError


@pytest.fixture
def bank_copy(tmp_path):
    path = tmp_path / "fine_bank.yaml"
    shutil.copy(finebank.BANK_FILE, path)
    return path


def edit(path, change):
    data = yaml.safe_load(path.read_text())
    change(data)
    path.write_text(yaml.safe_dump(data))
    return path


def unit_lines(text):
    return [line.split() for line in text.splitlines() if line.startswith("XUNIT") or line.startswith("XDUMMY")]


def test_ports_in_order():
    header = next(line for line in finebank.render().splitlines() if line.startswith(".subckt"))
    assert header.split()[1:] == ["fine_bank", "P", "N", *(f"FINE{k}" for k in range(8)), "VDD", "VSS"]


def test_bit_k_drives_two_to_the_k_units_and_one_dummy():
    units = unit_lines(finebank.render())
    assert len(units) == 256
    assert all(line[1:3] == ["P", "N"] and line[4:] == ["VSS", "fine_unit"] for line in units)
    nets = [line[3] for line in units]
    for k in range(8):
        assert nets.count(f"BITN{k}") == 2 ** k
    assert [line[3] for line in units if line[0] == "XDUMMY"] == ["VDD"]


def test_each_bit_has_its_own_inverter_from_vdd():
    text = finebank.render()
    for k in range(8):
        pmos = next(line for line in text.splitlines() if line.startswith(f"XDRIVE{k}_P "))
        nmos = next(line for line in text.splitlines() if line.startswith(f"XDRIVE{k}_N "))
        assert pmos.split()[1:6] == [f"BITN{k}", f"FINE{k}", "VDD", "VDD", "sg13_lv_pmos"]
        assert nmos.split()[1:6] == [f"BITN{k}", f"FINE{k}", "VSS", "VSS", "sg13_lv_nmos"]
        fingers = finebank.load_drivers()["fingers"][k]
        assert f"w={2 * fingers}u l=0.13u ng={fingers}" in pmos and f"w={fingers}u l=0.13u ng={fingers}" in nmos


def test_driver_fingers_grow_with_the_bit():
    fingers = finebank.load_drivers()["fingers"]
    assert fingers == [1, 2, 2, 4, 4, 8, 16, 32]
    assert all(2 ** k / count <= 4 for k, count in enumerate(fingers))


@pytest.fixture
def core_copy(tmp_path):
    path = tmp_path / "dco_core.yaml"
    shutil.copy(finebank.CORE_FILE, path)
    return path


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("fine_drivers"), "has no table fine_drivers"),
    (lambda data: data["fine_drivers"].update(fingers=[1, 2, 2, 4, 4, 8, 16]), "must list 8 finger counts"),
    (lambda data: data["fine_drivers"].update(fingers="1 1 1 2 4 8 16 32"), "must list 8 finger counts"),
    (lambda data: data["fine_drivers"]["fingers"].__setitem__(7, 0), "bit 7.fingers must be a whole number of at least 1"),
    (lambda data: data["fine_drivers"]["fingers"].__setitem__(0, 1.5), "bit 0.fingers must be a whole number"),
    (lambda data: data["fine_drivers"].update(nmos_w_um=-1.0), "fine_drivers.nmos_w_um must be a positive length"),
    (lambda data: data["fine_drivers"].pop("l_um"), "fine_drivers.l_um must be a positive length"),
])
def test_bad_driver_value_fails(core_copy, change, message):
    with pytest.raises(InputError, match=message):
        finebank.load_drivers(edit(core_copy, change))


def test_no_multiplier_on_any_instance():
    assert not re.search(r"\bm\s*=", finebank.render(), re.IGNORECASE)


def test_map_puts_two_to_the_k_cells_on_bit_k():
    found = finebank.counts(finebank.bit_map(finebank.load_bank()))
    assert {key: found[key] for key in range(8)} == {k: 2 ** k for k in range(8)}
    assert found[finebank.DUMMY] == 1 and len(found) == 9


def test_centroid_of_every_bit_near_the_centre():
    bank = finebank.load_bank()
    centre = ((bank["columns"] - 1) / 2, (bank["rows"] - 1) / 2)
    for cell, (x, y) in finebank.centroids(finebank.bit_map(bank)).items():
        bound = 0.5 if cell in (0, finebank.DUMMY) else 1e-9
        assert abs(x - centre[0]) <= bound and abs(y - centre[1]) <= bound, cell


def test_msb_is_a_checkerboard():
    grid = finebank.bit_map(finebank.load_bank())
    assert all((grid[row][column] == 7) == ((row + column) % 2 == 0)
               for row in range(16) for column in range(16))


def test_committed_map_is_the_generated_one():
    bank = finebank.load_bank()
    assert finebank.MAP_FILE.read_text() == finebank.map_text(finebank.bit_map(bank), bank["ring"])


def test_missing_design_file_fails(tmp_path):
    with pytest.raises(InputError, match="missing"):
        finebank.load_bank(tmp_path / "none.yaml")


def test_garbled_design_file_fails(tmp_path):
    path = tmp_path / "fine_bank.yaml"
    path.write_text("array: [16, 16\n")
    with pytest.raises(InputError, match="does not parse"):
        finebank.load_bank(path)


@pytest.mark.parametrize("change, message", [
    (lambda data: data["array"].update(rows=8), "holds 128 cells"),
    (lambda data: data["array"].update(rows="16"), "array.rows must be a whole number"),
    (lambda data: data["pitch"].update(row_um=0), "pitch.row_um must be a positive length"),
    (lambda data: data["pitch"].pop("column_um"), "pitch.column_um must be a positive length"),
    (lambda data: data["ring"].update(width=0), "ring.width must be a whole number"),
    (lambda data: data["bit_map"].update(order="random"), "bit_map.order"),
    (lambda data: data["bit_map"].pop("reason"), "bit_map in .* gives no reason"),
    (lambda data: data.pop("ring"), "has no table ring"),
])
def test_bad_design_value_fails(bank_copy, change, message):
    with pytest.raises(InputError, match=message):
        finebank.load_bank(edit(bank_copy, change))


def test_main_reports_a_bad_file(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        finebank.main(["map", "--design", str(tmp_path / "none.yaml")])
    assert stop.value.code == 1
    assert "rosctank.finebank:" in capsys.readouterr().err


def draw_bank(out, design=None):
    from conftest import draw_layout

    return draw_layout("fine_bank.py", out, design)


@pytest.fixture(scope="module")
def drawn_bank(tmp_path_factory):
    out = tmp_path_factory.mktemp("fine_bank") / "fine_bank.gds"
    result = draw_bank(out)
    assert result.returncode == 0, result.stderr
    return out


def test_layout_labels_every_port(drawn_bank):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(drawn_bank))
    top = layout.top_cell()
    labels = set()
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype == 25:
            labels |= {shape.text_string for shape in top.shapes(index).each() if shape.is_text()}
    assert top.name == "fine_bank"
    assert labels == set(finebank.PORTS)


def test_layout_places_the_array_and_its_ring(drawn_bank):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(drawn_bank))
    placed = {}
    for instance in layout.top_cell().each_inst():
        name = instance.cell.name
        placed[name] = placed.get(name, 0) + 1
    assert placed["fine_bank_unit"] == 256
    assert placed["fine_bank_ring"] == 18 * 18 - 256


def test_layout_refuses_a_pitch_under_the_unit(tmp_path, bank_copy):
    out = tmp_path / "fine_bank.gds"
    result = draw_bank(out, edit(bank_copy, lambda data: data["pitch"].update(column_um=3.5)))
    assert result.returncode == 1
    assert "pitch.column_um of 3.5 um" in result.stderr
    assert not out.exists()


def test_layout_refuses_a_garbled_design_file(tmp_path):
    garbled = tmp_path / "fine_bank.yaml"
    garbled.write_text("pitch: {column_um: 4.2\n")
    result = draw_bank(tmp_path / "fine_bank.gds", garbled)
    assert result.returncode == 1
    assert "does not parse" in result.stderr
