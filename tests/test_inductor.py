import math
import re
from pathlib import Path

import pytest

from rosctank import inductor
from rosctank.driven import run_ngspice
from rosctank.errors import InputError, SimulationError

CASES = Path(__file__).parent / "cases" / "tank"
FREQUENCY = 4.9e9
TEMPERATURES = {"typ": 27, "slow": 125, "fast": -40}


@pytest.fixture
def first_cut():
    return inductor.spiral(6.0, 2.1, 80.0, 2)


def test_first_cut_geometry(first_cut):
    # d_out = 80 + 2*2*6 + 2*1*2.1 = 108.2, d_avg = 94.1, rho = 28.2/188.2
    assert first_cut.outer_um == pytest.approx(108.2)
    assert first_cut.average_um == pytest.approx(94.1)
    assert first_cut.fill == pytest.approx(0.149841, rel=1e-5)


def test_wheeler_by_hand(first_cut):
    # 2.25 * 1.256637e-6 * 4 * 94.1e-6 = 1.064246e-9, over 1 + 3.55 * 0.149841 = 1.531934
    assert inductor.wheeler_inductance(first_cut) == pytest.approx(0.694707e-9, rel=1e-5)


def test_current_sheet_by_hand(first_cut):
    # 1.256637e-6 * 4 * 94.1e-6 * 1.07 / 2 = 2.530529e-10,
    # times ln(2.29 / 0.149841) + 0.19 * 0.149841^2 = 2.726734 + 0.004266
    assert inductor.current_sheet_inductance(first_cut) == pytest.approx(0.691092e-9, rel=1e-5)


def test_wheeler_agrees_with_current_sheet(first_cut):
    check = inductor.closed_form_checks(first_cut)["current_sheet_nh"]
    assert check["passed"] and abs(check["error"]) < 0.01


def test_wheeler_twice_too_large_is_caught(first_cut):
    check = inductor.agreement(2 * inductor.wheeler_inductance(first_cut),
                               inductor.current_sheet_inductance(first_cut),
                               inductor.TOLERANCES["current_sheet"])
    assert not check["passed"]


def test_dc_resistance_by_hand(first_cut):
    # centre lines of 86 and 102.2 um across flats, eight sides of d / (1 + sqrt 2) each:
    # 8 * 188.2 / 2.414214 = 623.640 um, and 0.011 * 623.640 / 6 = 1.143340 Ohm
    assert inductor.trace_length_um(first_cut) == pytest.approx(623.640, rel=1e-6)
    assert inductor.dc_resistance(first_cut, 27) == pytest.approx(1.143340, rel=1e-6)


def test_dc_resistance_agrees_with_trace(first_cut):
    assert inductor.closed_form_checks(first_cut)["trace_resistance_ohm"]["passed"]


def test_halved_trace_is_caught(first_cut):
    check = inductor.agreement(inductor.dc_resistance(first_cut, 27),
                               inductor.SHEET_OHM * inductor.trace_length_um(first_cut)
                               / (2 * first_cut.width_um),
                               inductor.TOLERANCES["trace_resistance"])
    assert not check["passed"]


def test_temperature_coefficient(first_cut):
    # 1 + 3800e-6 * (125 - 27) = 1.3724
    ratio = inductor.dc_resistance(first_cut, 125) / inductor.dc_resistance(first_cut, 27)
    assert ratio == pytest.approx(1.3724)


def test_skin_depth_by_hand():
    # sqrt(0.011 * 3e-6 / (pi * 4.9e9 * 4 pi 1e-7)) = 1.306108 um
    assert inductor.skin_depth(FREQUENCY, 27) == pytest.approx(1.306108e-6, rel=1e-6)


def test_skin_effect_raises_resistance(first_cut):
    ratio = inductor.series_resistance(first_cut, FREQUENCY, 27) / inductor.dc_resistance(first_cut, 27)
    assert 1.5 < ratio < 2.0
    assert inductor.series_resistance(first_cut, 1e3, 27) == pytest.approx(
        inductor.dc_resistance(first_cut, 27), rel=1e-3)


def test_oxide_capacitance_by_hand(first_cut):
    # 8.854188e-12 * 4.1 * 623.640 um * 6 um / 11.21 um = 12.117 fF, half at each port
    assert inductor.oxide_capacitance(first_cut) == pytest.approx(12.1175e-15, rel=1e-4)


