import shutil

import pytest
import yaml

from rosctank import bank
from rosctank.errors import InputError
from rosctank.netlist import write_cells


def lines_of(text, prefix):
    return [line.split() for line in text.splitlines() if line.startswith(prefix)]


@pytest.mark.parametrize("cell", ["msb_bank", "lsb_bank"])
def test_ports_in_order(cell):
    header = next(line for line in bank.render(cell).splitlines() if line.startswith(".subckt"))
    assert header.split()[1:] == [cell, "P", "N", "B0", "B1", "B2", "B3", "B4", "VDD", "VSS"]


@pytest.mark.parametrize("cell, unit", [("msb_bank", "msb_unit"), ("lsb_bank", "lsb_unit")])
def test_bit_k_drives_two_to_the_k_units_and_one_dummy(cell, unit):
    units = lines_of(bank.render(cell), "XUNIT") + lines_of(bank.render(cell), "XDUMMY")
    assert len(units) == 32
    assert all(line[1:3] == ["P", "N"] and line[5:] == ["VSS", unit] for line in units)
    for k in range(5):
        assert sum(line[3:5] == [f"B{k}", f"BIAS{k}"] for line in units) == 2 ** k
    assert [line[3:5] for line in units if line[0] == "XDUMMY"] == [["VSS", "HALF"]]


def test_each_bit_has_its_own_inverter_on_the_half_rail():
    text = bank.render("msb_bank")
    for k in range(5):
        pmos = lines_of(text, f"XDRIVE{k}_P ")[0]
        nmos = lines_of(text, f"XDRIVE{k}_N ")[0]
        assert pmos[1:6] == [f"BIAS{k}", f"B{k}", "HALF", "HALF", "sg13_lv_pmos"]
        assert nmos[1:6] == [f"BIAS{k}", f"B{k}", "VSS", "VSS", "sg13_lv_nmos"]
        assert pmos[6:] == ["w=1.0u", "l=0.13u", "ng=1"] and nmos[6:] == ["w=0.5u", "l=0.13u", "ng=1"]


def test_half_rail_is_that_of_the_core():
    text = bank.render("lsb_bank")
    assert lines_of(text, "XHALF_UP")[0][1:] == ["HALF", "HALF", "VDD", "VDD", "sg13_lv_pmos", "w=0.5u", "l=4.0u", "ng=1"]
    assert lines_of(text, "XHALF_DOWN")[0][1:] == ["VSS", "VSS", "HALF", "HALF", "sg13_lv_pmos", "w=0.5u", "l=4.0u",
                                                    "ng=1"]
    assert lines_of(text, "XHALF_C")[0][1:] == ["HALF", "VSS", "cap_cmim", "w=20.0u", "l=20.0u"]


def test_no_multiplier_on_any_instance():
    for cell in bank.BANKS:
        assert not any(token.lower().startswith("m=") for token in bank.render(cell).split())


def test_rows_hold_every_unit_once():
    lower, upper = bank.row_map()
    assert len(lower) == len(upper) == 16
    cells = lower + upper
    for k in range(5):
        assert cells.count(k) == 2 ** k
    assert cells.count(bank.DUMMY) == 1
    assert lower.count(4) == upper.count(4) == 8


def test_trailing_ones():
    assert [bank.trailing_ones(value) for value in (0, 1, 2, 3, 7, 15, 14)] == [0, 1, 0, 2, 3, 4, 0]


def test_unknown_bank_is_refused():
    with pytest.raises(InputError, match="unknown bank 'mid_bank'"):
        bank.render("mid_bank")


@pytest.fixture
def core_copy(tmp_path):
    path = tmp_path / "dco_core.yaml"
    shutil.copy(bank.CORE_FILE, path)
    return path


def edit(path, change):
    data = yaml.safe_load(path.read_text())
    change(data)
    path.write_text(yaml.safe_dump(data))
    return path


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("drivers"), "has no table drivers"),
    (lambda data: data.pop("half"), "has no table half"),
    (lambda data: data["drivers"].update(nmos_w_um=0.0), "drivers.nmos_w_um must be a positive length"),
    (lambda data: data["half"].update(pmos_l_um="4u"), "half.pmos_l_um must be a positive length"),
    (lambda data: data["half"].pop("cap_w_um"), "half.cap_w_um must be a positive length"),
])
def test_bad_size_fails(core_copy, change, message):
    with pytest.raises(InputError, match=message):
        bank.load_drivers(edit(core_copy, change))


def test_missing_design_file_fails(tmp_path):
    with pytest.raises(InputError, match="is missing"):
        bank.load_drivers(tmp_path / "absent.yaml")


def test_garbled_design_file_fails(tmp_path):
    garbled = tmp_path / "dco_core.yaml"
    garbled.write_text("drivers: [nmos_w_um: 0.5\n")
    with pytest.raises(InputError, match="does not parse"):
        bank.load_drivers(garbled)


def test_command_writes_both_banks(tmp_path, capsys):
    bank.main(["--out", str(tmp_path)])
    assert capsys.readouterr().out.split() == [str(tmp_path / "msb_bank.spice"), str(tmp_path / "lsb_bank.spice")]
    assert (tmp_path / "lsb_bank.spice").read_text().startswith("* lsb_bank:")


def test_command_refuses_an_unknown_bank(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        bank.main(["schematic", "fine_bank", "--out", str(tmp_path)])
    assert stop.value.code == 1
    assert "unknown bank 'fine_bank'" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def test_units_named_by_the_banks_are_written_by_the_netlister(tmp_path):
    written = {path.stem for path in write_cells(tmp_path)}
    assert set(bank.BANKS.values()) <= written


def test_command_prints_the_placement(capsys):
    bank.main(["map"])
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("MSB and LSB bank placement")
    upper, lower = (line.split() for line in lines[1:])
    assert lower == [str(cell) for cell in bank.row_map()[0]]
    assert upper.count("D") == 1 and len(upper) == 16
