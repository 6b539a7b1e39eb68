import math

import numpy as np
import pytest
from scipy.special import ellipk

from rosctank import line
from rosctank import railinductance as rail
from rosctank.driven import run_ngspice
from rosctank.errors import InputError
from rosctank.inductor import EPSILON0, MU0, OXIDE_PERMITTIVITY, SHEET_OHM, TC1_PER_K

LIGHT = 299792458.0
FREQUENCY = 4.9e9


@pytest.fixture(scope="module")
def side():
    return line.pair("side_by_side", 10.0, 4.0)


@pytest.fixture(scope="module")
def stacked():
    return line.pair("stacked", 10.0)


def filament_loop(length, boxes, across=20, through=5):
    """Loop inductance of two bars of uniform current, each cut into ACROSS x THROUGH filaments, by the sum of
    every pair's partial mutual inductance."""
    meshes = []
    for left, right, bottom, top in boxes:
        xs = left + (np.arange(across) + 0.5) * (right - left) / across
        ys = bottom + (np.arange(through) + 0.5) * (top - bottom) / through
        meshes.append(np.array([(x, y) for x in xs for y in ys]))
        piece = ((right - left) / across, (top - bottom) / through)

    def mean_mutual(first, second, same):
        distance = np.hypot(*(first[:, None, :] - second[None, :, :]).transpose(2, 0, 1))
        ratio = length / np.where(distance > 0, distance, 1.0)
        mutual = MU0 * length * 1e-6 / (2 * math.pi) * (np.log(ratio + np.sqrt(1 + ratio ** 2))
                                                          - np.sqrt(1 + ratio ** -2) + 1 / ratio)
        if same:
            np.fill_diagonal(mutual, rail.bar_self(length, *piece))
        return mutual.mean()

    upper, lower = meshes
    return mean_mutual(upper, upper, True) + mean_mutual(lower, lower, True) - 2 * mean_mutual(upper, lower, False)


def conformal_ratio(width, gap):
    """K(k') / K(k) of coplanar strips, k = gap / (gap + 2 width)."""
    k = gap / (gap + 2 * width)
    return ellipk(1 - k ** 2) / ellipk(k ** 2)


def test_stacked_loop_against_a_filament_sum(stacked):
    # 200 filaments: 29.74 pH by the strips' mean distance, 29.62 pH by the sum
    boxes = [(-5.0, 5.0, 4.8, 7.8), (-5.0, 5.0, 0.0, 2.0)]
    assert rail.loop_inductance(line.rails_of(stacked, 93.07)) == pytest.approx(filament_loop(93.07, boxes), rel=0.02)


def test_side_by_side_loop_against_a_filament_sum(side):
    # 200 filaments: 118.01 pH by the coplanar mean distance, 118.31 pH by the sum
    boxes = [(-12.0, -2.0, 0.0, 3.0), (2.0, 12.0, 0.0, 3.0)]
    assert rail.loop_inductance(line.rails_of(side, 200.0)) == pytest.approx(filament_loop(200.0, boxes), rel=0.02)


def test_field_solve_of_thin_strips_in_one_dielectric():
    # 10 um strips 4 um apart, 0.25 um thick, in vacuum without a ground: 18.91 pF/m against 17.87 pF/m for
    # strips of no thickness by conformal mapping
    boxes = [(-12.0, -2.0, 0.0, 0.25), (2.0, 12.0, 0.0, 0.25)]
    found = line.field_capacitance(boxes, lambda x, y: np.ones(np.broadcast(x, y).shape), 0.25, ground=False)
    assert found == pytest.approx(EPSILON0 * conformal_ratio(10.0, 4.0), rel=0.08)