def test_pcell_estimate_agrees(first_cut):
    # the PCell's lEstim is 33.303 pH at its defaults w=2u s=2.1u d=15.48u nr_r=1
    check = inductor.closed_form_checks(first_cut)["pcell_estimate_ph"]
    assert check["passed"] and check["reference"] == pytest.approx(33.303)


@pytest.mark.parametrize("frequency, temperature", [(0.0, 27), (-4.9e9, 27), (4.9e9, float("nan")),
                                                    (4.9e9, "27"), (4.9e9, None)])
def test_figures_refuse_bad_conditions(first_cut, frequency, temperature):
    with pytest.raises(InputError):
        inductor.figures(first_cut, frequency, temperature)


def test_first_cut_quality_in_budget(first_cut):
    found = inductor.figures(first_cut, FREQUENCY, 27)
    assert 10 <= found["q"] <= 12
    assert found["rp_ohm"] == pytest.approx(found["q"] * 2 * math.pi * FREQUENCY * 2 * found["l_nh"] * 1e-9)


@pytest.mark.parametrize("error, passed", [(0.0299, True), (0.0301, False), (-0.0299, True),
                                           (-0.0301, False)])
def test_agreement_at_the_tolerance(error, passed):
    assert inductor.agreement(1 + error, 1.0, 0.03)["passed"] is passed


@pytest.mark.parametrize("value, reference", [(float("nan"), 1.0), (1.0, 0.0), (1.0, float("inf"))])
def test_agreement_refuses_a_bad_number(value, reference):
    with pytest.raises(InputError):
        inductor.agreement(value, reference, 0.01)


@pytest.mark.parametrize("width, space, diameter, turns, expected", [
    (2, 2.1, 25.84, 2, None),
    (6, 2.1, 58.82, 2, None),
    (2, 2.1, 14.76, 1, None),
    (6, 2.1, 97.82, 3, None),
    (1.99, 2.1, 80, 2, "below the PCell's minimum of 2 um"),
    (6, 2.09, 80, 2, "below the PCell's minimum of 2.1 um"),
    (6, 2.1, 58.81, 2, "at least 58.82 um"),
    (6, 2.1, 80, 3, "at least 97.82 um"),
    (6, 2.1, 34.07, 1, "too small for nr_r=1"),
    (6, 2.1, 80, 0, "below the PCell's minimum of 1 turn"),
    (6, 2.1, 80, 2.5, "whole number"),
    (2, 6.01, 80, 2, "more than three times"),
    (-6, 2.1, 80, 2, "must be positive"),
    (0, 2.1, 80, 2, "must be positive"),
    (float("nan"), 2.1, 80, 2, "must be positive"),
    ("6", 2.1, 80, 2, "not a number"),
    (True, 2.1, 80, 2, "not a number"),
])
def test_geometry_limits(width, space, diameter, turns, expected):
    if expected is None:
        assert inductor.spiral(width, space, diameter, turns).turns == turns
    else:
        with pytest.raises(InputError, match=expected):
            inductor.spiral(width, space, diameter, turns)


def test_minimum_diameter_matches_the_kit_defaults():
    # inductor3's default d is inductor_minD(2, 2.1, 2)
    assert inductor.minimum_diameter_um(2, 2.1, 2) == pytest.approx(25.84)


def test_instance_parameters():
    found = inductor.from_instance({"W": "6u", "s": "2.1e-6", "d": "80U", "nr_r": "2"})
    assert found == inductor.Spiral(6.0, 2.1, 80.0, 2)


@pytest.mark.parametrize("parameters, expected", [
    ({"w": "6u", "s": "2.1u", "d": "80u"}, "lacks nr_r"),
    ({"s": "2.1u", "d": "80u", "nr_r": "2"}, "lacks w"),
    ({"w": "6x", "s": "2.1u", "d": "80u", "nr_r": "2"}, "not a SPICE number"),
    ({"w": "", "s": "2.1u", "d": "80u", "nr_r": "2"}, "not a SPICE number"),
    ({"w": "-6u", "s": "2.1u", "d": "80u", "nr_r": "2"}, "must be positive"),
    ({"w": "6u", "s": "2.1u", "d": "40u", "nr_r": "2"}, "too small"),
])
def test_bad_instance_parameters(parameters, expected):
    with pytest.raises(InputError, match=expected):
        inductor.from_instance(parameters)


def design_file(tmp_path, frequency="4.9e+9", **inductor_entry):
    entry = {"w_um": 6.0, "s_um": 2.1, "d_um": 80.0, "turns": 2, **inductor_entry}
    lines = ["inductor:"] + [f"  {key}: {value}" for key, value in entry.items() if value is not None]
    path = tmp_path / "tank.yaml"
    path.write_text("\n".join(lines + [f"frequency_hz: {frequency}", ""]))
    return path


