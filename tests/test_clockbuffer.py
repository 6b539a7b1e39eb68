import re
from pathlib import Path

import pytest
import yaml

from rosctank import clockbuffer
from rosctank.clockbuffer import hand_quiescent_current, load_design, rppd_ohm, write_schematic
from rosctank.driven import run_ngspice
from rosctank.errors import InputError
from rosctank.unitbench import corner_header, own_spiceinit

KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}


def design_copy(tmp_path, change):
    data = yaml.safe_load(clockbuffer.BUFFER_FILE.read_text())
    change(data)
    path = tmp_path / "clock_buffer.yaml"
    path.write_text(yaml.safe_dump(data))
    return path


def instances(text):
    body = text.split(".subckt", 1)[1].split(".ends", 1)[0].splitlines()[1:]
    return [line.split() for line in body if line.strip() and not line.startswith("*")]


def test_schematic_holds_kit_devices_only(tmp_path):
    text = write_schematic(tmp_path).read_text()
    assert re.search(r"^\.subckt clock_buffer IN CK VDDB VSS$", text, re.MULTILINE)
    found = instances(text)
    assert found
    for tokens in found:
        assert tokens[0].startswith("X"), tokens
        model = [token for token in tokens if "=" not in token][-1]
        assert model in KIT_DEVICES
        assert not any(token.lower().startswith("m=") for token in tokens)


def test_schematic_has_one_stage_pair_for_each_design_stage(tmp_path):
    design = load_design()
    text = write_schematic(tmp_path).read_text()
    names = [tokens[0] for tokens in instances(text)]
    assert len(set(names)) == len(names)
    for index, stage in enumerate(design["stages"]):
        assert f"XMN{index}" in names and f"XMP{index}" in names
        line = next(tokens for tokens in instances(text) if tokens[0] == f"XMP{index}")
        assert f"w={stage['pmos_w_um']:g}u" in line and f"ng={stage['pmos_fingers']}" in line
    last = next(tokens for tokens in instances(text) if tokens[0] == f"XMN{len(design['stages']) - 1}")
    assert last[1] == "CK"


def test_missing_design_file(tmp_path):
    with pytest.raises(InputError, match="is missing"):
        write_schematic(tmp_path, tmp_path / "nothing.yaml")


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("bias"), "no bias entry"),
    (lambda data: data["bias"].pop("resistor_l_um"), "bias.resistor_l_um is missing"),
    (lambda data: data["bias"].update(resistor_l_um="25 um"), "not a number"),
    (lambda data: data["bias"].update(resistor_l_um=-25.0), "must be positive"),
    (lambda data: data["feedback"].update(out_bends=1.5), "whole number of bends"),
    (lambda data: data["stages"][1].update(nmos_fingers=0), "whole number above zero"),
    (lambda data: data["stages"][0].update(pmos_w_um=True), "not a number"),
    (lambda data: data.update(stages=[]), "no list of stages"),
    (lambda data: data["bench"].update(frequencies_hz=5.6e9), "must be a list"),
    (lambda data: data["bench"].update(amplitudes_v=[0.15, "0.35 V"]), "not a number"),
    (lambda data: data["bench"].update(quiet_window_s=60e-9), "shorter than bench.quiet_stop_s"),
])
def test_garbled_design_fails(tmp_path, change, message):
    with pytest.raises(InputError, match=message):
        load_design(design_copy(tmp_path, change))


def test_frequency_written_without_exponent_sign(tmp_path):
    path = tmp_path / "clock_buffer.yaml"
    path.write_text(clockbuffer.BUFFER_FILE.read_text().replace("[4.3e+9, 5.6e+9]", "[4.3e9, 5.6e9]"))
    assert load_design(path)["bench"]["frequencies_hz"] == [4.3e9, 5.6e9]


def test_hand_current_adds_up():
    design = load_design()
    found = hand_quiescent_current(design, 1.2)
    widths = sum(stage["pmos_w_um"] for stage in design["stages"])
    assert found["stages_a"] == pytest.approx(found["diode_a"] * widths / design["bias"]["diode_w_um"])
    assert found["total_a"] == pytest.approx(found["diode_a"] + found["stages_a"] + found["dividers_a"])
    assert found["bias_ohm"] == pytest.approx(260 * 25 / 0.512 + 140)
    with pytest.raises(InputError, match="no drop across the bias resistor"):
        hand_quiescent_current(design, 0.7)


def test_hand_resistance_matches_the_kit(tmp_path):
    # one .op of each rppd size that the cell uses, against the hand formula
    sizes = [(25.0, 0), (10.0, 3), (20.0, 3)]
    (tmp_path / "header.spice").write_text(corner_header("typ"))
    own_spiceinit(tmp_path)
    lines = ["rppd sizes", ".include header.spice"]
    for index, (length, bends) in enumerate(sizes):
        lines += [f"V{index} N{index} 0 dc 0.01", f"XR{index} N{index} 0 0 rppd w=0.5u l={length}u b={bends}"]
    lines += [".control", "op"] + [f"print 0.01/(-i(v{index}))" for index in range(len(sizes))]
    lines += [".endc", ".end"]
    (tmp_path / "deck.spice").write_text("\n".join(lines) + "\n")
    run_ngspice(tmp_path / "deck.spice", tmp_path / "deck.log", {"SPICE_USERINIT_DIR": str(tmp_path)})
    text = (tmp_path / "deck.log").read_text()
    values = [float(value) for value in re.findall(r"^0\.01/.*=\s*(\S+)\s*$", text, re.MULTILINE)]
    assert len(values) == len(sizes), text
    hand = load_design()["hand"]
    for (length, bends), value in zip(sizes, values):
        assert rppd_ohm(hand, 0.5, length, bends) == pytest.approx(value, rel=0.002)


def test_writer_command(tmp_path, capsys):
    assert clockbuffer.main(["--out", str(tmp_path)]) == 0
    assert Path(capsys.readouterr().out.strip()) == tmp_path / "clock_buffer.spice"
    assert clockbuffer.main(["--out", str(tmp_path), "--design", str(tmp_path / "none.yaml")]) == 2
    assert "is missing" in capsys.readouterr().err
