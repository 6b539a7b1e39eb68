import json

import pytest
import yaml

from rosctank import joint
from rosctank.errors import InputError

JOINT = {"loads": [1.0e-3, 2.5e-3], "volts": [1.02, 0.98], "own_current": 0.2e-3}


def test_joint_voltage_by_hand():
    assert joint.joint_voltage(JOINT, 1.75e-3) == pytest.approx(1.0)
    assert joint.joint_voltage(JOINT, 1.0e-3) == pytest.approx(1.02)
    assert joint.joint_voltage(JOINT, 2.5e-3) == pytest.approx(0.98)
    for current in (0.999e-3, 2.501e-3):
        with pytest.raises(InputError, match="outside the regulator's loads of 1 to 2.5 mA"):
            joint.joint_voltage(JOINT, current)


def write_regulator_run(folder, point, figures):
    (folder / point).mkdir(parents=True)
    (folder / point / "figures.json").write_text(json.dumps({"figures": figures}))


def test_joints_from_runs(tmp_path):
    write_regulator_run(tmp_path, "typ", {"vtap_2p0ma_v": 0.94, "vtap_1p2ma_v": 0.96, "vtap_v": 0.95,
                                          "idd_reg_ua": 230.0})
    found = joint.joints_from_runs(tmp_path, ["typ"])
    assert found == {"typ": {"loads_ma": [1.2, 2.0], "joint_v": [0.96, 0.94], "own_current_ua": 230.0}}
    write_regulator_run(tmp_path, "slow_cold", {"vtap_2p0ma_v": 0.94, "vtap_1p2ma_v": 0.96})
    with pytest.raises(InputError, match="idd_reg_ua is not a positive number"):
        joint.joints_from_runs(tmp_path, ["slow_cold"])
    with pytest.raises(InputError, match="slow/figures.json is missing"):
        joint.joints_from_runs(tmp_path, ["slow"])
    write_regulator_run(tmp_path, "fast", {"vtap_2p0ma_v": 0.94})
    with pytest.raises(InputError, match="fewer than two loads"):
        joint.joints_from_runs(tmp_path, ["fast"])
    (tmp_path / "slow").mkdir()
    (tmp_path / "slow" / "figures.json").write_text("{not json")
    with pytest.raises(InputError, match="does not hold the regulator's figures"):
        joint.joints_from_runs(tmp_path, ["slow"])


@pytest.mark.parametrize("entry, message", [
    ({"loads_ma": [1.2], "joint_v": [0.95]}, "two entries or more"),
    ({"loads_ma": [1.2, 2.0], "joint_v": [0.95]}, "of one length"),
    ({"loads_ma": [2.0, 1.2], "joint_v": [0.95, 0.94]}, "do not rise"),
    ({"loads_ma": [1.2, 2.0], "joint_v": [0.95, "high"]}, "is not a positive number"),
    ({"loads_ma": [1.2, 2.0], "joint_v": [0.95, -0.9]}, "is not a positive number"),
])
def test_garbled_joint_figures_fail(tmp_path, entry, message):
    path = tmp_path / "joint_figures.yaml"
    path.write_text(yaml.safe_dump({"typ": {"own_current_ua": 230.0, **entry}}))
    with pytest.raises(InputError, match=message):
        joint.load_joints(path)


def test_point_without_a_joint_fails():
    with pytest.raises(InputError, match="gives no joint voltage at slow_cold"):
        joint.joint_at({"typ": JOINT}, "slow_cold")


def test_joint_figures_without_the_regulator_current_fail(tmp_path):
    path = tmp_path / "joint_figures.yaml"
    path.write_text(yaml.safe_dump({"typ": {"loads_ma": [1.2, 2.0], "joint_v": [0.95, 0.94]}}))
    with pytest.raises(InputError, match="typ.own_current_ua is not a positive number"):
        joint.load_joints(path)
