import shutil

import pytest
import yaml

from rosctank import regulator
from rosctank.errors import InputError

KIT_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim")


@pytest.fixture
def design_copy(tmp_path):
    path = tmp_path / "tap_regulator.yaml"
    shutil.copy(regulator.REGULATOR_FILE, path)
    return path


def edit(path, change):
    data = yaml.safe_load(path.read_text())
    change(data)
    path.write_text(yaml.safe_dump(data, sort_keys=False))


def devices(text):
    inside = text.split(".subckt", 1)[1].split(".ends", 1)[0].splitlines()[1:]
    return [line.split() for line in inside if line.strip() and not line.startswith("*")]


def test_ports_of_the_cell(tmp_path):
    text = regulator.write_schematic(tmp_path).read_text()
    assert ".subckt tap_regulator VDD VSS EN NBIAS TAP SENSE" in text.splitlines()


def test_every_element_is_a_kit_device_without_multiplier(tmp_path):
    text = regulator.write_schematic(tmp_path).read_text()
    found = devices(text)
    data = regulator.load_regulator()
    stacked = sum(entry.get("stack", 1) - 1 for entry in data["devices"].values())
    assert len(found) == len(regulator.DEVICES) + stacked
    for tokens in found:
        assert tokens[0].startswith("X"), tokens
        assert any(model in tokens for model in KIT_MODELS), tokens
        assert not any(token.lower().startswith("m=") for token in tokens), tokens


def test_pass_device_from_vdd_to_the_joint(tmp_path):
    text = regulator.write_schematic(tmp_path).read_text()
    assert "XPASS TAP GATE VDD VDD sg13_lv_pmos w=80u l=0.13u ng=20" in text
    assert "XGATE_OFF GATE EN VDD VDD sg13_lv_pmos" in text


def test_sizes_come_from_the_design_file(tmp_path, design_copy):
    edit(design_copy, lambda data: data["devices"]["pass"].update(w_um=96, ng=24))
    text = regulator.write_schematic(tmp_path, design_copy).read_text()
    assert "XPASS TAP GATE VDD VDD sg13_lv_pmos w=96u l=0.13u ng=24" in text


def test_decoupling_repeats_its_plate(tmp_path, design_copy):
    edit(design_copy, lambda data: data["devices"]["decoupling"].update(count=4, w_um=15.8, l_um=15.8))
    text = regulator.write_schematic(tmp_path, design_copy).read_text()
    plates = [line for line in text.splitlines() if line.startswith("XDECOUPLING")]
    assert plates == [f"XDECOUPLING{index} TAP VSS cap_cmim w=15.8u l=15.8u" for index in range(4)]


def test_a_setting_changes_one_size(tmp_path):
    text = regulator.write_schematic(tmp_path, settings=["replica.w_um=2", "sense_resistor.bends=1"]).read_text()
    assert "XREPLICA0 REPLICA REPLICA REPLICA_1 VSS sg13_lv_nmos w=2u l=1u ng=1" in text
    assert "XSENSE_RESISTOR SENSE SENSED VSS rppd w=0.5u l=17.14u b=1" in text


def test_stack_puts_its_devices_in_series(tmp_path):
    text = regulator.write_schematic(tmp_path, settings=["sense_sink.stack=3", "replica.stack=2"]).read_text()
    lines = [line for line in text.splitlines() if line.startswith(("XSENSE_SINK", "XREPLICA"))]
    assert lines == [
        "XREPLICA0 REPLICA REPLICA REPLICA_1 VSS sg13_lv_nmos w=1.5u l=1u ng=1",
        "XREPLICA1 REPLICA_1 REPLICA VSS VSS sg13_lv_nmos w=1.5u l=1u ng=1",
        "XSENSE_SINK0 SENSED NBIAS SENSE_SINK_1 VSS sg13_lv_nmos w=4u l=0.5u ng=1",
        "XSENSE_SINK1 SENSE_SINK_1 NBIAS SENSE_SINK_2 VSS sg13_lv_nmos w=4u l=0.5u ng=1",
        "XSENSE_SINK2 SENSE_SINK_2 NBIAS VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1",
    ]


def test_single_device_keeps_its_name(tmp_path):
    text = regulator.write_schematic(tmp_path, settings=["reference_sink.stack=1"]).read_text()
    assert "XREFERENCE_SINK PBIAS NBIAS VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1" in text.splitlines()
    assert "REFERENCE_SINK_1" not in text


@pytest.mark.parametrize("setting, message", [
    ("replica.w_um", "must read DEVICE.KEY=VALUE"),
    ("replica=2", "must read DEVICE.KEY=VALUE"),
    ("resistor.w_um=2", "is not a size"),
    ("replica.bends=1", "is not a size"),
    ("replica.w_um=-2", "must be positive"),
    ("replica.ng=1.5", "whole number"),
    ("sense_sink.stack=0", "must be positive"),
    ("sense_sink.stack=1.5", "whole number"),
    ("pass.stack=2", "is not a size"),
])
def test_garbled_setting_fails(setting, message):
    data = regulator.load_regulator()
    with pytest.raises(InputError, match=message):
        regulator.override(data, [setting])


