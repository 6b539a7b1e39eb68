import pytest

from rosctank import railinductance as rail
from rosctank.inductor import load_design, wheeler_inductance
from rosctank.errors import InputError


# The first-cut rails: 93.07 um of 10 um TopMetal2 over TopMetal1, 2.8 um of TopVia2 oxide between them.
FIRST_CUT = rail.Rails(length_um=93.07, width_um=10.0, gap_um=2.8, lower_um=2.0, upper_um=3.0)


def write_gds(path, boxes):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tank")
    for spec, box in boxes:
        top.shapes(layout.layer(*spec)).insert(db.Box(*box))
    layout.write(str(path))
    return path


def test_hand_worked_loop():
    # Worked by hand: centre distance 1 + 2.8 + 1.5 = 5.3 um, mean distance 6.434 um,
    # bar self terms 59.43 and 60.88 pH, mutual 45.29 pH, loop 59.43 + 60.88 - 2 x 45.29 = 29.74 pH.
    assert rail.strip_distance(10.0, 5.3) == pytest.approx(6.434, abs=1e-3)
    assert rail.bar_self(93.07, 10.0, 3.0) == pytest.approx(59.43e-12, rel=1e-3)
    assert rail.filament_mutual(93.07, 6.434) == pytest.approx(45.29e-12, rel=1e-3)
    assert rail.loop_inductance(FIRST_CUT) == pytest.approx(29.74e-12, rel=1e-3)


def test_hand_worked_shift():
    # 4.9 GHz x (sqrt(1400 / 1429.74) - 1) = -51.2 MHz
    assert rail.frequency_shift(29.74e-12, 1.4e-9, 4.9e9) == pytest.approx(-51.2e6, abs=0.1e6)


def test_far_strips_tend_to_their_centre_distance():
    assert rail.strip_distance(1.0, 100.0) == pytest.approx(100.0, rel=1e-4)


def test_rails_read_from_the_layout(drawn):
    import klayout.db as db

    # The rails run from the lead axis, half a spiral space below it, to 10 um past the spirals' marker.
    layout = db.Layout()
    layout.read(str(drawn))
    marker = layout.cell("inductor2").bbox_per_layer(layout.find_layer(27, 0))
    space = float(layout.cell("inductor2").pcell_parameters_by_name()["s"].rstrip("u"))
    found = rail.rails(drawn)
    assert found.length_um == pytest.approx(marker.width() * layout.dbu / 2 - space / 2 + 10.0)
    assert found.width_um == pytest.approx(10.0)
    assert (found.gap_um, found.lower_um, found.upper_um) == (2.8, 2.0, 3.0)


def test_command_prints_both_figures(drawn, capsys):
    rail.main(["--gds", str(drawn)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    loop = rail.loop_inductance(rail.rails(drawn))
    assert float(printed["rail_loop_ph"]) == pytest.approx(loop * 1e12, rel=1e-3)
    tank = 2 * wheeler_inductance(load_design()["spiral"])
    assert float(printed["rail_shift_mhz"]) == pytest.approx(rail.frequency_shift(loop, tank, 4.9e9) * 1e-6, rel=1e-3)


def test_rails_just_longer_than_their_mean_distance():
    short = rail.Rails(6.5, 10.0, 2.8, 2.0, 3.0)
    assert rail.loop_inductance(short) > 0
    with pytest.raises(InputError, match="no longer than"):
        rail.loop_inductance(rail.Rails(6.4, 10.0, 2.8, 2.0, 3.0))


@pytest.mark.parametrize("field", ["length_um", "width_um", "gap_um", "lower_um", "upper_um"])
def test_negative_or_zero_size_fails(field):
    for value in (-10.0, 0.0):
        with pytest.raises(InputError, match="must be positive"):
            rail.loop_inductance(rail.Rails(**{**FIRST_CUT.__dict__, field: value}))


def test_bad_tank_values_fail():
    with pytest.raises(InputError, match="positive"):
        rail.frequency_shift(29.74e-12, 0.0, 4.9e9)
    with pytest.raises(InputError, match="negative"):
        rail.frequency_shift(-1e-12, 1.4e-9, 4.9e9)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(InputError, match="missing"):
        rail.rails(tmp_path / "tank.gds")


def test_layout_without_stacked_rails_fails(tmp_path):
    path = write_gds(tmp_path / "tank.gds", [((126, 0), (0, 0, 10000, 90000)), ((134, 0), (20000, 0, 30000, 90000))])
    with pytest.raises(InputError, match="no TopMetal2 over TopMetal1"):
        rail.rails(path)


def test_rails_that_are_no_rectangle_fail(tmp_path):
    path = write_gds(tmp_path / "tank.gds", [((126, 0), (0, 0, 10000, 90000)), ((126, 0), (0, 0, 30000, 10000)),
                                             ((134, 0), (0, 0, 30000, 90000))])
    with pytest.raises(InputError, match="not a rectangle"):
        rail.rails(path)


def test_missing_or_garbled_cross_section_fails(tmp_path, drawn):
    with pytest.raises(InputError, match="missing"):
        rail.rails(drawn, section=tmp_path / "none.xs")
    garbled = tmp_path / "stack.xs"
    garbled.write_text("t_tm1 = 2.0\nt_tm2 = 3\n")
    with pytest.raises(InputError, match="gives no t_topvia2"):
        rail.rails(drawn, section=garbled)