def test_side_by_side_capacitance_against_conformal_mapping(side):
    # The textbook sum: coplanar strips of no thickness on the oxide with air above, the oxide-filled wall
    # between the 3 um strips, and the two strips' plates to the substrate in series.
    # 0.0889 fF/um against 0.0861 fF/um by the field solve.
    stack = side.stack
    effective = (OXIDE_PERMITTIVITY + 1) / 2
    textbook = EPSILON0 * (effective * conformal_ratio(10.0, 4.0) + OXIDE_PERMITTIVITY * stack.top_metal2_um / 4.0
                           + OXIDE_PERMITTIVITY * 10.0 / (2 * stack.top_metal2_bottom_um)) * 1e-6
    assert line.capacitance_per_um(side) == pytest.approx(textbook, rel=0.25)


def test_side_by_side_inductance_against_conformal_mapping(side):
    # Z0 = 120 pi / sqrt(eps_eff) K(k) / K(k') and L' = Z0 sqrt(eps_eff) / c: 0.622 pH/um against 0.590 pH/um
    effective = (OXIDE_PERMITTIVITY + 1) / 2
    impedance = MU0 * LIGHT / math.sqrt(effective) / conformal_ratio(10.0, 4.0)
    assert line.inductance_per_um(side, 200.0) == pytest.approx(impedance * math.sqrt(effective) / LIGHT * 1e-6,
                                                                rel=0.10)


def test_stacked_capacitance_exceeds_its_plate(stacked):
    plate = EPSILON0 * OXIDE_PERMITTIVITY * 10.0 / stacked.stack.top_via2_um * 1e-6
    assert plate < line.capacitance_per_um(stacked) < 2 * plate


def test_impedance_is_the_root_of_l_over_c(side):
    assert line.impedance(side, 200.0) == pytest.approx(
        math.sqrt(line.inductance_per_um(side, 200.0) / line.capacitance_per_um(side)))


def test_capacitance_at_the_far_end_sees_the_whole_line():
    assert line.effective_inductance([line.Section(200.0, far_ff=50.0)], 0.5e-12) == pytest.approx(100e-12)


def test_capacitance_spread_evenly_sees_a_third():
    assert line.effective_inductance([line.Section(200.0, spread_ff_per_um=0.25)], 0.5e-12) \
        == pytest.approx(100e-12 / 3)


def test_many_equal_sections_tend_to_a_third():
    # n sections with C / n at each far end: (n + 1)(2n + 1) / (6 n^2) of the line, 0.33835 for n = 100
    sections = [line.Section(2.0, far_ff=0.5)] * 100
    assert line.effective_inductance(sections, 0.5e-12) == pytest.approx(100e-12 * 0.33835)


def test_capacitance_at_the_spirals_lowers_the_weight():
    sections = [line.Section(200.0, far_ff=50.0)]
    assert line.effective_inductance(sections, 0.5e-12, total_ff=100.0) == pytest.approx(25e-12)
    assert line.effective_inductance(sections, 0.5e-12, total_ff=50.0) == pytest.approx(100e-12)
    with pytest.raises(InputError, match="less than the 50 fF on the line"):
        line.effective_inductance(sections, 0.5e-12, total_ff=49.9)


def test_loss_conductance_by_hand():
    # 0.4 Ohm ahead of 777 fF at 4.24 GHz: 0.4 x (2 pi 4.24 GHz x 777 fF)^2 = 171.5 uS
    assert line.loss_conductance([line.Section(200.0, far_ff=777.0)], 2e-3, 4.24e9) == pytest.approx(171.5e-6, rel=1e-3)
    assert line.loss_conductance([line.Section(200.0, spread_ff_per_um=777.0 / 200)], 2e-3, 4.24e9) \
        == pytest.approx(171.5e-6 / 3, rel=1e-3)


def test_resistance_at_low_frequency_is_the_dc_figure(side, stacked):
    # The two-face form leaves the thickness over four skin depths, 2.6e-4 at 1 kHz.
    assert line.resistance_per_um(side, 1e3) == pytest.approx(2 * SHEET_OHM / 10.0, rel=1e-3)
    assert line.resistance_per_um(side, 0.0) == pytest.approx(2 * SHEET_OHM / 10.0)
    assert line.resistance_per_um(stacked, 1e3) == pytest.approx((SHEET_OHM + 0.018) / 10.0, rel=1e-3)


