import re
import shutil

import pytest
import yaml

from rosctank import dcocore
from rosctank.core import CORE_FILE
from rosctank.errors import InputError


@pytest.fixture
def core_copy(tmp_path):
    path = tmp_path / "dco_core.yaml"
    shutil.copy(CORE_FILE, path)
    return path


def cells_of(text):
    return [line.split()[-1] for line in text.splitlines() if line.startswith("X")]


def test_ports_follow_the_plan():
    header = next(line for line in dcocore.render().splitlines() if line.startswith(".subckt"))
    assert header.split()[1:] == ["dco_core", *dcocore.PORTS]


def test_banks_hold_every_unit_and_one_dummy():
    cells = cells_of(dcocore.render())
    assert cells.count("msb_unit") == 32
    assert cells.count("lsb_unit") == 32
    assert cells.count("fine_unit") == 256
    assert cells.count("tank") == 1 and cells.count("tap_regulator") == 1 and cells.count("clock_buffer") == 2


def test_bit_k_drives_two_to_the_k_units():
    text = dcocore.render()
    for k in range(8):
        units = [line for line in text.splitlines() if re.match(rf"XFINE{k}_\d+ ", line)]
        assert len(units) == 2 ** k
        assert all(line.split()[3] == f"FINE_BITN{k}" for line in units)
    for k in range(5):
        units = [line for line in text.splitlines() if re.match(rf"XMSB{k}_\d+ ", line)]
        assert len(units) == 2 ** k
        assert all(line.split()[3:5] == [f"MSB{k}", f"MSB_BIAS{k}"] for line in units)


def test_no_multiplier_on_any_instance():
    assert not re.search(r"\bm\s*=", dcocore.render(), re.IGNORECASE)


def test_tail_is_copies_of_the_diode():
    text = dcocore.render()
    tail = next(line for line in text.splitlines() if line.startswith("XTAIL "))
    diode = next(line for line in text.splitlines() if line.startswith("XDIODE "))
    core = yaml.safe_load(CORE_FILE.read_text())
    copies = core["tail"]["copies"]
    assert f"ng={copies}" in tail and f"w={2.0 * copies}u" in tail
    assert "w=2.0u l=0.5u ng=1" in diode


def test_missing_or_garbled_design_fails(tmp_path, core_copy):
    with pytest.raises(InputError, match="missing"):
        dcocore.render(tmp_path / "none.yaml")
    data = yaml.safe_load(core_copy.read_text())
    data["filter"].pop("cap_w_um")
    core_copy.write_text(yaml.safe_dump(data))
    with pytest.raises(InputError, match="filter.cap_w_um is not a number"):
        dcocore.render(core_copy)
    data["filter"]["cap_w_um"] = 50.0
    data["filter"]["resistor_bends"] = 2.5
    core_copy.write_text(yaml.safe_dump(data))
    with pytest.raises(InputError, match="resistor_bends must be a whole"):
        dcocore.render(core_copy)


def test_command_writes_the_schematic(tmp_path):
    dcocore.main(["--out", str(tmp_path)])
    assert (tmp_path / "dco_core.spice").read_text().startswith("* dco_core:")