def test_missing_design_fails(tmp_path):
    with pytest.raises(InputError, match="missing"):
        regulator.write_schematic(tmp_path, tmp_path / "none.yaml")


def test_garbled_design_fails(tmp_path, design_copy):
    design_copy.write_text("devices: {pass: [\n")
    with pytest.raises(InputError, match="does not parse"):
        regulator.write_schematic(tmp_path, design_copy)


@pytest.mark.parametrize("change, message", [
    (lambda data: data["devices"].pop("replica"), "no entry for device replica"),
    (lambda data: data["devices"].update(spare={"w_um": 1}), "spare .* is not a device"),
    (lambda data: data["devices"]["pass"].update(w_um=0), "must be positive"),
    (lambda data: data["devices"]["pass"].update(w_um="80 um"), "not a number"),
    (lambda data: data["devices"]["pass"].update(ng=2.5), "whole number"),
    (lambda data: data["devices"]["pass"].pop("l_um"), "pass.l_um .* not a number"),
    (lambda data: data["devices"]["sense_sink"].pop("stack"), "sense_sink.stack .* not a number"),
    (lambda data: data["devices"]["sense_resistor"].update(bends=-1), "must be zero or positive"),
    (lambda data: data["devices"]["decoupling"].update(count=True), "not a number"),
    (lambda data: data["basis"]["rppd_sheet_ohm"].pop("wcs"), "rppd_sheet_ohm.wcs"),
    (lambda data: data["bench"].update(loads_ma=[]), "list of load currents"),
    (lambda data: data["bench"].update(loads_ma=[1.5, 1.5]), "names a load twice"),
    (lambda data: data.pop("bench"), "no bench entry"),
])
def test_garbled_entry_fails(tmp_path, design_copy, change, message):
    edit(design_copy, change)
    with pytest.raises(InputError, match=message):
        regulator.write_schematic(tmp_path, design_copy)


def test_zero_bends_are_allowed(tmp_path, design_copy):
    edit(design_copy, lambda data: data["devices"]["sense_resistor"].update(bends=0))
    assert regulator.write_schematic(tmp_path, design_copy).is_file()


def test_number_written_without_exponent_sign(tmp_path, design_copy):
    edit(design_copy, lambda data: data["basis"].update(ibias_a="50e-6"))
    assert regulator.load_regulator(design_copy)["basis"]["ibias_a"] == 50e-6


def test_rppd_by_hand():
    data = regulator.load_regulator()
    entry = {"w_um": 0.5, "l_um": 8.0, "bends": 0}
    typical = regulator.rppd_ohm(entry, data["basis"], "typ", 27.0)
    assert typical == pytest.approx(260 * 8.0 / 0.506 + 2 * 35 / 0.5)
    assert regulator.rppd_ohm(entry, data["basis"], "bcs", 27.0) == pytest.approx(
        234 * 8.0 / 0.506 + 140)
    assert regulator.rppd_ohm(entry, data["basis"], "typ", 125.0) == pytest.approx(typical * (1 + 170e-6 * 98))
    bent = regulator.rppd_ohm({**entry, "bends": 1}, data["basis"], "typ", 27.0)
    assert bent == pytest.approx(260 * (16.0 + 2 / 1.85 * 0.506 + 0.18) / 0.506 + 140)
    with pytest.raises(InputError, match="RES corner 'high'"):
        regulator.rppd_ohm(entry, data["basis"], "high", 27.0)


def test_command_writes_the_cell(tmp_path, capsys):
    assert regulator.main(["--out", str(tmp_path)]) == 0
    assert (tmp_path / "tap_regulator.spice").is_file()
    assert regulator.main(["--out", str(tmp_path), "--design", str(tmp_path / "none.yaml")]) == 2
    assert "missing" in capsys.readouterr().err


def test_every_trial_file_applies():
    # The msb_unit trials are copies of design/units.yaml, read by the unit tools (tests/test_msb_trials.py).
    trials = sorted(path for path in (regulator.ROOT / "design" / "trials").glob("*.yaml")
                    if not path.name.startswith("msb_unit_"))
    assert trials
    for path in trials:
        settings = regulator.trial_settings(path)
        assert settings and all("=" in setting for setting in settings)
        regulator.override(regulator.load_regulator(), settings)


def test_trial_file_gives_settings(tmp_path):
    path = tmp_path / "trial.yaml"
    path.write_text("devices:\n  pass: {w_um: 60.0, ng: 15}\n")
    assert regulator.trial_settings(path) == ["pass.w_um=60.0", "pass.ng=15"]


@pytest.mark.parametrize("text, message", [
    ("reason: nothing\n", "changes no device"),
    ("devices: {}\n", "changes no device"),
    ("devices:\n  pass: {}\n", "no sizes for pass"),
    ("devices: [\n", "does not parse"),
])
def test_garbled_trial_file_fails(tmp_path, text, message):
    path = tmp_path / "trial.yaml"
    path.write_text(text)
    with pytest.raises(InputError, match=message):
        regulator.trial_settings(path)


def test_missing_trial_file_fails(tmp_path):
    with pytest.raises(InputError, match="missing"):
        regulator.trial_settings(tmp_path / "none.yaml")
