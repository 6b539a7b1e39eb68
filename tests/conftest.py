import os
import subprocess
from pathlib import Path

import pytest

from rosctank import ROOT

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KLAYOUT_PATH = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout"
DRAW = ROOT / "layout" / "draw"


def draw_layout(script, out, design=None, environment=None, **defines):
    defines = {**defines, "out": out}
    if design is not None:
        defines["design"] = design
    command = [str(DRAW), str(ROOT / "layout" / script)]
    for name, value in defines.items():
        command += ["-rd", f"{name}={value}"]
    environment = {**os.environ, "PDK_ROOT": str(PDK_ROOT), "KLAYOUT_PATH": str(KLAYOUT_PATH), **(environment or {})}
    return subprocess.run(command, capture_output=True, text=True, timeout=120, env=environment)


def draw_tank(out, design=None, environment=None):
    return draw_layout("tank.py", out, design, environment)


def draw_unit(cell, out, design=None):
    return draw_layout("units.py", out, design, cell=cell)


@pytest.fixture(name="draw_tank")
def draw_tank_fixture():
    return draw_tank


@pytest.fixture(name="draw_unit")
def draw_unit_fixture():
    return draw_unit


@pytest.fixture(scope="session")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("tank") / "tank.gds"
    result = draw_tank(out)
    assert result.returncode == 0, result.stderr
    return out