def test_design_file_reads(tmp_path):
    found = inductor.load_design(design_file(tmp_path))
    assert found["frequency"] == 4.9e9 and found["spiral"].diameter_um == 80.0


@pytest.mark.parametrize("frequency, entry, expected", [
    ("4.9e9", {}, "write the exponent with its sign"),
    ("-4.9e+9", {}, "must be positive"),
    ("4.9e+9", {"d_um": None}, "d_um is missing"),
    ("4.9e+9", {"d_um": 50.0}, "too small"),
    ("4.9e+9", {"turns": 3}, "at least 97.82 um"),
])
def test_bad_design_file(tmp_path, frequency, entry, expected):
    with pytest.raises(InputError, match=expected):
        inductor.load_design(design_file(tmp_path, frequency, **entry))


def test_committed_model_is_current():
    text = inductor.MODEL_FILE.read_text()
    assert text == inductor.render_model(inductor.load_design()["frequency"])
    assert text.splitlines()[0] == f"* Generated by `{inductor.MODEL_COMMAND}` from templates/inductor2.spice.j2."


def test_model_against_ngspice(tmp_path, first_cut):
    tool = {corner: inductor.figures(first_cut, FREQUENCY, temperature)
            for corner, temperature in TEMPERATURES.items()}
    simulated = inductor.simulate(first_cut, FREQUENCY, TEMPERATURES, tmp_path)
    checks = inductor.spice_checks(tool, simulated)
    assert len(checks) == 9
    for name, check in checks.items():
        assert check["passed"], name
    assert simulated["slow"]["q"] < simulated["typ"]["q"] < simulated["fast"]["q"]


def test_spice_check_just_past_tolerance():
    tool = {"typ": {"l_nh": 0.7, "q": 11.0, "c_port_ff": 6.0}}
    simulated = {"typ": {"l_nh": 0.7 * 1.0101, "q": 11.0 * 0.9899, "c_port_ff": 6.0 * 1.0099}}
    checks = inductor.spice_checks(tool, simulated)
    assert [checks[name]["passed"] for name in ("typ_l_nh", "typ_q", "typ_c_port_ff")] == [False, False, True]


def test_missing_parameter_stops_ngspice(tmp_path):
    deck = tmp_path / "missing.spice"
    deck.write_text("inductor2 without nr_r\n"
                    f".include {inductor.MODEL_FILE}\n"
                    "XL A 0 0 inductor2 w=6u s=2.1u d=80u\n"
                    "V1 A 0 dc 0 ac 1\n"
                    ".control\nac lin 1 4.9e9 4.9e9\nprint i(v1)\n.endc\n.end\n")
    with pytest.raises(SimulationError):
        run_ngspice(deck, tmp_path / "missing.log", inductor.ngspice_environment(tmp_path))


def test_missing_model_is_an_input_error(tmp_path, first_cut):
    with pytest.raises(InputError, match="missing"):
        inductor.simulate(first_cut, FREQUENCY, TEMPERATURES, tmp_path, tmp_path / "none.spice")


@pytest.mark.parametrize("log, expected", [
    ("garbled.log", re.escape("gives typ_q as '1.11232e+0x'")),
    ("truncated.log", "no line for typ_c_port_ff"),
    ("not_finite.log", "gives typ_q as nan"),
    ("absent.log", "is missing"),
])
def test_unparsed_output_fails(log, expected):
    with pytest.raises(SimulationError, match=expected):
        inductor.read_figures(CASES / log, ["typ_l_nh", "typ_q", "typ_c_port_ff"])


def test_command_prints_figures(capsys):
    assert inductor.main(["figures"]) == 0
    printed = capsys.readouterr().out
    assert "typ.q = " in printed and "slow.rp_ohm = " in printed and "fast.l_nh = " in printed


def test_check_command_passes(tmp_path, capsys):
    assert inductor.main(["check", "--dir", str(tmp_path)]) == 0
    assert "typ_q_error_pct = " in capsys.readouterr().out


def test_check_command_fails_past_a_tolerance(tmp_path, monkeypatch, capsys):
    # Wheeler and the current sheet differ by 0.645 % at the design's geometry
    monkeypatch.setitem(inductor.TOLERANCES, "current_sheet", 0.006)
    assert inductor.main(["check", "--dir", str(tmp_path)]) == 1
    assert "current_sheet_nh differs by 0.645 %" in capsys.readouterr().err
