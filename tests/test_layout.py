import os
import shutil
from pathlib import Path

import pytest

from rosctank import ROOT, netlist

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KLAYOUT_PATH = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout"

# Metal1 to TopMetal2, as GDS layer numbers; port texts are on datatype 25.
METAL_LAYERS = {8, 10, 30, 50, 67, 126, 134}
TEXT_TYPE = 25


def test_klayout_and_kit_present():
    assert shutil.which("klayout") is not None, "klayout is not on PATH"
    assert KLAYOUT_PATH.is_dir(), f"the ihp-sg13g2 kit is not under {PDK_ROOT}"


def test_unknown_cell_is_refused(tmp_path, draw_unit):
    result = draw_unit("mid_unit", tmp_path / "mid_unit.gds")
    assert result.returncode != 0
    assert "unknown cell 'mid_unit'" in result.stderr
    assert not (tmp_path / "mid_unit.gds").exists()


def test_missing_design_file_is_refused(tmp_path, draw_unit):
    missing = tmp_path / "absent.yaml"
    result = draw_unit("msb_unit", tmp_path / "msb_unit.gds", missing)
    assert result.returncode != 0
    assert str(missing) in result.stderr
    assert not (tmp_path / "msb_unit.gds").exists()


def test_garbled_design_file_is_refused(tmp_path, draw_unit):
    garbled = tmp_path / "units.yaml"
    garbled.write_text("msb_unit: [cmim_w_um: 4.35\n")
    result = draw_unit("msb_unit", tmp_path / "msb_unit.gds", garbled)
    assert result.returncode != 0
    assert "does not parse" in result.stderr


def schematic_ports(path):
    line = next(line for line in path.read_text().splitlines() if line.lower().startswith(".subckt"))
    return set(line.split()[2:])


def top_labels(path):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    found = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer in METAL_LAYERS and info.datatype == TEXT_TYPE:
            found |= {shape.text_string for shape in top.shapes(index).each() if shape.is_text()}
    return top.name, found


@pytest.mark.parametrize("cell", ["msb_unit", "lsb_unit", "fine_unit"])
def test_every_port_is_labelled(tmp_path, cell, draw_unit):
    schematics = {path.stem: path for path in netlist.write_cells(tmp_path / "schematic")}
    out = tmp_path / f"{cell}.gds"
    result = draw_unit(cell, out)
    assert result.returncode == 0, result.stderr
    name, labels = top_labels(out)
    assert name == cell
    assert labels == schematic_ports(schematics[cell])
