import math

import pytest

from rosctank import gmbench, gmcell
from rosctank.errors import InputError, SimulationError
from rosctank.gmbench import against_hand, current_agreement, roles_of, wiring_capacitance

MOS = "sg13_lv_nmos"


def device(name, drain, gate, source):
    return {"name": f"xdut.{name}", "model": MOS, "terminals": [drain, gate, source, "0"]}


def cell_devices():
    return [
        device("x1", "outp", "outn", "xdut.tail"),
        device("x2", "xdut.tail", "outn", "outp"),
        device("x3", "outn", "outp", "xdut.tail"),
        device("x4", "xdut.tail", "xdut.tail_gate", "0"),
        device("x5", "0", "xdut.tail_gate", "xdut.tail"),
        device("x6", "ibias", "ibias", "0"),
        device("x7", "xdut.tail", "xdut.tail", "xdut.tail"),
        {"name": "xdut.x8", "model": "rppd", "terminals": ["ibias", "xdut.tail_gate", "0"]},
    ]


def test_roles_read_from_the_terminals():
    found = roles_of(cell_devices())
    assert found["devices"] == {"pair_p": ["xdut.x1", "xdut.x2"], "pair_n": ["xdut.x3"],
                                "tail": ["xdut.x4", "xdut.x5"], "diode": ["xdut.x6"]}
    assert found["tail_node"] == "xdut.tail"
    assert found["tail_gate_node"] == "xdut.tail_gate"


def test_a_device_of_no_role_fails():
    devices = cell_devices() + [device("x9", "outp", "xdut.tail_gate", "0")]
    with pytest.raises(InputError, match="xdut.x9 .* is neither pair, tail, diode nor dummy"):
        roles_of(devices)


def test_a_missing_role_fails():
    devices = [one for one in cell_devices() if one["name"] != "xdut.x3"]
    with pytest.raises(InputError, match="no pair_n device"):
        roles_of(devices)


def test_pair_sources_on_two_nets_fail():
    devices = cell_devices() + [device("x9", "outn", "outp", "xdut.other")]
    with pytest.raises(InputError, match="sources lie on 2 nets"):
        roles_of(devices)


def test_tail_fingers_on_two_gates_fail():
    devices = cell_devices() + [device("x9", "xdut.tail", "ibias", "0")]
    with pytest.raises(InputError, match="2 gate nets"):
        roles_of(devices)


HAND = {"tail_ma": 1.67, "pair_gm_ms": 9.97, "pair_c_ff": 87.7}
LIMITS = {"tail_ma": 0.10, "pair_gm_ms": 0.15, "pair_c_ff": 0.20}


@pytest.mark.parametrize("figure", list(LIMITS))
@pytest.mark.parametrize("sign", [1, -1])
def test_hand_limit_holds_at_the_limit_and_fails_just_past(figure, sign):
    inside = dict(HAND, **{figure: HAND[figure] * (1 + sign * (LIMITS[figure] - 1e-6))})
    assert against_hand(inside, HAND, "schematic", LIMITS) == []
    past = dict(HAND, **{figure: HAND[figure] * (1 + sign * (LIMITS[figure] + 1e-4))})
    problems = against_hand(past, HAND, "schematic", LIMITS)
    assert len(problems) == 1 and figure in problems[0]


def test_hand_limit_catches_a_halved_gm():
    problems = against_hand(dict(HAND, pair_gm_ms=HAND["pair_gm_ms"] / 2), HAND, "extracted", LIMITS)
    assert problems and "-50.0 %" in problems[0]


@pytest.mark.parametrize("measured, hand, message", [
    ({"tail_ma": 1.6, "pair_gm_ms": 9.5}, HAND, "measured pair_c_ff .* not a number"),
    (dict(HAND, tail_ma=math.nan), HAND, "measured tail_ma .* not a number"),
    (HAND, dict(HAND, pair_gm_ms="9.97"), "hand pair_gm_ms .* not a number"),
    (HAND, dict(HAND, tail_ma=0.0), "not positive"),
])
def test_hand_comparison_refuses_a_missing_figure(measured, hand, message):
    with pytest.raises(InputError, match=message):
        against_hand(measured, hand, "schematic", LIMITS)


@pytest.mark.parametrize("share, problems", [(0.0099, 0), (0.0101, 1), (-0.0099, 0), (-0.0101, 1)])
def test_tail_fingers_against_ports(share, problems):
    measured = {"tail_ma": 1.6, "tail_fingers_ma": 1.6 * (1 + share)}
    assert len(current_agreement(measured, "extracted")) == problems


