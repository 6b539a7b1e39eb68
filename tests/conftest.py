import os
import subprocess
from pathlib import Path

import pytest

from rosctank import ROOT

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KLAYOUT_PATH = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout"
TANK_SCRIPT = ROOT / "layout" / "tank.py"


def draw_tank(out, design=None):
    command = ["klayout", "-zz", "-r", str(TANK_SCRIPT), "-rd", f"out={out}"]
    if design is not None:
        command += ["-rd", f"design={design}"]
    environment = {**os.environ, "PDK_ROOT": str(PDK_ROOT), "KLAYOUT_PATH": str(KLAYOUT_PATH)}
    return subprocess.run(command, capture_output=True, text=True, timeout=120, env=environment)


@pytest.fixture(name="draw_tank")
def draw_tank_fixture():
    return draw_tank


@pytest.fixture(scope="session")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("tank") / "tank.gds"
    result = draw_tank(out)
    assert result.returncode == 0, result.stderr
    return out