def test_resistance_grows_as_the_root_of_frequency_well_above_the_skin_frequency(side):
    # the skin depth is 0.29 um at 100 GHz against 3 um of metal
    assert line.resistance_per_um(side, 400e9) / line.resistance_per_um(side, 100e9) == pytest.approx(2.0, rel=0.01)
    assert line.resistance_per_um(side, FREQUENCY) > 1.5 * line.resistance_per_um(side, 0.0)


def test_resistance_with_temperature(side):
    ratio = line.resistance_per_um(side, 0.0, 125.0) / line.resistance_per_um(side, 0.0, 27.0)
    assert ratio == pytest.approx(1 + TC1_PER_K * 98)


@pytest.mark.parametrize("width, gap, step", [(1.0, 2.0, 0.125), (2.0, 1.0, 0.125), (10.0, 4.0, 0.25)])
def test_grid_step_follows_the_narrower_of_width_and_gap(width, gap, step):
    assert line.grid_step(line.pair("side_by_side", width, gap)) == step


@pytest.mark.parametrize("width, gap", [(0.0, 4.0), (-1.0, 4.0), (10.0, 0.0), (10.0, -1.0)])
def test_zero_or_negative_width_or_gap_fails(width, gap):
    with pytest.raises(InputError, match="must be positive"):
        line.pair("side_by_side", width, gap)


def test_smallest_gap_passes():
    assert line.inductance_per_um(line.pair("side_by_side", 10.0, 1e-3), 200.0) > 0


def test_strips_narrower_than_thick_fail():
    assert line.inductance_per_um(line.pair("side_by_side", 3.0, 2.0), 200.0) > 0
    with pytest.raises(InputError, match="narrower than"):
        line.inductance_per_um(line.pair("side_by_side", 2.99, 2.0), 200.0)


def test_line_shorter_than_its_mean_distance_fails(side):
    assert line.inductance_per_um(side, 13.4) > 0
    with pytest.raises(InputError, match="no longer than"):
        line.inductance_per_um(side, 13.3)


def test_negative_capacitance_fails():
    assert line.effective_inductance([line.Section(10.0, far_ff=0.0, spread_ff_per_um=0.1)], 1e-12) > 0
    for section in (line.Section(10.0, far_ff=-1e-9, spread_ff_per_um=0.1), line.Section(10.0, 1.0, -1e-9)):
        with pytest.raises(InputError, match="must not be negative"):
            line.effective_inductance([section], 1e-12)
    with pytest.raises(InputError, match="holds no capacitance"):
        line.effective_inductance([line.Section(10.0)], 1e-12)
    with pytest.raises(InputError, match="at least one section"):
        line.effective_inductance([], 1e-12)


def test_arrangement_and_gap_must_agree():
    with pytest.raises(InputError, match="give no gap"):
        line.pair("stacked", 10.0, 2.8)
    with pytest.raises(InputError, match="needs its gap"):
        line.pair("side_by_side", 10.0)
    with pytest.raises(InputError, match="neither stacked nor side_by_side"):
        line.pair("coaxial", 10.0, 2.0)


def test_missing_or_garbled_cross_section_fails(tmp_path):
    with pytest.raises(InputError, match="missing"):
        line.pair("side_by_side", 10.0, 4.0, tmp_path / "none.xs")
    garbled = tmp_path / "stack.xs"
    garbled.write_text(rail.cross_section().read_text().replace("t_passi1 = 1.5", "t_passi1 = 1.5 um"))
    with pytest.raises(InputError, match="gives no t_passi1"):
        line.pair("side_by_side", 10.0, 4.0, garbled)


