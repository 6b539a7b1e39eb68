import math

import pytest

from rosctank import equations, inductor
from rosctank.inductor import figures
from rosctank.errors import InputError, SimulationError
from rosctank.spec import load_spec, operating_point


@pytest.fixture
def design():
    return inductor.load_design()


@pytest.mark.parametrize("corner", ["typ", "slow", "fast"])
def test_resonance_matches_the_equation(tmp_path, design, corner):
    found = equations.tank_bench(design["spiral"], design["frequency"],
                                 operating_point(load_spec(), corner), tmp_path)
    assert found["f0"]["passed"] and found["rp"]["passed"]
    # the bench capacitance resonates the pair at 4.9 GHz, and each spiral's outer port adds half its oxide
    port = figures(design["spiral"], design["frequency"], 27)["c_port_ff"] * 1e-15
    bench = found["c_bench_f"]
    assert found["f0_sim_ghz"] == pytest.approx(4.9 * math.sqrt(bench / (bench + port / 2)), abs=0.005)


def test_command_prints_both_figures(tmp_path, capsys):
    assert equations.main(["tank", "--dir", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    sim = float(next(line for line in lines if line.startswith("f0_sim_ghz = ")).split("=")[1])
    hand = float(next(line for line in lines if line.startswith("f0_hand_ghz = ")).split("=")[1])
    assert sim == pytest.approx(hand, rel=equations.TOLERANCES["f0"])


@pytest.mark.parametrize("ratio, passed", [(1.0099, True), (1.0101, False), (0.9899, False)])
def test_f0_tolerance_edges(ratio, passed):
    check = inductor.agreement(4.9 * ratio, 4.9, equations.TOLERANCES["f0"])
    assert check["passed"] is passed


@pytest.mark.parametrize("ratio, passed", [(1.0199, True), (1.0201, False), (0.9799, False)])
def test_rp_tolerance_edges(ratio, passed):
    check = inductor.agreement(476.0 * ratio, 476.0, equations.TOLERANCES["rp"])
    assert check["passed"] is passed


def test_model_twice_too_inductive_fails(tmp_path, design):
    wrong = tmp_path / "inductor2.spice"
    text = inductor.MODEL_FILE.read_text()
    assert ".param wheeler_k1 = 2.25\n" in text
    wrong.write_text(text.replace(".param wheeler_k1 = 2.25\n", ".param wheeler_k1 = 4.5\n"))
    with pytest.raises(SimulationError, match="edge of the sweep"):
        equations.tank_bench(design["spiral"], design["frequency"],
                             operating_point(load_spec(), "typ"), tmp_path / "run", model=wrong)


def test_broken_model_fails(tmp_path, design):
    broken = tmp_path / "inductor2.spice"
    broken.write_text(inductor.MODEL_FILE.read_text().replace(".ends inductor2\n", ""))
    with pytest.raises(SimulationError):
        equations.tank_bench(design["spiral"], design["frequency"],
                             operating_point(load_spec(), "typ"), tmp_path / "run", model=broken)


def test_missing_model_fails(tmp_path, design):
    with pytest.raises(InputError, match="missing"):
        equations.tank_bench(design["spiral"], design["frequency"],
                             operating_point(load_spec(), "typ"), tmp_path, model=tmp_path / "none")


@pytest.mark.parametrize("capacitance", [0.0, -753.6e-15, float("nan")])
def test_bad_bench_capacitance(tmp_path, design, capacitance):
    with pytest.raises(InputError):
        equations.tank_bench(design["spiral"], design["frequency"],
                             operating_point(load_spec(), "typ"), tmp_path, capacitance)
