import os

import pytest

from rosctank import extract, railinductance, tank
from rosctank.errors import InputError, SimulationError


@pytest.fixture(scope="module")
def extracted(drawn, tmp_path_factory):
    out = tmp_path_factory.mktemp("extracted") / "tank.spice"
    return extract.extract("tank", drawn, out).read_text()


def elements(text):
    return [line.split() for line in text.splitlines() if line and line[0] not in "*."]


def test_spirals_are_back_on_their_nets(extracted):
    lines = extracted.splitlines()
    assert lines[1] == ".subckt tank P N VDD VSS"
    inductor = tank.load_tank()["inductor"]
    sizes = [f"w={inductor['w_um']:g}u", f"s={inductor['s_um']:g}u", f"d={inductor['d_um']:g}u", f"nr_r={inductor['turns']}"]
    spirals = [words for words in elements(extracted) if words[0].startswith("X")]
    assert spirals == [["XLP", "P", "VDD", "VSS", "inductor2", *sizes], ["XLN", "N", "VDD", "VSS", "inductor2", *sizes]]


def test_rails_couple_and_load_the_substrate(drawn, extracted):
    farads = {tuple(words[1:3]): extract.number(words[3]) for words in elements(extracted) if words[0].startswith("C")}
    assert set(farads) <= {("N", "P"), ("N", "VDD"), ("N", "VSS"), ("P", "VDD"), ("P", "VSS"), ("VDD", "VSS")}
    # The stacked run is 10 um wide over 2.8 um of oxide, 0.0123 fF/um2 by the plate formula alone.
    length = railinductance.rails(drawn).length_um
    assert 0.0123e-15 * 10 * length < farads[("N", "P")] < 2 * 0.0123e-15 * 10 * length
    assert farads[("N", "VSS")] > farads[("P", "VSS")] > 0
    assert all(words[0][0] in "CX" for words in elements(extracted))


def test_missing_gds_fails(tmp_path):
    with pytest.raises(InputError, match="missing"):
        extract.extract("tank", tmp_path / "tank.gds", tmp_path / "tank.spice")
    assert not (tmp_path / "tank.spice").exists()


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "tank.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58not a layout")
    with pytest.raises(InputError, match="does not read"):
        extract.extract("tank", garbled, tmp_path / "tank.spice")


def test_wrong_cell_fails(drawn, tmp_path):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(drawn))
    layout.cell("tank").name = "other"
    renamed = tmp_path / "other.gds"
    layout.write(str(renamed))
    with pytest.raises(InputError, match="has no cell tank"):
        extract.extract("tank", renamed, tmp_path / "tank.spice")


def test_spiral_without_pcell_parameters_fails(drawn, tmp_path):
    import klayout.db as db

    # Written without KLayout's context, the spirals become plain cells with no parameters.
    layout = db.Layout()
    layout.read(str(drawn))
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    plain = tmp_path / "plain.gds"
    layout.write(str(plain), options)
    with pytest.raises(InputError, match="carries no PCell parameter w"):
        extract.extract("tank", plain, tmp_path / "tank.spice")


def test_missing_magic_start_file_fails(drawn, tmp_path):
    with pytest.raises(InputError, match="start file"):
        extract.extract("tank", drawn, tmp_path / "tank.spice", rcfile=tmp_path / "none.magicrc")


def test_failed_magic_run_fails(drawn, tmp_path, monkeypatch):
    fake = tmp_path / "bin" / "magic"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho 'Error: segmentation fault'\nexit 139\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:{os.environ['PATH']}")
    with pytest.raises(SimulationError, match=r"Magic failed \(exit 139\)"):
        extract.extract("tank", drawn, tmp_path / "tank.spice")
    assert not (tmp_path / "tank.spice").exists()


def test_unparsed_line_fails():
    with pytest.raises(SimulationError, match="cannot read Magic's line 'R0 P n1 0.12'"):
        extract.capacitors(".subckt flat VSS\nC0 P VSS 1.5f\nR0 P n1 0.12\n.ends\n")
    with pytest.raises(SimulationError, match="cannot read"):
        extract.capacitors("C0 P VSS fifteen\n")


def test_capacitor_values_and_comments():
    found = extract.capacitors("* NGSPICE file\n.subckt flat VSS\nC0 VDD sub 51.7043f $ **FLOATING\nC1 a b 2e-15\n.ends\n")
    assert found == [("VDD", "sub", pytest.approx(51.7043e-15)), ("a", "b", pytest.approx(2e-15))]


def test_missing_substrate_fails():
    with pytest.raises(SimulationError, match="substrate"):
        extract.aliases('node "P" 0 1 0 0 m6\n')


def two_spirals(labels, ext):
    found = extract.Abstract("tank", labels, [
        extract.Inductor("XL0", {"w": 6, "s": 2.1, "d": 80, "nr_r": 2}, {"LA": "pin0LAx", "LB": "pin0LBx"}),
        extract.Inductor("XL1", {"w": 6, "s": 2.1, "d": 80, "nr_r": 2}, {"LA": "pin1LAx", "LB": "pin1LBx"})])
    return extract.netlist(found, "\n".join(ext), "C0 label1x label3x 3f\n", "tank.gds")


def test_open_pin_fails_in_the_netlist():
    with pytest.raises(InputError, match="pin LA of XL1 lands on a net that reaches no port"):
        two_spirals({"label0x": "P", "label1x": "N", "label2x": "VDD", "label3x": "VSS"}, [
            'node "label0x" 0 1 0 0 m7', 'equiv "label0x" "pin0LAx"', 'node "label1x" 0 1 0 0 m6',
            'node "pin1LAx" 0 1 0 0 m6', 'node "label2x" 0 1 0 0 m6', 'equiv "label2x" "pin0LBx"',
            'equiv "label2x" "pin1LBx"', 'substrate "label3x" 0 0 0 0 m1'])


def test_pins_that_share_an_unlabelled_net_pass():
    text = two_spirals({"label0x": "P", "label1x": "N", "label3x": "VSS"}, [
        'node "label0x" 0 1 0 0 m7', 'equiv "label0x" "pin0LAx"', 'node "label1x" 0 1 0 0 m6',
        'equiv "label1x" "pin1LAx"', 'node "pin0LBx" 0 1 0 0 m6', 'equiv "pin0LBx" "pin1LBx"',
        'substrate "label3x" 0 0 0 0 m1'])
    assert "XLP P XL0_LB VSS inductor2 w=6u s=2.1u d=80u nr_r=2" in text
    assert "XLN N XL0_LB VSS inductor2" in text
    assert "C0 N VSS 3f" in text


def test_command_reports_missing_gds(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        extract.main(["tank", "--gds", str(tmp_path / "tank.gds"), "--out", str(tmp_path / "tank.spice")])
    assert stop.value.code == 1
    assert "tank.gds is missing" in capsys.readouterr().err


def test_open_pin_fails(drawn, tmp_path):
    import klayout.db as db

    # The top cell's only TopVia2 cuts join the P landing to the P feed.
    layout = db.Layout()
    layout.read(str(drawn))
    cuts = layout.cell("tank").shapes(layout.find_layer(133, 0))
    assert not cuts.is_empty()
    cuts.clear()
    opened = tmp_path / "opened.gds"
    layout.write(str(opened))

    with pytest.raises(InputError, match="inductor2 pin LA of XL0 lands on a net that reaches no port"):
        extract.extract("tank", opened, tmp_path / "tank.spice")
    assert not (tmp_path / "tank.spice").exists()