def test_ladder_holds_the_line(side):
    sections = line.split([line.Section(200.0, far_ff=20.0, spread_ff_per_um=0.1)], 4)
    text = line.ladder(sections, 0.5e-12, 4e-3, name="rails")
    rows = text.splitlines()
    assert rows[0].startswith("* rails: 4 sections over 200 um")
    assert rows[1] == ".subckt rails near_p near_n far_p far_n"
    assert rows[-1] == ".ends rails"
    values = {row.split()[0]: float(row.split()[3]) for row in rows[2:-1]}
    assert sum(value for name, value in values.items() if name.startswith("l")) == pytest.approx(100e-12)
    assert sum(value for name, value in values.items() if name.startswith("r")) == pytest.approx(0.8)
    assert sum(value for name, value in values.items() if name.startswith("c")) == pytest.approx(40e-15)
    assert values["c0"] == pytest.approx(2.5e-15) and values["c4"] == pytest.approx(22.5e-15)


def test_ladder_of_three_sections_against_the_spread_line():
    # C / 6, C / 3, C / 3 and C / 6 at the nodes: 35 / 108 of the line against a third
    nodes = line.node_capacitances(line.split([line.Section(300.0, spread_ff_per_um=0.1)], 3))
    assert nodes == pytest.approx([5.0, 10.0, 10.0, 5.0])
    lumped = [line.Section(100.0, far_ff=value) for value in nodes[1:]]
    assert line.effective_inductance(lumped, 1e-12, total_ff=30.0) == pytest.approx(300e-12 * 35 / 108)


def test_split_needs_a_whole_count():
    with pytest.raises(InputError, match="whole number"):
        line.split([line.Section(10.0, 1.0)], 0)


def test_ladder_in_ngspice(tmp_path):
    # With the far end shorted, the ladder at 1 MHz is the line's R and L in series.
    (tmp_path / "ladder.spice").write_text(line.ladder([line.Section(200.0, 20.0, 0.1)] * 2, 0.5e-12, 4e-3))
    (tmp_path / "bench.spice").write_text(
        "* ladder with its far end shorted\n.include ladder.spice\n"
        "x1 a 0 b b line\nv1 a 0 dc 0 ac 1\n.control\nac lin 1 1meg 1meg\n"
        "let z = -1 / i(v1)\nprint real(z) imag(z)\n.endc\n.end\n")
    run_ngspice(tmp_path / "bench.spice", tmp_path / "bench.log", {"SPICE_USERINIT_DIR": str(tmp_path)})
    printed = dict(row.split(" = ") for row in (tmp_path / "bench.log").read_text().splitlines()
                   if row.startswith(("real(z)", "imag(z)")))
    assert float(printed["real(z)"]) == pytest.approx(1.6, rel=1e-3)
    assert float(printed["imag(z)"]) == pytest.approx(2 * math.pi * 1e6 * 200e-12, rel=1e-2)


def test_command_prints_every_figure(capsys):
    assert line.main(["--arrangement", "side_by_side", "--width-um", "10", "--gap-um", "4", "--length-um", "200",
                      "--frequency-ghz", "4.9"]) == 0
    printed = dict(row.split(" = ") for row in capsys.readouterr().out.splitlines())
    found = line.figures(line.pair("side_by_side", 10.0, 4.0), 200.0, FREQUENCY)
    assert set(printed) == set(found)
    for name, value in found.items():
        assert float(printed[name]) == pytest.approx(value, rel=1e-4)
    assert float(printed["effective_inductance_ph"]) == pytest.approx(float(printed["line_inductance_ph"]) / 3, rel=1e-4)


def test_command_writes_a_ladder(tmp_path, capsys):
    out = tmp_path / "line.spice"
    assert line.main(["--arrangement", "stacked", "--width-um", "10", "--length-um", "114.57", "--ladder", str(out),
                      "--sections", "2"]) == 0
    assert out.read_text().startswith("* line: 2 sections over 114.57 um")


def test_command_refuses_bad_input(tmp_path, capsys):
    assert line.main(["--arrangement", "side_by_side", "--width-um", "10", "--gap-um", "0", "--length-um", "200"]) == 2
    assert "must be positive" in capsys.readouterr().err
    assert line.main(["--arrangement", "side_by_side", "--width-um", "10", "--gap-um", "4", "--length-um", "200",
                      "--far-ff", "-1"]) == 2
    assert "must not be negative" in capsys.readouterr().err
