import os
import subprocess
from concurrent.futures import ThreadPoolExecutor

from rosctank import ROOT

KLAYOUT_PATH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")


def test_concurrent_tank_builds_agree(tmp_path, draw_tank, drawn):
    outs = [tmp_path / f"tank{index}.gds" for index in range(4)]
    with ThreadPoolExecutor(max_workers=len(outs)) as pool:
        results = list(pool.map(draw_tank, outs))
    for result in results:
        assert result.returncode == 0, result.stderr
    assert all(out.read_bytes() == drawn.read_bytes() for out in outs)


def test_scratch_folder_is_removed(tmp_path, draw_tank):
    outer = tmp_path / "outer"
    outer.mkdir()
    result = draw_tank(tmp_path / "tank.gds", environment={"TMPDIR": str(outer)})
    assert result.returncode == 0, result.stderr
    assert list(outer.iterdir()) == []


def test_failed_build_keeps_its_status(tmp_path, draw_tank):
    outer = tmp_path / "outer"
    outer.mkdir()
    result = draw_tank(tmp_path / "tank.gds", tmp_path / "absent.yaml", environment={"TMPDIR": str(outer)})
    assert result.returncode == 1
    assert list(outer.iterdir()) == []


def test_no_script_is_refused():
    result = subprocess.run([str(ROOT / "layout" / "draw")], capture_output=True, text=True, timeout=30)
    assert result.returncode == 2
    assert "usage" in result.stderr


def run_klayout(out, environment):
    command = ["klayout", "-zz", "-r", str(ROOT / "layout" / "tank.py"), "-rd", f"out={out}"]
    return subprocess.run(command, capture_output=True, text=True, timeout=120, env={**os.environ, **environment})


def test_kit_message_is_passed_on(tmp_path):
    # A folder where the kit writes its preprocessed module makes the kit's loader fail every time.
    scratch = tmp_path / "scratch"
    (scratch / "via_stack_code_pre.py").mkdir(parents=True)
    result = run_klayout(tmp_path / "tank.gds", {"TMPDIR": str(scratch), "KLAYOUT_PATH": KLAYOUT_PATH})
    assert result.returncode == 1
    last = result.stderr.strip().splitlines()[-1]
    assert last.startswith("layout/tank.py: the kit's PCell library SG13_dev did not load: UnboundLocalError")
    assert "KLAYOUT_PATH" not in last
    assert not (tmp_path / "tank.gds").exists()


def test_missing_kit_folder_is_named(tmp_path):
    result = run_klayout(tmp_path / "tank.gds", {"KLAYOUT_PATH": str(tmp_path / "nokit")})
    assert result.returncode == 1
    assert f"KLAYOUT_PATH ({tmp_path / 'nokit'}) holds no folder of the kit's PCell library SG13_dev" in result.stderr
    assert not (tmp_path / "tank.gds").exists()