@pytest.mark.parametrize("measured", [{"tail_ma": 1.6}, {"tail_ma": 0.0, "tail_fingers_ma": 0.0},
                                      {"tail_ma": math.inf, "tail_fingers_ma": 1.6}])
def test_tail_agreement_refuses_a_missing_current(measured):
    with pytest.raises(InputError, match="no tail current"):
        current_agreement(measured, "extracted")


EXTRACTED = """* gm_cell, extracted
.subckt gm_cell OUTP OUTN IBIAS VSS
X0 tail OUTN OUTP VSS sg13_lv_nmos w=4u l=0.13u
Cw0 OUTN OUTP 6e-15
Cw1 OUTP VSS 4e-15
Cw2 OUTN tail 8e-15
Cw3 IBIAS VSS 2e-15
.ends gm_cell
"""


def test_wiring_counts_across_whole_and_to_other_nets_a_quarter(tmp_path):
    path = tmp_path / "gm_cell.spice"
    path.write_text(EXTRACTED)
    assert wiring_capacitance(path) == pytest.approx(6e-15 + (4e-15 + 8e-15) / 4)


def test_wiring_refuses_a_netlist_without_tank_capacitors(tmp_path):
    path = tmp_path / "gm_cell.spice"
    path.write_text("\n".join(line for line in EXTRACTED.splitlines() if "OUT" not in line or line.startswith(".")))
    with pytest.raises(InputError, match="no wiring capacitor"):
        wiring_capacitance(path)


def test_wiring_refuses_a_garbled_value(tmp_path):
    path = tmp_path / "gm_cell.spice"
    path.write_text(EXTRACTED.replace("6e-15", "6fF"))
    with pytest.raises(InputError, match="not a number"):
        wiring_capacitance(path)


def test_wiring_refuses_a_missing_netlist(tmp_path):
    with pytest.raises(InputError, match="is missing"):
        wiring_capacitance(tmp_path / "absent.spice")


def test_bench_on_the_schematic(tmp_path):
    from rosctank.unitbench import run_setup

    schematic = gmcell.write_schematic(tmp_path / "schematic")
    setup = run_setup("typ", str(tmp_path / "run"), tmp_path / "run")
    found = gmbench.run(schematic, setup["folder"], setup["header"], setup["environment"], 0.952, 4.9e9,
                        "schematic")
    assert found["fingers"] == {"pair_p": 1, "pair_n": 1, "tail": 1, "diode": 1}
    assert found["tail_ma"] == pytest.approx(found["tail_fingers_ma"], rel=1e-3)
    assert found["pair_p_ma"] + found["pair_n_ma"] == pytest.approx(found["tail_ma"], rel=1e-3)
    assert found["diode_ua"] == pytest.approx(50, rel=1e-3)
    # the pair across the tank is -(gm - gds) / 2, whose sign and size the AC run must repeat
    assert found["pair_g_diff_ms"] == pytest.approx((found["pair_gds_ms"] - found["pair_gm_ms"]) / 2, rel=0.02)
    assert 1.2 < found["tail_ma"] < 2.0
    assert 60 < found["pair_c_ff"] < 120


def test_unknown_device_fails_before_the_run(tmp_path):
    netlist = tmp_path / "gm_cell.spice"
    netlist.write_text(".subckt gm_cell OUTP OUTN IBIAS VSS\nXLOST IBIAS VSS nokit_resistor\n.ends gm_cell\n")
    with pytest.raises(InputError, match="nokit_resistor"):
        gmbench.run(netlist, tmp_path, tmp_path / "header.spice", None, 0.952, 4.9e9, "bad")


def test_failed_run_is_a_simulation_error(tmp_path):
    from rosctank.unitbench import run_setup

    schematic = gmcell.write_schematic(tmp_path / "schematic")
    setup = run_setup("typ", str(tmp_path / "run"), tmp_path / "run")
    # a header without the kit's models leaves every device unknown to ngspice
    header = tmp_path / "run" / "empty.spice"
    header.write_text("* no models\n")
    with pytest.raises(SimulationError, match="ngspice failed"):
        gmbench.run(schematic, setup["folder"], header, setup["environment"], 0.952, 4.9e9, "bad")


def test_main_refuses_a_bad_joint(capsys):
    assert gmbench.main(["--corner", "typ", "--joint-v", "-0.9"]) == 2
    assert "--joint-v" in capsys.readouterr().err


def test_main_refuses_an_unknown_corner(tmp_path, capsys):
    assert gmbench.main(["--corner", "nocorner", "--dir", str(tmp_path)]) == 2
    assert "nocorner" in capsys.readouterr().err


def test_hand_needs_its_tables(tmp_path):
    with pytest.raises(InputError, match="missing"):
        gmbench.hand_figures("typ", 0.952, tables=tmp_path)
