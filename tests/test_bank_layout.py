import pytest

from rosctank import bank, bankbench
from conftest import draw_layout

# Metal1 to TopMetal2, as GDS layer numbers; port texts are on datatype 25.
METAL_LAYERS = {8, 10, 30, 50, 67, 126, 134}


def top_labels(path):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    found = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer in METAL_LAYERS and info.datatype == 25:
            found |= {shape.text_string for shape in top.shapes(index).each() if shape.is_text()}
    return top.name, found


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("banks")
    found = {}
    for cell in bank.BANKS:
        out = folder / f"{cell}.gds"
        result = draw_layout("bank.py", out, cell=cell)
        assert result.returncode == 0, result.stderr
        found[cell] = out
    return found


@pytest.mark.parametrize("cell", list(bank.BANKS))
def test_every_port_is_labelled_in_the_top_cell(drawn, cell):
    name, labels = top_labels(drawn[cell])
    assert name == cell
    assert labels == set(bank.PORTS)


@pytest.mark.parametrize("cell", list(bank.BANKS))
def test_rails_are_those_of_the_tank(drawn, cell):
    rails = bankbench.drawn_rails(drawn[cell], cell)
    assert rails["width_um"] == pytest.approx(10.0)
    assert rails["teeth"] == 32
    assert rails["cuts_per_tooth"] == 2
    assert rails["port_to_farthest_um"] < rails["length_um"]


def test_unknown_cell_is_refused(tmp_path):
    result = draw_layout("bank.py", tmp_path / "fine_bank.gds", cell="fine_bank")
    assert result.returncode == 1
    assert "unknown bank 'fine_bank'" in result.stderr
    assert not (tmp_path / "fine_bank.gds").exists()


def test_missing_units_file_is_refused(tmp_path):
    missing = tmp_path / "units.yaml"
    result = draw_layout("bank.py", tmp_path / "msb_bank.gds", cell="msb_bank", units=missing)
    assert result.returncode == 1
    assert f"design file {missing} is missing" in result.stderr


def test_garbled_core_file_is_refused(tmp_path):
    garbled = tmp_path / "dco_core.yaml"
    garbled.write_text("drivers: {nmos_w_um: 0.5\n")
    result = draw_layout("bank.py", tmp_path / "lsb_bank.gds", cell="lsb_bank", core=garbled)
    assert result.returncode == 1
    assert "does not parse" in result.stderr


def test_inverters_too_tall_for_the_space_under_the_rails(tmp_path):
    import yaml

    from rosctank.finebank import CORE_FILE

    data = yaml.safe_load(CORE_FILE.read_text())
    data["drivers"]["pmos_w_um"] = 8.0
    core = tmp_path / "dco_core.yaml"
    core.write_text(yaml.safe_dump(data))
    result = draw_layout("bank.py", tmp_path / "msb_bank.gds", cell="msb_bank", core=core)
    assert result.returncode == 1
    assert "do not fit under the rails" in result.stderr
    assert not (tmp_path / "msb_bank.gds").exists()
